pfd tristate bench, feedback offsets of +100, +20, 0, -20 and -100 ps
.include header.spice
.include cells.spice
.include spice/pfd.spice
.include spice/pump_filter.spice

.param tr=40p per=3.2n t0=1.6n
vbias avdd_bias 0 {vdd}
vpump avdd_pump 0 {vdd}
vcm vcm_source 0 1.2
rcm vcm_source vcm 200
vfast fast 0 0
vhold hold 0 {vdd}

* one pfd a case, each driven through 3 kohm and loaded by its own pump
vpfd_p100 avdd_p100 0 {vdd}
ipfd_p100 avdd_bias ib_p100 50u
ipump_p100 avdd_bias ibp_p100 50u
vref_p_p100 rs_p_p100 0 pulse({vdd-0.3} {vdd} {t0-tr/2} {tr} {tr} {per/2-tr} {per})
vref_n_p100 rs_n_p100 0 pulse({vdd} {vdd-0.3} {t0-tr/2} {tr} {tr} {per/2-tr} {per})
vfb_p_p100 fs_p_p100 0 pulse({vdd-0.3} {vdd} {t0+(100p)-tr/2} {tr} {tr} {per/2-tr} {per})
vfb_n_p100 fs_n_p100 0 pulse({vdd} {vdd-0.3} {t0+(100p)-tr/2} {tr} {tr} {per/2-tr} {per})
rref_p_p100 rs_p_p100 ref_p_p100 3k
rref_n_p100 rs_n_p100 ref_n_p100 3k
rfb_p_p100 fs_p_p100 fb_p_p100 3k
rfb_n_p100 fs_n_p100 fb_n_p100 3k
xpfd_p100 avdd_p100 0 ib_p100 ref_p_p100 ref_n_p100 fb_p_p100 fb_n_p100 up_p_p100 up_n_p100 dn_p_p100 dn_n_p100 pfd
xload_p100 avdd_pump 0 ibp_p100 vcm up_p_p100 up_n_p100 dn_p_p100 dn_n_p100 fast hold vctl_p_p100 vctl_n_p100 pump_filter
vpfd_p20 avdd_p20 0 {vdd}
ipfd_p20 avdd_bias ib_p20 50u
ipump_p20 avdd_bias ibp_p20 50u
vref_p_p20 rs_p_p20 0 pulse({vdd-0.3} {vdd} {t0-tr/2} {tr} {tr} {per/2-tr} {per})
vref_n_p20 rs_n_p20 0 pulse({vdd} {vdd-0.3} {t0-tr/2} {tr} {tr} {per/2-tr} {per})
vfb_p_p20 fs_p_p20 0 pulse({vdd-0.3} {vdd} {t0+(20p)-tr/2} {tr} {tr} {per/2-tr} {per})
vfb_n_p20 fs_n_p20 0 pulse({vdd} {vdd-0.3} {t0+(20p)-tr/2} {tr} {tr} {per/2-tr} {per})
rref_p_p20 rs_p_p20 ref_p_p20 3k
rref_n_p20 rs_n_p20 ref_n_p20 3k
rfb_p_p20 fs_p_p20 fb_p_p20 3k
rfb_n_p20 fs_n_p20 fb_n_p20 3k
xpfd_p20 avdd_p20 0 ib_p20 ref_p_p20 ref_n_p20 fb_p_p20 fb_n_p20 up_p_p20 up_n_p20 dn_p_p20 dn_n_p20 pfd
xload_p20 avdd_pump 0 ibp_p20 vcm up_p_p20 up_n_p20 dn_p_p20 dn_n_p20 fast hold vctl_p_p20 vctl_n_p20 pump_filter
vpfd_z avdd_z 0 {vdd}
ipfd_z avdd_bias ib_z 50u
ipump_z avdd_bias ibp_z 50u
vref_p_z rs_p_z 0 pulse({vdd-0.3} {vdd} {t0-tr/2} {tr} {tr} {per/2-tr} {per})
vref_n_z rs_n_z 0 pulse({vdd} {vdd-0.3} {t0-tr/2} {tr} {tr} {per/2-tr} {per})
vfb_p_z fs_p_z 0 pulse({vdd-0.3} {vdd} {t0+(0)-tr/2} {tr} {tr} {per/2-tr} {per})
vfb_n_z fs_n_z 0 pulse({vdd} {vdd-0.3} {t0+(0)-tr/2} {tr} {tr} {per/2-tr} {per})
rref_p_z rs_p_z ref_p_z 3k
rref_n_z rs_n_z ref_n_z 3k
rfb_p_z fs_p_z fb_p_z 3k
rfb_n_z fs_n_z fb_n_z 3k
xpfd_z avdd_z 0 ib_z ref_p_z ref_n_z fb_p_z fb_n_z up_p_z up_n_z dn_p_z dn_n_z pfd
xload_z avdd_pump 0 ibp_z vcm up_p_z up_n_z dn_p_z dn_n_z fast hold vctl_p_z vctl_n_z pump_filter
vpfd_m20 avdd_m20 0 {vdd}
ipfd_m20 avdd_bias ib_m20 50u
ipump_m20 avdd_bias ibp_m20 50u
vref_p_m20 rs_p_m20 0 pulse({vdd-0.3} {vdd} {t0-tr/2} {tr} {tr} {per/2-tr} {per})
vref_n_m20 rs_n_m20 0 pulse({vdd} {vdd-0.3} {t0-tr/2} {tr} {tr} {per/2-tr} {per})
vfb_p_m20 fs_p_m20 0 pulse({vdd-0.3} {vdd} {t0+(-20p)-tr/2} {tr} {tr} {per/2-tr} {per})
vfb_n_m20 fs_n_m20 0 pulse({vdd} {vdd-0.3} {t0+(-20p)-tr/2} {tr} {tr} {per/2-tr} {per})
rref_p_m20 rs_p_m20 ref_p_m20 3k
rref_n_m20 rs_n_m20 ref_n_m20 3k
rfb_p_m20 fs_p_m20 fb_p_m20 3k
rfb_n_m20 fs_n_m20 fb_n_m20 3k
xpfd_m20 avdd_m20 0 ib_m20 ref_p_m20 ref_n_m20 fb_p_m20 fb_n_m20 up_p_m20 up_n_m20 dn_p_m20 dn_n_m20 pfd
xload_m20 avdd_pump 0 ibp_m20 vcm up_p_m20 up_n_m20 dn_p_m20 dn_n_m20 fast hold vctl_p_m20 vctl_n_m20 pump_filter
vpfd_m100 avdd_m100 0 {vdd}
ipfd_m100 avdd_bias ib_m100 50u
ipump_m100 avdd_bias ibp_m100 50u
vref_p_m100 rs_p_m100 0 pulse({vdd-0.3} {vdd} {t0-tr/2} {tr} {tr} {per/2-tr} {per})
vref_n_m100 rs_n_m100 0 pulse({vdd} {vdd-0.3} {t0-tr/2} {tr} {tr} {per/2-tr} {per})
vfb_p_m100 fs_p_m100 0 pulse({vdd-0.3} {vdd} {t0+(-100p)-tr/2} {tr} {tr} {per/2-tr} {per})
vfb_n_m100 fs_n_m100 0 pulse({vdd} {vdd-0.3} {t0+(-100p)-tr/2} {tr} {tr} {per/2-tr} {per})
rref_p_m100 rs_p_m100 ref_p_m100 3k
rref_n_m100 rs_n_m100 ref_n_m100 3k
rfb_p_m100 fs_p_m100 fb_p_m100 3k
rfb_n_m100 fs_n_m100 fb_n_m100 3k
xpfd_m100 avdd_m100 0 ib_m100 ref_p_m100 ref_n_m100 fb_p_m100 fb_n_m100 up_p_m100 up_n_m100 dn_p_m100 dn_n_m100 pfd
xload_m100 avdd_pump 0 ibp_m100 vcm up_p_m100 up_n_m100 dn_p_m100 dn_n_m100 fast hold vctl_p_m100 vctl_n_m100 pump_filter

