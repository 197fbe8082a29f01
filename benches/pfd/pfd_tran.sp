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

* the held cases start from rst asserted and the free ones from rst released
.nodeset v(xrun.xpfd.rst)={vdd-0.85} v(xrun.xpfd.xreset.hd)={vdd}
.nodeset v(xhold.xpfd.rst)={vdd-0.85} v(xhold.xpfd.xreset.hd)={vdd}
.nodeset v(xp100.xpfd.rst)={vdd-1.55} v(xp100.xpfd.xreset.hd)={vdd-1.55}
.nodeset v(xp20.xpfd.rst)={vdd-1.55} v(xp20.xpfd.xreset.hd)={vdd-1.55}
.nodeset v(xz.xpfd.rst)={vdd-1.55} v(xz.xpfd.xreset.hd)={vdd-1.55}
.nodeset v(xm20.xpfd.rst)={vdd-1.55} v(xm20.xpfd.xreset.hd)={vdd-1.55}
.nodeset v(xm100.xpfd.rst)={vdd-1.55} v(xm100.xpfd.xreset.hd)={vdd-1.55}

* rshunt lets the seven cases find one operating point together at fast, which each finds alone
.option method=trap rshunt=1e10
.tran 10p 13n 0 10p

.control
run

* a failed measure keeps what its name held, so each starts at an impossible 1e9 and
* counts as failed while it still holds it. An if condition does not expand the loop
* variable, so the value is copied to check first.
let failed = 0

* pulse widths in the fourth cycle
foreach c p100 p20 z m20 m100
  let up_{$c} = v(x{$c}.up_p) - v(x{$c}.up_n)
  let dn_{$c} = v(x{$c}.dn_p) - v(x{$c}.dn_n)
  let upw_{$c} = 1e9
  let dnw_{$c} = 1e9
  meas tran upw_{$c} trig up_{$c} val=0 rise=1 td=10.4n targ up_{$c} val=0 fall=1 td=10.4n
  meas tran dnw_{$c} trig dn_{$c} val=0 rise=1 td=10.4n targ dn_{$c} val=0 fall=1 td=10.4n
  let up_ps_{$c} = upw_{$c} * 1e12
  let dn_ps_{$c} = dnw_{$c} * 1e12
  let check = upw_{$c}
  if check lt 1e6
    let value = up_ps_{$c}
    echo "up_ps_{$c} = $&value"
  else
    echo "pfd_tran: measure up_ps_{$c} failed"
    let failed = failed + 1
  end
  let check = dnw_{$c}
  if check lt 1e6
    let value = dn_ps_{$c}
    echo "dn_ps_{$c} = $&value"
  else
    echo "pfd_tran: measure dn_ps_{$c} failed"
    let failed = failed + 1
  end
end

* +1 when a reference lead widens up and a lag widens dn
if (upw_p100 lt 1e6) * (dnw_p100 lt 1e6) * (upw_m100 lt 1e6) * (dnw_m100 lt 1e6)
  let sign_lead = (up_ps_p100 gt dn_ps_p100) - (up_ps_p100 lt dn_ps_p100)
  let sign_lag = (dn_ps_m100 gt up_ps_m100) - (dn_ps_m100 lt up_ps_m100)
  echo "sign_lead = $&sign_lead"
  echo "sign_lag = $&sign_lag"
end
if (upw_z lt 1e6) * (dnw_z lt 1e6)
  let reset_ps = (up_ps_z + dn_ps_z) / 2
  let skew_ps = up_ps_z - dn_ps_z
  echo "reset_ps = $&reset_ps"
  echo "skew_ps = $&skew_ps"
end
let rise_up_z = 1e9
let rise_dn_z = 1e9
meas tran rise_up_z when up_z=0 rise=1 td=10.4n
meas tran rise_dn_z when dn_z=0 rise=1 td=10.4n
if (rise_up_z lt 1e6) * (rise_dn_z lt 1e6)
  let edge_skew_ps = (rise_up_z - rise_dn_z) * 1e12
  echo "edge_skew_ps = $&edge_skew_ps"
