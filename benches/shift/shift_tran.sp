hv_shift and cml_shift driven by kit inverters
.include header.spice
.include cells.spice
.include spice/shift.spice
.include spice/out_driver.spice

.param edge=50p period=20n

* supplies, each shifter on its own pair
vah avdd_hv 0 {vdd}
vdh dvdd_hv 0 {dvdd}
vac avdd 0 {vdd}
vdc dvdd 0 {dvdd}
vlogic dvdd_logic 0 {dvdd}
vload avdd_load 0 {vdd}
ib avdd ib 50u

* logic outputs: kit inverters from ideal edges
vstim stim 0 pulse({dvdd} 0 2n {edge} {edge} {period/2-edge} {period})
xdh hin stim dvdd_logic 0 sg13g2_inv_1
xd0 cin0 stim dvdd_logic 0 sg13g2_inv_1
xd1 cin1 dvdd_logic dvdd_logic 0 sg13g2_inv_1
xd2 cin2 0 dvdd_logic 0 sg13g2_inv_1
xd3 cin3 cin0 dvdd_logic 0 sg13g2_inv_1
xd4 cin4 cin0 dvdd_logic 0 sg13g2_inv_1

* devices under test
x1 dvdd_hv avdd_hv 0 hin hout hv_shift
x2 avdd dvdd 0 ib cin0 cin1 cin2 cin3 cin4 c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n cml_shift

* loads: a band switch gate and wire; a CML gate input per channel
xsw sw hout 0 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
rsw sw 0 10k
cwire hout 0 30f
xlb avdd_load 0 ib_load vb_load out_driver_bias
ibl avdd_load ib_load 50u
xl0 avdd_load 0 vb_load c0p c0n l0p l0n out_driver_pre
xl1 avdd_load 0 vb_load c1p c1n l1p l1n out_driver_pre
xl2 avdd_load 0 vb_load c2p c2n l2p l2n out_driver_pre
xl3 avdd_load 0 vb_load c3p c3n l3p l3n out_driver_pre
xl4 avdd_load 0 vb_load c4p c4n l4p l4n out_driver_pre

.option method=trap reltol=1e-4 trtol=1
.tran 10p 44n

.control
run
set start = 20n
set stop = 44n
meas tran supply_d MAX v(dvdd) from=$start to=$stop
meas tran supply_a MAX v(avdd_hv) from=$start to=$stop
let half_d = 0.5 * supply_d
let half_a = 0.5 * supply_a
let high_a = 0.9 * supply_a
let low_a = 0.1 * supply_a

* hv_shift edges and settling
meas tran hin_up WHEN v(hin)=$&half_d RISE=1 TD=$start
let after = hin_up
meas tran hout_up WHEN v(hout)=$&half_a RISE=1 TD=$&after
meas tran hout_up90 WHEN v(hout)=$&high_a RISE=1 TD=$&after
meas tran hin_down WHEN v(hin)=$&half_d FALL=1 TD=$start
let after = hin_down
meas tran hout_down WHEN v(hout)=$&half_a FALL=1 TD=$&after
meas tran hout_down10 WHEN v(hout)=$&low_a FALL=1 TD=$&after
meas tran hout_high MIN v(hout) from=25n to=31n
meas tran hout_low MAX v(hout) from=35n to=41n

* static currents, 3 ns after each edge
meas tran iah_low AVG i(vah) from=35n to=41n
meas tran iah_high AVG i(vah) from=25n to=31n
meas tran idh_low AVG i(vdh) from=35n to=41n
meas tran idh_high AVG i(vdh) from=25n to=31n

* cml_shift levels, delay and currents
meas tran c0_up WHEN v(cin0)=$&half_d RISE=1 TD=$start
let after = c0_up
let diff = v(c0p) - v(c0n)
meas tran d0_up WHEN diff=0 RISE=1 TD=$&after
meas tran c0_down WHEN v(cin0)=$&half_d FALL=1 TD=$start
let after = c0_down
meas tran d0_down WHEN diff=0 FALL=1 TD=$&after
meas tran c0p_high AVG v(c0p) from=25n to=31n
meas tran c0p_low AVG v(c0p) from=35n to=41n
meas tran c0n_high AVG v(c0n) from=35n to=41n
meas tran c0n_low AVG v(c0n) from=25n to=31n
let static1 = v(c1p) - v(c1n)
let static2 = v(c2p) - v(c2n)
meas tran c1_diff AVG static1 from=$start to=$stop
meas tran c2_diff AVG static2 from=$start to=$stop
meas tran iac AVG i(vac) from=$start to=$stop
meas tran idc AVG i(vdc) from=$start to=$stop
meas tran ib_node_v AVG v(ib) from=$start to=$stop