.option method=trap
.tran 10p 13n 0 10p

.control
run

* pulse widths in the fourth cycle
let up_p100 = v(up_p_p100) - v(up_n_p100)
let dn_p100 = v(dn_p_p100) - v(dn_n_p100)
meas tran upw_p100 trig up_p100 val=0 rise=1 td=10.4n targ up_p100 val=0 fall=1 td=10.4n
let up_ps_p100 = upw_p100 * 1e12
echo "up_ps_p100 = $&up_ps_p100"
meas tran dnw_p100 trig dn_p100 val=0 rise=1 td=10.4n targ dn_p100 val=0 fall=1 td=10.4n
let dn_ps_p100 = dnw_p100 * 1e12
echo "dn_ps_p100 = $&dn_ps_p100"
let up_p20 = v(up_p_p20) - v(up_n_p20)
let dn_p20 = v(dn_p_p20) - v(dn_n_p20)
meas tran upw_p20 trig up_p20 val=0 rise=1 td=10.4n targ up_p20 val=0 fall=1 td=10.4n
let up_ps_p20 = upw_p20 * 1e12
echo "up_ps_p20 = $&up_ps_p20"
meas tran dnw_p20 trig dn_p20 val=0 rise=1 td=10.4n targ dn_p20 val=0 fall=1 td=10.4n
let dn_ps_p20 = dnw_p20 * 1e12
echo "dn_ps_p20 = $&dn_ps_p20"
let up_z = v(up_p_z) - v(up_n_z)
let dn_z = v(dn_p_z) - v(dn_n_z)
meas tran upw_z trig up_z val=0 rise=1 td=10.4n targ up_z val=0 fall=1 td=10.4n
let up_ps_z = upw_z * 1e12
echo "up_ps_z = $&up_ps_z"
meas tran dnw_z trig dn_z val=0 rise=1 td=10.4n targ dn_z val=0 fall=1 td=10.4n
let dn_ps_z = dnw_z * 1e12
echo "dn_ps_z = $&dn_ps_z"
let up_m20 = v(up_p_m20) - v(up_n_m20)
let dn_m20 = v(dn_p_m20) - v(dn_n_m20)
meas tran upw_m20 trig up_m20 val=0 rise=1 td=10.4n targ up_m20 val=0 fall=1 td=10.4n
let up_ps_m20 = upw_m20 * 1e12
echo "up_ps_m20 = $&up_ps_m20"
meas tran dnw_m20 trig dn_m20 val=0 rise=1 td=10.4n targ dn_m20 val=0 fall=1 td=10.4n
let dn_ps_m20 = dnw_m20 * 1e12
echo "dn_ps_m20 = $&dn_ps_m20"
let up_m100 = v(up_p_m100) - v(up_n_m100)
let dn_m100 = v(dn_p_m100) - v(dn_n_m100)
meas tran upw_m100 trig up_m100 val=0 rise=1 td=10.4n targ up_m100 val=0 fall=1 td=10.4n
let up_ps_m100 = upw_m100 * 1e12
echo "up_ps_m100 = $&up_ps_m100"
meas tran dnw_m100 trig dn_m100 val=0 rise=1 td=10.4n targ dn_m100 val=0 fall=1 td=10.4n
let dn_ps_m100 = dnw_m100 * 1e12
echo "dn_ps_m100 = $&dn_ps_m100"

* +1 when a reference lead widens up and a lag widens dn
let sign_lead = (up_ps_p100 gt dn_ps_p100) - (up_ps_p100 lt dn_ps_p100)
echo "sign_lead = $&sign_lead"
let sign_lag = (dn_ps_m100 gt up_ps_m100) - (dn_ps_m100 lt up_ps_m100)
echo "sign_lag = $&sign_lag"
let reset_ps = (up_ps_z + dn_ps_z) / 2
echo "reset_ps = $&reset_ps"

meas tran ipfd avg i(vpfd_z) from=9.6n to=12.8n
let iavdd_ma = -ipfd * 1e3
echo "iavdd_ma = $&iavdd_ma"

