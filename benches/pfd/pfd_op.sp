pfd operating point with the bias block, held in reset, clocks balanced or static high, each reached by a ramp of avdd
.include header.spice
.include cells.spice
.include spice/bias.spice
.include spice/pfd.spice

vdd avdd 0 {vdd}
ven en 0 {vdd}
xb avdd 0 en ib_ring ib_sel ib_div ib_acc ib_pfd ib_pump ib_out ib_div16 ib_c2c ib_ref ib_shift vcm bias

* other outputs into 0.7 V
vload load 0 0.7
vring ib_ring load 0
vsel ib_sel load 0
vdiv ib_div load 0
vacc ib_acc load 0
vpump ib_pump load 0
vout ib_out load 0
vdiv16 ib_div16 load 0
vc2c ib_c2c load 0
vref ib_ref load 0
vshift ib_shift load 0

* clocks at the cml common mode through 1 kohm
vpfd avdd_pfd avdd 0
vhold hold 0 0
vrun run 0 0
vref_p ref_sp avdd -0.15
vref_n ref_sn avdd -0.15
vfb_p fb_sp avdd -0.15
vfb_n fb_sn avdd -0.15
rref_p ref_sp ref_p 1k
rref_n ref_sn ref_n 1k
rfb_p fb_sp fb_p 1k
rfb_n fb_sn fb_n 1k
xpfd avdd_pfd 0 ib_pfd ref_p ref_n fb_p fb_n hold run up_p up_n dn_p dn_n pfd

.option method=trap
.csparam supply={vdd}
.control
* levels follow the corner's supply; alter takes a number, so they are vectors here
let high = supply
let clock_low = -0.3
let step = supply / 50

* a ramp that stops short of the supply or ends in nan leaves the point failed
let failed = 0
let ok_run_low = 0
let ok_hold = 0
let ok_hold_high = 0
let ok_run_low_high = 0

* run low, balanced
dc vdd 0 $&supply $&step
let last = length(v(up_p)) - 1
let reached = abs(v(avdd)[last] - supply) lt 1m
let up_v_run_low = v(up_p)[last] - v(up_n)[last]
let dn_v_run_low = v(dn_p)[last] - v(dn_n)[last]
let iavdd_ma_run_low = -1e3 * i(vpfd)[last]
let ok_run_low = reached * (abs(up_v_run_low) lt 10) * (abs(dn_v_run_low) lt 10) * (abs(iavdd_ma_run_low) lt 1e3)
if ok_run_low
  echo "up_v_run_low = $&up_v_run_low"
  echo "dn_v_run_low = $&dn_v_run_low"
  echo "iavdd_ma_run_low = $&iavdd_ma_run_low"
else
  echo "pfd_op: no operating point with run low"
  let failed = failed + 1
end

* hold high and run high, balanced
alter vhold dc = $&high
alter vrun dc = $&high
dc vdd 0 $&supply $&step
let last = length(v(up_p)) - 1
let reached = abs(v(avdd)[last] - supply) lt 1m
let up_v_hold = v(up_p)[last] - v(up_n)[last]
let dn_v_hold = v(dn_p)[last] - v(dn_n)[last]
let iavdd_ma_hold = -1e3 * i(vpfd)[last]
let ok_hold = reached * (abs(up_v_hold) lt 10) * (abs(dn_v_hold) lt 10) * (abs(iavdd_ma_hold) lt 1e3)
if ok_hold
  echo "up_v_hold = $&up_v_hold"
  echo "dn_v_hold = $&dn_v_hold"
  echo "iavdd_ma_hold = $&iavdd_ma_hold"
else
  echo "pfd_op: no operating point with hold high"
  let failed = failed + 1
end

