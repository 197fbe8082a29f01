v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=ib}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=up_p}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=up_n}
C {devices/ipin.sym} -400 -480 0 0 {name=p7 lab=dn_p}
C {devices/ipin.sym} -400 -460 0 0 {name=p8 lab=dn_n}
C {devices/ipin.sym} -400 -440 0 0 {name=p9 lab=fast}
C {devices/iopin.sym} -400 -420 0 0 {name=p10 lab=vctl_p}
C {devices/iopin.sym} -400 -400 0 0 {name=p11 lab=vctl_n}
C {devices/iopin.sym} -400 -380 0 0 {name=p12 lab=pbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=2u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {reference, 25 uA a unit, long for matching} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fast inverter, avdd swing} 340 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=fast_b}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=fast}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 lab=avdd}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fast inverter, avdd swing} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=fast_b}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=fast}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN2 l=2u w=7.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {source reference about 22 uA, the pbias at which the pump gain was measured} 940 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=pf}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=ib}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode keeps MN2 under 1.32 V} 1240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=pbias}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=vcm}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=pf}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP2 l=2u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {source reference diode, one unit} 1540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l21 lab=pbias}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=pbias}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l23 lab=avdd}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=avdd}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=4}
T {drain rail one vbe below avdd keeps the followers under 1.32 V, one unit per 100 uA} 40 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=avdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=avdd}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=rail}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 200 0 0 {name=QE1_up_p model=npn13G2 spiceprefix=X Nx=1}
T {follower quarter, four devices average the vbe mismatch} 340 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 170 0 0 {name=l29 lab=avdd}
C {devices/lab_pin.sym} 280 200 0 0 {name=l30 lab=up_p}
C {devices/lab_pin.sym} 320 230 0 0 {name=l31 lab=ga_up_p}
C {devices/lab_pin.sym} 320 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=QE2_up_p model=npn13G2 spiceprefix=X Nx=1}
T {follower quarter, four devices average the vbe mismatch} 640 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 170 0 0 {name=l33 lab=avdd}
C {devices/lab_pin.sym} 580 200 0 0 {name=l34 lab=up_p}
C {devices/lab_pin.sym} 620 230 0 0 {name=l35 lab=ga_up_p}
C {devices/lab_pin.sym} 620 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 3400 0 0 {name=QE4_up_p model=npn13G2 spiceprefix=X Nx=1}
T {follower quarter, four devices average the vbe mismatch} 640 3340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 3370 0 0 {name=l257 lab=avdd}
C {devices/lab_pin.sym} 580 3400 0 0 {name=l258 lab=up_p}
C {devices/lab_pin.sym} 620 3430 0 0 {name=l259 lab=ga_up_p}
C {devices/lab_pin.sym} 620 3400 0 0 {name=l260 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 3200 0 0 {name=QE3_up_p model=npn13G2 spiceprefix=X Nx=1}
T {follower quarter, four devices average the vbe mismatch} 640 3140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 3170 0 0 {name=l253 lab=avdd}
C {devices/lab_pin.sym} 580 3200 0 0 {name=l254 lab=up_p}
C {devices/lab_pin.sym} 620 3230 0 0 {name=l255 lab=ga_up_p}
C {devices/lab_pin.sym} 620 3200 0 0 {name=l256 lab=vss}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=RD_up_p w=4e-6 l=4.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {dump gates 50 mV lower at 150 uA keep the idle output switch further off} 940 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 170 0 0 {name=l37 lab=ga_up_p}
C {devices/lab_pin.sym} 900 230 0 0 {name=l38 lab=gd_up_p}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RE_up_p w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {keeps MNE under 1.32 V} 1240 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l39 lab=gd_up_p}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l40 lab=ea_up_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MNE_up_p l=2u w=8u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
T {follower source 150 uA for a fast falling edge at the output switch gate} 1540 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l41 lab=ea_up_p}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l42 lab=ib}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNB_up_p l=0.35u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {source follower, one vgs down to the sink bases, 8 um for its match} 40 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 0 {name=l45 lab=rail}
C {devices/lab_pin.sym} -20 400 0 0 {name=l46 lab=ga_up_p}
C {devices/lab_pin.sym} 20 430 0 0 {name=l47 lab=gb_up_p}
C {devices/lab_pin.sym} 20 400 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MNG_up_p l=2u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {follower source 100 uA, the density of a 4 um follower at 50 uA} 340 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 370 0 0 {name=l49 lab=gb_up_p}
C {devices/lab_pin.sym} 280 400 0 0 {name=l50 lab=ib}
C {devices/lab_pin.sym} 320 430 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 320 400 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 400 0 0 {name=CW_ga_up_p model=cparasitic C=4f spiceprefix=X}
T {wire estimate} 640 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 370 0 0 {name=l53 lab=ga_up_p}
C {devices/lab_pin.sym} 600 430 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 400 0 0 {name=CW_gb_up_p model=cparasitic C=4f spiceprefix=X}
T {wire estimate} 940 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 370 0 0 {name=l55 lab=gb_up_p}
C {devices/lab_pin.sym} 900 430 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=CW_gd_up_p model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 1240 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l57 lab=gd_up_p}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l58 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 400 0 0 {name=QE1_up_n model=npn13G2 spiceprefix=X Nx=1}
T {follower quarter, four devices average the vbe mismatch} 1540 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l59 lab=avdd}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l60 lab=up_n}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l61 lab=ga_up_n}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l62 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QE2_up_n model=npn13G2 spiceprefix=X Nx=1}
T {follower quarter, four devices average the vbe mismatch} 40 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l63 lab=avdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l64 lab=up_n}
C {devices/lab_pin.sym} 20 630 0 0 {name=l65 lab=ga_up_n}
C {devices/lab_pin.sym} 20 600 0 0 {name=l66 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 3800 0 0 {name=QE4_up_n model=npn13G2 spiceprefix=X Nx=1}
T {follower quarter, four devices average the vbe mismatch} 40 3740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 3770 0 0 {name=l265 lab=avdd}
C {devices/lab_pin.sym} -20 3800 0 0 {name=l266 lab=up_n}
C {devices/lab_pin.sym} 20 3830 0 0 {name=l267 lab=ga_up_n}
C {devices/lab_pin.sym} 20 3800 0 0 {name=l268 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 3600 0 0 {name=QE3_up_n model=npn13G2 spiceprefix=X Nx=1}
T {follower quarter, four devices average the vbe mismatch} 40 3540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 3570 0 0 {name=l261 lab=avdd}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l262 lab=up_n}
C {devices/lab_pin.sym} 20 3630 0 0 {name=l263 lab=ga_up_n}
C {devices/lab_pin.sym} 20 3600 0 0 {name=l264 lab=vss}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=RD_up_n w=4e-6 l=4.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {dump gates 50 mV lower at 150 uA keep the idle output switch further off} 340 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 570 0 0 {name=l67 lab=ga_up_n}
C {devices/lab_pin.sym} 300 630 0 0 {name=l68 lab=gd_up_n}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RE_up_n w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {keeps MNE under 1.32 V} 640 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 570 0 0 {name=l69 lab=gd_up_n}
C {devices/lab_pin.sym} 600 630 0 0 {name=l70 lab=ea_up_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MNE_up_n l=2u w=8u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
T {follower source 150 uA for a fast falling edge at the output switch gate} 940 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 570 0 0 {name=l71 lab=ea_up_n}
C {devices/lab_pin.sym} 880 600 0 0 {name=l72 lab=ib}
C {devices/lab_pin.sym} 920 630 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 920 600 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNB_up_n l=0.35u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {source follower, one vgs down to the sink bases, 8 um for its match} 1240 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l75 lab=rail}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l76 lab=ga_up_n}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l77 lab=gb_up_n}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MNG_up_n l=2u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {follower source 100 uA, the density of a 4 um follower at 50 uA} 1540 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l79 lab=gb_up_n}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l80 lab=ib}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CW_ga_up_n model=cparasitic C=4f spiceprefix=X}
T {wire estimate} 40 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 770 0 0 {name=l83 lab=ga_up_n}
C {devices/lab_pin.sym} 0 830 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 800 0 0 {name=CW_gb_up_n model=cparasitic C=4f spiceprefix=X}
T {wire estimate} 340 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 770 0 0 {name=l85 lab=gb_up_n}
C {devices/lab_pin.sym} 300 830 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 800 0 0 {name=CW_gd_up_n model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 640 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 770 0 0 {name=l87 lab=gd_up_n}
C {devices/lab_pin.sym} 600 830 0 0 {name=l88 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 800 0 0 {name=QE1_dn_p model=npn13G2 spiceprefix=X Nx=1}
T {follower quarter, four devices average the vbe mismatch} 940 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 770 0 0 {name=l89 lab=avdd}
C {devices/lab_pin.sym} 880 800 0 0 {name=l90 lab=dn_p}
C {devices/lab_pin.sym} 920 830 0 0 {name=l91 lab=ga_dn_p}
C {devices/lab_pin.sym} 920 800 0 0 {name=l92 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 800 0 0 {name=QE2_dn_p model=npn13G2 spiceprefix=X Nx=1}
T {follower quarter, four devices average the vbe mismatch} 1240 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l93 lab=avdd}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l94 lab=dn_p}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l95 lab=ga_dn_p}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l96 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 4000 0 0 {name=QE4_dn_p model=npn13G2 spiceprefix=X Nx=1}
T {follower quarter, four devices average the vbe mismatch} 1240 3940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 3970 0 0 {name=l273 lab=avdd}
C {devices/lab_pin.sym} 1180 4000 0 0 {name=l274 lab=dn_p}
C {devices/lab_pin.sym} 1220 4030 0 0 {name=l275 lab=ga_dn_p}
C {devices/lab_pin.sym} 1220 4000 0 0 {name=l276 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 3800 0 0 {name=QE3_dn_p model=npn13G2 spiceprefix=X Nx=1}
T {follower quarter, four devices average the vbe mismatch} 1240 3740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 3770 0 0 {name=l269 lab=avdd}
C {devices/lab_pin.sym} 1180 3800 0 0 {name=l270 lab=dn_p}
C {devices/lab_pin.sym} 1220 3830 0 0 {name=l271 lab=ga_dn_p}
C {devices/lab_pin.sym} 1220 3800 0 0 {name=l272 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 800 0 0 {name=RD_dn_p w=4e-6 l=4.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {dump gates 50 mV lower at 150 uA keep the idle output switch further off} 1540 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 770 0 0 {name=l97 lab=ga_dn_p}
C {devices/lab_pin.sym} 1500 830 0 0 {name=l98 lab=gd_dn_p}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RE_dn_p w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {keeps MNE under 1.32 V} 40 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 970 0 0 {name=l99 lab=gd_dn_p}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l100 lab=ea_dn_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MNE_dn_p l=2u w=8u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
T {follower source 150 uA for a fast falling edge at the output switch gate} 340 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 970 0 0 {name=l101 lab=ea_dn_p}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l102 lab=ib}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MNB_dn_p l=0.35u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {source follower, one vgs down to the sink bases, 8 um for its match} 640 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 970 0 0 {name=l105 lab=rail}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l106 lab=ga_dn_p}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l107 lab=gb_dn_p}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MNG_dn_p l=2u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {follower source 100 uA, the density of a 4 um follower at 50 uA} 940 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 970 0 0 {name=l109 lab=gb_dn_p}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l110 lab=ib}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1000 0 0 {name=CW_ga_dn_p model=cparasitic C=4f spiceprefix=X}
T {wire estimate} 1240 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l113 lab=ga_dn_p}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1000 0 0 {name=CW_gb_dn_p model=cparasitic C=4f spiceprefix=X}
T {wire estimate} 1540 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 970 0 0 {name=l115 lab=gb_dn_p}
C {devices/lab_pin.sym} 1500 1030 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CW_gd_dn_p model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 40 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l117 lab=gd_dn_p}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l118 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 1200 0 0 {name=QE1_dn_n model=npn13G2 spiceprefix=X Nx=1}
T {follower quarter, four devices average the vbe mismatch} 340 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l119 lab=avdd}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l120 lab=dn_n}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l121 lab=ga_dn_n}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l122 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1200 0 0 {name=QE2_dn_n model=npn13G2 spiceprefix=X Nx=1}
T {follower quarter, four devices average the vbe mismatch} 640 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l123 lab=avdd}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l124 lab=dn_n}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l125 lab=ga_dn_n}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l126 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 4400 0 0 {name=QE4_dn_n model=npn13G2 spiceprefix=X Nx=1}
T {follower quarter, four devices average the vbe mismatch} 640 4340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 4370 0 0 {name=l281 lab=avdd}
C {devices/lab_pin.sym} 580 4400 0 0 {name=l282 lab=dn_n}
C {devices/lab_pin.sym} 620 4430 0 0 {name=l283 lab=ga_dn_n}
C {devices/lab_pin.sym} 620 4400 0 0 {name=l284 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 4200 0 0 {name=QE3_dn_n model=npn13G2 spiceprefix=X Nx=1}
T {follower quarter, four devices average the vbe mismatch} 640 4140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 4170 0 0 {name=l277 lab=avdd}
C {devices/lab_pin.sym} 580 4200 0 0 {name=l278 lab=dn_n}
C {devices/lab_pin.sym} 620 4230 0 0 {name=l279 lab=ga_dn_n}
C {devices/lab_pin.sym} 620 4200 0 0 {name=l280 lab=vss}
C {sg13g2_pr/rppd.sym} 900 1200 0 0 {name=RD_dn_n w=4e-6 l=4.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {dump gates 50 mV lower at 150 uA keep the idle output switch further off} 940 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 1170 0 0 {name=l127 lab=ga_dn_n}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l128 lab=gd_dn_n}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RE_dn_n w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {keeps MNE under 1.32 V} 1240 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l129 lab=gd_dn_n}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l130 lab=ea_dn_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MNE_dn_n l=2u w=8u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
T {follower source 150 uA for a fast falling edge at the output switch gate} 1540 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l131 lab=ea_dn_n}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l132 lab=ib}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l133 lab=vss}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNB_dn_n l=0.35u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {source follower, one vgs down to the sink bases, 8 um for its match} 40 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l135 lab=rail}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l136 lab=ga_dn_n}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l137 lab=gb_dn_n}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=MNG_dn_n l=2u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {follower source 100 uA, the density of a 4 um follower at 50 uA} 340 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1370 0 0 {name=l139 lab=gb_dn_n}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l140 lab=ib}
C {devices/lab_pin.sym} 320 1430 0 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1400 0 0 {name=CW_ga_dn_n model=cparasitic C=4f spiceprefix=X}
T {wire estimate} 640 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 1370 0 0 {name=l143 lab=ga_dn_n}
C {devices/lab_pin.sym} 600 1430 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1400 0 0 {name=CW_gb_dn_n model=cparasitic C=4f spiceprefix=X}
T {wire estimate} 940 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 1370 0 0 {name=l145 lab=gb_dn_n}
C {devices/lab_pin.sym} 900 1430 0 0 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1400 0 0 {name=CW_gd_dn_n model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 1240 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 1370 0 0 {name=l147 lab=gd_dn_n}
C {devices/lab_pin.sym} 1200 1430 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1400 0 0 {name=MPT_p l=2u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {source, one unit of 25 uA, wide for 0.3 V headroom} 1540 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 1430 0 0 {name=l149 lab=t_p}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l150 lab=pbias}
C {devices/lab_pin.sym} 1520 1370 0 0 {name=l151 lab=avdd}
C {devices/lab_pin.sym} 1520 1400 0 0 {name=l152 lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPF_p l=2u w=24u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
T {three more units in fast mode} 40 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l153 lab=tf_p}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l154 lab=pbias}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l155 lab=avdd}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l156 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1600 0 0 {name=MPS_p l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fast enable, wide for a 40 mV drop at 75 uA} 340 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l157 lab=t_p}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l158 lab=fast_b}
C {devices/lab_pin.sym} 320 1570 0 0 {name=l159 lab=tf_p}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l160 lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MPO_p l=0.35u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch to the output, 0.35 um holds the charge steady over vctl} 640 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1630 0 0 {name=l161 lab=vctl_p}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l162 lab=ga_up_n}
C {devices/lab_pin.sym} 620 1570 0 0 {name=l163 lab=t_p}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l164 lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1600 0 0 {name=MPD_p l=0.35u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch to the dump, same as the output switch} 940 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1630 0 0 {name=l165 lab=vcm}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l166 lab=gd_up_p}
C {devices/lab_pin.sym} 920 1570 0 0 {name=l167 lab=t_p}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l168 lab=avdd}
C {sg13g2_pr/cap_cpara.sym} 1200 1600 0 0 {name=CW_t_p model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 1240 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=l169 lab=t_p}
C {devices/lab_pin.sym} 1200 1630 0 0 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=MPT_n l=2u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {source, one unit of 25 uA, wide for 0.3 V headroom} 1540 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 1630 0 0 {name=l171 lab=t_n}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l172 lab=pbias}
C {devices/lab_pin.sym} 1520 1570 0 0 {name=l173 lab=avdd}
C {devices/lab_pin.sym} 1520 1600 0 0 {name=l174 lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPF_n l=2u w=24u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
T {three more units in fast mode} 40 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l175 lab=tf_n}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l176 lab=pbias}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l177 lab=avdd}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l178 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1800 0 0 {name=MPS_n l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fast enable, wide for a 40 mV drop at 75 uA} 340 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l179 lab=t_n}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l180 lab=fast_b}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l181 lab=tf_n}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l182 lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=MPO_n l=0.35u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch to the output, 0.35 um holds the charge steady over vctl} 640 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l183 lab=vctl_n}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l184 lab=ga_dn_n}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l185 lab=t_n}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l186 lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1800 0 0 {name=MPD_n l=0.35u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch to the dump, same as the output switch} 940 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1830 0 0 {name=l187 lab=vcm}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l188 lab=gd_dn_p}
C {devices/lab_pin.sym} 920 1770 0 0 {name=l189 lab=t_n}
C {devices/lab_pin.sym} 920 1800 0 0 {name=l190 lab=avdd}
C {sg13g2_pr/cap_cpara.sym} 1200 1800 0 0 {name=CW_t_n model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 1240 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l191 lab=t_n}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l192 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 1800 0 0 {name=QO1_n model=npn13G2 spiceprefix=X Nx=1}
T {sink switch to the output, half} 1540 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 1770 0 0 {name=l193 lab=vctl_n}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l194 lab=gb_up_p}
C {devices/lab_pin.sym} 1520 1830 0 0 {name=l195 lab=e_n}
C {devices/lab_pin.sym} 1520 1800 0 0 {name=l196 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 2000 0 0 {name=QD1_n model=npn13G2 spiceprefix=X Nx=1}
T {sink switch to the dump, half} 40 1940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l197 lab=vcm}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l198 lab=gb_up_n}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l199 lab=e_n}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l200 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 2000 0 0 {name=QO2_n model=npn13G2 spiceprefix=X Nx=1}
T {sink switch to the output, half} 340 1940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1970 0 0 {name=l201 lab=vctl_n}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l202 lab=gb_up_p}
C {devices/lab_pin.sym} 320 2030 0 0 {name=l203 lab=e_n}
C {devices/lab_pin.sym} 320 2000 0 0 {name=l204 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 2000 0 0 {name=QD2_n model=npn13G2 spiceprefix=X Nx=1}
T {sink switch to the dump, half} 640 1940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1970 0 0 {name=l205 lab=vcm}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l206 lab=gb_up_n}
C {devices/lab_pin.sym} 620 2030 0 0 {name=l207 lab=e_n}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2000 0 0 {name=MNT_n l=2u w=8.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink 25.6 uA, sets a pump gain near 25 uA, wide for 0.3 V headroom} 940 1940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1970 0 0 {name=l209 lab=e_n}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l210 lab=ib}
C {devices/lab_pin.sym} 920 2030 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 920 2000 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=MNF_n l=2u w=8.2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
T {three more units in fast mode} 1240 1940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1970 0 0 {name=l213 lab=ef_n}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l214 lab=ib}
C {devices/lab_pin.sym} 1220 2030 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1220 2000 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2000 0 0 {name=MNS_n l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fast enable} 1540 1940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 1970 0 0 {name=l217 lab=e_n}
C {devices/lab_pin.sym} 1480 2000 0 0 {name=l218 lab=fast}
C {devices/lab_pin.sym} 1520 2030 0 0 {name=l219 lab=ef_n}
C {devices/lab_pin.sym} 1520 2000 0 0 {name=l220 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2200 0 0 {name=CW_e_n model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 40 2140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 2170 0 0 {name=l221 lab=e_n}
C {devices/lab_pin.sym} 0 2230 0 0 {name=l222 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 2200 0 0 {name=QO1_p model=npn13G2 spiceprefix=X Nx=1}
T {sink switch to the output, half} 340 2140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 2170 0 0 {name=l223 lab=vctl_p}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l224 lab=gb_dn_p}
C {devices/lab_pin.sym} 320 2230 0 0 {name=l225 lab=e_p}
C {devices/lab_pin.sym} 320 2200 0 0 {name=l226 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 2200 0 0 {name=QD1_p model=npn13G2 spiceprefix=X Nx=1}
T {sink switch to the dump, half} 640 2140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2170 0 0 {name=l227 lab=vcm}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l228 lab=gb_dn_n}
C {devices/lab_pin.sym} 620 2230 0 0 {name=l229 lab=e_p}
C {devices/lab_pin.sym} 620 2200 0 0 {name=l230 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 2200 0 0 {name=QO2_p model=npn13G2 spiceprefix=X Nx=1}
T {sink switch to the output, half} 940 2140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 2170 0 0 {name=l231 lab=vctl_p}
C {devices/lab_pin.sym} 880 2200 0 0 {name=l232 lab=gb_dn_p}
C {devices/lab_pin.sym} 920 2230 0 0 {name=l233 lab=e_p}
C {devices/lab_pin.sym} 920 2200 0 0 {name=l234 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 2200 0 0 {name=QD2_p model=npn13G2 spiceprefix=X Nx=1}
T {sink switch to the dump, half} 1240 2140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 2170 0 0 {name=l235 lab=vcm}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l236 lab=gb_dn_n}
C {devices/lab_pin.sym} 1220 2230 0 0 {name=l237 lab=e_p}
C {devices/lab_pin.sym} 1220 2200 0 0 {name=l238 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2200 0 0 {name=MNT_p l=2u w=8.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink 25.6 uA, sets a pump gain near 25 uA, wide for 0.3 V headroom} 1540 2140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 2170 0 0 {name=l239 lab=e_p}
C {devices/lab_pin.sym} 1480 2200 0 0 {name=l240 lab=ib}
C {devices/lab_pin.sym} 1520 2230 0 0 {name=l241 lab=vss}
C {devices/lab_pin.sym} 1520 2200 0 0 {name=l242 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MNF_p l=2u w=8.2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
T {three more units in fast mode} 40 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l243 lab=ef_p}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l244 lab=ib}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l245 lab=vss}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l246 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2400 0 0 {name=MNS_p l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fast enable} 340 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 2370 0 0 {name=l247 lab=e_p}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l248 lab=fast}
C {devices/lab_pin.sym} 320 2430 0 0 {name=l249 lab=ef_p}
C {devices/lab_pin.sym} 320 2400 0 0 {name=l250 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2400 0 0 {name=CW_e_p model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 640 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 2370 0 0 {name=l251 lab=e_p}
C {devices/lab_pin.sym} 600 2430 0 0 {name=l252 lab=vss}
