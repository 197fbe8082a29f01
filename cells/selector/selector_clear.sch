v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.45u w=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pulls cascode to avdd while run is low, hv for its 2.5 V gate, 80 um keeps the drop under 20 mV} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=avdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=run}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=cascode}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=avdd}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R1 w=0.5e-6 l=9.18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {4.8 kohm, with R2 and the diode sets cascode near 0.7 avdd once run is high, high enough to keep the off cascodes under 1.6 V vce} 540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l5 lab=avdd}
C {devices/lab_pin.sym} 500 30 0 0 {name=l6 lab=cascode}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R2 w=0.5e-6 l=27.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {14 kohm} 1040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l7 lab=cascode}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
T {diode, nx=4 for a low vbe, puts clear one vbe below cascode like the clocks below their phases, a follower from avdd would see 1.7 V vce at the fast corner} 1540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l9 lab=cascode}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l10 lab=cascode}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l11 lab=clear}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R3 w=0.5e-6 l=66.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {34 kohm, about 50 uA, above the base current of sixteen clear inputs} 2040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l13 lab=clear}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2500 0 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X}
T {line across the eight flops, about 250 um} 2540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l15 lab=clear}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 0 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
T {line across the eight flops} 3040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l17 lab=cascode}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l18 lab=vss}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=run}
C {devices/opin.sym} -300 -140 0 0 {name=p4 lab=clear}
C {devices/opin.sym} -300 -120 0 0 {name=p5 lab=cascode}