else
  echo "pfd_tran: measure edge_skew_ps failed"
  let failed = failed + 1
end

* releases: nothing while held, then the pulses of a 100 ps lead
let start_first = 7.5n
let start_late = 10.4n
foreach c run hold
  let up_{$c} = v(x{$c}.up_p) - v(x{$c}.up_n)
  let dn_{$c} = v(x{$c}.dn_p) - v(x{$c}.dn_n)
  let up_held_{$c} = 1e9
  let dn_held_{$c} = 1e9
  let up_release_{$c} = 1e9
  let dn_release_{$c} = 1e9
  meas tran up_held_{$c} max up_{$c} from=0.2n to=5.95n
  meas tran dn_held_{$c} max dn_{$c} from=0.2n to=5.95n
  meas tran up_release_{$c} max up_{$c} from=5.95n to=6.38n
  meas tran dn_release_{$c} max dn_{$c} from=5.95n to=6.38n
  foreach m up_held dn_held up_release dn_release
    let value = {$m}_{$c}
    if value lt 1e6
      echo "{$m}_v_{$c} = $&value"
    else
      echo "pfd_tran: measure {$m}_v_{$c} failed"
      let failed = failed + 1
    end
  end

  let rst_held_{$c} = 1e9
  let rst_free_{$c} = 1e9
  let rst_fall_{$c} = 1e9
  meas tran rst_held_{$c} find v(x{$c}.xpfd.rst) at=5.9n
  meas tran rst_free_{$c} find v(x{$c}.xpfd.rst) at=7.9n
  let rst_mid = (rst_held_{$c} + rst_free_{$c}) / 2
  if rst_mid lt 1e6
    meas tran rst_fall_{$c} when v(x{$c}.xpfd.rst)=$&rst_mid fall=1 td=5.9n
  end
  let check = rst_fall_{$c}
  if check lt 1e6
    let release_ps_{$c} = (rst_fall_{$c} - 6n) * 1e12
    let value = release_ps_{$c}
    echo "release_ps_{$c} = $&value"
  else
    echo "pfd_tran: measure release_ps_{$c} failed"
    let failed = failed + 1
  end

  foreach when first late
    foreach side up dn
      let start = start_{$when}
      let {$side}w_{$when}_{$c} = 1e9
      meas tran {$side}w_{$when}_{$c} trig {$side}_{$c} val=0 rise=1 td=$&start targ {$side}_{$c} val=0 fall=1 td=$&start
      let value = {$side}w_{$when}_{$c}
      if value lt 1e6
        let {$side}_ps_{$when}_{$c} = value * 1e12
        let value = {$side}_ps_{$when}_{$c}
        echo "{$side}_ps_{$when}_{$c} = $&value"
        if value gt 1000
          echo "pfd_tran: {$side} pulse of $&value ps after the release of {$c}, an edge was missed"
          let failed = failed + 1
        end
      else
        echo "pfd_tran: measure {$side}_ps_{$when}_{$c} failed"
        let failed = failed + 1
      end
    end
  end
end

