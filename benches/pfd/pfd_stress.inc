* worst terminal voltages of one pfd in the current plot
* pfd names the instance, avdd, ib, up_p, up_n, dn_p and dn_n its nets
.control
let vce_case = vecmax(abs(v($ib)-v({$pfd}.xbias.ref)))

foreach flop xref xfb
  set f = {$pfd}.{$flop}
  let flop_each = vector(16) * 0
  let flop_each[0] = vecmax(abs(v($avdd)-v({$f}.cke_p)))
  let flop_each[1] = vecmax(abs(v({$f}.ckl_p)-v({$f}.tf_p)))
  let flop_each[2] = vecmax(abs(v($avdd)-v({$f}.cke_n)))
  let flop_each[3] = vecmax(abs(v({$f}.ckl_n)-v({$f}.tf_n)))
  let flop_each[4] = vecmax(abs(v({$f}.xm)-v({$f}.tm)))
  let flop_each[5] = vecmax(abs(v({$f}.m_n)-v({$f}.xm)))
  let flop_each[6] = vecmax(abs(v({$f}.hm)-v({$f}.tm)))
  let flop_each[7] = vecmax(abs(v({$f}.m_n)-v({$f}.hm)))
  let flop_each[8] = vecmax(abs(v({$f}.m_p)-v({$f}.hm)))
  let flop_each[9] = vecmax(abs(v({$f}.rm)-v({$f}.tm)))
  let flop_each[10] = vecmax(abs(v({$f}.m_p)-v({$f}.rm)))
  let flop_each[11] = vecmax(abs(v({$f}.tm)-v({$f}.sm)))
  let flop_each[12] = vecmax(abs(v({$f}.ds)-v({$f}.ts)))
  let flop_each[13] = vecmax(abs(v({$f}.hs)-v({$f}.ts)))
  let flop_each[14] = vecmax(abs(v({$f}.rs)-v({$f}.ts)))
  let flop_each[15] = vecmax(abs(v({$f}.ts)-v({$f}.ss)))
  if vecmax(flop_each) > vce_case
    let vce_case = vecmax(flop_each)
  end
end

* slave outputs, up from the reference flop and dn from the feedback flop
let out_each = vector(10) * 0
let out_each[0] = vecmax(abs(v($up_n)-v({$pfd}.xref.ds)))
let out_each[1] = vecmax(abs(v($up_p)-v({$pfd}.xref.ds)))
let out_each[2] = vecmax(abs(v($up_n)-v({$pfd}.xref.hs)))
let out_each[3] = vecmax(abs(v($up_p)-v({$pfd}.xref.hs)))
let out_each[4] = vecmax(abs(v($up_p)-v({$pfd}.xref.rs)))
let out_each[5] = vecmax(abs(v($dn_n)-v({$pfd}.xfb.ds)))
let out_each[6] = vecmax(abs(v($dn_p)-v({$pfd}.xfb.ds)))
let out_each[7] = vecmax(abs(v($dn_n)-v({$pfd}.xfb.hs)))
let out_each[8] = vecmax(abs(v($dn_p)-v({$pfd}.xfb.hs)))
let out_each[9] = vecmax(abs(v($dn_p)-v({$pfd}.xfb.rs)))
if vecmax(out_each) > vce_case
  let vce_case = vecmax(out_each)
end

* reset gate, buffer and followers, QR1 and QR3 share cf to rst
set r = {$pfd}.xreset
let reset_each = vector(15) * 0
let reset_each[0] = vecmax(abs(v({$r}.xv)-v({$r}.sv)))
let reset_each[1] = vecmax(abs(v({$r}.a_p)-v({$r}.ta)))
let reset_each[2] = vecmax(abs(v({$r}.a_n)-v({$r}.ta)))
let reset_each[3] = vecmax(abs(v({$r}.ca)-v({$r}.sa)))
let reset_each[4] = vecmax(abs(v({$r}.x_p)-v({$r}.tr)))
let reset_each[5] = vecmax(abs(v({$r}.x_n)-v({$r}.tr)))
let reset_each[6] = vecmax(abs(v({$r}.tr)-v({$r}.sr)))
let reset_each[7] = vecmax(abs(v({$r}.cf)-v({$pfd}.rst)))
let reset_each[8] = vecmax(abs(v({$r}.crf)-v({$r}.trf)))
let reset_each[9] = vecmax(abs(v({$r}.r_p)-v({$r}.x_p)))
let reset_each[10] = vecmax(abs(v({$r}.r_n)-v({$r}.x_n)))
let reset_each[11] = vecmax(abs(v($avdd)-v({$r}.e_n)))
let reset_each[12] = vecmax(abs(v($avdd)-v({$r}.e_p)))
let reset_each[13] = vecmax(abs(v({$r}.ce_n)-v({$r}.se_n)))
let reset_each[14] = vecmax(abs(v({$r}.ce_p)-v({$r}.se_p)))
if vecmax(reset_each) > vce_case
  let vce_case = vecmax(reset_each)
end

* least vce of the tail and follower sources
let tail_each = vector(14) * 0
let tail_each[0] = vecmin(v({$pfd}.xref.tm)-v({$pfd}.xref.sm))
let tail_each[1] = vecmin(v({$pfd}.xref.ts)-v({$pfd}.xref.ss))
let tail_each[2] = vecmin(v({$pfd}.xref.ckl_p)-v({$pfd}.xref.tf_p))
let tail_each[3] = vecmin(v({$pfd}.xref.ckl_n)-v({$pfd}.xref.tf_n))
let tail_each[4] = vecmin(v({$pfd}.xfb.tm)-v({$pfd}.xfb.sm))
let tail_each[5] = vecmin(v({$pfd}.xfb.ts)-v({$pfd}.xfb.ss))
let tail_each[6] = vecmin(v({$pfd}.xfb.ckl_p)-v({$pfd}.xfb.tf_p))
let tail_each[7] = vecmin(v({$pfd}.xfb.ckl_n)-v({$pfd}.xfb.tf_n))
let tail_each[8] = vecmin(v({$r}.xv)-v({$r}.sv))
let tail_each[9] = vecmin(v({$r}.ca)-v({$r}.sa))
let tail_each[10] = vecmin(v({$r}.tr)-v({$r}.sr))
let tail_each[11] = vecmin(v({$r}.crf)-v({$r}.trf))
let tail_each[12] = vecmin(v({$r}.ce_n)-v({$r}.se_n))
let tail_each[13] = vecmin(v({$r}.ce_p)-v({$r}.se_p))
let tail_case = vecmin(tail_each)

* hv drain to bulk, the hold inverter apart from the hd switches
let inverter_each = vector(2) * 0
let inverter_each[0] = vecmax(abs(v({$r}.hold_n)))
let inverter_each[1] = vecmax(abs(v($avdd)-v({$r}.hold_n)))
let switch_vdb_case = vecmax(abs(v($avdd)-v({$r}.hd)))
let hv_vdb_case = vecmax(inverter_each)
if switch_vdb_case > hv_vdb_case
  let hv_vdb_case = switch_vdb_case
end
.endc
