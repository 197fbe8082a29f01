v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=vcm}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=fast}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=hold}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=vctl_p}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=vctl_n}
C {devices/ipin.sym} -400 -460 0 0 {name=p8 lab=cmn}
C {devices/ipin.sym} -400 -440 0 0 {name=p9 lab=cmg}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fast inverter, avdd swing} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=fast_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=fast}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=avdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fast inverter, avdd swing} 340 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=fast_b}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=fast}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RA_p w=1e-6 l=11.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {zero resistor, first part} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 lab=vctl_p}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 lab=mid_p}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RB_p w=1e-6 l=12.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {second part, shorted in fast mode, covers the switch} 940 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l11 lab=mid_p}
C {devices/lab_pin.sym} 900 30 0 0 {name=l12 lab=c1_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MNF_p l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fast switch, about 0.3 kohm} 1240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=mid_p}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=fast}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=c1_p}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MPF_p l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fast switch, helps at high vctl} 1540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l17 lab=c1_p}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l18 lab=fast_b}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l19 lab=mid_p}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l20 lab=avdd}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1_p model=cap_cmim w=72e-6 l=72e-6 m=4 spiceprefix=X}
T {zero capacitor, 31 pF} 40 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 170 0 0 {name=l21 lab=c1_p}
C {devices/lab_pin.sym} 0 230 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=C2_p model=cap_cmim w=28.3e-6 l=28.3e-6 m=1 spiceprefix=X}
T {ripple capacitor, 1.2 pF} 340 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 170 0 0 {name=l23 lab=vctl_p}
C {devices/lab_pin.sym} 300 230 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MNH_p l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hold to vcm, 62 ns into C1} 640 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 170 0 0 {name=l25 lab=vctl_p}
C {devices/lab_pin.sym} 580 200 0 0 {name=l26 lab=hold}
C {devices/lab_pin.sym} 620 230 0 0 {name=l27 lab=vcm}
C {devices/lab_pin.sym} 620 200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=RA_n w=1e-6 l=11.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {zero resistor, first part} 940 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 170 0 0 {name=l29 lab=vctl_n}
C {devices/lab_pin.sym} 900 230 0 0 {name=l30 lab=mid_n}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RB_n w=1e-6 l=12.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {second part, shorted in fast mode, covers the switch} 1240 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l31 lab=mid_n}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l32 lab=c1_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=MNF_n l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fast switch, about 0.3 kohm} 1540 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l33 lab=mid_n}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l34 lab=fast}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l35 lab=c1_n}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPF_n l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fast switch, helps at high vctl} 40 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 430 0 0 {name=l37 lab=c1_n}
C {devices/lab_pin.sym} -20 400 0 0 {name=l38 lab=fast_b}
C {devices/lab_pin.sym} 20 370 0 0 {name=l39 lab=mid_n}
C {devices/lab_pin.sym} 20 400 0 0 {name=l40 lab=avdd}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=C1_n model=cap_cmim w=72e-6 l=72e-6 m=4 spiceprefix=X}
T {zero capacitor, 31 pF} 340 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 370 0 0 {name=l41 lab=c1_n}
C {devices/lab_pin.sym} 300 430 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C2_n model=cap_cmim w=28.3e-6 l=28.3e-6 m=1 spiceprefix=X}
T {ripple capacitor, 1.2 pF} 640 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 370 0 0 {name=l43 lab=vctl_n}
C {devices/lab_pin.sym} 600 430 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=MNH_n l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hold to vcm, 62 ns into C1} 940 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 370 0 0 {name=l45 lab=vctl_n}
C {devices/lab_pin.sym} 880 400 0 0 {name=l46 lab=hold}
C {devices/lab_pin.sym} 920 430 0 0 {name=l47 lab=vcm}
C {devices/lab_pin.sym} 920 400 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MNH l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hold short} 1240 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l49 lab=vctl_p}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l50 lab=hold}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l51 lab=vctl_n}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 400 0 0 {name=MPC_p l=2u w=2u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
T {common-mode source, six units of the cmfb diode} 1540 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l53 lab=c1_p}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l54 lab=cmg}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l55 lab=avdd}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l56 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MPC_n l=2u w=2u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
T {common-mode source, six units of the cmfb diode} 640 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 630 0 0 {name=l65 lab=c1_n}
C {devices/lab_pin.sym} 580 600 0 0 {name=l66 lab=cmg}
C {devices/lab_pin.sym} 620 570 0 0 {name=l67 lab=avdd}
C {devices/lab_pin.sym} 620 600 0 0 {name=l68 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNK_p l=2u w=2u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
T {common-mode sink, six units of the cmfb diode} 40 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l69 lab=c1_p}
C {devices/lab_pin.sym} -20 600 0 0 {name=l70 lab=cmn}
C {devices/lab_pin.sym} 20 630 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=MNK_n l=2u w=2u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
T {common-mode sink, six units of the cmfb diode} 940 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 570 0 0 {name=l73 lab=c1_n}
C {devices/lab_pin.sym} 880 600 0 0 {name=l74 lab=cmn}
C {devices/lab_pin.sym} 920 630 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 920 600 0 0 {name=l76 lab=vss}
