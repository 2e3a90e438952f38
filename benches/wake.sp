First conversion 1 us after power-down release

.param mode=1
.param code=128
.param trelease=500n
.param tstart={trelease + 1u}

.include converter.inc

* START FROM POWER-DOWN
* every memory gate at its off rail, as a long power-down leaves it
.ic GATES_PLACEHOLDER
.end
