Conversion of one code centre

.param mode=1
.param code=128
.param position=0.5
* Started 1 us after release, as the convert and wake decks are: with 600 ns, at ff_hot a near
* full-scale source pulled the pin to -3.8 V before the bias tree woke the input mirror, and the
* pin was still rising through the input window
.param trelease=100n
.param tstart={trelease + 1u}

.include converter.inc
.end
