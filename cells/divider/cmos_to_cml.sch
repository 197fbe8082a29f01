v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R6 w=0.5e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {base feed, a bare supply on the bases stalls the operating point} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=avdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=top}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {sets the pair base one vbe below avdd, Nx=1 at 50 uA} 440 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l3 lab=avdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l4 lab=top}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 lab=vb}
C {devices/lab_pin.sym} 420 0 0 0 {name=l6 lab=vss}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=0.5e-6 l=18.96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {drops 0.5 V so the sink nmos stays below 1.32 V} 840 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l7 lab=vb}
C {devices/lab_pin.sym} 800 30 0 0 {name=l8 lab=va}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink, 50 uA, one unit} 1240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l9 lab=va}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l11 lab=vs}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R2 w=0.5e-6 l=7.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.2 V degeneration} 1640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l13 lab=vs}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
T {steers the tail to out_n while run is high, Nx=1} 2040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l15 lab=x}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l16 lab=vb}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l17 lab=t}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l18 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
T {cascode, Nx=1, keeps vce of Q2 under 1.6 V} 40 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l19 lab=out_n}
C {devices/lab_pin.sym} -20 300 0 0 {name=l20 lab=top}
C {devices/lab_pin.sym} 20 330 0 0 {name=l21 lab=x}
C {devices/lab_pin.sym} 20 300 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=M2 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {on while run is low, hv because its gate swings to avdd} 440 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 330 0 0 {name=l23 lab=pd}
C {devices/lab_pin.sym} 380 300 0 0 {name=l24 lab=rg}
C {devices/lab_pin.sym} 420 270 0 0 {name=l25 lab=out_p}
C {devices/lab_pin.sym} 420 300 0 0 {name=l26 lab=avdd}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R3 w=0.5e-6 l=18.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {about 150 uA into the degeneration, which starves the tail and pulls out_p low} 840 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 270 0 0 {name=l27 lab=pd}
C {devices/lab_pin.sym} 800 330 0 0 {name=l28 lab=ts}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=R7 w=0.5e-6 l=38.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {slows the gate edge so that it kicks out_p less} 1240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l29 lab=run}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l30 lab=rg}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MT l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {tail, 100 uA mirrored from ib, l=0.5u for output resistance} 1640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l31 lab=t}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l32 lab=vbn}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l33 lab=ts}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l34 lab=vss}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=RT w=0.5e-6 l=7.42e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
T {0.2 V degeneration, 2 units} 2040 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l35 lab=ts}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R4 w=0.5e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, 3 kohm for 300 mV swing} 40 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 570 0 0 {name=l37 lab=avdd}
C {devices/lab_pin.sym} 0 630 0 0 {name=l38 lab=out_p}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=R5 w=0.5e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, same as R4} 440 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 570 0 0 {name=l39 lab=avdd}
C {devices/lab_pin.sym} 400 630 0 0 {name=l40 lab=out_n}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=run}
C {devices/opin.sym} -400 -580 0 0 {name=p2 lab=out_p}
C {devices/opin.sym} -400 -560 0 0 {name=p3 lab=out_n}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=avdd}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=vss}
