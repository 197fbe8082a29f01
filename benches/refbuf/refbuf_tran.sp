refbuf and refdiv4 from a 312.5 MHz dvdd reference through 50 ohm
.include header.spice
.include cells.spice
.include spice/refbuf.spice
.include spice/out_driver.spice

.param fref=312.5meg
.param edge=50p

* supplies, each block on its own sources
va avdd 0 {vdd}
vd dvdd 0 {dvdd}
vdiv dvdd_div 0 {dvdd}
vload avdd_load 0 {vdd}
ib avdd ib 50u
ibl avdd_load ib_load 50u

* reference source, 50 ohm
vref source 0 pulse(0 {dvdd} 1n {edge/0.8} {edge/0.8} {0.5/fref-edge/0.8} {1/fref})
rsource source ref_in 50
vreset reset_n 0 pwl(0 0 2n 0 2.05n {dvdd})

* devices under test
x1 avdd dvdd 0 ib ref_in ref_p ref_n refbuf
x2 dvdd_div 0 ref_in reset_n clk_logic refdiv4

* loads: a CML pair as the pfd input, a flop as the first logic clock pin
xlb avdd_load 0 ib_load vb_load out_driver_bias
xlp avdd_load 0 vb_load ref_p ref_n lp ln out_driver_pre
xlf q qn clk_logic qn reset_n dvdd_div 0 sg13g2_dfrbp_1
cwire clk_logic 0 20f

.option method=trap reltol=1e-4 trtol=1
.tran 5p 50n

.control
run
set start = 20n
set stop = 50n
meas tran supply MAX v(dvdd) from=$start to=$stop
let half = 0.5 * supply
meas tran hp MAX v(ref_p) from=$start to=$stop
meas tran lp MIN v(ref_p) from=$start to=$stop
meas tran hn MAX v(ref_n) from=$start to=$stop
meas tran lnn MIN v(ref_n) from=$start to=$stop
let diff = v(ref_p) - v(ref_n)
meas tran in_up WHEN v(ref_in)=$&half RISE=1 TD=$start
meas tran out_up WHEN diff=0 RISE=1 TD=$start
meas tran in_down WHEN v(ref_in)=$&half FALL=1 TD=$start
meas tran out_down WHEN diff=0 FALL=1 TD=$start
meas tran out_next WHEN diff=0 RISE=2 TD=$start
let level20 = lp + 0.2 * (hp - lp)
let level80 = lp + 0.8 * (hp - lp)
meas tran tr TRIG v(ref_p) VAL=$&level20 RISE=1 TD=$start TARG v(ref_p) VAL=$&level80 RISE=1 TD=$start
meas tran clk_a WHEN v(clk_logic)=$&half RISE=1 TD=$start
meas tran clk_b WHEN v(clk_logic)=$&half RISE=2 TD=$start
let after = clk_a
meas tran clk_fall WHEN v(clk_logic)=$&half FALL=1 TD=$&after
meas tran ia AVG i(va) from=$start to=$stop
meas tran id AVG i(vd) from=$start to=$stop
meas tran idiv AVG i(vdiv) from=$start to=$stop
meas tran ib_node_v AVG v(ib) from=$start to=$stop

* every LV MOS of refbuf_core
let vmos = vector(8)
let vmos[0] = vecmax(abs(v(x1.xcore.comp)))
let vmos[1] = vecmax(abs(v(dvdd) - v(x1.xcore.comp)))
let vmos[2] = vecmax(abs(v(x1.xcore.true)))
let vmos[3] = vecmax(abs(v(dvdd) - v(x1.xcore.true)))
let vmos[4] = vecmax(abs(v(ref_in)))
let vmos[5] = vecmax(abs(v(dvdd) - v(ref_in)))
let vmos[6] = vecmax(abs(v(x1.xcore.tail)))
let vmos[7] = vecmax(abs(v(ib) - v(x1.xcore.tail)))
let vpass = vector(2)
let vpass[0] = vecmax(abs(v(dvdd) - v(x1.xcore.late)))
let vpass[1] = vecmax(abs(v(x1.xcore.late)))

* every HBT of refbuf_core
let vce = vector(4)
let vce[0] = vecmax(abs(v(x1.xcore.mid_n) - v(x1.xcore.tail)))
let vce[1] = vecmax(abs(v(x1.xcore.mid_p) - v(x1.xcore.tail)))
let vce[2] = vecmax(abs(v(ref_n) - v(x1.xcore.mid_n)))
let vce[3] = vecmax(abs(v(ref_p) - v(x1.xcore.mid_p)))

let swing_mv = 1000 * min(hp - lp, hn - lnn)
let rise_ps = 1e12 * tr
let delay_rise_ps = 1e12 * (out_up - in_up)
let delay_fall_ps = 1e12 * (out_down - in_down)
let duty_error_pct = 100 * ((out_down - out_up) / (out_next - out_up) - 0.5)
let clk_logic_period_ns = 1e9 * (clk_b - clk_a)
let clk_logic_duty_pct = 100 * (clk_fall - clk_a) / (clk_logic_period_ns * 1e-9)
let iavdd_ma = -1000 * ia
let idvdd_ma = -1000 * id
let idvdd_div_ma = -1000 * idiv
let lv_mos_max_v = max(vecmax(vmos), vecmax(vpass))
let hbt_vce_max_v = vecmax(vce)
print swing_mv rise_ps delay_rise_ps delay_fall_ps duty_error_pct
print clk_logic_period_ns clk_logic_duty_pct
print iavdd_ma idvdd_ma idvdd_div_ma ib_node_v lv_mos_max_v hbt_vce_max_v
.endc
.end
