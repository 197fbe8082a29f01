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
T {reference follower, Nx=1 at 50 uA} 440 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l3 lab=avdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l4 lab=top}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 lab=vb}
C {devices/lab_pin.sym} 420 0 0 0 {name=l6 lab=vss}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=0.5e-6 l=7.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.2 V at 50 uA, the reference sits where the clocks do} 840 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l7 lab=vb}
C {devices/lab_pin.sym} 800 30 0 0 {name=l8 lab=vr}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
T {cascode, holds the sink drain near vcas - vbe with the bias off} 1240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l9 lab=vr}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=vcas}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l11 lab=va}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink, 50 uA, one unit} 1640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l13 lab=va}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l15 lab=vs}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R2 w=0.5e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.1 V degeneration} 2040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l17 lab=vs}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l18 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
T {takes the tail while the clear level is released, Nx=1} 40 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l19 lab=x}
C {devices/lab_pin.sym} -20 300 0 0 {name=l20 lab=vr}
C {devices/lab_pin.sym} 20 330 0 0 {name=l21 lab=t}
C {devices/lab_pin.sym} 20 300 0 0 {name=l22 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 300 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
T {cascode, Nx=1, keeps vce of Q2 under 1.6 V} 440 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 270 0 0 {name=l23 lab=out_n}
C {devices/lab_pin.sym} 380 300 0 0 {name=l24 lab=top}
C {devices/lab_pin.sym} 420 330 0 0 {name=l25 lab=x}
C {devices/lab_pin.sym} 420 300 0 0 {name=l26 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 300 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
T {takes the tail while the clear level is asserted, Nx=1} 840 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 270 0 0 {name=l27 lab=y}
C {devices/lab_pin.sym} 780 300 0 0 {name=l28 lab=run}
C {devices/lab_pin.sym} 820 330 0 0 {name=l29 lab=t}
C {devices/lab_pin.sym} 820 300 0 0 {name=l30 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 300 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
T {cascode, Nx=1, keeps vce of Q5 under 1.6 V} 1240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l31 lab=out_p}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l32 lab=top}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l33 lab=y}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MT l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {tail, 100 uA mirrored from ib, l=0.5u for output resistance} 1640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l35 lab=t}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l36 lab=vbn}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l37 lab=ts}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l38 lab=vss}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=RT w=0.5e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
T {0.1 V degeneration, 2 units} 2040 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l39 lab=ts}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R4 w=0.5e-6 l=6.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, 3.3 kohm like the cleared latches} 40 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 570 0 0 {name=l41 lab=avdd}
C {devices/lab_pin.sym} 0 630 0 0 {name=l42 lab=out_p}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=R5 w=0.5e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, same as R4} 440 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 570 0 0 {name=l43 lab=avdd}
C {devices/lab_pin.sym} 400 630 0 0 {name=l44 lab=out_n}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=Rc1 w=0.5e-6 l=120.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {63 kohm, with Rc2 holds vcas near 0.58 avdd whatever the bias} 840 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 570 0 0 {name=l45 lab=avdd}
C {devices/lab_pin.sym} 800 630 0 0 {name=l46 lab=vcas}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=Rc2 w=0.5e-6 l=166.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {87 kohm, 16 uA for the divider} 1240 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l47 lab=vcas}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=Cc model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
T {40 fF, lets vcas follow a fast supply ramp like the followers} 1640 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l49 lab=avdd}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l50 lab=vcas}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=run}
C {devices/opin.sym} -400 -580 0 0 {name=p2 lab=out_p}
C {devices/opin.sym} -400 -560 0 0 {name=p3 lab=out_n}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=avdd}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=vss}
