v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {follower, nx=1, one vbe down for the clock pairs} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=avdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in_p}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=out_p}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
T {follower, nx=1} 540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 lab=avdd}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=in_n}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 lab=out_n}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R1 w=0.5e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {pull-down of about 0.1 mA, more current did not shorten a stage} 1040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l9 lab=out_p}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R2 w=0.5e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {pull-down of about 0.1 mA, more current did not shorten a stage} 1540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l11 lab=out_n}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
T {wire to both latches, short} 2040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l13 lab=out_p}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2500 0 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
T {wire to both latches, short} 2540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l15 lab=out_n}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l16 lab=vss}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=in_p}
C {devices/ipin.sym} -300 -140 0 0 {name=p4 lab=in_n}
C {devices/opin.sym} -300 -120 0 0 {name=p5 lab=out_p}
C {devices/opin.sym} -300 -100 0 0 {name=p6 lab=out_n}
