v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=288e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {150 kohm, about 9 uA while ib is off} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=avdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=k}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode, passes the standby current into ib only while M1 is off, a mos so that no junction is reversed once ib runs} 440 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l3 lab=k}
C {devices/lab_pin.sym} 380 0 0 0 {name=l4 lab=k}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 lab=ib}
C {devices/lab_pin.sym} 420 0 0 0 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one unit, takes the whole standby current once ib runs, so the mirrors keep their ratio} 840 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l7 lab=k}
C {devices/lab_pin.sym} 780 0 0 0 {name=l8 lab=ib}
C {devices/lab_pin.sym} 820 30 0 0 {name=l9 lab=s}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2 w=0.5e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.1 V degeneration like the reference} 1240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l11 lab=s}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l12 lab=vss}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=ib}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=avdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=vss}
