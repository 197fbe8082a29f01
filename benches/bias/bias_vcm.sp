bias vcm load regulation at 100 uA either way
.include header.spice
.include cells.spice
.include spice/bias.spice

.option method=trap
vdd avdd 0 {vdd}
ven en 0 {vdd}
xb avdd 0 en ib_ring ib_sel ib_div ib_acc ib_pfd ib_pump ib_out ib_div16 ib_c2c ib_ref ib_shift vcm bias
vload load 0 0.8
vring ib_ring load 0
vsel ib_sel load 0
vdiv ib_div load 0
vacc ib_acc load 0
vpfd ib_pfd load 0
vpump ib_pump load 0
vout ib_out load 0
vdiv16 ib_div16 load 0
vc2c ib_c2c load 0
vref ib_ref load 0
vshift ib_shift load 0

* both filter sides through the hold switch: c2, and r in series with c1
xc2 vcm 0 cap_cmim w=40e-6 l=40e-6 m=1
xr vcm filter 0 rppd w=1e-6 l=24.5e-6 m=2 b=0
xc1 filter 0 cap_cmim w=100e-6 l=100e-6 m=4

* positive draws current out of vcm
.param idraw=0
iload vcm 0 pwl(0 0 1u 0 1.001u {idraw} 2u {idraw} 2.002u {-idraw})

.control
let points = 0
dc iload -100u 100u 100u
let points = length(v(vcm))
if points ne 3
  echo error: load sweep did not run
  quit 1
end
let sinking = 1e3 * (v(vcm)[0] - v(vcm)[1])
let sourcing = 1e3 * (v(vcm)[2] - v(vcm)[1])
let vcm = v(vcm)[1]
let iavdd_ma = -1e3 * i(vdd)[1]
echo vcm = $&vcm
echo iavdd_ma = $&iavdd_ma
echo vcm_sink_100ua_mv = $&sinking
echo vcm_source_100ua_mv = $&sourcing

* steps of 100 uA out, then 100 uA in
alterparam idraw=100u
reset
let stop = 0
tran 1n 3u
let stop = time[length(time) - 1]
if stop lt 2.999u
  echo error: step run stopped at $&stop
  quit 1
end
let rest = v(vcm)[length(time) - 1]
let before = vecmax(v(vcm) * (time lt 1u) * (time gt 0.9u))
let dip_mv = 1e3 * (before - vecmin(v(vcm) + 10 * (time lt 1u) + 10 * (time gt 2u)))
let rise_mv = 1e3 * (vecmax(v(vcm) * (time gt 2u)) - before)
let settle = 1
let settle = vecmax(time * (abs(v(vcm) - rest) gt 1m) * (time gt 2u)) - 2.002u
let step_settle_ns = 1e9 * settle
echo vcm_step_dip_mv = $&dip_mv
echo vcm_step_rise_mv = $&rise_mv
echo vcm_step_settle_ns = $&step_settle_ns

* terminal voltages over both analyses
setplot dc1
let window = 1
source benches/bias/bias_stress.inc
echo dc_lv_worst_v = $&lv_worst
echo dc_hbt_vce_worst_v = $&hbt_worst
setplot tran1
let window = 1
source benches/bias/bias_stress.inc
echo step_lv_worst_v = $&lv_worst
echo step_hbt_vce_worst_v = $&hbt_worst
.endc
.end