* released and held rst against the settled clock levels of both flops; the clocks
* are high from 8.5 to 9.4 ns and low from 10.1 to 11 ns in both cases
foreach c run hold
  let rst_low_{$c} = 1e9
  let rst_high_{$c} = 1e9
  meas tran rst_low_{$c} max v(x{$c}.xpfd.rst) from=7.4n to=7.9n
  meas tran rst_high_{$c} min v(x{$c}.xpfd.rst) from=3.0n to=5.9n
  let clock_low_{$c} = -1e9
  let clock_high_{$c} = -1e9
  foreach flop xref xfb
    foreach side p n
      let low_{$flop}_{$side}_{$c} = 1e9
      let high_{$flop}_{$side}_{$c} = 1e9
    end
    meas tran low_{$flop}_p_{$c} avg v(x{$c}.xpfd.{$flop}.ckl_p) from=10.1n to=11n
    meas tran high_{$flop}_p_{$c} avg v(x{$c}.xpfd.{$flop}.ckl_p) from=8.5n to=9.4n
    meas tran low_{$flop}_n_{$c} avg v(x{$c}.xpfd.{$flop}.ckl_n) from=8.5n to=9.4n
    meas tran high_{$flop}_n_{$c} avg v(x{$c}.xpfd.{$flop}.ckl_n) from=10.1n to=11n
    foreach side p n
      let value = low_{$flop}_{$side}_{$c}
      let level = clock_low_{$c}
      if value gt level
        let clock_low_{$c} = value
      end
      let value = high_{$flop}_{$side}_{$c}
      let level = clock_high_{$c}
      if value gt level
        let clock_high_{$c} = value
      end
    end
  end
  let check = (rst_low_{$c} lt 1e6) * (rst_high_{$c} lt 1e6) * (clock_low_{$c} lt 1e6) * (clock_high_{$c} lt 1e6)
  if check
    let released_mv_{$c} = (clock_low_{$c} - rst_low_{$c}) * 1e3
    let asserted_mv_{$c} = (rst_high_{$c} - clock_high_{$c}) * 1e3
    let value = released_mv_{$c}
    echo "rst_released_mv_{$c} = $&value"
    if value lt 100
      echo "pfd_tran: released rst only $&value mV below the clock low level in {$c}"
      let failed = failed + 1
    end
    let value = asserted_mv_{$c}
    echo "rst_held_mv_{$c} = $&value"
    if value lt 150
      echo "pfd_tran: held rst only $&value mV above the clock high level in {$c}"
      let failed = failed + 1
    end
  else
    echo "pfd_tran: measure of the rst levels in {$c} failed"
    let failed = failed + 1
  end
end

* master of each flop over the 80 ps after every rising clock edge at its latch pair;
* a master that reaches zero there has lost the edge
let least_master_mv = 1e9
foreach c p100 p20 z m20 m100
  foreach flop xref xfb
    let clock_{$flop}_{$c} = v(x{$c}.xpfd.{$flop}.ckl_p) - v(x{$c}.xpfd.{$flop}.ckl_n)
    let master_{$flop}_{$c} = v(x{$c}.xpfd.{$flop}.m_p) - v(x{$c}.xpfd.{$flop}.m_n)
    foreach k 1 2 3 4
      let edge_{$flop}_{$c}_{$k} = 1e9
      meas tran edge_{$flop}_{$c}_{$k} when clock_{$flop}_{$c}=0 rise=$k td=0
      let check = edge_{$flop}_{$c}_{$k}
      if check lt 1e6
        let from = edge_{$flop}_{$c}_{$k}
        let to = from + 80p
        let least_{$flop}_{$c}_{$k} = 1e9
        meas tran least_{$flop}_{$c}_{$k} min master_{$flop}_{$c} from=$&from to=$&to
        let value = least_{$flop}_{$c}_{$k} * 1e3
        if value lt least_master_mv
          let least_master_mv = value
        end
        if value le 0
          echo "pfd_tran: master of {$flop} in {$c} lost clock edge {$k}"
          let failed = failed + 1
        end
      else
        echo "pfd_tran: clock edge {$k} of {$flop} in {$c} not found"
        let failed = failed + 1
      end
    end
  end
end

