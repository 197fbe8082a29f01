v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -300 -180 0 0 {name=p2 lab=in_n}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=avdd}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=3}
T {three follower bases of divider, driver and div16} 40 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=avdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in_p}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=emitter_p}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=3}
T {as Q1} 340 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=avdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=in_n}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=emitter_n}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 20 300 0 0 {name=R1 w=0.5e-6 l=57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {about 30 kohm, 50 uA, enough bias for a realistic base load} 60 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l9 lab=emitter_p}
C {devices/lab_pin.sym} 20 330 0 0 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} 320 300 0 0 {name=R2 w=0.5e-6 l=57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R1} 360 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 270 0 0 {name=l11 lab=emitter_n}
C {devices/lab_pin.sym} 320 330 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=C1 model=cparasitic C=60f spiceprefix=X}
T {three 20 fF inputs} 740 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l13 lab=in_p}
C {devices/lab_pin.sym} 700 30 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=C2 model=cparasitic C=60f spiceprefix=X}
T {as C1} 940 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l15 lab=in_n}
C {devices/lab_pin.sym} 900 30 0 0 {name=l16 lab=vss}
