v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {unit core device, 25 uA} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=c1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbg}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
T {eight units for the delta vbe} 940 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l5 lab=c2}
C {devices/lab_pin.sym} 880 0 0 0 {name=l6 lab=vbg}
C {devices/lab_pin.sym} 920 30 0 0 {name=l7 lab=e2}
C {devices/lab_pin.sym} 920 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
T {cascode keeps vce of q1 near 0.5 V and its own under 1.6 V} 1840 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l9 lab=xa}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l10 lab=vcas}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l11 lab=c1}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2700 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
T {cascode, same density as q3} 2740 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l13 lab=pgate}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l14 lab=vcas}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l15 lab=c2}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C2 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
T {0.34 pF, keeps the cascode emitter from following vbg up through cbc at wake-up} 40 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 270 0 0 {name=l17 lab=c1}
C {devices/lab_pin.sym} 0 330 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=C3 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
T {matches c2} 940 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 270 0 0 {name=l19 lab=c2}
C {devices/lab_pin.sym} 900 330 0 0 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 300 0 0 {name=R1 w=1e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {54 mV of delta vbe over 2.1 kohm, 25 uA a side} 1840 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l21 lab=e2}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l22 lab=tail}
C {sg13g2_pr/rppd.sym} 2700 300 0 0 {name=R2 w=1e-6 l=20.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {ptat gain, length set for the flattest vbg from -40 to 125 C} 2740 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2700 270 0 0 {name=l23 lab=tail}
C {devices/lab_pin.sym} 2700 330 0 0 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R3 w=1e-6 l=80.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {master resistor, vbg over 20.9 kohm is 50 uA} 40 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 570 0 0 {name=l25 lab=vbg}
C {devices/lab_pin.sym} 0 630 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=M1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half a mirror unit, so its vsd matches the master} 940 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 630 0 0 {name=l27 lab=xa}
C {devices/lab_pin.sym} 880 600 0 0 {name=l28 lab=xa}
C {devices/lab_pin.sym} 920 570 0 0 {name=l29 lab=avdd}
C {devices/lab_pin.sym} 920 600 0 0 {name=l30 lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=M2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches m1} 1840 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l31 lab=pgate}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l32 lab=xa}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l33 lab=avdd}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l34 lab=avdd}
C {sg13g2_pr/rppd.sym} 2700 600 0 0 {name=R4 w=1e-6 l=120e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {31 kohm on one mirror unit puts vcas at 1.5 vbg} 2740 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2700 570 0 0 {name=l35 lab=vcas}
C {devices/lab_pin.sym} 2700 630 0 0 {name=l36 lab=foot}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {opens r4 when disabled, a few hundred ohm when on} 40 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 870 0 0 {name=l37 lab=foot}
C {devices/lab_pin.sym} -20 900 0 0 {name=l38 lab=en}
C {devices/lab_pin.sym} 20 930 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 900 0 0 {name=C1 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
T {3.7 pF keeps vcas up while the mirror wakes} 940 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 870 0 0 {name=l41 lab=vcas}
C {devices/lab_pin.sym} 900 930 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 900 0 0 {name=M4 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode gate bias, narrow for 0.35 V more vsg than a cascode} 1840 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l43 lab=vcg}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l44 lab=vcg}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l45 lab=avdd}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l46 lab=avdd}
C {sg13g2_pr/rppd.sym} 2700 900 0 0 {name=R5 w=1e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {about 50 uA} 2740 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2700 870 0 0 {name=l47 lab=vcg}
C {devices/lab_pin.sym} 2700 930 0 0 {name=l48 lab=gsw}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cuts the cascode bias when disabled} 40 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l49 lab=gsw}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l50 lab=en}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1200 0 0 {name=M6 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {start-up sense, pulls start low once vbg is up} 940 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l53 lab=start}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l54 lab=vbg}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1200 0 0 {name=M7 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak pull-up, long channel} 1840 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l57 lab=start}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l58 lab=en_b}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l59 lab=avdd}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l60 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1200 0 0 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds start low when disabled} 2740 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 1170 0 0 {name=l61 lab=start}
C {devices/lab_pin.sym} 2680 1200 0 0 {name=l62 lab=en_b}
C {devices/lab_pin.sym} 2720 1230 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2720 1200 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=M9 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {start-up kick, weak so pgate stays within 1.32 V of avdd} 40 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l65 lab=pgate}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l66 lab=start}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1500 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pulls every mirror gate to avdd when disabled} 940 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l69 lab=pgate}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l70 lab=en}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l71 lab=avdd}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l72 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1500 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {enable inverter} 1840 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l73 lab=en_b}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l74 lab=en}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l75 lab=avdd}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l76 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1500 0 0 {name=M12 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {enable inverter} 2740 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 1470 0 0 {name=l77 lab=en_b}
C {devices/lab_pin.sym} 2680 1500 0 0 {name=l78 lab=en}
C {devices/lab_pin.sym} 2720 1530 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2720 1500 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=M13 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {on only when disabled} 40 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l81 lab=upper}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l82 lab=en}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l83 lab=avdd}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l84 lab=avdd}
C {sg13g2_pr/rppd.sym} 900 1800 0 0 {name=R6 w=0.5e-6 l=46.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {holds vcas at 0.76 avdd while disabled, 25 uA} 940 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 1770 0 0 {name=l85 lab=upper}
C {devices/lab_pin.sym} 900 1830 0 0 {name=l86 lab=vcas}
C {sg13g2_pr/rppd.sym} 1800 1800 0 0 {name=R7 w=0.5e-6 l=147.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {lower leg, so that no hbt stack holds the whole supply} 1840 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 1770 0 0 {name=l87 lab=vcas}
C {devices/lab_pin.sym} 1800 1830 0 0 {name=l88 lab=lower}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1800 0 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {on only when disabled} 2740 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 1770 0 0 {name=l89 lab=lower}
C {devices/lab_pin.sym} 2680 1800 0 0 {name=l90 lab=en_b}
C {devices/lab_pin.sym} 2720 1830 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2720 1800 0 0 {name=l92 lab=vss}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=en}
C {devices/opin.sym} -400 -180 0 0 {name=p2 lab=en_b}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=pgate}
C {devices/iopin.sym} -400 -140 0 0 {name=p4 lab=vbg}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=vcas}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=vcg}
C {devices/iopin.sym} -400 -80 0 0 {name=p7 lab=avdd}
C {devices/iopin.sym} -400 -60 0 0 {name=p8 lab=vss}