* worst collector-emitter voltage of every pfd
let worst_vce_v_each = vector(265) * 0
let worst_vce_v_each[0] = vecmax(abs(v(ib_p100)-v(xpfd_p100.xbias.ref)))
let worst_vce_v_each[1] = vecmax(abs(v(avdd_p100)-v(xpfd_p100.xref.cke_p)))
let worst_vce_v_each[2] = vecmax(abs(v(xpfd_p100.xref.ckl_p)-v(xpfd_p100.xref.tf_p)))
let worst_vce_v_each[3] = vecmax(abs(v(avdd_p100)-v(xpfd_p100.xref.cke_n)))
let worst_vce_v_each[4] = vecmax(abs(v(xpfd_p100.xref.ckl_n)-v(xpfd_p100.xref.tf_n)))
let worst_vce_v_each[5] = vecmax(abs(v(xpfd_p100.xref.xm)-v(xpfd_p100.xref.tm)))
let worst_vce_v_each[6] = vecmax(abs(v(xpfd_p100.xref.m_n)-v(xpfd_p100.xref.xm)))
let worst_vce_v_each[7] = vecmax(abs(v(xpfd_p100.xref.hm)-v(xpfd_p100.xref.tm)))
let worst_vce_v_each[8] = vecmax(abs(v(xpfd_p100.xref.m_n)-v(xpfd_p100.xref.hm)))
let worst_vce_v_each[9] = vecmax(abs(v(xpfd_p100.xref.m_p)-v(xpfd_p100.xref.hm)))
let worst_vce_v_each[10] = vecmax(abs(v(xpfd_p100.xref.rm)-v(xpfd_p100.xref.tm)))
let worst_vce_v_each[11] = vecmax(abs(v(xpfd_p100.xref.m_p)-v(xpfd_p100.xref.rm)))
let worst_vce_v_each[12] = vecmax(abs(v(xpfd_p100.xref.tm)-v(xpfd_p100.xref.sm)))
let worst_vce_v_each[13] = vecmax(abs(v(xpfd_p100.xref.ds)-v(xpfd_p100.xref.ts)))
let worst_vce_v_each[14] = vecmax(abs(v(xpfd_p100.xref.hs)-v(xpfd_p100.xref.ts)))
let worst_vce_v_each[15] = vecmax(abs(v(up_n_p100)-v(xpfd_p100.xref.ds)))
let worst_vce_v_each[16] = vecmax(abs(v(up_p_p100)-v(xpfd_p100.xref.ds)))
let worst_vce_v_each[17] = vecmax(abs(v(up_n_p100)-v(xpfd_p100.xref.hs)))
let worst_vce_v_each[18] = vecmax(abs(v(up_p_p100)-v(xpfd_p100.xref.hs)))
let worst_vce_v_each[19] = vecmax(abs(v(xpfd_p100.xref.rs)-v(xpfd_p100.xref.ts)))
let worst_vce_v_each[20] = vecmax(abs(v(up_p_p100)-v(xpfd_p100.xref.rs)))
let worst_vce_v_each[21] = vecmax(abs(v(xpfd_p100.xref.ts)-v(xpfd_p100.xref.ss)))
let worst_vce_v_each[22] = vecmax(abs(v(avdd_p100)-v(xpfd_p100.xfb.cke_p)))
let worst_vce_v_each[23] = vecmax(abs(v(xpfd_p100.xfb.ckl_p)-v(xpfd_p100.xfb.tf_p)))
let worst_vce_v_each[24] = vecmax(abs(v(avdd_p100)-v(xpfd_p100.xfb.cke_n)))
let worst_vce_v_each[25] = vecmax(abs(v(xpfd_p100.xfb.ckl_n)-v(xpfd_p100.xfb.tf_n)))
let worst_vce_v_each[26] = vecmax(abs(v(xpfd_p100.xfb.xm)-v(xpfd_p100.xfb.tm)))
let worst_vce_v_each[27] = vecmax(abs(v(xpfd_p100.xfb.m_n)-v(xpfd_p100.xfb.xm)))
let worst_vce_v_each[28] = vecmax(abs(v(xpfd_p100.xfb.hm)-v(xpfd_p100.xfb.tm)))
let worst_vce_v_each[29] = vecmax(abs(v(xpfd_p100.xfb.m_n)-v(xpfd_p100.xfb.hm)))
let worst_vce_v_each[30] = vecmax(abs(v(xpfd_p100.xfb.m_p)-v(xpfd_p100.xfb.hm)))
let worst_vce_v_each[31] = vecmax(abs(v(xpfd_p100.xfb.rm)-v(xpfd_p100.xfb.tm)))
let worst_vce_v_each[32] = vecmax(abs(v(xpfd_p100.xfb.m_p)-v(xpfd_p100.xfb.rm)))
let worst_vce_v_each[33] = vecmax(abs(v(xpfd_p100.xfb.tm)-v(xpfd_p100.xfb.sm)))
let worst_vce_v_each[34] = vecmax(abs(v(xpfd_p100.xfb.ds)-v(xpfd_p100.xfb.ts)))
let worst_vce_v_each[35] = vecmax(abs(v(xpfd_p100.xfb.hs)-v(xpfd_p100.xfb.ts)))
let worst_vce_v_each[36] = vecmax(abs(v(dn_n_p100)-v(xpfd_p100.xfb.ds)))
let worst_vce_v_each[37] = vecmax(abs(v(dn_p_p100)-v(xpfd_p100.xfb.ds)))
let worst_vce_v_each[38] = vecmax(abs(v(dn_n_p100)-v(xpfd_p100.xfb.hs)))
let worst_vce_v_each[39] = vecmax(abs(v(dn_p_p100)-v(xpfd_p100.xfb.hs)))
let worst_vce_v_each[40] = vecmax(abs(v(xpfd_p100.xfb.rs)-v(xpfd_p100.xfb.ts)))
let worst_vce_v_each[41] = vecmax(abs(v(dn_p_p100)-v(xpfd_p100.xfb.rs)))
let worst_vce_v_each[42] = vecmax(abs(v(xpfd_p100.xfb.ts)-v(xpfd_p100.xfb.ss)))
let worst_vce_v_each[43] = vecmax(abs(v(xpfd_p100.xreset.xv)-v(xpfd_p100.xreset.sv)))
let worst_vce_v_each[44] = vecmax(abs(v(xpfd_p100.xreset.a_p)-v(xpfd_p100.xreset.ta)))
let worst_vce_v_each[45] = vecmax(abs(v(xpfd_p100.xreset.a_p)-v(xpfd_p100.xreset.ta)))
let worst_vce_v_each[46] = vecmax(abs(v(xpfd_p100.xreset.a_n)-v(xpfd_p100.xreset.ta)))
let worst_vce_v_each[47] = vecmax(abs(v(xpfd_p100.xreset.ca)-v(xpfd_p100.xreset.sa)))
let worst_vce_v_each[48] = vecmax(abs(v(xpfd_p100.xreset.r_p)-v(xpfd_p100.xreset.tr)))
let worst_vce_v_each[49] = vecmax(abs(v(xpfd_p100.xreset.r_n)-v(xpfd_p100.xreset.tr)))
let worst_vce_v_each[50] = vecmax(abs(v(xpfd_p100.xreset.cr)-v(xpfd_p100.xreset.sr)))
let worst_vce_v_each[51] = vecmax(abs(v(avdd_p100)-v(xpfd_p100.rst)))
let worst_vce_v_each[52] = vecmax(abs(v(xpfd_p100.xreset.crf)-v(xpfd_p100.xreset.trf)))
let worst_vce_v_each[53] = vecmax(abs(v(ib_p20)-v(xpfd_p20.xbias.ref)))
let worst_vce_v_each[54] = vecmax(abs(v(avdd_p20)-v(xpfd_p20.xref.cke_p)))
let worst_vce_v_each[55] = vecmax(abs(v(xpfd_p20.xref.ckl_p)-v(xpfd_p20.xref.tf_p)))
let worst_vce_v_each[56] = vecmax(abs(v(avdd_p20)-v(xpfd_p20.xref.cke_n)))
let worst_vce_v_each[57] = vecmax(abs(v(xpfd_p20.xref.ckl_n)-v(xpfd_p20.xref.tf_n)))
let worst_vce_v_each[58] = vecmax(abs(v(xpfd_p20.xref.xm)-v(xpfd_p20.xref.tm)))
let worst_vce_v_each[59] = vecmax(abs(v(xpfd_p20.xref.m_n)-v(xpfd_p20.xref.xm)))
let worst_vce_v_each[60] = vecmax(abs(v(xpfd_p20.xref.hm)-v(xpfd_p20.xref.tm)))
let worst_vce_v_each[61] = vecmax(abs(v(xpfd_p20.xref.m_n)-v(xpfd_p20.xref.hm)))
let worst_vce_v_each[62] = vecmax(abs(v(xpfd_p20.xref.m_p)-v(xpfd_p20.xref.hm)))
let worst_vce_v_each[63] = vecmax(abs(v(xpfd_p20.xref.rm)-v(xpfd_p20.xref.tm)))
let worst_vce_v_each[64] = vecmax(abs(v(xpfd_p20.xref.m_p)-v(xpfd_p20.xref.rm)))
let worst_vce_v_each[65] = vecmax(abs(v(xpfd_p20.xref.tm)-v(xpfd_p20.xref.sm)))
let worst_vce_v_each[66] = vecmax(abs(v(xpfd_p20.xref.ds)-v(xpfd_p20.xref.ts)))
let worst_vce_v_each[67] = vecmax(abs(v(xpfd_p20.xref.hs)-v(xpfd_p20.xref.ts)))
let worst_vce_v_each[68] = vecmax(abs(v(up_n_p20)-v(xpfd_p20.xref.ds)))
let worst_vce_v_each[69] = vecmax(abs(v(up_p_p20)-v(xpfd_p20.xref.ds)))
let worst_vce_v_each[70] = vecmax(abs(v(up_n_p20)-v(xpfd_p20.xref.hs)))
let worst_vce_v_each[71] = vecmax(abs(v(up_p_p20)-v(xpfd_p20.xref.hs)))
let worst_vce_v_each[72] = vecmax(abs(v(xpfd_p20.xref.rs)-v(xpfd_p20.xref.ts)))
let worst_vce_v_each[73] = vecmax(abs(v(up_p_p20)-v(xpfd_p20.xref.rs)))
let worst_vce_v_each[74] = vecmax(abs(v(xpfd_p20.xref.ts)-v(xpfd_p20.xref.ss)))
let worst_vce_v_each[75] = vecmax(abs(v(avdd_p20)-v(xpfd_p20.xfb.cke_p)))
let worst_vce_v_each[76] = vecmax(abs(v(xpfd_p20.xfb.ckl_p)-v(xpfd_p20.xfb.tf_p)))
let worst_vce_v_each[77] = vecmax(abs(v(avdd_p20)-v(xpfd_p20.xfb.cke_n)))
let worst_vce_v_each[78] = vecmax(abs(v(xpfd_p20.xfb.ckl_n)-v(xpfd_p20.xfb.tf_n)))
let worst_vce_v_each[79] = vecmax(abs(v(xpfd_p20.xfb.xm)-v(xpfd_p20.xfb.tm)))
let worst_vce_v_each[80] = vecmax(abs(v(xpfd_p20.xfb.m_n)-v(xpfd_p20.xfb.xm)))
let worst_vce_v_each[81] = vecmax(abs(v(xpfd_p20.xfb.hm)-v(xpfd_p20.xfb.tm)))
let worst_vce_v_each[82] = vecmax(abs(v(xpfd_p20.xfb.m_n)-v(xpfd_p20.xfb.hm)))
let worst_vce_v_each[83] = vecmax(abs(v(xpfd_p20.xfb.m_p)-v(xpfd_p20.xfb.hm)))
let worst_vce_v_each[84] = vecmax(abs(v(xpfd_p20.xfb.rm)-v(xpfd_p20.xfb.tm)))
let worst_vce_v_each[85] = vecmax(abs(v(xpfd_p20.xfb.m_p)-v(xpfd_p20.xfb.rm)))
let worst_vce_v_each[86] = vecmax(abs(v(xpfd_p20.xfb.tm)-v(xpfd_p20.xfb.sm)))
let worst_vce_v_each[87] = vecmax(abs(v(xpfd_p20.xfb.ds)-v(xpfd_p20.xfb.ts)))
let worst_vce_v_each[88] = vecmax(abs(v(xpfd_p20.xfb.hs)-v(xpfd_p20.xfb.ts)))
let worst_vce_v_each[89] = vecmax(abs(v(dn_n_p20)-v(xpfd_p20.xfb.ds)))
let worst_vce_v_each[90] = vecmax(abs(v(dn_p_p20)-v(xpfd_p20.xfb.ds)))
let worst_vce_v_each[91] = vecmax(abs(v(dn_n_p20)-v(xpfd_p20.xfb.hs)))
let worst_vce_v_each[92] = vecmax(abs(v(dn_p_p20)-v(xpfd_p20.xfb.hs)))
let worst_vce_v_each[93] = vecmax(abs(v(xpfd_p20.xfb.rs)-v(xpfd_p20.xfb.ts)))
let worst_vce_v_each[94] = vecmax(abs(v(dn_p_p20)-v(xpfd_p20.xfb.rs)))
let worst_vce_v_each[95] = vecmax(abs(v(xpfd_p20.xfb.ts)-v(xpfd_p20.xfb.ss)))
let worst_vce_v_each[96] = vecmax(abs(v(xpfd_p20.xreset.xv)-v(xpfd_p20.xreset.sv)))
let worst_vce_v_each[97] = vecmax(abs(v(xpfd_p20.xreset.a_p)-v(xpfd_p20.xreset.ta)))
let worst_vce_v_each[98] = vecmax(abs(v(xpfd_p20.xreset.a_p)-v(xpfd_p20.xreset.ta)))
let worst_vce_v_each[99] = vecmax(abs(v(xpfd_p20.xreset.a_n)-v(xpfd_p20.xreset.ta)))
let worst_vce_v_each[100] = vecmax(abs(v(xpfd_p20.xreset.ca)-v(xpfd_p20.xreset.sa)))
let worst_vce_v_each[101] = vecmax(abs(v(xpfd_p20.xreset.r_p)-v(xpfd_p20.xreset.tr)))
let worst_vce_v_each[102] = vecmax(abs(v(xpfd_p20.xreset.r_n)-v(xpfd_p20.xreset.tr)))
let worst_vce_v_each[103] = vecmax(abs(v(xpfd_p20.xreset.cr)-v(xpfd_p20.xreset.sr)))
let worst_vce_v_each[104] = vecmax(abs(v(avdd_p20)-v(xpfd_p20.rst)))
let worst_vce_v_each[105] = vecmax(abs(v(xpfd_p20.xreset.crf)-v(xpfd_p20.xreset.trf)))
let worst_vce_v_each[106] = vecmax(abs(v(ib_z)-v(xpfd_z.xbias.ref)))
let worst_vce_v_each[107] = vecmax(abs(v(avdd_z)-v(xpfd_z.xref.cke_p)))
let worst_vce_v_each[108] = vecmax(abs(v(xpfd_z.xref.ckl_p)-v(xpfd_z.xref.tf_p)))
let worst_vce_v_each[109] = vecmax(abs(v(avdd_z)-v(xpfd_z.xref.cke_n)))
let worst_vce_v_each[110] = vecmax(abs(v(xpfd_z.xref.ckl_n)-v(xpfd_z.xref.tf_n)))
let worst_vce_v_each[111] = vecmax(abs(v(xpfd_z.xref.xm)-v(xpfd_z.xref.tm)))
let worst_vce_v_each[112] = vecmax(abs(v(xpfd_z.xref.m_n)-v(xpfd_z.xref.xm)))
let worst_vce_v_each[113] = vecmax(abs(v(xpfd_z.xref.hm)-v(xpfd_z.xref.tm)))
let worst_vce_v_each[114] = vecmax(abs(v(xpfd_z.xref.m_n)-v(xpfd_z.xref.hm)))
let worst_vce_v_each[115] = vecmax(abs(v(xpfd_z.xref.m_p)-v(xpfd_z.xref.hm)))
let worst_vce_v_each[116] = vecmax(abs(v(xpfd_z.xref.rm)-v(xpfd_z.xref.tm)))
let worst_vce_v_each[117] = vecmax(abs(v(xpfd_z.xref.m_p)-v(xpfd_z.xref.rm)))
let worst_vce_v_each[118] = vecmax(abs(v(xpfd_z.xref.tm)-v(xpfd_z.xref.sm)))
let worst_vce_v_each[119] = vecmax(abs(v(xpfd_z.xref.ds)-v(xpfd_z.xref.ts)))
let worst_vce_v_each[120] = vecmax(abs(v(xpfd_z.xref.hs)-v(xpfd_z.xref.ts)))
let worst_vce_v_each[121] = vecmax(abs(v(up_n_z)-v(xpfd_z.xref.ds)))
let worst_vce_v_each[122] = vecmax(abs(v(up_p_z)-v(xpfd_z.xref.ds)))
let worst_vce_v_each[123] = vecmax(abs(v(up_n_z)-v(xpfd_z.xref.hs)))
let worst_vce_v_each[124] = vecmax(abs(v(up_p_z)-v(xpfd_z.xref.hs)))
let worst_vce_v_each[125] = vecmax(abs(v(xpfd_z.xref.rs)-v(xpfd_z.xref.ts)))
let worst_vce_v_each[126] = vecmax(abs(v(up_p_z)-v(xpfd_z.xref.rs)))
let worst_vce_v_each[127] = vecmax(abs(v(xpfd_z.xref.ts)-v(xpfd_z.xref.ss)))
let worst_vce_v_each[128] = vecmax(abs(v(avdd_z)-v(xpfd_z.xfb.cke_p)))
let worst_vce_v_each[129] = vecmax(abs(v(xpfd_z.xfb.ckl_p)-v(xpfd_z.xfb.tf_p)))
let worst_vce_v_each[130] = vecmax(abs(v(avdd_z)-v(xpfd_z.xfb.cke_n)))
let worst_vce_v_each[131] = vecmax(abs(v(xpfd_z.xfb.ckl_n)-v(xpfd_z.xfb.tf_n)))
let worst_vce_v_each[132] = vecmax(abs(v(xpfd_z.xfb.xm)-v(xpfd_z.xfb.tm)))
let worst_vce_v_each[133] = vecmax(abs(v(xpfd_z.xfb.m_n)-v(xpfd_z.xfb.xm)))
let worst_vce_v_each[134] = vecmax(abs(v(xpfd_z.xfb.hm)-v(xpfd_z.xfb.tm)))
let worst_vce_v_each[135] = vecmax(abs(v(xpfd_z.xfb.m_n)-v(xpfd_z.xfb.hm)))
let worst_vce_v_each[136] = vecmax(abs(v(xpfd_z.xfb.m_p)-v(xpfd_z.xfb.hm)))
let worst_vce_v_each[137] = vecmax(abs(v(xpfd_z.xfb.rm)-v(xpfd_z.xfb.tm)))
let worst_vce_v_each[138] = vecmax(abs(v(xpfd_z.xfb.m_p)-v(xpfd_z.xfb.rm)))
let worst_vce_v_each[139] = vecmax(abs(v(xpfd_z.xfb.tm)-v(xpfd_z.xfb.sm)))
let worst_vce_v_each[140] = vecmax(abs(v(xpfd_z.xfb.ds)-v(xpfd_z.xfb.ts)))
let worst_vce_v_each[141] = vecmax(abs(v(xpfd_z.xfb.hs)-v(xpfd_z.xfb.ts)))
let worst_vce_v_each[142] = vecmax(abs(v(dn_n_z)-v(xpfd_z.xfb.ds)))
let worst_vce_v_each[143] = vecmax(abs(v(dn_p_z)-v(xpfd_z.xfb.ds)))
let worst_vce_v_each[144] = vecmax(abs(v(dn_n_z)-v(xpfd_z.xfb.hs)))
let worst_vce_v_each[145] = vecmax(abs(v(dn_p_z)-v(xpfd_z.xfb.hs)))
let worst_vce_v_each[146] = vecmax(abs(v(xpfd_z.xfb.rs)-v(xpfd_z.xfb.ts)))
let worst_vce_v_each[147] = vecmax(abs(v(dn_p_z)-v(xpfd_z.xfb.rs)))
let worst_vce_v_each[148] = vecmax(abs(v(xpfd_z.xfb.ts)-v(xpfd_z.xfb.ss)))
let worst_vce_v_each[149] = vecmax(abs(v(xpfd_z.xreset.xv)-v(xpfd_z.xreset.sv)))
let worst_vce_v_each[150] = vecmax(abs(v(xpfd_z.xreset.a_p)-v(xpfd_z.xreset.ta)))
let worst_vce_v_each[151] = vecmax(abs(v(xpfd_z.xreset.a_p)-v(xpfd_z.xreset.ta)))
let worst_vce_v_each[152] = vecmax(abs(v(xpfd_z.xreset.a_n)-v(xpfd_z.xreset.ta)))
let worst_vce_v_each[153] = vecmax(abs(v(xpfd_z.xreset.ca)-v(xpfd_z.xreset.sa)))
let worst_vce_v_each[154] = vecmax(abs(v(xpfd_z.xreset.r_p)-v(xpfd_z.xreset.tr)))
let worst_vce_v_each[155] = vecmax(abs(v(xpfd_z.xreset.r_n)-v(xpfd_z.xreset.tr)))
let worst_vce_v_each[156] = vecmax(abs(v(xpfd_z.xreset.cr)-v(xpfd_z.xreset.sr)))
let worst_vce_v_each[157] = vecmax(abs(v(avdd_z)-v(xpfd_z.rst)))
let worst_vce_v_each[158] = vecmax(abs(v(xpfd_z.xreset.crf)-v(xpfd_z.xreset.trf)))
let worst_vce_v_each[159] = vecmax(abs(v(ib_m20)-v(xpfd_m20.xbias.ref)))
let worst_vce_v_each[160] = vecmax(abs(v(avdd_m20)-v(xpfd_m20.xref.cke_p)))
let worst_vce_v_each[161] = vecmax(abs(v(xpfd_m20.xref.ckl_p)-v(xpfd_m20.xref.tf_p)))
let worst_vce_v_each[162] = vecmax(abs(v(avdd_m20)-v(xpfd_m20.xref.cke_n)))
let worst_vce_v_each[163] = vecmax(abs(v(xpfd_m20.xref.ckl_n)-v(xpfd_m20.xref.tf_n)))
let worst_vce_v_each[164] = vecmax(abs(v(xpfd_m20.xref.xm)-v(xpfd_m20.xref.tm)))
let worst_vce_v_each[165] = vecmax(abs(v(xpfd_m20.xref.m_n)-v(xpfd_m20.xref.xm)))
let worst_vce_v_each[166] = vecmax(abs(v(xpfd_m20.xref.hm)-v(xpfd_m20.xref.tm)))
let worst_vce_v_each[167] = vecmax(abs(v(xpfd_m20.xref.m_n)-v(xpfd_m20.xref.hm)))
let worst_vce_v_each[168] = vecmax(abs(v(xpfd_m20.xref.m_p)-v(xpfd_m20.xref.hm)))
let worst_vce_v_each[169] = vecmax(abs(v(xpfd_m20.xref.rm)-v(xpfd_m20.xref.tm)))
let worst_vce_v_each[170] = vecmax(abs(v(xpfd_m20.xref.m_p)-v(xpfd_m20.xref.rm)))
let worst_vce_v_each[171] = vecmax(abs(v(xpfd_m20.xref.tm)-v(xpfd_m20.xref.sm)))
let worst_vce_v_each[172] = vecmax(abs(v(xpfd_m20.xref.ds)-v(xpfd_m20.xref.ts)))
let worst_vce_v_each[173] = vecmax(abs(v(xpfd_m20.xref.hs)-v(xpfd_m20.xref.ts)))
let worst_vce_v_each[174] = vecmax(abs(v(up_n_m20)-v(xpfd_m20.xref.ds)))
let worst_vce_v_each[175] = vecmax(abs(v(up_p_m20)-v(xpfd_m20.xref.ds)))
let worst_vce_v_each[176] = vecmax(abs(v(up_n_m20)-v(xpfd_m20.xref.hs)))
let worst_vce_v_each[177] = vecmax(abs(v(up_p_m20)-v(xpfd_m20.xref.hs)))
let worst_vce_v_each[178] = vecmax(abs(v(xpfd_m20.xref.rs)-v(xpfd_m20.xref.ts)))
let worst_vce_v_each[179] = vecmax(abs(v(up_p_m20)-v(xpfd_m20.xref.rs)))
let worst_vce_v_each[180] = vecmax(abs(v(xpfd_m20.xref.ts)-v(xpfd_m20.xref.ss)))
let worst_vce_v_each[181] = vecmax(abs(v(avdd_m20)-v(xpfd_m20.xfb.cke_p)))
let worst_vce_v_each[182] = vecmax(abs(v(xpfd_m20.xfb.ckl_p)-v(xpfd_m20.xfb.tf_p)))
let worst_vce_v_each[183] = vecmax(abs(v(avdd_m20)-v(xpfd_m20.xfb.cke_n)))
let worst_vce_v_each[184] = vecmax(abs(v(xpfd_m20.xfb.ckl_n)-v(xpfd_m20.xfb.tf_n)))
let worst_vce_v_each[185] = vecmax(abs(v(xpfd_m20.xfb.xm)-v(xpfd_m20.xfb.tm)))
let worst_vce_v_each[186] = vecmax(abs(v(xpfd_m20.xfb.m_n)-v(xpfd_m20.xfb.xm)))
let worst_vce_v_each[187] = vecmax(abs(v(xpfd_m20.xfb.hm)-v(xpfd_m20.xfb.tm)))
let worst_vce_v_each[188] = vecmax(abs(v(xpfd_m20.xfb.m_n)-v(xpfd_m20.xfb.hm)))
let worst_vce_v_each[189] = vecmax(abs(v(xpfd_m20.xfb.m_p)-v(xpfd_m20.xfb.hm)))
let worst_vce_v_each[190] = vecmax(abs(v(xpfd_m20.xfb.rm)-v(xpfd_m20.xfb.tm)))
let worst_vce_v_each[191] = vecmax(abs(v(xpfd_m20.xfb.m_p)-v(xpfd_m20.xfb.rm)))
let worst_vce_v_each[192] = vecmax(abs(v(xpfd_m20.xfb.tm)-v(xpfd_m20.xfb.sm)))
let worst_vce_v_each[193] = vecmax(abs(v(xpfd_m20.xfb.ds)-v(xpfd_m20.xfb.ts)))
let worst_vce_v_each[194] = vecmax(abs(v(xpfd_m20.xfb.hs)-v(xpfd_m20.xfb.ts)))
let worst_vce_v_each[195] = vecmax(abs(v(dn_n_m20)-v(xpfd_m20.xfb.ds)))
let worst_vce_v_each[196] = vecmax(abs(v(dn_p_m20)-v(xpfd_m20.xfb.ds)))
let worst_vce_v_each[197] = vecmax(abs(v(dn_n_m20)-v(xpfd_m20.xfb.hs)))
let worst_vce_v_each[198] = vecmax(abs(v(dn_p_m20)-v(xpfd_m20.xfb.hs)))
let worst_vce_v_each[199] = vecmax(abs(v(xpfd_m20.xfb.rs)-v(xpfd_m20.xfb.ts)))
let worst_vce_v_each[200] = vecmax(abs(v(dn_p_m20)-v(xpfd_m20.xfb.rs)))
let worst_vce_v_each[201] = vecmax(abs(v(xpfd_m20.xfb.ts)-v(xpfd_m20.xfb.ss)))
let worst_vce_v_each[202] = vecmax(abs(v(xpfd_m20.xreset.xv)-v(xpfd_m20.xreset.sv)))
let worst_vce_v_each[203] = vecmax(abs(v(xpfd_m20.xreset.a_p)-v(xpfd_m20.xreset.ta)))
let worst_vce_v_each[204] = vecmax(abs(v(xpfd_m20.xreset.a_p)-v(xpfd_m20.xreset.ta)))
let worst_vce_v_each[205] = vecmax(abs(v(xpfd_m20.xreset.a_n)-v(xpfd_m20.xreset.ta)))
let worst_vce_v_each[206] = vecmax(abs(v(xpfd_m20.xreset.ca)-v(xpfd_m20.xreset.sa)))
let worst_vce_v_each[207] = vecmax(abs(v(xpfd_m20.xreset.r_p)-v(xpfd_m20.xreset.tr)))
let worst_vce_v_each[208] = vecmax(abs(v(xpfd_m20.xreset.r_n)-v(xpfd_m20.xreset.tr)))
let worst_vce_v_each[209] = vecmax(abs(v(xpfd_m20.xreset.cr)-v(xpfd_m20.xreset.sr)))
let worst_vce_v_each[210] = vecmax(abs(v(avdd_m20)-v(xpfd_m20.rst)))
let worst_vce_v_each[211] = vecmax(abs(v(xpfd_m20.xreset.crf)-v(xpfd_m20.xreset.trf)))
let worst_vce_v_each[212] = vecmax(abs(v(ib_m100)-v(xpfd_m100.xbias.ref)))
let worst_vce_v_each[213] = vecmax(abs(v(avdd_m100)-v(xpfd_m100.xref.cke_p)))
let worst_vce_v_each[214] = vecmax(abs(v(xpfd_m100.xref.ckl_p)-v(xpfd_m100.xref.tf_p)))
let worst_vce_v_each[215] = vecmax(abs(v(avdd_m100)-v(xpfd_m100.xref.cke_n)))
let worst_vce_v_each[216] = vecmax(abs(v(xpfd_m100.xref.ckl_n)-v(xpfd_m100.xref.tf_n)))
let worst_vce_v_each[217] = vecmax(abs(v(xpfd_m100.xref.xm)-v(xpfd_m100.xref.tm)))
let worst_vce_v_each[218] = vecmax(abs(v(xpfd_m100.xref.m_n)-v(xpfd_m100.xref.xm)))
let worst_vce_v_each[219] = vecmax(abs(v(xpfd_m100.xref.hm)-v(xpfd_m100.xref.tm)))
let worst_vce_v_each[220] = vecmax(abs(v(xpfd_m100.xref.m_n)-v(xpfd_m100.xref.hm)))
let worst_vce_v_each[221] = vecmax(abs(v(xpfd_m100.xref.m_p)-v(xpfd_m100.xref.hm)))
let worst_vce_v_each[222] = vecmax(abs(v(xpfd_m100.xref.rm)-v(xpfd_m100.xref.tm)))
let worst_vce_v_each[223] = vecmax(abs(v(xpfd_m100.xref.m_p)-v(xpfd_m100.xref.rm)))
let worst_vce_v_each[224] = vecmax(abs(v(xpfd_m100.xref.tm)-v(xpfd_m100.xref.sm)))
let worst_vce_v_each[225] = vecmax(abs(v(xpfd_m100.xref.ds)-v(xpfd_m100.xref.ts)))
let worst_vce_v_each[226] = vecmax(abs(v(xpfd_m100.xref.hs)-v(xpfd_m100.xref.ts)))
let worst_vce_v_each[227] = vecmax(abs(v(up_n_m100)-v(xpfd_m100.xref.ds)))
let worst_vce_v_each[228] = vecmax(abs(v(up_p_m100)-v(xpfd_m100.xref.ds)))
let worst_vce_v_each[229] = vecmax(abs(v(up_n_m100)-v(xpfd_m100.xref.hs)))
let worst_vce_v_each[230] = vecmax(abs(v(up_p_m100)-v(xpfd_m100.xref.hs)))
let worst_vce_v_each[231] = vecmax(abs(v(xpfd_m100.xref.rs)-v(xpfd_m100.xref.ts)))
let worst_vce_v_each[232] = vecmax(abs(v(up_p_m100)-v(xpfd_m100.xref.rs)))
let worst_vce_v_each[233] = vecmax(abs(v(xpfd_m100.xref.ts)-v(xpfd_m100.xref.ss)))
let worst_vce_v_each[234] = vecmax(abs(v(avdd_m100)-v(xpfd_m100.xfb.cke_p)))
let worst_vce_v_each[235] = vecmax(abs(v(xpfd_m100.xfb.ckl_p)-v(xpfd_m100.xfb.tf_p)))
let worst_vce_v_each[236] = vecmax(abs(v(avdd_m100)-v(xpfd_m100.xfb.cke_n)))
let worst_vce_v_each[237] = vecmax(abs(v(xpfd_m100.xfb.ckl_n)-v(xpfd_m100.xfb.tf_n)))
let worst_vce_v_each[238] = vecmax(abs(v(xpfd_m100.xfb.xm)-v(xpfd_m100.xfb.tm)))
let worst_vce_v_each[239] = vecmax(abs(v(xpfd_m100.xfb.m_n)-v(xpfd_m100.xfb.xm)))
let worst_vce_v_each[240] = vecmax(abs(v(xpfd_m100.xfb.hm)-v(xpfd_m100.xfb.tm)))
let worst_vce_v_each[241] = vecmax(abs(v(xpfd_m100.xfb.m_n)-v(xpfd_m100.xfb.hm)))
let worst_vce_v_each[242] = vecmax(abs(v(xpfd_m100.xfb.m_p)-v(xpfd_m100.xfb.hm)))
let worst_vce_v_each[243] = vecmax(abs(v(xpfd_m100.xfb.rm)-v(xpfd_m100.xfb.tm)))
let worst_vce_v_each[244] = vecmax(abs(v(xpfd_m100.xfb.m_p)-v(xpfd_m100.xfb.rm)))
let worst_vce_v_each[245] = vecmax(abs(v(xpfd_m100.xfb.tm)-v(xpfd_m100.xfb.sm)))
let worst_vce_v_each[246] = vecmax(abs(v(xpfd_m100.xfb.ds)-v(xpfd_m100.xfb.ts)))
let worst_vce_v_each[247] = vecmax(abs(v(xpfd_m100.xfb.hs)-v(xpfd_m100.xfb.ts)))
let worst_vce_v_each[248] = vecmax(abs(v(dn_n_m100)-v(xpfd_m100.xfb.ds)))
let worst_vce_v_each[249] = vecmax(abs(v(dn_p_m100)-v(xpfd_m100.xfb.ds)))
let worst_vce_v_each[250] = vecmax(abs(v(dn_n_m100)-v(xpfd_m100.xfb.hs)))
let worst_vce_v_each[251] = vecmax(abs(v(dn_p_m100)-v(xpfd_m100.xfb.hs)))
let worst_vce_v_each[252] = vecmax(abs(v(xpfd_m100.xfb.rs)-v(xpfd_m100.xfb.ts)))
let worst_vce_v_each[253] = vecmax(abs(v(dn_p_m100)-v(xpfd_m100.xfb.rs)))
let worst_vce_v_each[254] = vecmax(abs(v(xpfd_m100.xfb.ts)-v(xpfd_m100.xfb.ss)))
let worst_vce_v_each[255] = vecmax(abs(v(xpfd_m100.xreset.xv)-v(xpfd_m100.xreset.sv)))
let worst_vce_v_each[256] = vecmax(abs(v(xpfd_m100.xreset.a_p)-v(xpfd_m100.xreset.ta)))
let worst_vce_v_each[257] = vecmax(abs(v(xpfd_m100.xreset.a_p)-v(xpfd_m100.xreset.ta)))
let worst_vce_v_each[258] = vecmax(abs(v(xpfd_m100.xreset.a_n)-v(xpfd_m100.xreset.ta)))
let worst_vce_v_each[259] = vecmax(abs(v(xpfd_m100.xreset.ca)-v(xpfd_m100.xreset.sa)))
let worst_vce_v_each[260] = vecmax(abs(v(xpfd_m100.xreset.r_p)-v(xpfd_m100.xreset.tr)))
let worst_vce_v_each[261] = vecmax(abs(v(xpfd_m100.xreset.r_n)-v(xpfd_m100.xreset.tr)))
let worst_vce_v_each[262] = vecmax(abs(v(xpfd_m100.xreset.cr)-v(xpfd_m100.xreset.sr)))
let worst_vce_v_each[263] = vecmax(abs(v(avdd_m100)-v(xpfd_m100.rst)))
let worst_vce_v_each[264] = vecmax(abs(v(xpfd_m100.xreset.crf)-v(xpfd_m100.xreset.trf)))
let worst_vce_v = vecmax(worst_vce_v_each)
echo "worst_vce_v = $&worst_vce_v"
.endc
.end
