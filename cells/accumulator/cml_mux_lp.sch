v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {pair a, Nx=1, passed while s is low} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=out_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a_p}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ea}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
T {pair a, Nx=1} 440 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=out_p}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=a_n}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=ea}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
T {pair b, Nx=1, passed while s is high} 840 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=out_n}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=b_p}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=eb}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
T {pair b, Nx=1} 1240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=out_p}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=b_n}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=eb}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
T {select pair, Nx=1, driven one vbe below the data} 1640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=ea}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=s_n}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 lab=t}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
T {select pair, Nx=1} 2040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=eb}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=s_p}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 lab=t}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MT l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {tail, 100 uA mirrored from ib, l=0.5u for output resistance} 40 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=t}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=ts}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RT w=0.5e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
T {0.1 V degeneration like cml_bias, 2 units} 440 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 270 0 0 {name=l29 lab=ts}
C {devices/lab_pin.sym} 400 330 0 0 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R1 w=0.5e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, 3 kohm for 300 mV swing} 840 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 270 0 0 {name=l31 lab=avdd}
C {devices/lab_pin.sym} 800 330 0 0 {name=l32 lab=out_p}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=R2 w=0.5e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, same as R1} 1240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l33 lab=avdd}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l34 lab=out_n}
C {sg13g2_pr/cap_cpara.sym} 1600 300 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
T {wire estimate, 5 fF} 1640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l35 lab=out_p}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 300 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
T {wire estimate, 5 fF} 2040 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l37 lab=out_n}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l38 lab=vss}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=a_p}
C {devices/ipin.sym} -400 -580 0 0 {name=p2 lab=a_n}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=b_p}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=b_n}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=s_p}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=s_n}
C {devices/opin.sym} -400 -480 0 0 {name=p7 lab=out_p}
C {devices/opin.sym} -400 -460 0 0 {name=p8 lab=out_n}
C {devices/iopin.sym} -400 -440 0 0 {name=p9 lab=vbn}
C {devices/iopin.sym} -400 -420 0 0 {name=p10 lab=avdd}
C {devices/iopin.sym} -400 -400 0 0 {name=p11 lab=vss}
