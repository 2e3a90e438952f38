* Supplies, clock, logic pins, reference and the input pin's meter, for a deck that places the
* converter itself. The including deck sets mode, trelease (power-down release), tstart and
* tstartwidth (START), and drives the input pin.

* SIMULATOR
* Any XSPICE device makes ngspice lower trtol from 7 to 1 for the whole deck, which doubles the
* time points of a conversion. xtrtol keeps the default of 7 that every block bench runs with.
* KLU is left out: it needed true gmin stepping for the power-down operating point.
.control
set xtrtol=7
.endc

.param tclk = {mode > 0.5 ? 62.5n : 250n}
.param fullscale = {mode > 0.5 ? 40u : 10u}
.param tedge = 200p
.param reference_fraction = {mode > 0.5 ? 1 : 0.25}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK AND LOGIC
* 45 % duty at the 50 % points, each pin driven through 1 kOhm
vclk clk_source 0 pulse(0 {vdd} {tclk / 2} {tedge} {tedge} {0.45 * tclk - tedge} {tclk})
rclk clk_source clk 1k
vmode mode_source 0 {mode * vdd}
rmode mode_source mode 1k
* the dc values give the operating point of the released macro, from which the
* input source is set; the transient starts in power-down
vpd pd_source 0 dc 0 pwl(0 {vdd} {trelease} {vdd} {trelease + tedge} 0)
rpd pd_source pd 1k
* START is sampled at the first rising CLK edge after tstart
vstart start_source 0 pwl(0 0 {tstart} 0 {tstart + tedge} {vdd} {tstart + tstartwidth} {vdd} {tstart + tstartwidth + tedge} 0)
rstart start_source start 1k

* REFERENCE
* off in power-down, 40 uA into the pin once released
iref 0 iref_source dc 40u pwl(0 0 {trelease} 0 {trelease + 2n} 40u)
rref iref_source 0 10meg
cref iref_source 0 1p
vref_meter iref_source iref 0

* CONTROL VALUES
.csparam share = {reference_fraction}
.csparam release_on = {trelease}
.csparam release_done = {trelease + 2n}
.csparam step = {tclk / 62.5}

* INPUT METER
* the receiver's output stage sinks Iin out of the pin through its own 10 MOhm || 1 pF
vin_meter iin iin_source 0
rin iin_source 0 10meg
cin iin_source 0 1p
