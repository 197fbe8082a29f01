.subckt ring avdd vss ib vctl_p vctl_n band0 band1 band2 ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n tap0_p tap0_n
xbias ib vss ring_bias

* band bits select fewer capacitors, so band 7 is the fastest
xinv0 band0 capsel0 avdd vss ring_band_inv
xinv1 band1 capsel1 avdd vss ring_band_inv
xinv2 band2 capsel2 avdd vss ring_band_inv

* the crossing from stage 3 back to stage 0 is the one inversion of the ring
xstage0 r3_n r3_p r0_p r0_n vctl_p vctl_n ib capsel0 capsel1 capsel2 avdd vss ring_stage
xstage1 r0_p r0_n r1_p r1_n vctl_p vctl_n ib capsel0 capsel1 capsel2 avdd vss ring_stage
xstage2 r1_p r1_n r2_p r2_n vctl_p vctl_n ib capsel0 capsel1 capsel2 avdd vss ring_stage
xstage3 r2_p r2_n r3_p r3_n vctl_p vctl_n ib capsel0 capsel1 capsel2 avdd vss ring_stage

* phase buffers
xphase0 r0_p r0_n ph0_p ph0_n ib avdd vss ring_buffer
xphase1 r1_p r1_n ph1_p ph1_n ib avdd vss ring_buffer
xphase2 r2_p r2_n ph2_p ph2_n ib avdd vss ring_buffer
xphase3 r3_p r3_n ph3_p ph3_n ib avdd vss ring_buffer

* tap buffers, 1 to 3 loaded like tap0 so every ring node sees the same load
xtap0 r0_p r0_n tap0_p tap0_n ib avdd vss ring_buffer
xtap1 r1_p r1_n tap1_p tap1_n ib avdd vss ring_buffer
xtap2 r2_p r2_n tap2_p tap2_n ib avdd vss ring_buffer
xtap3 r3_p r3_n tap3_p tap3_n ib avdd vss ring_buffer
xdummy1 tap1_p tap1_n avdd vss ring_tap_dummy
xdummy2 tap2_p tap2_n avdd vss ring_tap_dummy
xdummy3 tap3_p tap3_n avdd vss ring_tap_dummy
.ends
