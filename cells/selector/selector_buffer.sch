v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {input pair, nx=1 loads window 7 like a master latch} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=out_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in_p}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
T {input pair, nx=1} 540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 lab=out_p}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=in_n}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R1 w=0.5e-6 l=7.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {drops 0.8 V so the tail nmos stays under 1.32 V} 1040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l10 lab=drain}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M2 l=1e-6 w=4e-6 ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {0.2 mA tail, enough for the pointer register clock} 1540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l11 lab=drain}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l12 lab=vbn}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l13 lab=source}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l14 lab=vss}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R2 w=0.5e-6 l=3.65e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
T {degeneration, 4 units in parallel match the mirror} 2040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l15 lab=source}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 2500 0 0 0 {name=R3 w=1e-6 l=5.55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.5 kohm, 300 mV at 0.2 mA} 2540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l17 lab=avdd}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l18 lab=out_p}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R4 w=1e-6 l=5.55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.5 kohm load} 40 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 230 0 0 {name=l19 lab=avdd}
C {devices/lab_pin.sym} 0 290 0 0 {name=l20 lab=out_n}
C {sg13g2_pr/cap_cpara.sym} 500 260 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
T {wire to the pointer register} 540 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 230 0 0 {name=l21 lab=out_p}
C {devices/lab_pin.sym} 500 290 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 260 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
T {wire to the pointer register} 1040 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l23 lab=out_n}
C {devices/lab_pin.sym} 1000 290 0 0 {name=l24 lab=vss}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -300 -140 0 0 {name=p4 lab=in_p}
C {devices/ipin.sym} -300 -120 0 0 {name=p5 lab=in_n}
C {devices/opin.sym} -300 -100 0 0 {name=p6 lab=out_p}
C {devices/opin.sym} -300 -80 0 0 {name=p7 lab=out_n}
