pfd tristate bench, feedback offsets of +100, +20, 0, -20 and -100 ps, and releases from run low and hold high
.include header.spice
.include cells.spice
.include spice/pfd.spice
.include spice/pump_filter.spice

.param tr=40p per=3.2n t0=1.6n trelease=6n

* one pfd driven through 3 kohm and loaded by its own pump
* the feedback follows the reference by offset, from cycle start on
.subckt case avdd_bias avdd_pump vcm fast pump_hold hold run offset=0 start=0
vpfd avdd 0 {vdd}
ipfd avdd_bias ib 50u
ipump avdd_bias ibp 50u
vref_p rs_p 0 pulse({vdd-0.3} {vdd} {t0-tr/2} {tr} {tr} {per/2-tr} {per})
vref_n rs_n 0 pulse({vdd} {vdd-0.3} {t0-tr/2} {tr} {tr} {per/2-tr} {per})
vfb_p fs_p 0 pulse({vdd-0.3} {vdd} {t0+start*per+offset-tr/2} {tr} {tr} {per/2-tr} {per})
vfb_n fs_n 0 pulse({vdd} {vdd-0.3} {t0+start*per+offset-tr/2} {tr} {tr} {per/2-tr} {per})
rref_p rs_p ref_p 3k
rref_n rs_n ref_n 3k
rfb_p fs_p fb_p 3k
rfb_n fs_n fb_n 3k
xpfd avdd 0 ib ref_p ref_n fb_p fb_n hold run up_p up_n dn_p dn_n pfd
xload avdd_pump 0 ibp vcm up_p up_n dn_p dn_n fast pump_hold vctl_p vctl_n pump_filter
.ends

vbias avdd_bias 0 {vdd}
vpump avdd_pump 0 {vdd}
vcm vcm_source 0 1.2
rcm vcm_source vcm 200
vfast fast 0 0
vpump_hold pump_hold 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* offsets
xp100 avdd_bias avdd_pump vcm fast pump_hold low high case offset=100p
xp20 avdd_bias avdd_pump vcm fast pump_hold low high case offset=20p
xz avdd_bias avdd_pump vcm fast pump_hold low high case offset=0
xm20 avdd_bias avdd_pump vcm fast pump_hold low high case offset=-20p
xm100 avdd_bias avdd_pump vcm fast pump_hold low high case offset=-100p

* run released while the reference runs, the feedback starting two cycles later
vrun run_release 0 pwl(0 0 {trelease-50p} 0 {trelease+50p} {vdd})
xrun avdd_bias avdd_pump vcm fast pump_hold low run_release case offset=100p start=2

* hold released with both clocks running
vhold hold_release 0 pwl(0 {vdd} {trelease-50p} {vdd} {trelease+50p} 0)
xhold avdd_bias avdd_pump vcm fast pump_hold hold_release high case offset=100p

.option method=trap
.tran 10p 13n 0 10p

.control
run

* pulse widths in the fourth cycle
foreach c p100 p20 z m20 m100
  let up_{$c} = v(x{$c}.up_p) - v(x{$c}.up_n)
  let dn_{$c} = v(x{$c}.dn_p) - v(x{$c}.dn_n)
  meas tran upw_{$c} trig up_{$c} val=0 rise=1 td=10.4n targ up_{$c} val=0 fall=1 td=10.4n
  meas tran dnw_{$c} trig dn_{$c} val=0 rise=1 td=10.4n targ dn_{$c} val=0 fall=1 td=10.4n
  let up_ps_{$c} = upw_{$c} * 1e12
  let dn_ps_{$c} = dnw_{$c} * 1e12
  let value = up_ps_{$c}
  echo "up_ps_{$c} = $&value"
  let value = dn_ps_{$c}
  echo "dn_ps_{$c} = $&value"
end

* +1 when a reference lead widens up and a lag widens dn
let sign_lead = (up_ps_p100 gt dn_ps_p100) - (up_ps_p100 lt dn_ps_p100)
let sign_lag = (dn_ps_m100 gt up_ps_m100) - (dn_ps_m100 lt up_ps_m100)
let reset_ps = (up_ps_z + dn_ps_z) / 2
let skew_ps = up_ps_z - dn_ps_z
meas tran rise_up_z when up_z=0 rise=1 td=10.4n
meas tran rise_dn_z when dn_z=0 rise=1 td=10.4n
let edge_skew_ps = (rise_up_z - rise_dn_z) * 1e12
echo "sign_lead = $&sign_lead"
echo "sign_lag = $&sign_lag"
echo "reset_ps = $&reset_ps"
echo "skew_ps = $&skew_ps"
echo "edge_skew_ps = $&edge_skew_ps"

