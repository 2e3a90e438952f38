First conversion 1 us after power-down release

.param mode=1
.param code=128
.param position=0.5
.param trelease=500n
.param tstart={trelease + 1u}

.include converter.inc

* START FROM POWER-DOWN
* The NMOS memory gates start at 0 and the input pin at vdd, the slowest start
* for a small input. ngspice refuses a parameter in an .ic on a subcircuit's
* node, so P's gate starts at 1.7 V, the lowest supply, within 0.2 V of vdd.
.ic v(xmacro.xanalog.xcore.gatea)=0 v(xmacro.xanalog.xcore.gateb)=0 v(xmacro.xanalog.xcore.gatep)=1.7
.ic v(iin)={vdd}
.end
