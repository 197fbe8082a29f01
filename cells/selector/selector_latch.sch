v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {data pair, nx=1 keeps the load on the previous stage small} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=q_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=d_p}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=track}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
T {data pair, nx=1} 540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 lab=q_p}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=d_n}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 lab=track}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
T {hold pair, same size as the data pair so both phases load q alike} 1040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l9 lab=q_n}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 lab=q_p}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l11 lab=hold}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
T {hold pair, nx=1} 1540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l13 lab=q_p}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 lab=q_n}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l15 lab=hold}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
T {clock pair, nx=1 at 0.35 mA switches fastest for its base load} 2040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l17 lab=track}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=ck_p}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2500 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
T {clock pair, nx=1} 2540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l21 lab=hold}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l22 lab=ck_n}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l23 lab=tail}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M1 l=1e-6 w=4e-6 ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
T {0.35 mA tail, sets clock-to-output plus setup} 40 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 lab=tail}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 20 290 0 0 {name=l27 lab=source}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 500 260 0 0 {name=R1 w=0.5e-6 l=3.65e-6 model=rppd body=vss spiceprefix=X b=0 m=7}
T {0.1 V degeneration, 7 units in parallel match the mirror} 540 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 230 0 0 {name=l29 lab=source}
C {devices/lab_pin.sym} 500 290 0 0 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 260 0 0 {name=R2 w=1e-6 l=3.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {860 ohm gives 300 mV at 0.35 mA} 1040 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l31 lab=avdd}
C {devices/lab_pin.sym} 1000 290 0 0 {name=l32 lab=q_p}
C {sg13g2_pr/rppd.sym} 1500 260 0 0 {name=R3 w=1e-6 l=3.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {860 ohm load} 1540 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l33 lab=avdd}
C {devices/lab_pin.sym} 1500 290 0 0 {name=l34 lab=q_n}
C {sg13g2_pr/cap_cpara.sym} 2000 260 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
T {wire to the next stage and the mux, about 25 um} 2040 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 230 0 0 {name=l35 lab=q_p}
C {devices/lab_pin.sym} 2000 290 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2500 260 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
T {wire to the next stage and the mux, about 25 um} 2540 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2500 230 0 0 {name=l37 lab=q_n}
C {devices/lab_pin.sym} 2500 290 0 0 {name=l38 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
T {clear, takes the whole tail while its base sits above the clock high level} 40 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l39 lab=clear_collector}
C {devices/lab_pin.sym} -20 600 0 0 {name=l40 lab=clear}
C {devices/lab_pin.sym} 20 630 0 0 {name=l41 lab=tail}
C {devices/lab_pin.sym} 20 600 0 0 {name=l42 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 600 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
T {cascode, keeps the clear device under 1.6 V vce while q_p is high} 540 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 570 0 0 {name=l43 lab=q_p}
C {devices/lab_pin.sym} 480 600 0 0 {name=l44 lab=cascode}
C {devices/lab_pin.sym} 520 630 0 0 {name=l45 lab=clear_collector}
C {devices/lab_pin.sym} 520 600 0 0 {name=l46 lab=vss}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -300 -140 0 0 {name=p4 lab=d_p}
C {devices/ipin.sym} -300 -120 0 0 {name=p5 lab=d_n}
C {devices/ipin.sym} -300 -100 0 0 {name=p6 lab=ck_p}
C {devices/ipin.sym} -300 -80 0 0 {name=p7 lab=ck_n}
C {devices/opin.sym} -300 -60 0 0 {name=p8 lab=q_p}
C {devices/opin.sym} -300 -40 0 0 {name=p9 lab=q_n}
C {devices/ipin.sym} -300 -20 0 0 {name=p10 lab=clear}
C {devices/ipin.sym} -300 0 0 0 {name=p11 lab=cascode}
