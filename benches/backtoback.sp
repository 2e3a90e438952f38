Code 1 then code 128 in back-to-back conversions

.param mode=1
.param trelease=100n
.param tstart={trelease + 1u}
* START held through the first conversion's period 8
.param tstartwidth={34 * tclk}
.param first_centre=1.5
.param second_centre=128.5
.param iset_first={first_centre * fullscale / 256}
.param iset_second={second_centre * fullscale / 256}
.param tswitch={tstart + 20 * tclk}
.param tstop={tstart + 76 * tclk}

.include stimulus.inc

* INPUT
* the step falls between the first conversion's period 1 and the second's; both
* levels are set again before the transient, from an operating point at each
iin iin_source 0 dc {iset_first} pwl(0 0 {trelease} 0 {trelease + 2n} {iset_first} {tswitch} {iset_first} {tswitch + 2n} {iset_second})
.nodeset v(iin)={vdd / 2}
.csparam switch_on = {tswitch}
.csparam switch_done = {tswitch + 2n}
.csparam stop = {tstop}
.csparam second_level = {iset_second}
.csparam first_centre = {first_centre}
.csparam second_centre = {second_centre}

.save v(done) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(iin_source) vin_meter#branch vref_meter#branch

* MEASURES
.meas tran first_d7 find v(d7) when v(done)={vdd / 2} fall=1
.meas tran first_d6 find v(d6) when v(done)={vdd / 2} fall=1
.meas tran first_d5 find v(d5) when v(done)={vdd / 2} fall=1
.meas tran first_d4 find v(d4) when v(done)={vdd / 2} fall=1
.meas tran first_d3 find v(d3) when v(done)={vdd / 2} fall=1
.meas tran first_d2 find v(d2) when v(done)={vdd / 2} fall=1
.meas tran first_d1 find v(d1) when v(done)={vdd / 2} fall=1
.meas tran first_d0 find v(d0) when v(done)={vdd / 2} fall=1
.meas tran second_d7 find v(d7) when v(done)={vdd / 2} fall=2
.meas tran second_d6 find v(d6) when v(done)={vdd / 2} fall=2
.meas tran second_d5 find v(d5) when v(done)={vdd / 2} fall=2
.meas tran second_d4 find v(d4) when v(done)={vdd / 2} fall=2
.meas tran second_d3 find v(d3) when v(done)={vdd / 2} fall=2
.meas tran second_d2 find v(d2) when v(done)={vdd / 2} fall=2
.meas tran second_d1 find v(d1) when v(done)={vdd / 2} fall=2
.meas tran second_d0 find v(d0) when v(done)={vdd / 2} fall=2
.meas tran first_iin_pin avg i(vin_meter) from={tstart} to={tstart + 8 * tclk}
.meas tran second_iin_pin avg i(vin_meter) from={tswitch + 8 * tclk} to={tswitch + 16 * tclk}
.meas tran iref_pin avg i(vref_meter) from={tstart} to={tstart + 8 * tclk}
.meas tran reference_share param='reference_fraction'
.meas tran supply param='vdd'

* INPUTS AT THE CODE CENTRES
* The LSB follows the current at IREF and the source's own 10 MOhm takes
* V(IIN) / 10 MOhm more out of the pin, so each level is set from its own operating point.
.control
set num_threads=1
op
let lsb = i(vref_meter) * share / 256
let first = first_centre * lsb - v(iin_source) / @rin[resistance]
set first_source = $&first
alter iin dc = $&second_level
op
let lsb = i(vref_meter) * share / 256
let second = second_centre * lsb - v(iin_source) / @rin[resistance]
alter @iin[pwl] = [ 0 0 $&release_on 0 $&release_done $first_source $&switch_on $first_source $&switch_done $&second ]
tran $&step $&stop
* leave here: batch mode would otherwise add an operating point and print every device
quit
.endc
.end
