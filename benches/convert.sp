Mid-scale conversion of the whole converter

.param mode=1
.param code=128
.param position=0.5
.param trelease=100n
.param tstart={trelease + 1u}

.include converter.inc

.end
