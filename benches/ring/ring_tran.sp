ring band 3 at the centre of the control range
.include header.spice
.include cells.spice
.include spice/ring.spice

* supplies and bias
vavdd avdd 0 {vdd}
vload vload 0 {vdd}
vbg vbg 0 1.04
xrbg vbg bg_sense 0 rppd w=1e-6 l=80.7e-6 m=1 b=0
vbg_sense bg_sense 0 0
fib vload ib vbg_sense 1

* control through 6 kohm, band 3
vcp ctl_p 0 1.2
vcn ctl_n 0 1.2
rcp ctl_p vctl_p 6k
rcn ctl_n vctl_n 6k
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 0
xring avdd 0 ib vctl_p vctl_n band0 band1 band2 ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n tap0_p tap0_n ring

* follower inputs: two on each phase, three on tap0
xqload_ph0_p_1 vload ph0_p efload_ph0_p_1 0 npn13G2 Nx=1
rload_ph0_p_1 efload_ph0_p_1 0 5k
xcload_ph0_p_1 ph0_p 0 cparasitic C=20f
xqload_ph0_p_2 vload ph0_p efload_ph0_p_2 0 npn13G2 Nx=1
rload_ph0_p_2 efload_ph0_p_2 0 5k
xcload_ph0_p_2 ph0_p 0 cparasitic C=20f
xqload_ph0_n_1 vload ph0_n efload_ph0_n_1 0 npn13G2 Nx=1
rload_ph0_n_1 efload_ph0_n_1 0 5k
xcload_ph0_n_1 ph0_n 0 cparasitic C=20f
xqload_ph0_n_2 vload ph0_n efload_ph0_n_2 0 npn13G2 Nx=1
rload_ph0_n_2 efload_ph0_n_2 0 5k
xcload_ph0_n_2 ph0_n 0 cparasitic C=20f
xqload_ph1_p_1 vload ph1_p efload_ph1_p_1 0 npn13G2 Nx=1
rload_ph1_p_1 efload_ph1_p_1 0 5k
xcload_ph1_p_1 ph1_p 0 cparasitic C=20f
xqload_ph1_p_2 vload ph1_p efload_ph1_p_2 0 npn13G2 Nx=1
rload_ph1_p_2 efload_ph1_p_2 0 5k
xcload_ph1_p_2 ph1_p 0 cparasitic C=20f
xqload_ph1_n_1 vload ph1_n efload_ph1_n_1 0 npn13G2 Nx=1
rload_ph1_n_1 efload_ph1_n_1 0 5k
xcload_ph1_n_1 ph1_n 0 cparasitic C=20f
xqload_ph1_n_2 vload ph1_n efload_ph1_n_2 0 npn13G2 Nx=1
rload_ph1_n_2 efload_ph1_n_2 0 5k
xcload_ph1_n_2 ph1_n 0 cparasitic C=20f
xqload_ph2_p_1 vload ph2_p efload_ph2_p_1 0 npn13G2 Nx=1
rload_ph2_p_1 efload_ph2_p_1 0 5k
xcload_ph2_p_1 ph2_p 0 cparasitic C=20f
xqload_ph2_p_2 vload ph2_p efload_ph2_p_2 0 npn13G2 Nx=1
rload_ph2_p_2 efload_ph2_p_2 0 5k
xcload_ph2_p_2 ph2_p 0 cparasitic C=20f
xqload_ph2_n_1 vload ph2_n efload_ph2_n_1 0 npn13G2 Nx=1
rload_ph2_n_1 efload_ph2_n_1 0 5k
xcload_ph2_n_1 ph2_n 0 cparasitic C=20f
xqload_ph2_n_2 vload ph2_n efload_ph2_n_2 0 npn13G2 Nx=1
rload_ph2_n_2 efload_ph2_n_2 0 5k
xcload_ph2_n_2 ph2_n 0 cparasitic C=20f
xqload_ph3_p_1 vload ph3_p efload_ph3_p_1 0 npn13G2 Nx=1
rload_ph3_p_1 efload_ph3_p_1 0 5k
xcload_ph3_p_1 ph3_p 0 cparasitic C=20f
xqload_ph3_p_2 vload ph3_p efload_ph3_p_2 0 npn13G2 Nx=1
rload_ph3_p_2 efload_ph3_p_2 0 5k
xcload_ph3_p_2 ph3_p 0 cparasitic C=20f
xqload_ph3_n_1 vload ph3_n efload_ph3_n_1 0 npn13G2 Nx=1
rload_ph3_n_1 efload_ph3_n_1 0 5k
xcload_ph3_n_1 ph3_n 0 cparasitic C=20f
xqload_ph3_n_2 vload ph3_n efload_ph3_n_2 0 npn13G2 Nx=1
rload_ph3_n_2 efload_ph3_n_2 0 5k
xcload_ph3_n_2 ph3_n 0 cparasitic C=20f
xqload_tap0_p_1 vload tap0_p efload_tap0_p_1 0 npn13G2 Nx=1
rload_tap0_p_1 efload_tap0_p_1 0 5k
xcload_tap0_p_1 tap0_p 0 cparasitic C=20f
xqload_tap0_p_2 vload tap0_p efload_tap0_p_2 0 npn13G2 Nx=1
rload_tap0_p_2 efload_tap0_p_2 0 5k
xcload_tap0_p_2 tap0_p 0 cparasitic C=20f
xqload_tap0_p_3 vload tap0_p efload_tap0_p_3 0 npn13G2 Nx=1
rload_tap0_p_3 efload_tap0_p_3 0 5k
xcload_tap0_p_3 tap0_p 0 cparasitic C=20f
xqload_tap0_n_1 vload tap0_n efload_tap0_n_1 0 npn13G2 Nx=1
rload_tap0_n_1 efload_tap0_n_1 0 5k
xcload_tap0_n_1 tap0_n 0 cparasitic C=20f
xqload_tap0_n_2 vload tap0_n efload_tap0_n_2 0 npn13G2 Nx=1
rload_tap0_n_2 efload_tap0_n_2 0 5k
xcload_tap0_n_2 tap0_n 0 cparasitic C=20f
xqload_tap0_n_3 vload tap0_n efload_tap0_n_3 0 npn13G2 Nx=1
rload_tap0_n_3 efload_tap0_n_3 0 5k
xcload_tap0_n_3 tap0_n 0 cparasitic C=20f

* start kick
.ic v(xring.r0_p)={vdd-0.14} v(xring.r0_n)={vdd-0.18}
.option method=trap klu
.tran 1p 24n 0 12p

.control
run
let dph = v(ph0_p) - v(ph0_n)
meas tran first when dph=0 rise=5
meas tran last when dph=0 rise=25
let f_ghz = 20 / (last - first) / 1e9
print f_ghz
meas tran avdd_avg avg i(vavdd) from=3n to=24n
let avdd_ma = -1000 * avdd_avg
print avdd_ma
.endc
.end
