v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=nb}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=up_n}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=dn_n}
C {devices/opin.sym} -400 -500 0 0 {name=p6 lab=rst}
C {devices/ipin.sym} -400 -480 0 0 {name=p7 lab=hold}
C {devices/ipin.sym} -400 -460 0 0 {name=p8 lab=run}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RV1 w=0.5e-6 l=5.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {reference at mid swing, tracks the loads} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=avdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vref}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RV3 w=0.5e-6 l=38.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {takes 1 V off the source vce} 340 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=vcas}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=xv}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QV1 model=npn13G2 spiceprefix=X Nx=1}
T {reference current 50 uA} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l5 lab=xv}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=nb}
C {devices/lab_pin.sym} 620 30 0 0 {name=l7 lab=sv}
C {devices/lab_pin.sym} 620 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RV2 w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {degeneration 0.1 V} 940 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l9 lab=sv}
C {devices/lab_pin.sym} 900 30 0 0 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RA1 w=0.5e-6 l=5.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, 0.3 V at 100 uA} 1240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l11 lab=avdd}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l12 lab=a_p}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RA2 w=0.5e-6 l=5.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, 0.3 V at 100 uA} 1540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l13 lab=avdd}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l14 lab=a_n}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
T {up and dn load the gate alike} 40 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l15 lab=a_p}
C {devices/lab_pin.sym} -20 200 0 0 {name=l16 lab=up_n}
C {devices/lab_pin.sym} 20 230 0 0 {name=l17 lab=ta}
C {devices/lab_pin.sym} 20 200 0 0 {name=l18 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 200 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
T {up and dn load the gate alike} 340 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 170 0 0 {name=l19 lab=a_p}
C {devices/lab_pin.sym} 280 200 0 0 {name=l20 lab=dn_n}
C {devices/lab_pin.sym} 320 230 0 0 {name=l21 lab=ta}
C {devices/lab_pin.sym} 320 200 0 0 {name=l22 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=QA3 model=npn13G2 spiceprefix=X Nx=1}
T {reference side} 640 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 170 0 0 {name=l23 lab=a_n}
C {devices/lab_pin.sym} 580 200 0 0 {name=l24 lab=vref}
C {devices/lab_pin.sym} 620 230 0 0 {name=l25 lab=ta}
C {devices/lab_pin.sym} 620 200 0 0 {name=l26 lab=vss}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=RA4 w=0.5e-6 l=5.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {takes 0.3 V off the tail source vce} 940 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 170 0 0 {name=l27 lab=ta}
C {devices/lab_pin.sym} 900 230 0 0 {name=l28 lab=ca}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=QA4 model=npn13G2 spiceprefix=X Nx=2}
T {tail 100 uA} 1240 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l29 lab=ca}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l30 lab=nb}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l31 lab=sa}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=RA3 w=0.5e-6 l=1.67e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {degeneration 0.1 V} 1540 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l33 lab=sa}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l34 lab=vss}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RD1 w=2e-6 l=13.74e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, 0.7 V at 400 uA, low so that rst still rises fast where it crosses the clock high level of the flops} 40 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 370 0 0 {name=l35 lab=avdd}
C {devices/lab_pin.sym} 0 430 0 0 {name=l36 lab=r_p}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=RD2 w=2e-6 l=13.74e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, 0.7 V at 400 uA, as RD1} 340 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 370 0 0 {name=l37 lab=avdd}
C {devices/lab_pin.sym} 300 430 0 0 {name=l38 lab=r_n}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
T {buffer, driven a vbe down because its load swings 0.7 V} 640 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 370 0 0 {name=l39 lab=x_p}
C {devices/lab_pin.sym} 580 400 0 0 {name=l40 lab=e_n}
C {devices/lab_pin.sym} 620 430 0 0 {name=l41 lab=tr}
C {devices/lab_pin.sym} 620 400 0 0 {name=l42 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 400 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
T {buffer, driven a vbe down because its load swings 0.7 V} 940 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 370 0 0 {name=l43 lab=x_n}
C {devices/lab_pin.sym} 880 400 0 0 {name=l44 lab=e_p}
C {devices/lab_pin.sym} 920 430 0 0 {name=l45 lab=tr}
C {devices/lab_pin.sym} 920 400 0 0 {name=l46 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 400 0 0 {name=QD3 model=npn13G2 spiceprefix=X Nx=8}
T {tail 400 uA} 1540 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l49 lab=tr}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l50 lab=nb}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l51 lab=sr}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l52 lab=vss}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RD3 w=2e-6 l=1.67e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {degeneration 0.1 V} 40 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 570 0 0 {name=l53 lab=sr}
C {devices/lab_pin.sym} 0 630 0 0 {name=l54 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 600 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
T {reset follower for four latch tails} 940 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 570 0 0 {name=l59 lab=cf}
C {devices/lab_pin.sym} 880 600 0 0 {name=l60 lab=r_p}
C {devices/lab_pin.sym} 920 630 0 0 {name=l61 lab=rst}
C {devices/lab_pin.sym} 920 600 0 0 {name=l62 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RR2 w=0.5e-6 l=4.26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {takes 0.35 V off the source vce, since rst swings 0.7 V and overshoots when hd is released} 1240 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l63 lab=rst}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l64 lab=crf}
C {sg13g2_pr/npn13G2.sym} 1500 600 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=3}
T {follower source, 150 uA, sets the fall of rst} 1540 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l65 lab=crf}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l66 lab=nb}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l67 lab=trf}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l68 lab=vss}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RR1 w=0.5e-6 l=1.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {degeneration 0.1 V} 40 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 770 0 0 {name=l69 lab=trf}
C {devices/lab_pin.sym} 0 830 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 800 0 0 {name=CW_a_p model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 340 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 770 0 0 {name=l71 lab=a_p}
C {devices/lab_pin.sym} 300 830 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 800 0 0 {name=CW_a_n model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 640 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 770 0 0 {name=l73 lab=a_n}
C {devices/lab_pin.sym} 600 830 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 800 0 0 {name=CW_r_p model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 940 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 770 0 0 {name=l75 lab=r_p}
C {devices/lab_pin.sym} 900 830 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 800 0 0 {name=CW_rst model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 1240 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l77 lab=rst}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MI1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hold inverter, hv because hold swings to avdd, rail to rail output, so drain to bulk reaches avdd, above VDB_MAX} 40 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 970 0 0 {name=l79 lab=hold_n}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l80 lab=hold}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1000 0 0 {name=MI2 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {twice MI1, rail to rail output, so drain to bulk reaches avdd, above VDB_MAX} 340 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l83 lab=hold_n}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l84 lab=hold}
C {devices/lab_pin.sym} 320 970 0 0 {name=l85 lab=avdd}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l86 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=MH1 w=8u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {on while run is low, 8u keeps hd within 20 mV of avdd, drain to bulk reaches 1.63 V at ss and -40 C with hd parked at the released rst, above VDB_MAX} 640 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l87 lab=hd}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l88 lab=run}
C {devices/lab_pin.sym} 620 970 0 0 {name=l89 lab=avdd}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l90 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1000 0 0 {name=MH2 w=8u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {on while hold is high, 8u keeps hd within 20 mV of avdd, drain to bulk as MH1, above VDB_MAX} 940 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l91 lab=hd}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l92 lab=hold_n}
C {devices/lab_pin.sym} 920 970 0 0 {name=l93 lab=avdd}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l94 lab=avdd}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=RH1 w=0.5e-6 l=55.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {29 kohm parks hd at rst, so QR3 is off with no reverse vbe} 1240 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l95 lab=hd}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l96 lab=rst}
C {sg13g2_pr/npn13G2.sym} 1500 1000 0 0 {name=QR3 model=npn13G2 spiceprefix=X Nx=1}
T {holds rst asserted beside QR1 while every tail keeps its current} 1540 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l97 lab=cf}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l98 lab=hd}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l99 lab=rst}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l100 lab=vss}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RV4 w=0.5e-6 l=7.51e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {cascode bias 0.35 V below avdd} 40 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l101 lab=vref}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l102 lab=vcas}
C {sg13g2_pr/npn13G2.sym} 300 1200 0 0 {name=QC1 model=npn13G2 spiceprefix=X Nx=1}
T {cascode, QD1 would see two vbe while off} 340 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l103 lab=r_p}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l104 lab=vcas}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l105 lab=x_p}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l106 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1200 0 0 {name=QC2 model=npn13G2 spiceprefix=X Nx=1}
T {cascode, QD2 would see two vbe while off} 640 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l107 lab=r_n}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l108 lab=vcas}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l109 lab=x_n}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l110 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 1200 0 0 {name=QE1 model=npn13G2 spiceprefix=X Nx=1}
T {follower for QD1} 940 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l111 lab=avdd}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l112 lab=a_n}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l113 lab=e_n}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l114 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 1200 0 0 {name=QE2 model=npn13G2 spiceprefix=X Nx=1}
T {follower for QD2} 1240 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l115 lab=avdd}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l116 lab=a_p}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l117 lab=e_p}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l118 lab=vss}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=RE1 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {takes 0.3 V off the source vce} 40 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l119 lab=e_n}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l120 lab=ce_n}
C {sg13g2_pr/npn13G2.sym} 300 1400 0 0 {name=QE3 model=npn13G2 spiceprefix=X Nx=1}
T {follower source, 50 uA} 340 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1370 0 0 {name=l121 lab=ce_n}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l122 lab=nb}
C {devices/lab_pin.sym} 320 1430 0 0 {name=l123 lab=se_n}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l124 lab=vss}
C {sg13g2_pr/rppd.sym} 600 1400 0 0 {name=RE3 w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {degeneration 0.1 V} 640 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 1370 0 0 {name=l125 lab=se_n}
C {devices/lab_pin.sym} 600 1430 0 0 {name=l126 lab=vss}
C {sg13g2_pr/rppd.sym} 900 1400 0 0 {name=RE2 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {takes 0.3 V off the source vce} 940 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 1370 0 0 {name=l127 lab=e_p}
C {devices/lab_pin.sym} 900 1430 0 0 {name=l128 lab=ce_p}
C {sg13g2_pr/npn13G2.sym} 1200 1400 0 0 {name=QE4 model=npn13G2 spiceprefix=X Nx=1}
T {follower source, 50 uA} 1240 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l129 lab=ce_p}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l130 lab=nb}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l131 lab=se_p}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l132 lab=vss}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=RE4 w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {degeneration 0.1 V} 40 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l133 lab=se_p}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l134 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1600 0 0 {name=CW_e_p model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 340 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 1570 0 0 {name=l135 lab=e_p}
C {devices/lab_pin.sym} 300 1630 0 0 {name=l136 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1600 0 0 {name=CW_e_n model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 640 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 1570 0 0 {name=l137 lab=e_n}
C {devices/lab_pin.sym} 600 1630 0 0 {name=l138 lab=vss}
C {sg13g2_pr/rppd.sym} 900 1600 0 0 {name=RR3 w=0.5e-6 l=2.97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {takes 0.25 V off the rst followers, which see the whole rst swing} 940 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 1570 0 0 {name=l139 lab=avdd}
C {devices/lab_pin.sym} 900 1630 0 0 {name=l140 lab=cf}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=CR model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {holds cf while a fast fall of rst cuts QR1 off, which would put avdd less the low rst across it at -40 C} 1240 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l901 lab=cf}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l902 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 2000 0 0 {name=CA_p model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
T {lengthens the reset pulse, which sets the pump gain: 3.2 um square gives 25.2 uA at slow and 27.2 uA at fast (model bench, schematic), which keep the bandwidth at slow under 7.5 MHz and the peaking at fast under 2 dB} 1540 1940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 1970 0 0 {name=l903 lab=a_p}
C {devices/lab_pin.sym} 1500 2030 0 0 {name=l904 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=CA_n model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
T {as CA_p} 40 2140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 2170 0 0 {name=l905 lab=a_n}
C {devices/lab_pin.sym} 0 2230 0 0 {name=l906 lab=vss}