* every LV MOS and HBT of both shifters, and the HV MOS of hv_shift
let vmos = vector(106)
let vmos[0] = vecmax(abs(v(hin) - 0))
let vmos[1] = vecmax(abs(v(x1.xcore.in_n) - 0))
let vmos[2] = vecmax(abs(v(hin) - v(x1.xcore.in_n)))
let vmos[3] = vecmax(abs(v(hin) - v(dvdd_hv)))
let vmos[4] = vecmax(abs(v(x1.xcore.in_n) - v(dvdd_hv)))
let vmos[5] = vecmax(abs(v(cin0) - 0))
let vmos[6] = vecmax(abs(v(x2.xch0.in_n) - 0))
let vmos[7] = vecmax(abs(v(cin0) - v(x2.xch0.in_n)))
let vmos[8] = vecmax(abs(v(cin0) - v(dvdd)))
let vmos[9] = vecmax(abs(v(x2.xch0.in_n) - v(dvdd)))
let vmos[10] = vecmax(abs(v(x2.xch0.true) - v(dvdd)))
let vmos[11] = vecmax(abs(v(x2.xch0.in_n) - v(x2.xch0.true)))
let vmos[12] = vecmax(abs(v(x2.xch0.comp) - v(dvdd)))
let vmos[13] = vecmax(abs(v(x2.xch0.comp) - v(x2.xch0.true)))
let vmos[14] = vecmax(abs(v(x2.xch0.comp) - v(x2.xch0.stack_t)))
let vmos[15] = vecmax(abs(v(x2.xch0.true) - v(x2.xch0.stack_t)))
let vmos[16] = vecmax(abs(v(x2.xch0.stack_t) - 0))
let vmos[17] = vecmax(abs(v(x2.xch0.in_n) - v(x2.xch0.stack_t)))
let vmos[18] = vecmax(abs(v(cin0) - v(x2.xch0.comp)))
let vmos[19] = vecmax(abs(v(x2.xch0.true) - v(x2.xch0.stack_c)))
let vmos[20] = vecmax(abs(v(x2.xch0.comp) - v(x2.xch0.stack_c)))
let vmos[21] = vecmax(abs(v(x2.xch0.stack_c) - 0))
let vmos[22] = vecmax(abs(v(cin0) - v(x2.xch0.stack_c)))
let vmos[23] = vecmax(abs(v(x2.vbn) - 0))
let vmos[24] = vecmax(abs(v(x2.xch0.tail) - 0))
let vmos[25] = vecmax(abs(v(x2.vbn) - v(x2.xch0.tail)))
let vmos[26] = vecmax(abs(v(cin1) - 0))
let vmos[27] = vecmax(abs(v(x2.xch1.in_n) - 0))
let vmos[28] = vecmax(abs(v(cin1) - v(x2.xch1.in_n)))
let vmos[29] = vecmax(abs(v(cin1) - v(dvdd)))
let vmos[30] = vecmax(abs(v(x2.xch1.in_n) - v(dvdd)))
let vmos[31] = vecmax(abs(v(x2.xch1.true) - v(dvdd)))
let vmos[32] = vecmax(abs(v(x2.xch1.in_n) - v(x2.xch1.true)))
let vmos[33] = vecmax(abs(v(x2.xch1.comp) - v(dvdd)))
let vmos[34] = vecmax(abs(v(x2.xch1.comp) - v(x2.xch1.true)))
let vmos[35] = vecmax(abs(v(x2.xch1.comp) - v(x2.xch1.stack_t)))
let vmos[36] = vecmax(abs(v(x2.xch1.true) - v(x2.xch1.stack_t)))
let vmos[37] = vecmax(abs(v(x2.xch1.stack_t) - 0))
let vmos[38] = vecmax(abs(v(x2.xch1.in_n) - v(x2.xch1.stack_t)))
let vmos[39] = vecmax(abs(v(cin1) - v(x2.xch1.comp)))
let vmos[40] = vecmax(abs(v(x2.xch1.true) - v(x2.xch1.stack_c)))
let vmos[41] = vecmax(abs(v(x2.xch1.comp) - v(x2.xch1.stack_c)))
let vmos[42] = vecmax(abs(v(x2.xch1.stack_c) - 0))
let vmos[43] = vecmax(abs(v(cin1) - v(x2.xch1.stack_c)))
let vmos[44] = vecmax(abs(v(x2.xch1.tail) - 0))
let vmos[45] = vecmax(abs(v(x2.vbn) - v(x2.xch1.tail)))
let vmos[46] = vecmax(abs(v(cin2) - 0))
let vmos[47] = vecmax(abs(v(x2.xch2.in_n) - 0))
let vmos[48] = vecmax(abs(v(cin2) - v(x2.xch2.in_n)))
let vmos[49] = vecmax(abs(v(cin2) - v(dvdd)))
let vmos[50] = vecmax(abs(v(x2.xch2.in_n) - v(dvdd)))
let vmos[51] = vecmax(abs(v(x2.xch2.true) - v(dvdd)))
let vmos[52] = vecmax(abs(v(x2.xch2.in_n) - v(x2.xch2.true)))
let vmos[53] = vecmax(abs(v(x2.xch2.comp) - v(dvdd)))
let vmos[54] = vecmax(abs(v(x2.xch2.comp) - v(x2.xch2.true)))
let vmos[55] = vecmax(abs(v(x2.xch2.comp) - v(x2.xch2.stack_t)))
let vmos[56] = vecmax(abs(v(x2.xch2.true) - v(x2.xch2.stack_t)))
let vmos[57] = vecmax(abs(v(x2.xch2.stack_t) - 0))
let vmos[58] = vecmax(abs(v(x2.xch2.in_n) - v(x2.xch2.stack_t)))
let vmos[59] = vecmax(abs(v(cin2) - v(x2.xch2.comp)))
let vmos[60] = vecmax(abs(v(x2.xch2.true) - v(x2.xch2.stack_c)))
let vmos[61] = vecmax(abs(v(x2.xch2.comp) - v(x2.xch2.stack_c)))
let vmos[62] = vecmax(abs(v(x2.xch2.stack_c) - 0))
let vmos[63] = vecmax(abs(v(cin2) - v(x2.xch2.stack_c)))
let vmos[64] = vecmax(abs(v(x2.xch2.tail) - 0))
let vmos[65] = vecmax(abs(v(x2.vbn) - v(x2.xch2.tail)))
let vmos[66] = vecmax(abs(v(cin3) - 0))
let vmos[67] = vecmax(abs(v(x2.xch3.in_n) - 0))
let vmos[68] = vecmax(abs(v(cin3) - v(x2.xch3.in_n)))
let vmos[69] = vecmax(abs(v(cin3) - v(dvdd)))
let vmos[70] = vecmax(abs(v(x2.xch3.in_n) - v(dvdd)))
let vmos[71] = vecmax(abs(v(x2.xch3.true) - v(dvdd)))
let vmos[72] = vecmax(abs(v(x2.xch3.in_n) - v(x2.xch3.true)))
let vmos[73] = vecmax(abs(v(x2.xch3.comp) - v(dvdd)))
let vmos[74] = vecmax(abs(v(x2.xch3.comp) - v(x2.xch3.true)))
let vmos[75] = vecmax(abs(v(x2.xch3.comp) - v(x2.xch3.stack_t)))
let vmos[76] = vecmax(abs(v(x2.xch3.true) - v(x2.xch3.stack_t)))
let vmos[77] = vecmax(abs(v(x2.xch3.stack_t) - 0))
let vmos[78] = vecmax(abs(v(x2.xch3.in_n) - v(x2.xch3.stack_t)))
let vmos[79] = vecmax(abs(v(cin3) - v(x2.xch3.comp)))
let vmos[80] = vecmax(abs(v(x2.xch3.true) - v(x2.xch3.stack_c)))
let vmos[81] = vecmax(abs(v(x2.xch3.comp) - v(x2.xch3.stack_c)))
let vmos[82] = vecmax(abs(v(x2.xch3.stack_c) - 0))
let vmos[83] = vecmax(abs(v(cin3) - v(x2.xch3.stack_c)))
let vmos[84] = vecmax(abs(v(x2.xch3.tail) - 0))
let vmos[85] = vecmax(abs(v(x2.vbn) - v(x2.xch3.tail)))
let vmos[86] = vecmax(abs(v(cin4) - 0))
let vmos[87] = vecmax(abs(v(x2.xch4.in_n) - 0))
let vmos[88] = vecmax(abs(v(cin4) - v(x2.xch4.in_n)))
let vmos[89] = vecmax(abs(v(cin4) - v(dvdd)))
let vmos[90] = vecmax(abs(v(x2.xch4.in_n) - v(dvdd)))
let vmos[91] = vecmax(abs(v(x2.xch4.true) - v(dvdd)))
let vmos[92] = vecmax(abs(v(x2.xch4.in_n) - v(x2.xch4.true)))
let vmos[93] = vecmax(abs(v(x2.xch4.comp) - v(dvdd)))
let vmos[94] = vecmax(abs(v(x2.xch4.comp) - v(x2.xch4.true)))
let vmos[95] = vecmax(abs(v(x2.xch4.comp) - v(x2.xch4.stack_t)))
let vmos[96] = vecmax(abs(v(x2.xch4.true) - v(x2.xch4.stack_t)))
let vmos[97] = vecmax(abs(v(x2.xch4.stack_t) - 0))
let vmos[98] = vecmax(abs(v(x2.xch4.in_n) - v(x2.xch4.stack_t)))
let vmos[99] = vecmax(abs(v(cin4) - v(x2.xch4.comp)))
let vmos[100] = vecmax(abs(v(x2.xch4.true) - v(x2.xch4.stack_c)))
let vmos[101] = vecmax(abs(v(x2.xch4.comp) - v(x2.xch4.stack_c)))
let vmos[102] = vecmax(abs(v(x2.xch4.stack_c) - 0))
let vmos[103] = vecmax(abs(v(cin4) - v(x2.xch4.stack_c)))
let vmos[104] = vecmax(abs(v(x2.xch4.tail) - 0))
let vmos[105] = vecmax(abs(v(x2.vbn) - v(x2.xch4.tail)))
let vce = vector(20)
let vce[0] = vecmax(abs(v(x2.xch0.mid_n) - v(x2.xch0.tail)))
let vce[1] = vecmax(abs(v(x2.xch0.mid_p) - v(x2.xch0.tail)))
let vce[2] = vecmax(abs(v(c0n) - v(x2.xch0.mid_n)))
let vce[3] = vecmax(abs(v(c0p) - v(x2.xch0.mid_p)))
let vce[4] = vecmax(abs(v(x2.xch1.mid_n) - v(x2.xch1.tail)))
let vce[5] = vecmax(abs(v(x2.xch1.mid_p) - v(x2.xch1.tail)))
let vce[6] = vecmax(abs(v(c1n) - v(x2.xch1.mid_n)))
let vce[7] = vecmax(abs(v(c1p) - v(x2.xch1.mid_p)))
let vce[8] = vecmax(abs(v(x2.xch2.mid_n) - v(x2.xch2.tail)))
let vce[9] = vecmax(abs(v(x2.xch2.mid_p) - v(x2.xch2.tail)))
let vce[10] = vecmax(abs(v(c2n) - v(x2.xch2.mid_n)))
let vce[11] = vecmax(abs(v(c2p) - v(x2.xch2.mid_p)))
let vce[12] = vecmax(abs(v(x2.xch3.mid_n) - v(x2.xch3.tail)))
let vce[13] = vecmax(abs(v(x2.xch3.mid_p) - v(x2.xch3.tail)))
let vce[14] = vecmax(abs(v(c3n) - v(x2.xch3.mid_n)))
let vce[15] = vecmax(abs(v(c3p) - v(x2.xch3.mid_p)))
let vce[16] = vecmax(abs(v(x2.xch4.mid_n) - v(x2.xch4.tail)))
let vce[17] = vecmax(abs(v(x2.xch4.mid_p) - v(x2.xch4.tail)))
let vce[18] = vecmax(abs(v(c4n) - v(x2.xch4.mid_n)))
let vce[19] = vecmax(abs(v(c4p) - v(x2.xch4.mid_p)))
* bulk against every other terminal of each LV MOS
let vbulk = vector(60)
let vbulk[0] = vecmax(abs(v(cin0)))
let vbulk[1] = vecmax(abs(v(cin1)))
let vbulk[2] = vecmax(abs(v(cin2)))
let vbulk[3] = vecmax(abs(v(cin3)))
let vbulk[4] = vecmax(abs(v(cin4)))
let vbulk[5] = vecmax(abs(v(dvdd)-v(cin0)))
let vbulk[6] = vecmax(abs(v(dvdd)-v(cin1)))
let vbulk[7] = vecmax(abs(v(dvdd)-v(cin2)))
let vbulk[8] = vecmax(abs(v(dvdd)-v(cin3)))
let vbulk[9] = vecmax(abs(v(dvdd)-v(cin4)))
let vbulk[10] = vecmax(abs(v(dvdd)-v(x2.xch0.comp)))
let vbulk[11] = vecmax(abs(v(dvdd)-v(x2.xch0.in_n)))
let vbulk[12] = vecmax(abs(v(dvdd)-v(x2.xch0.true)))
let vbulk[13] = vecmax(abs(v(dvdd)-v(x2.xch1.comp)))
let vbulk[14] = vecmax(abs(v(dvdd)-v(x2.xch1.in_n)))
let vbulk[15] = vecmax(abs(v(dvdd)-v(x2.xch1.true)))
let vbulk[16] = vecmax(abs(v(dvdd)-v(x2.xch2.comp)))
let vbulk[17] = vecmax(abs(v(dvdd)-v(x2.xch2.in_n)))
let vbulk[18] = vecmax(abs(v(dvdd)-v(x2.xch2.true)))
let vbulk[19] = vecmax(abs(v(dvdd)-v(x2.xch3.comp)))
let vbulk[20] = vecmax(abs(v(dvdd)-v(x2.xch3.in_n)))
let vbulk[21] = vecmax(abs(v(dvdd)-v(x2.xch3.true)))
let vbulk[22] = vecmax(abs(v(dvdd)-v(x2.xch4.comp)))
let vbulk[23] = vecmax(abs(v(dvdd)-v(x2.xch4.in_n)))
let vbulk[24] = vecmax(abs(v(dvdd)-v(x2.xch4.true)))
let vbulk[25] = vecmax(abs(v(dvdd_hv)-v(hin)))
let vbulk[26] = vecmax(abs(v(dvdd_hv)-v(x1.xcore.in_n)))
let vbulk[27] = vecmax(abs(v(hin)))
let vbulk[28] = vecmax(abs(v(x1.xcore.in_n)))
let vbulk[29] = vecmax(abs(v(x2.vbn)))
let vbulk[30] = vecmax(abs(v(x2.xch0.comp)))
let vbulk[31] = vecmax(abs(v(x2.xch0.in_n)))
let vbulk[32] = vecmax(abs(v(x2.xch0.stack_c)))
let vbulk[33] = vecmax(abs(v(x2.xch0.stack_t)))
let vbulk[34] = vecmax(abs(v(x2.xch0.tail)))
let vbulk[35] = vecmax(abs(v(x2.xch0.true)))
let vbulk[36] = vecmax(abs(v(x2.xch1.comp)))
let vbulk[37] = vecmax(abs(v(x2.xch1.in_n)))
let vbulk[38] = vecmax(abs(v(x2.xch1.stack_c)))
let vbulk[39] = vecmax(abs(v(x2.xch1.stack_t)))
let vbulk[40] = vecmax(abs(v(x2.xch1.tail)))
let vbulk[41] = vecmax(abs(v(x2.xch1.true)))
let vbulk[42] = vecmax(abs(v(x2.xch2.comp)))
let vbulk[43] = vecmax(abs(v(x2.xch2.in_n)))
let vbulk[44] = vecmax(abs(v(x2.xch2.stack_c)))
let vbulk[45] = vecmax(abs(v(x2.xch2.stack_t)))
let vbulk[46] = vecmax(abs(v(x2.xch2.tail)))
let vbulk[47] = vecmax(abs(v(x2.xch2.true)))
let vbulk[48] = vecmax(abs(v(x2.xch3.comp)))
let vbulk[49] = vecmax(abs(v(x2.xch3.in_n)))
let vbulk[50] = vecmax(abs(v(x2.xch3.stack_c)))
let vbulk[51] = vecmax(abs(v(x2.xch3.stack_t)))
let vbulk[52] = vecmax(abs(v(x2.xch3.tail)))
let vbulk[53] = vecmax(abs(v(x2.xch3.true)))
let vbulk[54] = vecmax(abs(v(x2.xch4.comp)))
let vbulk[55] = vecmax(abs(v(x2.xch4.in_n)))
let vbulk[56] = vecmax(abs(v(x2.xch4.stack_c)))
let vbulk[57] = vecmax(abs(v(x2.xch4.stack_t)))
let vbulk[58] = vecmax(abs(v(x2.xch4.tail)))
let vbulk[59] = vecmax(abs(v(x2.xch4.true)))
let vhv = vector(15)
let vhv[0] = vecmax(abs(v(hin) - 0))
let vhv[1] = vecmax(abs(v(x1.xcore.low) - 0))
let vhv[2] = vecmax(abs(v(hin) - v(x1.xcore.low)))
let vhv[3] = vecmax(abs(v(x1.xcore.in_n) - 0))
let vhv[4] = vecmax(abs(v(x1.xcore.high) - 0))
let vhv[5] = vecmax(abs(v(x1.xcore.in_n) - v(x1.xcore.high)))
let vhv[6] = vecmax(abs(v(x1.xcore.low) - v(avdd_hv)))
let vhv[7] = vecmax(abs(v(x1.xcore.high) - v(avdd_hv)))
let vhv[8] = vecmax(abs(v(x1.xcore.low) - v(x1.xcore.high)))
let vhv[9] = vecmax(abs(v(hout) - 0))
let vhv[10] = vecmax(abs(v(x1.xcore.low) - v(hout)))
let vhv[11] = vecmax(abs(v(hout) - v(avdd_hv)))
let vhv[12] = vecmax(abs(v(x1.xcore.spare) - 0))
let vhv[13] = vecmax(abs(v(x1.xcore.high) - v(x1.xcore.spare)))
let vhv[14] = vecmax(abs(v(x1.xcore.spare) - v(avdd_hv)))

