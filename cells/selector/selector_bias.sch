v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1e-6 w=4e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror unit at 50 uA, 1 um length for matching between tails} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vbn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=source}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R1 w=0.5e-6 l=3.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {2 kohm, 0.1 V degeneration at 50 uA leaves the latch tails their headroom at 2.375 V and -40 C} 540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l5 lab=source}
C {devices/lab_pin.sym} 500 30 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {about 0.5 pF, keeps tail switching off the shared gate line} 1040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l7 lab=vbn}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l8 lab=vss}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=vbn}
