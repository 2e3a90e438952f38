Mid-scale conversion of the whole converter

.param mode=1
.param code=128
.param trelease=100n
.param tstart={trelease + 1u}

.include converter.inc

* POWER
.save vdd#branch
.meas tran supply_current avg i(vdd) from={tstart} to={tstart + 36 * tclk}
.meas tran power_mw param='-supply_current * vdd * 1000'
.end