let hv_delay_rise_ps = 1e12 * (hout_up - hin_up)
let hv_delay_fall_ps = 1e12 * (hout_down - hin_down)
let hv_settle_ns = 1e9 * max(hout_up90 - hin_up, hout_down10 - hin_down)
let hv_high_v = hout_high
let hv_low_v = hout_low
let hv_iavdd_static_ua = 1e6 * max(abs(iah_low), abs(iah_high))
let hv_idvdd_static_ua = 1e6 * max(abs(idh_low), abs(idh_high))
let cml_delay_rise_ps = 1e12 * (d0_up - c0_up)
let cml_delay_fall_ps = 1e12 * (d0_down - c0_down)
let cml_swing_mv = 1000 * min(c0p_high - c0p_low, c0n_high - c0n_low)
let cml_high_v = min(c0p_high, c0n_high)
let cml_static_low_mv = 1000 * c1_diff
let cml_static_high_mv = 1000 * c2_diff
let cml_iavdd_ma = -1000 * iac
let cml_idvdd_ua = -1e6 * idc
let lv_terminal_max_v = vecmax(vmos)
let lv_bulk_max_v = vecmax(vbulk)
let lv_mos_max_v = (lv_terminal_max_v + lv_bulk_max_v + abs(lv_terminal_max_v - lv_bulk_max_v)) / 2
let hv_mos_max_v = vecmax(vhv)
let hbt_vce_max_v = vecmax(vce)
print hv_delay_rise_ps hv_delay_fall_ps hv_settle_ns hv_high_v hv_low_v hv_iavdd_static_ua hv_idvdd_static_ua
print cml_delay_rise_ps cml_delay_fall_ps cml_swing_mv cml_high_v cml_static_high_mv cml_static_low_mv cml_iavdd_ma cml_idvdd_ua ib_node_v
print lv_terminal_max_v lv_bulk_max_v lv_mos_max_v hv_mos_max_v hbt_vce_max_v
.endc
.end