* only the edges after the release count in these two
foreach c run hold
  foreach flop xref xfb
    let clock_{$flop}_{$c} = v(x{$c}.xpfd.{$flop}.ckl_p) - v(x{$c}.xpfd.{$flop}.ckl_n)
    let master_{$flop}_{$c} = v(x{$c}.xpfd.{$flop}.m_p) - v(x{$c}.xpfd.{$flop}.m_n)
    foreach k 1 2
      let edge_{$flop}_{$c}_{$k} = 1e9
      meas tran edge_{$flop}_{$c}_{$k} when clock_{$flop}_{$c}=0 rise=$k td=6.5n
      let check = edge_{$flop}_{$c}_{$k}
      if check lt 1e6
        let from = edge_{$flop}_{$c}_{$k}
        let to = from + 80p
        let least_{$flop}_{$c}_{$k} = 1e9
        meas tran least_{$flop}_{$c}_{$k} min master_{$flop}_{$c} from=$&from to=$&to
        let value = least_{$flop}_{$c}_{$k} * 1e3
        if value lt least_master_mv
          let least_master_mv = value
        end
        if value le 0
          echo "pfd_tran: master of {$flop} in {$c} lost clock edge {$k}"
          let failed = failed + 1
        end
      else
        echo "pfd_tran: clock edge {$k} of {$flop} in {$c} not found"
        let failed = failed + 1
      end
    end
  end
end
echo "least_master_mv = $&least_master_mv"

* flop tails with the clocks settled high (8.5 to 9.4 ns) and low (10.1 to 11 ns);
* the least over the whole run is printed with the stress figures below
let least_settled_tail_v = 1e9
foreach c p100 p20 z m20 m100 run hold
  foreach flop xref xfb
    let master_tail_{$flop}_{$c} = v(x{$c}.xpfd.{$flop}.tm) - v(x{$c}.xpfd.{$flop}.sm)
    let slave_tail_{$flop}_{$c} = v(x{$c}.xpfd.{$flop}.ts) - v(x{$c}.xpfd.{$flop}.ss)
    foreach tail master slave
      let {$tail}_high_{$flop}_{$c} = 1e9
      let {$tail}_low_{$flop}_{$c} = 1e9
      meas tran {$tail}_high_{$flop}_{$c} avg {$tail}_tail_{$flop}_{$c} from=8.5n to=9.4n
      meas tran {$tail}_low_{$flop}_{$c} avg {$tail}_tail_{$flop}_{$c} from=10.1n to=11n
      foreach phase high low
        let value = {$tail}_{$phase}_{$flop}_{$c}
        if value lt least_settled_tail_v
          let least_settled_tail_v = value
        end
      end
    end
  end
end
if least_settled_tail_v lt 1e6
  echo "least_settled_tail_vce_v = $&least_settled_tail_v"
else
  echo "pfd_tran: measure least_settled_tail_vce_v failed"
  let failed = failed + 1
end

* supply current running and held
let ipfd = 1e9
let ipfd_held = 1e9
meas tran ipfd avg i(v.xz.vpfd) from=9.6n to=12.8n
meas tran ipfd_held avg i(v.xrun.vpfd) from=2.0n to=5.2n
if ipfd lt 1e6
  let iavdd_ma = -ipfd * 1e3
  echo "iavdd_ma = $&iavdd_ma"
else
  echo "pfd_tran: measure iavdd_ma failed"
  let failed = failed + 1
end
if ipfd_held lt 1e6
  let iavdd_held_ma = -ipfd_held * 1e3
  echo "iavdd_held_ma = $&iavdd_held_ma"
else
  echo "pfd_tran: measure iavdd_held_ma failed"
  let failed = failed + 1
end

* worst terminal voltages over every pfd; source replaces the circuit, so it comes last
let worst_vce_v = 0
let worst_hv_vdb_v = 0
let hv_switch_vdb_v = 0
let least_tail_vce_v = 1e9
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
  if tail_case < least_tail_vce_v
    let least_tail_vce_v = tail_case
  end
  echo "worst_vce_v_{$c} = $&vce_case"
end
echo "worst_vce_v = $&worst_vce_v"
echo "worst_hv_vdb_v = $&worst_hv_vdb_v"
echo "hv_switch_vdb_v = $&hv_switch_vdb_v"
echo "least_tail_vce_v = $&least_tail_vce_v"

if failed gt 0
  echo "pfd_tran: $&failed measures failed"
  quit 1
end
.endc
.end