* releases: nothing while held, then the pulses of a 100 ps lead
foreach c run hold
  let up_{$c} = v(x{$c}.up_p) - v(x{$c}.up_n)
  let dn_{$c} = v(x{$c}.dn_p) - v(x{$c}.dn_n)
  meas tran up_held_{$c} max up_{$c} from=0.2n to=5.95n
  meas tran dn_held_{$c} max dn_{$c} from=0.2n to=5.95n
  meas tran up_release_{$c} max up_{$c} from=5.95n to=6.38n
  meas tran dn_release_{$c} max dn_{$c} from=5.95n to=6.38n
  let value = up_held_{$c}
  echo "up_held_v_{$c} = $&value"
  let value = dn_held_{$c}
  echo "dn_held_v_{$c} = $&value"
  let value = up_release_{$c}
  echo "up_release_v_{$c} = $&value"
  let value = dn_release_{$c}
  echo "dn_release_v_{$c} = $&value"

  meas tran rst_held_{$c} find v(x{$c}.xpfd.rst) at=5.9n
  meas tran rst_free_{$c} find v(x{$c}.xpfd.rst) at=7.9n
  let rst_mid = (rst_held_{$c} + rst_free_{$c}) / 2
  meas tran rst_fall_{$c} when v(x{$c}.xpfd.rst)=$&rst_mid fall=1 td=5.9n
  let release_ps_{$c} = (rst_fall_{$c} - 6n) * 1e12
  let value = release_ps_{$c}
  echo "release_ps_{$c} = $&value"

  meas tran upw_first_{$c} trig up_{$c} val=0 rise=1 td=7.5n targ up_{$c} val=0 fall=1 td=7.5n
  meas tran dnw_first_{$c} trig dn_{$c} val=0 rise=1 td=7.5n targ dn_{$c} val=0 fall=1 td=7.5n
  meas tran upw_late_{$c} trig up_{$c} val=0 rise=1 td=10.4n targ up_{$c} val=0 fall=1 td=10.4n
  meas tran dnw_late_{$c} trig dn_{$c} val=0 rise=1 td=10.4n targ dn_{$c} val=0 fall=1 td=10.4n
  let up_ps_first_{$c} = upw_first_{$c} * 1e12
  let dn_ps_first_{$c} = dnw_first_{$c} * 1e12
  let up_ps_late_{$c} = upw_late_{$c} * 1e12
  let dn_ps_late_{$c} = dnw_late_{$c} * 1e12
  let value = up_ps_first_{$c}
  echo "up_ps_first_{$c} = $&value"
  let value = dn_ps_first_{$c}
  echo "dn_ps_first_{$c} = $&value"
  let value = up_ps_late_{$c}
  echo "up_ps_late_{$c} = $&value"
  let value = dn_ps_late_{$c}
  echo "dn_ps_late_{$c} = $&value"
end

* supply current running and held
meas tran ipfd avg i(v.xz.vpfd) from=9.6n to=12.8n
meas tran ipfd_held avg i(v.xrun.vpfd) from=2.0n to=5.2n
let iavdd_ma = -ipfd * 1e3
let iavdd_held_ma = -ipfd_held * 1e3
echo "iavdd_ma = $&iavdd_ma"
echo "iavdd_held_ma = $&iavdd_held_ma"

* worst terminal voltages over every pfd; source replaces the circuit, so it comes last
let worst_vce_v = 0
let worst_hv_vdb_v = 0
let hv_switch_vdb_v = 0
foreach c xp100 xp20 xz xm20 xm100 xrun xhold
  set pfd = {$c}.xpfd
  set avdd = {$c}.avdd
  set ib = {$c}.ib
  set up_p = {$c}.up_p
  set up_n = {$c}.up_n
  set dn_p = {$c}.dn_p
  set dn_n = {$c}.dn_n
  source benches/pfd/pfd_stress.inc
  if vce_case > worst_vce_v
    let worst_vce_v = vce_case
  end
  if hv_vdb_case > worst_hv_vdb_v
    let worst_hv_vdb_v = hv_vdb_case
  end
  if switch_vdb_case > hv_switch_vdb_v
    let hv_switch_vdb_v = switch_vdb_case
  end
  echo "worst_vce_v_{$c} = $&vce_case"
end
echo "worst_vce_v = $&worst_vce_v"
echo "worst_hv_vdb_v = $&worst_hv_vdb_v"
echo "hv_switch_vdb_v = $&hv_switch_vdb_v"
.endc
.end
