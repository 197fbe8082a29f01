bias start-up, supply ramp with en high, then en raised after the supply
.include header.spice
.include cells.spice
.include spice/bias.spice

* reltol is tightened because the wake-up at the slow corner otherwise stops on a time step that is too small
.option method=trap reltol=1e-4
.param tramp=1u
.param tenable=0
.param tedge=1u
vdd avdd 0 pwl(0 0 {tramp} {vdd})
ven en 0 pwl(0 0 {tenable + 1p} 0 {tenable + tedge} {vdd})
xb avdd 0 en ib_ring ib_sel ib_div ib_acc ib_pfd ib_pump ib_out ib_div16 ib_c2c ib_ref ib_shift vcm bias

* consumer reference devices, a diode-connected npn with a wire load each
.subckt bias_load ib vss
vsense ib diode 0
xq diode diode vss vss npn13G2 Nx=1
xc ib vss cparasitic C=100f
.ends
xring ib_ring 0 bias_load
xsel ib_sel 0 bias_load
xdiv ib_div 0 bias_load
xacc ib_acc 0 bias_load
xpfd ib_pfd 0 bias_load
xpump ib_pump 0 bias_load
xout ib_out 0 bias_load
xdiv16 ib_div16 0 bias_load
xc2c ib_c2c 0 bias_load
xref ib_ref 0 bias_load
xshift ib_shift 0 bias_load

* cmfb gates and both filter c2 on vcm
xcvcm vcm 0 cap_cmim w=40e-6 l=40e-6 m=1

.control
set outputs = ( ring sel div acc pfd pump out div16 c2c ref shift )

* supply ramp, en tied high
let stop = 0
tran 1n 2.5u
let stop = time[length(time) - 1]
if stop lt 2.499u
  echo error: ramp run stopped at $&stop
  quit 1
end
let start = 1u
let worst = -1
foreach name $outputs
  let settle = 1
  let current = i(v.x{$name}.vsense)
  let final = current[length(current) - 1]
  let outside = abs(current - final) gt 0.01 * abs(final)
  let settle = vecmax(time * outside) - start
  let worst = worst * (worst ge settle) + settle * (settle gt worst)
end
let ramp_settle_us = 1e6 * worst
let settle = 1
let final = v(vcm)[length(v(vcm)) - 1]
let settle = vecmax(time * (abs(v(vcm) - final) gt 0.01 * final)) - start
let ramp_vcm_settle_us = 1e6 * settle
let ramp_ib_ua = 1e6 * i(v.xring.vsense)[length(time) - 1]
let ramp_iavdd_ma = -1e3 * i(vdd)[length(time) - 1]
echo ramp_settle_us = $&ramp_settle_us
echo ramp_vcm_settle_us = $&ramp_vcm_settle_us
echo ramp_ib_ua = $&ramp_ib_ua
echo ramp_iavdd_ma = $&ramp_iavdd_ma

* en raised 1.5 us after the supply is up, with a level shifter edge
alterparam tenable=2.5u
alterparam tedge=100p
reset
let stop = 0
tran 1n 4u
let stop = time[length(time) - 1]
if stop lt 3.999u
  echo error: enable run stopped at $&stop
  quit 1
end
let start = 2.5u
let off_ib_ua = 1e6 * vecmax(abs(i(v.xring.vsense)) * (time lt start))
let off_iavdd_ma = -1e3 * vecmin(i(vdd) * (time gt 2u) * (time lt start))
let worst = -1
foreach name $outputs
  let settle = 1
  let current = i(v.x{$name}.vsense)
  let final = current[length(current) - 1]
  let outside = abs(current - final) gt 0.01 * abs(final)
  let settle = vecmax(time * outside) - start
  let worst = worst * (worst ge settle) + settle * (settle gt worst)
end
let enable_settle_us = 1e6 * worst
let settle = 1
let final = v(vcm)[length(v(vcm)) - 1]
let settle = vecmax(time * (abs(v(vcm) - final) gt 0.01 * final)) - start
let enable_vcm_settle_us = 1e6 * settle
echo enable_settle_us = $&enable_settle_us
echo enable_vcm_settle_us = $&enable_vcm_settle_us
echo off_ib_ua = $&off_ib_ua
echo off_iavdd_ma = $&off_iavdd_ma

* terminal voltages
setplot tran1
let window = 1
source benches/bias/bias_stress.inc
echo ramp_lv_worst_v = $&lv_worst
echo ramp_hbt_vce_worst_v = $&hbt_worst
setplot tran2
let window = time ge start
source benches/bias/bias_stress.inc
echo enable_lv_worst_v = $&lv_worst
echo enable_hbt_vce_worst_v = $&hbt_worst
let window = time lt start
source benches/bias/bias_stress.inc
echo off_lv_worst_v = $&lv_worst
echo off_hbt_vce_worst_v = $&hbt_worst
.endc
.end