* hold high and run high, both clocks static high
alter vref_p dc = 0
alter vref_n dc = $&clock_low
alter vfb_p dc = 0
alter vfb_n dc = $&clock_low
dc vdd 0 $&supply $&step
let last = length(v(up_p)) - 1
let reached = abs(v(avdd)[last] - supply) lt 1m
let up_v_hold_high = v(up_p)[last] - v(up_n)[last]
let dn_v_hold_high = v(dn_p)[last] - v(dn_n)[last]
let iavdd_ma_hold_high = -1e3 * i(vpfd)[last]
let ok_hold_high = reached * (abs(up_v_hold_high) lt 10) * (abs(dn_v_hold_high) lt 10) * (abs(iavdd_ma_hold_high) lt 1e3)
if ok_hold_high
  echo "up_v_hold_high = $&up_v_hold_high"
  echo "dn_v_hold_high = $&dn_v_hold_high"
  echo "iavdd_ma_hold_high = $&iavdd_ma_hold_high"
else
  echo "pfd_op: no operating point with hold high and clocks high"
  let failed = failed + 1
end

* run low, both clocks static high
alter vhold dc = 0
alter vrun dc = 0
dc vdd 0 $&supply $&step
let last = length(v(up_p)) - 1
let reached = abs(v(avdd)[last] - supply) lt 1m
let up_v_run_low_high = v(up_p)[last] - v(up_n)[last]
let dn_v_run_low_high = v(dn_p)[last] - v(dn_n)[last]
let iavdd_ma_run_low_high = -1e3 * i(vpfd)[last]
let iavdd_bias_ma = -1e3 * (i(vdd)[last] - i(vpfd)[last])
let ok_run_low_high = reached * (abs(up_v_run_low_high) lt 10) * (abs(dn_v_run_low_high) lt 10) * (abs(iavdd_ma_run_low_high) lt 1e3) * (abs(iavdd_bias_ma) lt 1e3)
if ok_run_low_high
  echo "up_v_run_low_high = $&up_v_run_low_high"
  echo "dn_v_run_low_high = $&dn_v_run_low_high"
  echo "iavdd_ma_run_low_high = $&iavdd_ma_run_low_high"
  echo "iavdd_bias_ma = $&iavdd_bias_ma"
else
  echo "pfd_op: no operating point with run low and clocks high"
  let failed = failed + 1
end

* stress of each point; source replaces the circuit, so it comes after the last analysis
set avdd = avdd_pfd
set ib = ib_pfd
set up_p = up_p
set up_n = up_n
set dn_p = dn_p
set dn_n = dn_n
set pfd = xpfd
if ok_run_low
  setplot dc1
  source benches/pfd/pfd_stress.inc
  echo "worst_vce_v_run_low = $&vce_case"
  echo "worst_hv_vdb_v_run_low = $&hv_vdb_case"
  echo "hv_switch_vdb_v_run_low = $&switch_vdb_case"
end
if ok_hold
  setplot dc2
  source benches/pfd/pfd_stress.inc
  echo "worst_vce_v_hold = $&vce_case"
  echo "worst_hv_vdb_v_hold = $&hv_vdb_case"
  echo "hv_switch_vdb_v_hold = $&switch_vdb_case"
end
if ok_hold_high
  setplot dc3
  source benches/pfd/pfd_stress.inc
  echo "worst_vce_v_hold_high = $&vce_case"
  echo "worst_hv_vdb_v_hold_high = $&hv_vdb_case"
  echo "hv_switch_vdb_v_hold_high = $&switch_vdb_case"
end
if ok_run_low_high
  setplot dc4
  source benches/pfd/pfd_stress.inc
  echo "worst_vce_v_run_low_high = $&vce_case"
  echo "worst_hv_vdb_v_run_low_high = $&hv_vdb_case"
  echo "hv_switch_vdb_v_run_low_high = $&switch_vdb_case"
  let window = v(avdd) * 0
  let window[last] = 1
  source benches/bias/bias_stress.inc
  echo "worst_lv_v = $&lv_worst"
  echo "worst_vce_v_bias = $&hbt_worst"
end

if failed gt 0
  echo "pfd_op: $&failed operating points failed"
  quit 1
end
.endc
.end
