v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {any high input pulls miss down, 25 uA is enough for a static select} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=miss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
T {pointer bit input, nx=1} 540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 lab=miss}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
T {pointer bit input, nx=1} 1040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l9 lab=miss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 lab=c}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
T {reference side, takes the tail when every input is low} 1540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l13 lab=avdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 lab=ref}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R1 w=0.5e-6 l=130e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {resistor tail of about 25 uA, an lv mos here would see 1.7 V} 2040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 2500 0 0 0 {name=R2 w=0.5e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {12 kohm, 300 mV swing} 2540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l19 lab=avdd}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l20 lab=miss}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
T {follower, nx=1, drops the select one vbe for the mux} 40 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 230 0 0 {name=l21 lab=avdd}
C {devices/lab_pin.sym} -20 260 0 0 {name=l22 lab=miss}
C {devices/lab_pin.sym} 20 290 0 0 {name=l23 lab=sel}
C {devices/lab_pin.sym} 20 260 0 0 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 500 260 0 0 {name=R3 w=0.5e-6 l=130e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {pull-down, about 25 uA, the select is static} 540 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 230 0 0 {name=l25 lab=sel}
C {devices/lab_pin.sym} 500 290 0 0 {name=l26 lab=vss}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=a}
C {devices/ipin.sym} -300 -140 0 0 {name=p4 lab=b}
C {devices/ipin.sym} -300 -120 0 0 {name=p5 lab=c}
C {devices/ipin.sym} -300 -100 0 0 {name=p6 lab=ref}
C {devices/opin.sym} -300 -80 0 0 {name=p7 lab=sel}
