v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=ib}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=vctl_p}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=vctl_n}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=pbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {senses one side, gate only} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vcm}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vctl_p}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=sa1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MA2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference side feeds pbias} 340 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=pbias}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=vcm}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=sa2}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RA w=0.5e-6 l=116.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {degeneration, linear over 0.3 V a side} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 lab=sa1}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 lab=sa2}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MA3 l=2u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail 5 uA} 940 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l11 lab=sa1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l12 lab=ib}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MA4 l=2u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail 5 uA} 1240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 lab=sa2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l16 lab=ib}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MB1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {senses one side, gate only} 1540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l19 lab=vcm}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l20 lab=vctl_n}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l21 lab=sb1}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MB2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference side feeds pbias} 40 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l23 lab=pbias}
C {devices/lab_pin.sym} -20 200 0 0 {name=l24 lab=vcm}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 lab=sb2}
C {devices/lab_pin.sym} 20 200 0 0 {name=l26 lab=vss}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=RB w=0.5e-6 l=116.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {degeneration, linear over 0.3 V a side} 340 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 170 0 0 {name=l27 lab=sb1}
C {devices/lab_pin.sym} 300 230 0 0 {name=l28 lab=sb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MB3 l=2u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail 5 uA} 640 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 170 0 0 {name=l29 lab=sb1}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=ib}
C {devices/lab_pin.sym} 620 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MB4 l=2u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail 5 uA} 940 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 170 0 0 {name=l33 lab=sb2}
C {devices/lab_pin.sym} 880 200 0 0 {name=l34 lab=ib}
C {devices/lab_pin.sym} 920 230 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 920 200 0 0 {name=l36 lab=vss}
