v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QP1 model=npn13G2 spiceprefix=X Nx=1}
T {follower, Nx=1 at 100 uA} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=avdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in_p}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=out_p}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QP2 model=npn13G2 spiceprefix=X Nx=1}
T {cascode, holds the sink drain near vcas - vbe with the bias off} 440 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=out_p}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=vcas}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=a_p}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MP l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {sink, 100 uA, 2 units} 840 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=a_p}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=s_p}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RPd w=0.5e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
T {0.1 V degeneration} 1240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l13 lab=s_p}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=CP model=cparasitic C=5f spiceprefix=X}
T {wire estimate, 5 fF} 1640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l15 lab=out_p}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=QN1 model=npn13G2 spiceprefix=X Nx=1}
T {follower, Nx=1 at 100 uA} 2040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l17 lab=avdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=in_n}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l19 lab=out_n}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QN2 model=npn13G2 spiceprefix=X Nx=1}
T {cascode, holds the sink drain near vcas - vbe with the bias off} 40 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l21 lab=out_n}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=vcas}
C {devices/lab_pin.sym} 20 330 0 0 {name=l23 lab=a_n}
C {devices/lab_pin.sym} 20 300 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {sink, 100 uA, 2 units} 440 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 270 0 0 {name=l25 lab=a_n}
C {devices/lab_pin.sym} 380 300 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 420 330 0 0 {name=l27 lab=s_n}
C {devices/lab_pin.sym} 420 300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=RNd w=0.5e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
T {0.1 V degeneration} 840 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 270 0 0 {name=l29 lab=s_n}
C {devices/lab_pin.sym} 800 330 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 300 0 0 {name=CN model=cparasitic C=5f spiceprefix=X}
T {wire estimate, 5 fF} 1240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l31 lab=out_n}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=Rc1 w=0.5e-6 l=120.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {63 kohm, with Rc2 holds vcas near 0.58 avdd whatever the bias} 1640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l33 lab=avdd}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l34 lab=vcas}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=Rc2 w=0.5e-6 l=166.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {87 kohm, 16 uA for the divider} 2040 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l35 lab=vcas}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=Cc model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
T {40 fF, lets vcas follow a fast supply ramp, since the divider alone lags by about 1 ns and the cascodes then see more than 1.6 V} 40 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 570 0 0 {name=l37 lab=avdd}
C {devices/lab_pin.sym} 0 630 0 0 {name=l38 lab=vcas}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -400 -580 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -400 -560 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -400 -540 0 0 {name=p4 lab=out_n}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=avdd}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=vss}
