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
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=emitter_p}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
T {follower, nx=1} 540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 lab=avdd}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=in_n}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 lab=emitter_n}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R1 w=0.5e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {pull-down of about 0.1 mA, more current did not shorten a stage} 1040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l9 lab=out_p}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R2 w=0.5e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {pull-down of about 0.1 mA} 1540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l11 lab=out_n}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R3 w=0.5e-6 l=3.26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.8 kohm, shifts the clock high level 0.15 to 0.17 V further down so that the clear can sit above its high level, more would take the off clock device past 1.6 V vce at -40 C} 40 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 230 0 0 {name=l13 lab=emitter_p}
C {devices/lab_pin.sym} 0 290 0 0 {name=l14 lab=out_p}
C {sg13g2_pr/rppd.sym} 500 260 0 0 {name=R4 w=0.5e-6 l=3.26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.8 kohm shift} 540 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 230 0 0 {name=l15 lab=emitter_n}
C {devices/lab_pin.sym} 500 290 0 0 {name=l16 lab=out_n}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
T {wire to both latches, short} 2040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l17 lab=out_p}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2500 0 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
T {wire to both latches, short} 2540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l19 lab=out_n}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 260 0 0 {name=C3 model=cap_cmim w=7.2e-6 l=7.2e-6 m=1 spiceprefix=X}
T {about 80 fF across the shift, so the clock edge reaches the latches without its rc delay} 1040 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l21 lab=emitter_p}
C {devices/lab_pin.sym} 1000 290 0 0 {name=l22 lab=out_p}
C {sg13g2_pr/cap_cmim.sym} 1500 260 0 0 {name=C4 model=cap_cmim w=7.2e-6 l=7.2e-6 m=1 spiceprefix=X}
T {80 fF} 1540 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l23 lab=emitter_n}
C {devices/lab_pin.sym} 1500 290 0 0 {name=l24 lab=out_n}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=in_p}
C {devices/ipin.sym} -300 -140 0 0 {name=p4 lab=in_n}
C {devices/opin.sym} -300 -120 0 0 {name=p5 lab=out_p}
C {devices/opin.sym} -300 -100 0 0 {name=p6 lab=out_n}
