First conversion 1 us after power-down release

.param mode=1
.param code=128
.param trelease=500n
.param tstart={trelease + 1u}

.include converter.inc

* START FROM POWER-DOWN
* every memory gate at its off rail, as a long power-down leaves it, and the
* input pin at vdd, where the input diode drifts with its source off
.ic v(xmacro.xanalog.xcore.ga)=0 v(xmacro.xanalog.xcore.gb)=0 v(xmacro.xanalog.xcore.gp)={vdd} v(iin)={vdd}
.end
