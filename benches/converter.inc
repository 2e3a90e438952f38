* One conversion of the whole macro at the centre of code `code`.

.param tstartwidth = {tclk}
.param iset = {(code + 0.5) * fullscale / 256}
.param tstop = {tstart + 42 * tclk}

.include stimulus.inc

* INPUT
iin iin_source 0 pwl(0 0 {trelease} 0 {trelease + 2n} {iset})

* the step follows the clock, so slow mode costs no more steps than fast
.tran {tclk / 62.5} {tstop}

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
.meas tran iin_set param='iset'
.meas tran viin avg v(iin) from={tstart} to={tstart + 8 * tclk}
.meas tran full_scale param='fullscale'
.meas tran supply param='vdd'
