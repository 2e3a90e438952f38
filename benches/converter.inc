* One conversion of the whole macro at the centre of code `code`.

.param tstartwidth = {tclk}
.param iset = {(code + 0.5) * fullscale / 256}
.param tstop = {tstart + 42 * tclk}

.include stimulus.inc

* INPUT
* the final value is set again before the transient, from the operating point;
* the nodeset keeps that operating point off a false one with the pin far below ground
iin iin_source 0 dc {iset} pwl(0 0 {trelease} 0 {trelease + 2n} {iset})
.csparam centre = {code + 0.5}
.csparam stop = {tstop}

.nodeset v(iin)={vdd / 2}
.save v(done) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(iin) v(iin_source) vin_meter#branch vref_meter#branch

* MEASURES
* DATA is read when DONE falls, one CLK period after it was written
.meas tran t_done when v(done)={vdd / 2} rise=1
.meas tran d7 find v(d7) when v(done)={vdd / 2} fall=1
.meas tran d6 find v(d6) when v(done)={vdd / 2} fall=1
.meas tran d5 find v(d5) when v(done)={vdd / 2} fall=1
.meas tran d4 find v(d4) when v(done)={vdd / 2} fall=1
.meas tran d3 find v(d3) when v(done)={vdd / 2} fall=1
.meas tran d2 find v(d2) when v(done)={vdd / 2} fall=1
.meas tran d1 find v(d1) when v(done)={vdd / 2} fall=1
.meas tran d0 find v(d0) when v(done)={vdd / 2} fall=1
.meas tran iin_pin avg i(vin_meter) from={tstart} to={tstart + 8 * tclk}
.meas tran iref_pin avg i(vref_meter) from={tstart} to={tstart + 8 * tclk}
.meas tran viin avg v(iin) from={tstart} to={tstart + 8 * tclk}
.meas tran reference_share param='reference_fraction'
.meas tran supply param='vdd'

* INPUT AT THE CODE CENTRE
* The source's own 10 MOhm takes V(IIN) / 10 MOhm more out of the pin, and the
* LSB follows the current that reaches IREF, so both are read from the released
* operating point and the source is set to land the pin current mid-code.
.control
set num_threads=1
op
let lsb = i(vref_meter) * share / 256
let source = centre * lsb - v(iin_source) / @rin[resistance]
alter @iin[pwl] = [ 0 0 $&release_on 0 $&release_done $&source ]
tran $&step $&stop
* leave here: batch mode would otherwise add an operating point and print every device
quit
.endc
