v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {reference, 50 uA at Nx=1} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=emitter}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R1 w=0.50e-6 l=12.38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.3 V of degeneration sets the tail ratios} 340 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l5 lab=emitter}
C {devices/lab_pin.sym} 300 30 0 0 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M1 w=10u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {beta helper, supplies the tail base currents so ib stays with Q1} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l7 lab=drain}
C {devices/lab_pin.sym} 580 0 0 0 {name=l8 lab=ib}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R2 w=0.50e-6 l=30.87e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {drops about 0.3 V so M1 stays under 1.32 V} 940 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l11 lab=avdd}
C {devices/lab_pin.sym} 900 30 0 0 {name=l12 lab=drain}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R3 w=0.50e-6 l=116.50e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {keeps about 18 uA in M1 at every corner} 1240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l13 lab=vbn}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {about 150 fF, keeps the tail bases quiet} 1540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l15 lab=vbn}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l16 lab=vss}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=ib}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=vbn}
