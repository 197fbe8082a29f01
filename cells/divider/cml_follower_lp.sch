v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {follower, Nx=1 at 50 uA} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=avdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in_p}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=out_p}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=Rp1 w=0.5e-6 l=18.96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {drops 0.5 V so the sink nmos stays below 1.32 V} 440 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=out_p}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=a_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mp l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink, 50 uA, 1 units} 840 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l7 lab=a_p}
C {devices/lab_pin.sym} 780 0 0 0 {name=l8 lab=vbn}
C {devices/lab_pin.sym} 820 30 0 0 {name=l9 lab=s_p}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=Rp2 w=0.5e-6 l=7.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.2 V degeneration} 1240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l11 lab=s_p}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=Cp model=cparasitic C=5f spiceprefix=X}
T {wire estimate, 5 fF} 1640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l13 lab=out_p}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
T {follower, Nx=1 at 50 uA} 2040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l15 lab=avdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l16 lab=in_n}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l17 lab=out_n}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=Rn1 w=0.5e-6 l=18.96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {drops 0.5 V so the sink nmos stays below 1.32 V} 40 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 270 0 0 {name=l19 lab=out_n}
C {devices/lab_pin.sym} 0 330 0 0 {name=l20 lab=a_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=Mn l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink, 50 uA, 1 units} 440 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 270 0 0 {name=l21 lab=a_n}
C {devices/lab_pin.sym} 380 300 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 420 330 0 0 {name=l23 lab=s_n}
C {devices/lab_pin.sym} 420 300 0 0 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=Rn2 w=0.5e-6 l=7.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.2 V degeneration} 840 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 270 0 0 {name=l25 lab=s_n}
C {devices/lab_pin.sym} 800 330 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 300 0 0 {name=Cn model=cparasitic C=5f spiceprefix=X}
T {wire estimate, 5 fF} 1240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l27 lab=out_n}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l28 lab=vss}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -400 -580 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -400 -560 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -400 -540 0 0 {name=p4 lab=out_n}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=avdd}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=vss}
