v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {base feed, a bare supply on the base stalls the operating point} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=avdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=top}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {follower, the asserted level tracks the clock followers} 440 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l3 lab=avdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l4 lab=top}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 lab=hi}
C {devices/lab_pin.sym} 420 0 0 0 {name=l6 lab=vss}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R2 w=0.5e-6 l=76.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {40 kohm keeps the follower on while run is low} 840 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l7 lab=hi}
C {devices/lab_pin.sym} 800 30 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R3 w=0.5e-6 l=13.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {7 kohm, drops the level to 0.46 of hi while run is high} 1240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l9 lab=hi}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l10 lab=level}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R4 w=0.5e-6 l=10.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {5.3 kohm, with the switch about 6 kohm} 1640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l11 lab=level}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l12 lab=sw}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=M1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {switch, hv because its gate takes run_hv, 4 um for about 0.7 kohm. While run is low its drain sits near 1.9 V, above the model's VDB_MAX of 1.6 V and well inside the 3.3 V rating} 2040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l13 lab=sw}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l14 lab=run}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
T {wire to the cleared latches, 20 fF} 40 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 270 0 0 {name=l17 lab=level}
C {devices/lab_pin.sym} 0 330 0 0 {name=l18 lab=vss}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=run}
C {devices/opin.sym} -400 -580 0 0 {name=p2 lab=level}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=avdd}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=vss}
