v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -300 -180 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -300 -160 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -300 -140 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} -300 -120 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=avdd}
C {devices/iopin.sym} -300 -80 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, about 500 ohm for 0.3 V at 0.6 mA} 40 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=avdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=out_p}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2 w=1e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, as R1} 340 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=avdd}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=out_n}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {input pair, one base load on the ring node} 40 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 1 {name=l5 lab=out_n}
C {devices/lab_pin.sym} -20 300 0 0 {name=l6 lab=in_p}
C {devices/lab_pin.sym} 20 330 0 1 {name=l7 lab=emitter}
C {devices/lab_pin.sym} 20 300 0 1 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 300 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
T {input pair} 340 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 270 0 1 {name=l9 lab=out_p}
C {devices/lab_pin.sym} 280 300 0 0 {name=l10 lab=in_n}
C {devices/lab_pin.sym} 320 330 0 1 {name=l11 lab=emitter}
C {devices/lab_pin.sym} 320 300 0 1 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 320 600 0 0 {name=R3 w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {drops 0.51 V to keep the tail under 1.32 V at 2.625 V} 360 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 570 0 0 {name=l13 lab=emitter}
C {devices/lab_pin.sym} 320 630 0 0 {name=l14 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=M1 w=2e-6 l=1e-6 ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
T {tail, 12 units (0.6 mA)} 340 850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 870 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 280 900 0 0 {name=l16 lab=nbias}
C {devices/lab_pin.sym} 320 930 0 1 {name=l17 lab=tail_deg}
C {devices/lab_pin.sym} 320 900 0 1 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 320 1150 0 0 {name=R4 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=12}
T {degeneration, 50 mV} 360 1100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1120 0 0 {name=l19 lab=tail_deg}
C {devices/lab_pin.sym} 320 1180 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X}
T {line to the selector or divider} 840 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l21 lab=out_p}
C {devices/lab_pin.sym} 800 30 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
T {line estimate, as C1} 1040 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l23 lab=out_n}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l24 lab=vss}
