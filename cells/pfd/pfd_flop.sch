v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=nb}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=ck_p}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=ck_n}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=rst}
C {devices/opin.sym} -400 -480 0 0 {name=p7 lab=q_p}
C {devices/opin.sym} -400 -460 0 0 {name=p8 lab=q_n}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QF1p model=npn13G2 spiceprefix=X Nx=1}
T {clock follower quarter, four devices average the vbe mismatch} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=avdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ck_p}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=cke_p}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=QF2p model=npn13G2 spiceprefix=X Nx=1}
T {clock follower quarter, four devices average the vbe mismatch} 340 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=avdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ck_p}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=cke_p}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 3000 0 0 {name=QF4p model=npn13G2 spiceprefix=X Nx=1}
T {clock follower quarter, four devices average the vbe mismatch} 340 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 2970 0 0 {name=l161 lab=avdd}
C {devices/lab_pin.sym} 280 3000 0 0 {name=l162 lab=ck_p}
C {devices/lab_pin.sym} 320 3030 0 0 {name=l163 lab=cke_p}
C {devices/lab_pin.sym} 320 3000 0 0 {name=l164 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 2800 0 0 {name=QF3p model=npn13G2 spiceprefix=X Nx=1}
T {clock follower quarter, four devices average the vbe mismatch} 340 2740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 2770 0 0 {name=l157 lab=avdd}
C {devices/lab_pin.sym} 280 2800 0 0 {name=l158 lab=ck_p}
C {devices/lab_pin.sym} 320 2830 0 0 {name=l159 lab=cke_p}
C {devices/lab_pin.sym} 320 2800 0 0 {name=l160 lab=vss}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RFp w=4e-6 l=17.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {clock level shift 1.2 kohm at 200 uA, 4 um wide for its match} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 lab=cke_p}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 lab=ckl_p}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=QTp model=npn13G2 spiceprefix=X Nx=1}
T {level sink eighth, eight devices average the vbe mismatch} 940 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l11 lab=ckl_p}
C {devices/lab_pin.sym} 880 0 0 0 {name=l12 lab=nb}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 lab=tf_p}
C {devices/lab_pin.sym} 920 0 0 0 {name=l14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 2400 0 0 {name=QT4p model=npn13G2 spiceprefix=X Nx=1}
T {level sink eighth, eight devices average the vbe mismatch} 940 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 2370 0 0 {name=l141 lab=ckl_p}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l142 lab=nb}
C {devices/lab_pin.sym} 920 2430 0 0 {name=l143 lab=tf_p}
C {devices/lab_pin.sym} 920 2400 0 0 {name=l144 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 2200 0 0 {name=QT3p model=npn13G2 spiceprefix=X Nx=1}
T {level sink eighth, eight devices average the vbe mismatch} 940 2140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 2170 0 0 {name=l137 lab=ckl_p}
C {devices/lab_pin.sym} 880 2200 0 0 {name=l138 lab=nb}
C {devices/lab_pin.sym} 920 2230 0 0 {name=l139 lab=tf_p}
C {devices/lab_pin.sym} 920 2200 0 0 {name=l140 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 2000 0 0 {name=QT2p model=npn13G2 spiceprefix=X Nx=1}
T {level sink eighth, eight devices average the vbe mismatch} 940 1940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1970 0 0 {name=l133 lab=ckl_p}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l134 lab=nb}
C {devices/lab_pin.sym} 920 2030 0 0 {name=l135 lab=tf_p}
C {devices/lab_pin.sym} 920 2000 0 0 {name=l136 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RTp w=4e-6 l=9.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {degeneration 0.12 V at 200 uA in eight sinks, 4 um wide for its match} 1240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l15 lab=tf_p}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=QF1n model=npn13G2 spiceprefix=X Nx=1}
T {clock follower quarter, four devices average the vbe mismatch} 1540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l17 lab=avdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l18 lab=ck_n}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l19 lab=cke_n}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QF2n model=npn13G2 spiceprefix=X Nx=1}
T {clock follower quarter, four devices average the vbe mismatch} 40 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l21 lab=avdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=ck_n}
C {devices/lab_pin.sym} 20 230 0 0 {name=l23 lab=cke_n}
C {devices/lab_pin.sym} 20 200 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 3200 0 0 {name=QF4n model=npn13G2 spiceprefix=X Nx=1}
T {clock follower quarter, four devices average the vbe mismatch} 40 3140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 3170 0 0 {name=l169 lab=avdd}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l170 lab=ck_n}
C {devices/lab_pin.sym} 20 3230 0 0 {name=l171 lab=cke_n}
C {devices/lab_pin.sym} 20 3200 0 0 {name=l172 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 3000 0 0 {name=QF3n model=npn13G2 spiceprefix=X Nx=1}
T {clock follower quarter, four devices average the vbe mismatch} 40 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l165 lab=avdd}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l166 lab=ck_n}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l167 lab=cke_n}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l168 lab=vss}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=RFn w=4e-6 l=17.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {clock level shift 1.2 kohm at 200 uA, 4 um wide for its match} 340 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 170 0 0 {name=l25 lab=cke_n}
C {devices/lab_pin.sym} 300 230 0 0 {name=l26 lab=ckl_n}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=QTn model=npn13G2 spiceprefix=X Nx=1}
T {level sink eighth, eight devices average the vbe mismatch} 640 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 170 0 0 {name=l27 lab=ckl_n}
C {devices/lab_pin.sym} 580 200 0 0 {name=l28 lab=nb}
C {devices/lab_pin.sym} 620 230 0 0 {name=l29 lab=tf_n}
C {devices/lab_pin.sym} 620 200 0 0 {name=l30 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 2600 0 0 {name=QT4n model=npn13G2 spiceprefix=X Nx=1}
T {level sink eighth, eight devices average the vbe mismatch} 640 2540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2570 0 0 {name=l153 lab=ckl_n}
C {devices/lab_pin.sym} 580 2600 0 0 {name=l154 lab=nb}
C {devices/lab_pin.sym} 620 2630 0 0 {name=l155 lab=tf_n}
C {devices/lab_pin.sym} 620 2600 0 0 {name=l156 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 2400 0 0 {name=QT3n model=npn13G2 spiceprefix=X Nx=1}
T {level sink eighth, eight devices average the vbe mismatch} 640 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2370 0 0 {name=l149 lab=ckl_n}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l150 lab=nb}
C {devices/lab_pin.sym} 620 2430 0 0 {name=l151 lab=tf_n}
C {devices/lab_pin.sym} 620 2400 0 0 {name=l152 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 2200 0 0 {name=QT2n model=npn13G2 spiceprefix=X Nx=1}
T {level sink eighth, eight devices average the vbe mismatch} 640 2140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2170 0 0 {name=l145 lab=ckl_n}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l146 lab=nb}
C {devices/lab_pin.sym} 620 2230 0 0 {name=l147 lab=tf_n}
C {devices/lab_pin.sym} 620 2200 0 0 {name=l148 lab=vss}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=RTn w=4e-6 l=9.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {degeneration 0.12 V at 200 uA in eight sinks, 4 um wide for its match} 940 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 170 0 0 {name=l31 lab=tf_n}
C {devices/lab_pin.sym} 900 230 0 0 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RM1 w=0.5e-6 l=5.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, 0.3 V at 100 uA} 1240 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l33 lab=avdd}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l34 lab=m_p}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=RM2 w=0.5e-6 l=5.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, 0.3 V at 100 uA} 1540 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l35 lab=avdd}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l36 lab=m_n}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=QM1 model=npn13G2 spiceprefix=X Nx=1}
T {sets the master while the clock is low} 40 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 0 {name=l37 lab=xm}
C {devices/lab_pin.sym} -20 400 0 0 {name=l38 lab=ckl_n}
C {devices/lab_pin.sym} 20 430 0 0 {name=l39 lab=tm}
C {devices/lab_pin.sym} 20 400 0 0 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 400 0 0 {name=QM7 model=npn13G2 spiceprefix=X Nx=1}
T {cascode keeps QM1 under 1.6 V} 340 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 370 0 0 {name=l41 lab=m_n}
C {devices/lab_pin.sym} 280 400 0 0 {name=l42 lab=avdd}
C {devices/lab_pin.sym} 320 430 0 0 {name=l43 lab=xm}
C {devices/lab_pin.sym} 320 400 0 0 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=QM2 model=npn13G2 spiceprefix=X Nx=1}
T {hold while the clock is high} 640 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 370 0 0 {name=l45 lab=hm}
C {devices/lab_pin.sym} 580 400 0 0 {name=l46 lab=ckl_p}
C {devices/lab_pin.sym} 620 430 0 0 {name=l47 lab=tm}
C {devices/lab_pin.sym} 620 400 0 0 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 400 0 0 {name=QM3 model=npn13G2 spiceprefix=X Nx=1}
T {storage} 940 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 370 0 0 {name=l49 lab=m_n}
C {devices/lab_pin.sym} 880 400 0 0 {name=l50 lab=m_p}
C {devices/lab_pin.sym} 920 430 0 0 {name=l51 lab=hm}
C {devices/lab_pin.sym} 920 400 0 0 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 400 0 0 {name=QM4 model=npn13G2 spiceprefix=X Nx=1}
T {storage} 1240 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l53 lab=m_p}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l54 lab=m_n}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l55 lab=hm}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 400 0 0 {name=QM5 model=npn13G2 spiceprefix=X Nx=1}
T {reset takes the whole tail} 1540 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l57 lab=rm}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l58 lab=rst}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l59 lab=tm}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QM8 model=npn13G2 spiceprefix=X Nx=1}
T {cascode keeps QM5 under 1.6 V} 40 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l61 lab=m_p}
C {devices/lab_pin.sym} -20 600 0 0 {name=l62 lab=avdd}
C {devices/lab_pin.sym} 20 630 0 0 {name=l63 lab=rm}
C {devices/lab_pin.sym} 20 600 0 0 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 600 0 0 {name=QM6 model=npn13G2 spiceprefix=X Nx=2}
T {tail 100 uA, nx 2 keeps the reference current density} 340 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 570 0 0 {name=l65 lab=tm}
C {devices/lab_pin.sym} 280 600 0 0 {name=l66 lab=nb}
C {devices/lab_pin.sym} 320 630 0 0 {name=l67 lab=sm}
C {devices/lab_pin.sym} 320 600 0 0 {name=l68 lab=vss}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RM3 w=0.5e-6 l=1.67e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {degeneration 0.1 V, the tail keeps 0.3 V at 2.375 V and -40 C} 640 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 570 0 0 {name=l69 lab=sm}
C {devices/lab_pin.sym} 600 630 0 0 {name=l70 lab=vss}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=RS1 w=2e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, 0.3 V at 200 uA, 2 um wide because its match sets the output offset} 940 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 570 0 0 {name=l71 lab=avdd}
C {devices/lab_pin.sym} 900 630 0 0 {name=l72 lab=q_p}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RS2 w=2e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, 0.3 V at 200 uA, 2 um wide because its match sets the output offset} 1240 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l73 lab=avdd}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l74 lab=q_n}
C {sg13g2_pr/npn13G2.sym} 1500 600 0 0 {name=QS11 model=npn13G2 spiceprefix=X Nx=1}
T {track while the clock is high, quarter, sets the timing offset, four devices average the vbe mismatch} 1540 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l75 lab=ds}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l76 lab=ckl_p}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l77 lab=ts}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l78 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=QS21 model=npn13G2 spiceprefix=X Nx=1}
T {hold while the clock is low, quarter, as many as the track devices} 40 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 770 0 0 {name=l79 lab=hs}
C {devices/lab_pin.sym} -20 800 0 0 {name=l80 lab=ckl_n}
C {devices/lab_pin.sym} 20 830 0 0 {name=l81 lab=ts}
C {devices/lab_pin.sym} 20 800 0 0 {name=l82 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 800 0 0 {name=QS12 model=npn13G2 spiceprefix=X Nx=1}
T {track while the clock is high, quarter, sets the timing offset, four devices average the vbe mismatch} 340 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 770 0 0 {name=l83 lab=ds}
C {devices/lab_pin.sym} 280 800 0 0 {name=l84 lab=ckl_p}
C {devices/lab_pin.sym} 320 830 0 0 {name=l85 lab=ts}
C {devices/lab_pin.sym} 320 800 0 0 {name=l86 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 3800 0 0 {name=QS14 model=npn13G2 spiceprefix=X Nx=1}
T {track while the clock is high, quarter, sets the timing offset, four devices average the vbe mismatch} 340 3740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 3770 0 0 {name=l177 lab=ds}
C {devices/lab_pin.sym} 280 3800 0 0 {name=l178 lab=ckl_p}
C {devices/lab_pin.sym} 320 3830 0 0 {name=l179 lab=ts}
C {devices/lab_pin.sym} 320 3800 0 0 {name=l180 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 3600 0 0 {name=QS13 model=npn13G2 spiceprefix=X Nx=1}
T {track while the clock is high, quarter, sets the timing offset, four devices average the vbe mismatch} 340 3540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 3570 0 0 {name=l173 lab=ds}
C {devices/lab_pin.sym} 280 3600 0 0 {name=l174 lab=ckl_p}
C {devices/lab_pin.sym} 320 3630 0 0 {name=l175 lab=ts}
C {devices/lab_pin.sym} 320 3600 0 0 {name=l176 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 800 0 0 {name=QS22 model=npn13G2 spiceprefix=X Nx=1}
T {hold while the clock is low, quarter, as many as the track devices} 640 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 770 0 0 {name=l87 lab=hs}
C {devices/lab_pin.sym} 580 800 0 0 {name=l88 lab=ckl_n}
C {devices/lab_pin.sym} 620 830 0 0 {name=l89 lab=ts}
C {devices/lab_pin.sym} 620 800 0 0 {name=l90 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 3800 0 0 {name=QS24 model=npn13G2 spiceprefix=X Nx=1}
T {hold while the clock is low, quarter, as many as the track devices} 640 3740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 3770 0 0 {name=l185 lab=hs}
C {devices/lab_pin.sym} 580 3800 0 0 {name=l186 lab=ckl_n}
C {devices/lab_pin.sym} 620 3830 0 0 {name=l187 lab=ts}
C {devices/lab_pin.sym} 620 3800 0 0 {name=l188 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 3600 0 0 {name=QS23 model=npn13G2 spiceprefix=X Nx=1}
T {hold while the clock is low, quarter, as many as the track devices} 640 3540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 3570 0 0 {name=l181 lab=hs}
C {devices/lab_pin.sym} 580 3600 0 0 {name=l182 lab=ckl_n}
C {devices/lab_pin.sym} 620 3630 0 0 {name=l183 lab=ts}
C {devices/lab_pin.sym} 620 3600 0 0 {name=l184 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 800 0 0 {name=QS3 model=npn13G2 spiceprefix=X Nx=1}
T {data} 940 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 770 0 0 {name=l91 lab=q_n}
C {devices/lab_pin.sym} 880 800 0 0 {name=l92 lab=m_p}
C {devices/lab_pin.sym} 920 830 0 0 {name=l93 lab=ds}
C {devices/lab_pin.sym} 920 800 0 0 {name=l94 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 800 0 0 {name=QS4 model=npn13G2 spiceprefix=X Nx=1}
T {data} 1240 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l95 lab=q_p}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l96 lab=m_n}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l97 lab=ds}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l98 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 800 0 0 {name=QS5 model=npn13G2 spiceprefix=X Nx=1}
T {storage} 1540 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l99 lab=q_n}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l100 lab=q_p}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l101 lab=hs}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l102 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1000 0 0 {name=QS6 model=npn13G2 spiceprefix=X Nx=1}
T {storage} 40 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 970 0 0 {name=l103 lab=q_p}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l104 lab=q_n}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l105 lab=hs}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l106 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 1000 0 0 {name=QS7 model=npn13G2 spiceprefix=X Nx=1}
T {reset takes the whole tail} 340 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 970 0 0 {name=l107 lab=rs}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l108 lab=rst}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l109 lab=ts}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l110 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1000 0 0 {name=QS9 model=npn13G2 spiceprefix=X Nx=1}
T {cascode keeps QS7 under 1.6 V} 640 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 970 0 0 {name=l111 lab=q_p}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l112 lab=avdd}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l113 lab=rs}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l114 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 1000 0 0 {name=QS8 model=npn13G2 spiceprefix=X Nx=4}
T {tail 200 uA, nx 4 keeps the reference current density} 940 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 970 0 0 {name=l115 lab=ts}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l116 lab=nb}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l117 lab=ss}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l118 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=RS3 w=1e-6 l=1.67e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {degeneration 0.1 V} 1240 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l119 lab=ss}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1000 0 0 {name=CW_m_p model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 1540 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 970 0 0 {name=l121 lab=m_p}
C {devices/lab_pin.sym} 1500 1030 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CW_m_n model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 40 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l123 lab=m_n}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=CW_q_p model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 340 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l125 lab=q_p}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=CW_q_n model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 640 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l127 lab=q_n}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 1200 0 0 {name=CFp model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
T {carries the clock edge past RFp and the eight sinks, 7 um square with RFp at 1.2 kohm} 940 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 1170 0 0 {name=l129 lab=cke_p}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l130 lab=ckl_p}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=CFn model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
T {carries the clock edge past RFn and the eight sinks, 7 um square with RFn at 1.2 kohm} 1240 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l131 lab=cke_n}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l132 lab=ckl_n}
C {sg13g2_pr/npn13G2.sym} 0 4030 0 0 {name=QT5p model=npn13G2 spiceprefix=X Nx=1}
T {level sink eighth, eight devices average the vbe mismatch} 40 3970 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 4000 0 0 {name=l189 lab=ckl_p}
C {devices/lab_pin.sym} -20 4030 0 0 {name=l190 lab=nb}
C {devices/lab_pin.sym} 20 4060 0 0 {name=l191 lab=tf_p}
C {devices/lab_pin.sym} 20 4030 0 0 {name=l192 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 4030 0 0 {name=QT6p model=npn13G2 spiceprefix=X Nx=1}
T {level sink eighth, eight devices average the vbe mismatch} 340 3970 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 4000 0 0 {name=l193 lab=ckl_p}
C {devices/lab_pin.sym} 280 4030 0 0 {name=l194 lab=nb}
C {devices/lab_pin.sym} 320 4060 0 0 {name=l195 lab=tf_p}
C {devices/lab_pin.sym} 320 4030 0 0 {name=l196 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 4030 0 0 {name=QT7p model=npn13G2 spiceprefix=X Nx=1}
T {level sink eighth, eight devices average the vbe mismatch} 640 3970 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 4000 0 0 {name=l197 lab=ckl_p}
C {devices/lab_pin.sym} 580 4030 0 0 {name=l198 lab=nb}
C {devices/lab_pin.sym} 620 4060 0 0 {name=l199 lab=tf_p}
C {devices/lab_pin.sym} 620 4030 0 0 {name=l200 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 4030 0 0 {name=QT8p model=npn13G2 spiceprefix=X Nx=1}
T {level sink eighth, eight devices average the vbe mismatch} 940 3970 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 4000 0 0 {name=l201 lab=ckl_p}
C {devices/lab_pin.sym} 880 4030 0 0 {name=l202 lab=nb}
C {devices/lab_pin.sym} 920 4060 0 0 {name=l203 lab=tf_p}
C {devices/lab_pin.sym} 920 4030 0 0 {name=l204 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 4030 0 0 {name=QT5n model=npn13G2 spiceprefix=X Nx=1}
T {level sink eighth, eight devices average the vbe mismatch} 1240 3970 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 4000 0 0 {name=l205 lab=ckl_n}
C {devices/lab_pin.sym} 1180 4030 0 0 {name=l206 lab=nb}
C {devices/lab_pin.sym} 1220 4060 0 0 {name=l207 lab=tf_n}
C {devices/lab_pin.sym} 1220 4030 0 0 {name=l208 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 4030 0 0 {name=QT6n model=npn13G2 spiceprefix=X Nx=1}
T {level sink eighth, eight devices average the vbe mismatch} 1540 3970 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 4000 0 0 {name=l209 lab=ckl_n}
C {devices/lab_pin.sym} 1480 4030 0 0 {name=l210 lab=nb}
C {devices/lab_pin.sym} 1520 4060 0 0 {name=l211 lab=tf_n}
C {devices/lab_pin.sym} 1520 4030 0 0 {name=l212 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 4230 0 0 {name=QT7n model=npn13G2 spiceprefix=X Nx=1}
T {level sink eighth, eight devices average the vbe mismatch} 40 4170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 4200 0 0 {name=l213 lab=ckl_n}
C {devices/lab_pin.sym} -20 4230 0 0 {name=l214 lab=nb}
C {devices/lab_pin.sym} 20 4260 0 0 {name=l215 lab=tf_n}
C {devices/lab_pin.sym} 20 4230 0 0 {name=l216 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 4230 0 0 {name=QT8n model=npn13G2 spiceprefix=X Nx=1}
T {level sink eighth, eight devices average the vbe mismatch} 340 4170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 4200 0 0 {name=l217 lab=ckl_n}
C {devices/lab_pin.sym} 280 4230 0 0 {name=l218 lab=nb}
C {devices/lab_pin.sym} 320 4260 0 0 {name=l219 lab=tf_n}
C {devices/lab_pin.sym} 320 4230 0 0 {name=l220 lab=vss}
