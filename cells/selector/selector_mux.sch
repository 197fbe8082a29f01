v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {data pair, nx=1, idle unless selected} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=out_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=w0_p}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=emitter0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
T {data pair, nx=1} 540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 lab=out_p}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=w0_n}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 lab=emitter0}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
T {select, the base 300 mV above the rest takes the whole tail} 1040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l9 lab=emitter0}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 lab=s0}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
T {data pair, nx=1, idle unless selected} 1540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l13 lab=out_n}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 lab=w1_p}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l15 lab=emitter1}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
T {data pair, nx=1} 2040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l17 lab=out_p}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=w1_n}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l19 lab=emitter1}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2500 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
T {select, the base 300 mV above the rest takes the whole tail} 2540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l21 lab=emitter1}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l22 lab=s1}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l23 lab=tail}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
T {data pair, nx=1, idle unless selected} 40 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 lab=out_n}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 lab=w2_p}
C {devices/lab_pin.sym} 20 290 0 0 {name=l27 lab=emitter2}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 260 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
T {data pair, nx=1} 540 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 230 0 0 {name=l29 lab=out_p}
C {devices/lab_pin.sym} 480 260 0 0 {name=l30 lab=w2_n}
C {devices/lab_pin.sym} 520 290 0 0 {name=l31 lab=emitter2}
C {devices/lab_pin.sym} 520 260 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 260 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
T {select, the base 300 mV above the rest takes the whole tail} 1040 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l33 lab=emitter2}
C {devices/lab_pin.sym} 980 260 0 0 {name=l34 lab=s2}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l35 lab=tail}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 260 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
T {data pair, nx=1, idle unless selected} 1540 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l37 lab=out_n}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l38 lab=w3_p}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l39 lab=emitter3}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 260 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
T {data pair, nx=1} 2040 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l41 lab=out_p}
C {devices/lab_pin.sym} 1980 260 0 0 {name=l42 lab=w3_n}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l43 lab=emitter3}
C {devices/lab_pin.sym} 2020 260 0 0 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2500 260 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
T {select, the base 300 mV above the rest takes the whole tail} 2540 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 230 0 0 {name=l45 lab=emitter3}
C {devices/lab_pin.sym} 2480 260 0 0 {name=l46 lab=s3}
C {devices/lab_pin.sym} 2520 290 0 0 {name=l47 lab=tail}
C {devices/lab_pin.sym} 2520 260 0 0 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 520 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
T {data pair, nx=1, idle unless selected} 40 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 490 0 0 {name=l49 lab=out_n}
C {devices/lab_pin.sym} -20 520 0 0 {name=l50 lab=w4_p}
C {devices/lab_pin.sym} 20 550 0 0 {name=l51 lab=emitter4}
C {devices/lab_pin.sym} 20 520 0 0 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 520 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
T {data pair, nx=1} 540 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 490 0 0 {name=l53 lab=out_p}
C {devices/lab_pin.sym} 480 520 0 0 {name=l54 lab=w4_n}
C {devices/lab_pin.sym} 520 550 0 0 {name=l55 lab=emitter4}
C {devices/lab_pin.sym} 520 520 0 0 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 520 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
T {select, the base 300 mV above the rest takes the whole tail} 1040 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 490 0 0 {name=l57 lab=emitter4}
C {devices/lab_pin.sym} 980 520 0 0 {name=l58 lab=s4}
C {devices/lab_pin.sym} 1020 550 0 0 {name=l59 lab=tail}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 520 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
T {data pair, nx=1, idle unless selected} 1540 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 490 0 0 {name=l61 lab=out_n}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l62 lab=w5_p}
C {devices/lab_pin.sym} 1520 550 0 0 {name=l63 lab=emitter5}
C {devices/lab_pin.sym} 1520 520 0 0 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 520 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
T {data pair, nx=1} 2040 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 490 0 0 {name=l65 lab=out_p}
C {devices/lab_pin.sym} 1980 520 0 0 {name=l66 lab=w5_n}
C {devices/lab_pin.sym} 2020 550 0 0 {name=l67 lab=emitter5}
C {devices/lab_pin.sym} 2020 520 0 0 {name=l68 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2500 520 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
T {select, the base 300 mV above the rest takes the whole tail} 2540 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 490 0 0 {name=l69 lab=emitter5}
C {devices/lab_pin.sym} 2480 520 0 0 {name=l70 lab=s5}
C {devices/lab_pin.sym} 2520 550 0 0 {name=l71 lab=tail}
C {devices/lab_pin.sym} 2520 520 0 0 {name=l72 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 780 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1}
T {data pair, nx=1, idle unless selected} 40 720 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 750 0 0 {name=l73 lab=out_n}
C {devices/lab_pin.sym} -20 780 0 0 {name=l74 lab=w6_p}
C {devices/lab_pin.sym} 20 810 0 0 {name=l75 lab=emitter6}
C {devices/lab_pin.sym} 20 780 0 0 {name=l76 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 780 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=1}
T {data pair, nx=1} 540 720 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 750 0 0 {name=l77 lab=out_p}
C {devices/lab_pin.sym} 480 780 0 0 {name=l78 lab=w6_n}
C {devices/lab_pin.sym} 520 810 0 0 {name=l79 lab=emitter6}
C {devices/lab_pin.sym} 520 780 0 0 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 780 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
T {select, the base 300 mV above the rest takes the whole tail} 1040 720 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l81 lab=emitter6}
C {devices/lab_pin.sym} 980 780 0 0 {name=l82 lab=s6}
C {devices/lab_pin.sym} 1020 810 0 0 {name=l83 lab=tail}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l84 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 780 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=1}
T {data pair, nx=1, idle unless selected} 1540 720 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l85 lab=out_n}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l86 lab=w7_p}
C {devices/lab_pin.sym} 1520 810 0 0 {name=l87 lab=emitter7}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l88 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 780 0 0 {name=Q23 model=npn13G2 spiceprefix=X Nx=1}
T {data pair, nx=1} 2040 720 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 750 0 0 {name=l89 lab=out_p}
C {devices/lab_pin.sym} 1980 780 0 0 {name=l90 lab=w7_n}
C {devices/lab_pin.sym} 2020 810 0 0 {name=l91 lab=emitter7}
C {devices/lab_pin.sym} 2020 780 0 0 {name=l92 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2500 780 0 0 {name=Q24 model=npn13G2 spiceprefix=X Nx=1}
T {select, the base 300 mV above the rest takes the whole tail} 2540 720 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 750 0 0 {name=l93 lab=emitter7}
C {devices/lab_pin.sym} 2480 780 0 0 {name=l94 lab=s7}
C {devices/lab_pin.sym} 2520 810 0 0 {name=l95 lab=tail}
C {devices/lab_pin.sym} 2520 780 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M1 l=1e-6 w=4e-6 ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
T {0.5 mA, one tail shared by all eight branches} 40 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l97 lab=tail}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l98 lab=vbn}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l99 lab=source}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l100 lab=vss}
C {sg13g2_pr/rppd.sym} 500 1040 0 0 {name=R1 w=0.5e-6 l=3.65e-6 model=rppd body=vss spiceprefix=X b=0 m=10}
T {degeneration, 10 units in parallel match the mirror} 540 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 1010 0 0 {name=l101 lab=source}
C {devices/lab_pin.sym} 500 1070 0 0 {name=l102 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 1040 0 0 {name=R2 w=2e-6 l=4.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {600 ohm, 300 mV at 0.5 mA into eight collectors} 1040 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 1010 0 0 {name=l103 lab=avdd}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=l104 lab=out_p}
C {sg13g2_pr/rppd.sym} 1500 1040 0 0 {name=R3 w=2e-6 l=4.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {600 ohm load} 1540 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 1010 0 0 {name=l105 lab=avdd}
C {devices/lab_pin.sym} 1500 1070 0 0 {name=l106 lab=out_n}
C {sg13g2_pr/cap_cpara.sym} 2000 1040 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
T {collector bus across eight pairs} 2040 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 1010 0 0 {name=l107 lab=out_p}
C {devices/lab_pin.sym} 2000 1070 0 0 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2500 1040 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
T {collector bus across eight pairs} 2540 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2500 1010 0 0 {name=l109 lab=out_n}
C {devices/lab_pin.sym} 2500 1070 0 0 {name=l110 lab=vss}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -300 -140 0 0 {name=p4 lab=w0_p}
C {devices/ipin.sym} -300 -120 0 0 {name=p5 lab=w0_n}
C {devices/ipin.sym} -300 -100 0 0 {name=p6 lab=w1_p}
C {devices/ipin.sym} -300 -80 0 0 {name=p7 lab=w1_n}
C {devices/ipin.sym} -300 -60 0 0 {name=p8 lab=w2_p}
C {devices/ipin.sym} -300 -40 0 0 {name=p9 lab=w2_n}
C {devices/ipin.sym} -300 -20 0 0 {name=p10 lab=w3_p}
C {devices/ipin.sym} -300 0 0 0 {name=p11 lab=w3_n}
C {devices/ipin.sym} -300 20 0 0 {name=p12 lab=w4_p}
C {devices/ipin.sym} -300 40 0 0 {name=p13 lab=w4_n}
C {devices/ipin.sym} -300 60 0 0 {name=p14 lab=w5_p}
C {devices/ipin.sym} -300 80 0 0 {name=p15 lab=w5_n}
C {devices/ipin.sym} -300 100 0 0 {name=p16 lab=w6_p}
C {devices/ipin.sym} -300 120 0 0 {name=p17 lab=w6_n}
C {devices/ipin.sym} -300 140 0 0 {name=p18 lab=w7_p}
C {devices/ipin.sym} -300 160 0 0 {name=p19 lab=w7_n}
C {devices/ipin.sym} -300 180 0 0 {name=p20 lab=s0}
C {devices/ipin.sym} -300 200 0 0 {name=p21 lab=s1}
C {devices/ipin.sym} -300 220 0 0 {name=p22 lab=s2}
C {devices/ipin.sym} -300 240 0 0 {name=p23 lab=s3}
C {devices/ipin.sym} -300 260 0 0 {name=p24 lab=s4}
C {devices/ipin.sym} -300 280 0 0 {name=p25 lab=s5}
C {devices/ipin.sym} -300 300 0 0 {name=p26 lab=s6}
C {devices/ipin.sym} -300 320 0 0 {name=p27 lab=s7}
C {devices/opin.sym} -300 340 0 0 {name=p28 lab=out_p}
C {devices/opin.sym} -300 360 0 0 {name=p29 lab=out_n}
