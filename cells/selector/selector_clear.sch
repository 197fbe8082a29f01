v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M2 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {first inverter, strong against M3 so it trips near 1 V of run, about where the divider releases, and wide enough to sink the R2, R4 and R6 currents once released} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=run_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=run}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=M3 w=0.6u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak pull-up, holds run_n and the foot of R2 at avdd while run is low, so R2 carries nothing then} 540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 lab=avdd}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=run}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 lab=run_n}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {second inverter, holds M1 on while run is low} 1040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l9 lab=gate}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 lab=run_n}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M5 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {drives M1, so run_hv carries under 5 um of gate in place of 80 um and rises about four times faster. M1 turns off after run_n has fallen, so cascode falls after clear} 1540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l13 lab=avdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 lab=run_n}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l15 lab=gate}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l16 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=M1 w=24u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pulls cascode to avdd while run is low, 24 um is enough now that R2 draws nothing while run is low} 2040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l17 lab=avdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=gate}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l19 lab=cascode}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l20 lab=avdd}
C {sg13g2_pr/rppd.sym} 2500 0 0 0 {name=R1 w=0.5e-6 l=9.18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {4.8 kohm, with R2 sets cascode near 0.67 avdd once run is high, high enough to keep the off cascodes under 1.6 V vce} 2540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l21 lab=avdd}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l22 lab=cascode}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=R2 w=0.5e-6 l=27.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {14 kohm, returned to run_n so that it draws no current while run is low} 3040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l23 lab=cascode}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l24 lab=run_n}
C {sg13g2_pr/npn13G2.sym} 3500 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
T {follower, nx=4 for a low vbe, puts clear one vbe below top like the clocks below their phases. Its collector is on cascode because from avdd it would see 1.7 V vce at the fast corner, and its base on a divider of its own, which has no load to slow it, so clear falls ahead of cascode and no cleared latch loses its cascode while its clear input still conducts} 3540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3520 -30 0 0 {name=l25 lab=cascode}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l26 lab=top}
C {devices/lab_pin.sym} 3520 30 0 0 {name=l27 lab=clear}
C {devices/lab_pin.sym} 3520 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 4000 0 0 0 {name=R3 w=0.5e-6 l=66.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {34 kohm, about 30 uA, above the base current of sixteen clear inputs} 4040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4000 -30 0 0 {name=l29 lab=clear}
C {sg13g2_pr/rppd.sym} 6000 300 0 0 {name=R4 w=0.5e-6 l=66.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {34 kohm returned to run_n, doubles the pull-down of clear once run is high and takes part of the Q1 current while run is low, so the held clear does not drop} 6040 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6000 270 0 0 {name=l99 lab=clear}
C {devices/lab_pin.sym} 6000 330 0 0 {name=l98 lab=run_n}
C {devices/lab_pin.sym} 4000 30 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4500 0 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X}
T {line across the eight flops, about 250 um} 4540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4500 -30 0 0 {name=l31 lab=clear}
C {devices/lab_pin.sym} 4500 30 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5000 0 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
T {line across the eight flops} 5040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5000 -30 0 0 {name=l33 lab=cascode}
C {devices/lab_pin.sym} 5000 30 0 0 {name=l34 lab=vss}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=run}
C {devices/opin.sym} -300 -140 0 0 {name=p4 lab=clear}
C {devices/opin.sym} -300 -120 0 0 {name=p5 lab=cascode}
T {M2 to M5 hold avdd across drain and bulk in one state each, above the model's VDB_MAX of 1.6 V and inside the 3.3 V rating, as the inverters of the run shifter do} 0 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6500 300 0 0 {name=R5 w=0.5e-6 l=19.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 kohm, with R6 sets top near 0.71 avdd once run is high, 72 uA} 6540 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6500 270 0 0 {name=l97 lab=avdd}
C {devices/lab_pin.sym} 6500 330 0 0 {name=l96 lab=top}
C {sg13g2_pr/rppd.sym} 7000 300 0 0 {name=R6 w=0.5e-6 l=46.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {24.5 kohm returned to run_n, so top sits at avdd while run is low} 7040 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 7000 270 0 0 {name=l95 lab=top}
C {devices/lab_pin.sym} 7000 330 0 0 {name=l94 lab=run_n}
