Conversion of one code centre

.param mode=1
.param code=128
.param trelease=100n
.param tstart={trelease + 600n}

.include converter.inc
.end
