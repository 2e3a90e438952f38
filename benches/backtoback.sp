Code 1 then code 128 in back-to-back conversions

.param mode=1
.param trelease=100n
.param tstart={trelease + 1u}
* START held through the first conversion's period 8
.param tstartwidth={34 * tclk}
.param iset_first={1.5 * fullscale / 256}
.param iset_second={128.5 * fullscale / 256}
.param tswitch={tstart + 20 * tclk}
.param tstop={tstart + 76 * tclk}

.include stimulus.inc

* INPUT
* the step falls between the first conversion's period 1 and the second's
iin iin_source 0 pwl(0 0 {trelease} 0 {trelease + 2n} {iset_first} {tswitch} {iset_first} {tswitch + 2n} {iset_second})

* the step follows the clock, so slow mode costs no more steps than fast
.tran {tclk / 62.5} {tstop}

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
.meas tran full_scale param='fullscale'
.meas tran supply param='vdd'
.end
