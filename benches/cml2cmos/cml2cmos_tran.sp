cml2cmos from a div16-like CML source at 97.66 and 145 MHz
.include header.spice
.include cells.spice
.include spice/cml2cmos.spice

.param f98=97.65625meg f145=145meg
.param edge=40p rsource=3k

* supplies, one pair per copy
va98 avdd98 0 {vdd}
vd98 dvdd98 0 {dvdd}
va145 avdd145 0 {vdd}
vd145 dvdd145 0 {dvdd}
ib98 avdd98 ib98 50u
ib145 avdd145 ib145 50u

* div16 stand-in: CML levels through its 3 kohm latch load
vp98 s98_p 0 pulse({vdd-0.3} {vdd} 1n {edge} {edge} {0.5/f98-edge} {1/f98})
vn98 s98_n 0 pulse({vdd} {vdd-0.3} 1n {edge} {edge} {0.5/f98-edge} {1/f98})
vp145 s145_p 0 pulse({vdd-0.3} {vdd} 1n {edge} {edge} {0.5/f145-edge} {1/f145})
vn145 s145_n 0 pulse({vdd} {vdd-0.3} 1n {edge} {edge} {0.5/f145-edge} {1/f145})
rp98 s98_p inp98 {rsource}
rn98 s98_n inn98 {rsource}
rp145 s145_p inp145 {rsource}
rn145 s145_n inn145 {rsource}
cp98 inp98 0 10f
cn98 inn98 0 10f
cp145 inp145 0 10f
cn145 inn145 0 10f

* devices under test, each loaded by a flop clock pin and wire
x98 avdd98 dvdd98 0 ib98 inp98 inn98 out98 cml2cmos
x145 avdd145 dvdd145 0 ib145 inp145 inn145 out145 cml2cmos
xf98 q98 qn98 out98 qn98 dvdd98 dvdd98 0 sg13g2_dfrbp_1
xf145 q145 qn145 out145 qn145 dvdd145 dvdd145 0 sg13g2_dfrbp_1
cw98 out98 0 20f
cw145 out145 0 20f

.option method=trap reltol=1e-4 trtol=1
.tran 10p 60n

.control
run
set start = 20n
set stop = 60n
let worst_vmos = 0
let worst_vce = 0
foreach f 98 145
  meas tran supply$f MAX v(dvdd$f) from=$start to=$stop
  let half = 0.5 * supply$f
  let diff = v(inp$f) - v(inn$f)
  meas tran in_up$f WHEN diff=0 RISE=1 TD=$start
  let after = in_up$f
  meas tran out_up$f WHEN v(out$f)=$&half RISE=1 TD=$&after
  meas tran in_down$f WHEN diff=0 FALL=1 TD=$&after
  let after = in_down$f
  meas tran out_down$f WHEN v(out$f)=$&half FALL=1 TD=$&after
  meas tran out_next$f WHEN v(out$f)=$&half RISE=2 TD=$start
  meas tran ia$f AVG i(va$f) from=$start to=$stop
  meas tran id$f AVG i(vd$f) from=$start to=$stop
  meas tran ibv$f AVG v(ib$f) from=$start to=$stop

  * every LV MOS and HBT of the copy
  let vmos = vector(23)
  let vmos[0] = vecmax(abs(v(ib$f) - 0))
  let vmos[1] = vecmax(abs(v(x{$f}.xcore.gate_p) - 0))
  let vmos[2] = vecmax(abs(v(ib$f) - v(x{$f}.xcore.gate_p)))
  let vmos[3] = vecmax(abs(v(x{$f}.xcore.gate_n) - 0))
  let vmos[4] = vecmax(abs(v(ib$f) - v(x{$f}.xcore.gate_n)))
  let vmos[5] = vecmax(abs(v(x{$f}.xcore.gate_p) - v(x{$f}.xcore.source)))
  let vmos[6] = vecmax(abs(v(x{$f}.xcore.mirror) - v(x{$f}.xcore.source)))
  let vmos[7] = vecmax(abs(v(x{$f}.xcore.gate_p) - v(x{$f}.xcore.mirror)))
  let vmos[8] = vecmax(abs(v(x{$f}.xcore.gate_n) - v(x{$f}.xcore.source)))
  let vmos[9] = vecmax(abs(v(x{$f}.xcore.amp) - v(x{$f}.xcore.source)))
  let vmos[10] = vecmax(abs(v(x{$f}.xcore.gate_n) - v(x{$f}.xcore.amp)))
  let vmos[11] = vecmax(abs(v(x{$f}.xcore.mirror) - v(dvdd$f)))
  let vmos[12] = vecmax(abs(v(x{$f}.xcore.amp) - v(dvdd$f)))
  let vmos[13] = vecmax(abs(v(x{$f}.xcore.mirror) - v(x{$f}.xcore.amp)))
  let vmos[14] = vecmax(abs(v(x{$f}.xcore.source) - 0))
  let vmos[15] = vecmax(abs(v(ib$f) - v(x{$f}.xcore.source)))
  let vmos[16] = vecmax(abs(v(x{$f}.xcore.amp) - 0))
  let vmos[17] = vecmax(abs(v(x{$f}.xcore.buffer) - 0))
  let vmos[18] = vecmax(abs(v(x{$f}.xcore.amp) - v(x{$f}.xcore.buffer)))
  let vmos[19] = vecmax(abs(v(x{$f}.xcore.buffer) - v(dvdd$f)))
  let vmos[20] = vecmax(abs(v(out$f) - 0))
  let vmos[21] = vecmax(abs(v(x{$f}.xcore.buffer) - v(out$f)))
  let vmos[22] = vecmax(abs(v(out$f) - v(dvdd$f)))
  let vce = vector(2)
  let vce[0] = vecmax(abs(v(avdd$f) - v(x{$f}.xcore.shift_p)))
  let vce[1] = vecmax(abs(v(avdd$f) - v(x{$f}.xcore.shift_n)))
  if vecmax(vmos) > worst_vmos
    let worst_vmos = vecmax(vmos)
  end
  if vecmax(vce) > worst_vce
    let worst_vce = vecmax(vce)
  end

  let delay_rise_ps_$f = 1e12 * (out_up$f - in_up$f)
  let delay_fall_ps_$f = 1e12 * (out_down$f - in_down$f)
  let duty_pct_$f = 100 * (out_down$f - out_up$f) / (out_next$f - out_up$f)
  let iavdd_ma_$f = -1000 * ia$f
  let idvdd_ma_$f = -1000 * id$f
  let ib_node_v_$f = ibv$f
  print delay_rise_ps_$f delay_fall_ps_$f duty_pct_$f iavdd_ma_$f idvdd_ma_$f ib_node_v_$f
end
let lv_mos_max_v = worst_vmos
let hbt_vce_max_v = worst_vce
print lv_mos_max_v hbt_vce_max_v
.endc
.end
