v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference, w=2u l=0.5u is the unit of every tail} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=s}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1 w=0.5e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.1 V degeneration matches every tail and sink} 440 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=s}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=vss}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=ib}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
