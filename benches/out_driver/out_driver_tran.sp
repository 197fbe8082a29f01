out_driver into 150 fF per side at 1.5625 and 1.72 GHz
.include header.spice
.include cells.spice
.include spice/out_driver.spice

.param f1562=1.5625g f1720=1.72g
.param edge=35p

* supplies, one avdd source per copy so each current is read alone
vsrc avdd_src 0 {vdd}
va1562 avdd1562 0 {vdd}
va1720 avdd1720 0 {vdd}
ib1562 avdd1562 ib1562 50u
ib1720 avdd1720 ib1720 50u
ibs1562 avdd_src ibs1562 50u
ibs1720 avdd_src ibs1720 50u

* tap0 stand-ins: a copy of the first CML stage driven by ideal edges
vp1562 d1562_p 0 pulse({vdd} {vdd-0.3} 0 {edge} {edge} {0.5/f1562-edge} {1/f1562})
vn1562 d1562_n 0 pulse({vdd-0.3} {vdd} 0 {edge} {edge} {0.5/f1562-edge} {1/f1562})
vp1720 d1720_p 0 pulse({vdd} {vdd-0.3} 0 {edge} {edge} {0.5/f1720-edge} {1/f1720})
vn1720 d1720_n 0 pulse({vdd-0.3} {vdd} 0 {edge} {edge} {0.5/f1720-edge} {1/f1720})
xsb1562 avdd_src 0 ibs1562 vbs1562 out_driver_bias
xsb1720 avdd_src 0 ibs1720 vbs1720 out_driver_bias
xs1562 avdd_src 0 vbs1562 d1562_p d1562_n tap1562_p tap1562_n out_driver_pre
xs1720 avdd_src 0 vbs1720 d1720_p d1720_n tap1720_p tap1720_n out_driver_pre

* devices under test, 150 fF per side
x1562 avdd1562 0 ib1562 tap1562_p tap1562_n outp1562 outn1562 out_driver
x1720 avdd1720 0 ib1720 tap1720_p tap1720_n outp1720 outn1720 out_driver
cp1562 outp1562 0 150f
cn1562 outn1562 0 150f
cp1720 outp1720 0 150f
cn1720 outn1720 0 150f

.option method=trap
.tran 5p 12n

.control
run
set start = 8n
set stop = 12n
let worst_vce = 0
let worst_vmos = 0
foreach f 1562 1720
  meas tran hp$f MAX v(outp$f) from=$start to=$stop
  meas tran lp$f MIN v(outp$f) from=$start to=$stop
  meas tran hn$f MAX v(outn$f) from=$start to=$stop
  meas tran ln$f MIN v(outn$f) from=$start to=$stop
  let side_p = hp$f - lp$f
  let side_n = hn$f - ln$f
  let level20 = lp$f + 0.2 * side_p
  let level80 = lp$f + 0.8 * side_p
  meas tran tr$f TRIG v(outp$f) VAL=$&level20 RISE=1 TD=$start TARG v(outp$f) VAL=$&level80 RISE=1 TD=$start
  meas tran tf$f TRIG v(outp$f) VAL=$&level80 FALL=1 TD=$start TARG v(outp$f) VAL=$&level20 FALL=1 TD=$start
  let diff = v(outp$f) - v(outn$f)
  meas tran up$f WHEN diff=0 RISE=1 TD=$start
  let after = up$f
  meas tran down$f WHEN diff=0 FALL=1 TD=$&after
  meas tran next$f WHEN diff=0 RISE=2 TD=$start
  meas tran ia$f AVG i(va$f) from=$start to=$stop
  meas tran ibv$f AVG v(ib$f) from=$start to=$stop

  * every HBT and MOS of the copy
  let vce = vector(7)
  let vce[0] = vecmax(abs(v(ib$f) - v(x{$f}.xbias.emitter)))
  let vce[1] = vecmax(abs(v(x{$f}.mid_n) - v(x{$f}.xpre.tail)))
  let vce[2] = vecmax(abs(v(x{$f}.mid_p) - v(x{$f}.xpre.tail)))
  let vce[3] = vecmax(abs(v(x{$f}.xpre.tail) - v(x{$f}.xpre.emitter)))
  let vce[4] = vecmax(abs(v(outn$f) - v(x{$f}.xmain.tail)))
  let vce[5] = vecmax(abs(v(outp$f) - v(x{$f}.xmain.tail)))
  let vce[6] = vecmax(abs(v(x{$f}.xmain.tail) - v(x{$f}.xmain.emitter)))
  if vecmax(vce) > worst_vce
    let worst_vce = vecmax(vce)
  end
  let vmos = vector(3)
  let vmos[0] = vecmax(abs(v(ib$f) - v(x{$f}.vbn)))
  let vmos[1] = vecmax(abs(v(x{$f}.xbias.drain) - v(x{$f}.vbn)))
  let vmos[2] = vecmax(abs(v(ib$f) - v(x{$f}.xbias.drain)))
  if vecmax(vmos) > worst_vmos
    let worst_vmos = vecmax(vmos)
  end

  let swing_mv_$f = 1000 * min(side_p, side_n)
  let rise_ps_$f = 1e12 * tr$f
  let fall_ps_$f = 1e12 * tf$f
  let duty_error_pct_$f = 100 * ((down$f - up$f) / (next$f - up$f) - 0.5)
  let iavdd_ma_$f = -1000 * ia$f
  let ib_node_v_$f = ibv$f
  print swing_mv_$f rise_ps_$f fall_ps_$f duty_error_pct_$f iavdd_ma_$f ib_node_v_$f
end
let hbt_vce_max_v = worst_vce
let lv_mos_max_v = worst_vmos
print lv_mos_max_v hbt_vce_max_v
echo "out_driver has no dvdd pin"
.endc
.end
