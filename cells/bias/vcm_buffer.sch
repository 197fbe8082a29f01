v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
T {reference, 10 uA a unit} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M2 l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {pair tail, 20 uA for the slew into c1} 940 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 880 0 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 920 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M3 l=2u w=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
T {class a sink, 200 uA covers 100 uA of load} 1840 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l9 lab=vcm}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l10 lab=ib}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2700 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {input, reference side} 2740 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l13 lab=c1}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l14 lab=vbg}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l15 lab=e1}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
T {input, feedback side} 40 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l17 lab=c2}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=fb}
C {devices/lab_pin.sym} 20 330 0 0 {name=l19 lab=e2}
C {devices/lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=R1 w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {degeneration lowers gm for a smaller c1} 940 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 270 0 0 {name=l21 lab=e1}
C {devices/lab_pin.sym} 900 330 0 0 {name=l22 lab=tail}
C {sg13g2_pr/rppd.sym} 1800 300 0 0 {name=R2 w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches r1} 1840 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l23 lab=e2}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l24 lab=tail}
C {sg13g2_pr/npn13G2.sym} 2700 300 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
T {cascode, keeps q1 under 1.6 V while disabled} 2740 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 270 0 0 {name=l25 lab=d1}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l26 lab=vcas}
C {devices/lab_pin.sym} 2720 330 0 0 {name=l27 lab=c1}
C {devices/lab_pin.sym} 2720 300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
T {cascode, drive sits near 2 V} 40 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l29 lab=drive}
C {devices/lab_pin.sym} -20 600 0 0 {name=l30 lab=vcas}
C {devices/lab_pin.sym} 20 630 0 0 {name=l31 lab=c2}
C {devices/lab_pin.sym} 20 600 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 600 0 0 {name=M4 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load mirror, wide for a low vsg above the cascode} 940 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 630 0 0 {name=l33 lab=d1}
C {devices/lab_pin.sym} 880 600 0 0 {name=l34 lab=d1}
C {devices/lab_pin.sym} 920 570 0 0 {name=l35 lab=avdd}
C {devices/lab_pin.sym} 920 600 0 0 {name=l36 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 600 0 0 {name=M5 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches m4, hv because drive sits low while disabled} 1840 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l37 lab=drive}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l38 lab=d1}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l39 lab=avdd}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l40 lab=avdd}
C {sg13g2_pr/cap_cmim.sym} 2700 600 0 0 {name=C1 model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
T {dominant pole, 1.2 pF to avdd so that drive follows a supply ramp} 2740 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2700 570 0 0 {name=l41 lab=drive}
C {devices/lab_pin.sym} 2700 630 0 0 {name=l42 lab=avdd}
C {sg13g2_pr/npn13G2.sym} 0 900 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
T {follower, sources up to 325 uA} 40 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 870 0 0 {name=l43 lab=avdd}
C {devices/lab_pin.sym} -20 900 0 0 {name=l44 lab=drive}
C {devices/lab_pin.sym} 20 930 0 0 {name=l45 lab=vcm}
C {devices/lab_pin.sym} 20 900 0 0 {name=l46 lab=vss}
C {sg13g2_pr/rppd.sym} 900 900 0 0 {name=R3 w=0.5e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {gain of 1.16 from vbg to 1.2 V} 940 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 870 0 0 {name=l47 lab=vcm}
C {devices/lab_pin.sym} 900 930 0 0 {name=l48 lab=fb}
C {sg13g2_pr/rppd.sym} 1800 900 0 0 {name=R4 w=0.5e-6 l=82e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {divider, 25 uA} 1840 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 870 0 0 {name=l49 lab=fb}
C {devices/lab_pin.sym} 1800 930 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 900 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {on only when disabled} 2740 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 930 0 0 {name=l51 lab=top}
C {devices/lab_pin.sym} 2680 900 0 0 {name=l52 lab=en}
C {devices/lab_pin.sym} 2720 870 0 0 {name=l53 lab=avdd}
C {devices/lab_pin.sym} 2720 900 0 0 {name=l54 lab=avdd}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R5 w=0.5e-6 l=44.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {holds drive at 0.77 avdd while disabled, so vcm rests near 1.2 V} 40 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l55 lab=top}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l56 lab=drive}
C {sg13g2_pr/rppd.sym} 900 1200 0 0 {name=R6 w=0.5e-6 l=149.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {lower leg, 25 uA in all} 940 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 1170 0 0 {name=l57 lab=drive}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l58 lab=bottom}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1200 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {on only when disabled} 1840 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l59 lab=bottom}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l60 lab=en_b}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l62 lab=vss}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -400 -180 0 0 {name=p2 lab=en_b}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=ib}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=vbg}
C {devices/ipin.sym} -400 -120 0 0 {name=p5 lab=vcas}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=vcm}
C {devices/iopin.sym} -400 -80 0 0 {name=p7 lab=avdd}
C {devices/iopin.sym} -400 -60 0 0 {name=p8 lab=vss}
