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
C {devices/ipin.sym} -300 -120 0 0 {name=p5 lab=vctl_p}
C {devices/ipin.sym} -300 -100 0 0 {name=p6 lab=vctl_n}
C {devices/ipin.sym} -300 -80 0 0 {name=p7 lab=nbias}
C {devices/ipin.sym} -300 -60 0 0 {name=p8 lab=capsel0}
C {devices/ipin.sym} -300 -40 0 0 {name=p9 lab=capsel1}
C {devices/ipin.sym} -300 -20 0 0 {name=p10 lab=capsel2}
C {devices/iopin.sym} -300 0 0 0 {name=p11 lab=avdd}
C {devices/iopin.sym} -300 20 0 0 {name=p12 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, about 215 ohm for 0.3 V at 1.45 mA} 40 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=avdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=out_p}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2 w=2e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, as R1} 340 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=avdd}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=out_n}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {main pair, Nx=1 near peak ft at up to 1.45 mA} 40 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 1 {name=l5 lab=out_n}
C {devices/lab_pin.sym} -20 300 0 0 {name=l6 lab=in_p}
C {devices/lab_pin.sym} 20 330 0 1 {name=l7 lab=emain}
C {devices/lab_pin.sym} 20 300 0 1 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 300 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
T {main pair} 340 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 270 0 1 {name=l9 lab=out_p}
C {devices/lab_pin.sym} 280 300 0 0 {name=l10 lab=in_n}
C {devices/lab_pin.sym} 320 330 0 1 {name=l11 lab=emain}
C {devices/lab_pin.sym} 320 300 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 300 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
T {cross-coupled pair, same size as the main pair} 740 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 270 0 1 {name=l13 lab=out_n}
C {devices/lab_pin.sym} 680 300 0 0 {name=l14 lab=out_p}
C {devices/lab_pin.sym} 720 330 0 1 {name=l15 lab=ecross}
C {devices/lab_pin.sym} 720 300 0 1 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 300 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
T {cross-coupled pair} 1040 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l17 lab=out_p}
C {devices/lab_pin.sym} 980 300 0 0 {name=l18 lab=out_n}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l19 lab=ecross}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M1 w=2e-6 l=0.26e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {steering to the main pair, twice min length for flicker, narrow so +-0.4 V tunes about +-12%} 340 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 570 0 1 {name=l21 lab=emain}
C {devices/lab_pin.sym} 280 600 0 0 {name=l22 lab=vctl_p}
C {devices/lab_pin.sym} 320 630 0 1 {name=l23 lab=steer}
C {devices/lab_pin.sym} 320 600 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=M2 w=2e-6 l=0.26e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {steering to the cross-coupled pair, as M1} 740 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 570 0 1 {name=l25 lab=ecross}
C {devices/lab_pin.sym} 680 600 0 0 {name=l26 lab=vctl_n}
C {devices/lab_pin.sym} 720 630 0 1 {name=l27 lab=steer}
C {devices/lab_pin.sym} 720 600 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=M3 w=2e-6 l=1e-6 ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
T {steered tail, 5 units of 50 uA, long for flicker} 540 850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 870 0 1 {name=l29 lab=steer}
C {devices/lab_pin.sym} 480 900 0 0 {name=l30 lab=nbias}
C {devices/lab_pin.sym} 520 930 0 1 {name=l31 lab=steer_deg}
C {devices/lab_pin.sym} 520 900 0 1 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 520 1150 0 0 {name=R3 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=5}
T {degeneration, 50 mV as in ring_bias} 560 1100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 1120 0 0 {name=l33 lab=steer_deg}
C {devices/lab_pin.sym} 520 1180 0 0 {name=l34 lab=vss}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R4 w=1e-6 l=1.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {drops 0.56 V to keep the fixed tail under 1.32 V at 2.625 V} 40 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 570 0 0 {name=l35 lab=emain}
C {devices/lab_pin.sym} 0 630 0 0 {name=l36 lab=fixed}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 900 0 0 {name=M4 w=2e-6 l=1e-6 ng=1 m=23 model=sg13_lv_nmos spiceprefix=X}
T {fixed main-pair tail, 23 units (1.15 mA), keeps the ring running when fully steered to the cross pair} 20 850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 870 0 1 {name=l37 lab=fixed}
C {devices/lab_pin.sym} -40 900 0 0 {name=l38 lab=nbias}
C {devices/lab_pin.sym} 0 930 0 1 {name=l39 lab=fixed_deg}
C {devices/lab_pin.sym} 0 900 0 1 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} 0 1150 0 0 {name=R5 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=23}
T {degeneration, 50 mV} 40 1100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 1120 0 0 {name=l41 lab=fixed_deg}
C {devices/lab_pin.sym} 0 1180 0 0 {name=l42 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=R6 w=0.5e-6 l=67e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {about 35 kohm, 45 uA keeps ecross from floating up when M2 is off} 1040 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l43 lab=ecross}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X}
T {wire to next stage and both buffers} 1440 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l45 lab=out_p}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
T {wire estimate, as C1} 1640 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l47 lab=out_n}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 300 0 0 {name=C3 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
T {fixed load, about 270 fF, sets the band 7 centre} 1440 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l49 lab=out_p}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=C4 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
T {fixed load, as C3} 1640 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l51 lab=out_n}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C5 model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
T {band bit 0, one 52 fF unit, 7 to 11%% a band step} 2040 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l53 lab=out_p}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l54 lab=cap_p0}
C {sg13g2_pr/cap_cmim.sym} 2300 0 0 0 {name=C6 model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
T {band bit 0} 2340 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2300 -30 0 0 {name=l55 lab=out_n}
C {devices/lab_pin.sym} 2300 30 0 0 {name=l56 lab=cap_n0}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 300 0 0 {name=M5 w=8e-6 l=0.45e-6 ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {switch, about 210 ohm a unit, its zero near 14 GHz keeps the load a capacitor} 2020 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 270 0 1 {name=l57 lab=cap_p0}
C {devices/lab_pin.sym} 1960 300 0 0 {name=l58 lab=capsel0}
C {devices/lab_pin.sym} 2000 330 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 2000 300 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 300 0 0 {name=M6 w=8e-6 l=0.45e-6 ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {switch} 2320 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2300 270 0 1 {name=l61 lab=cap_n0}
C {devices/lab_pin.sym} 2260 300 0 0 {name=l62 lab=capsel0}
C {devices/lab_pin.sym} 2300 330 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2300 300 0 1 {name=l64 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 600 0 0 {name=R7 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {about 50 kohm, holds an open switch drain at vss, far above the bank reactance} 2140 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l65 lab=cap_p0}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l66 lab=vss}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=R8 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R7} 2440 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l67 lab=cap_n0}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2700 0 0 0 {name=C7 model=cap_cmim w=5.9e-6 l=5.9e-6 m=2 spiceprefix=X}
T {band bit 1, 2 units} 2740 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l69 lab=out_p}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l70 lab=cap_p1}
C {sg13g2_pr/cap_cmim.sym} 3000 0 0 0 {name=C8 model=cap_cmim w=5.9e-6 l=5.9e-6 m=2 spiceprefix=X}
T {band bit 1} 3040 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l71 lab=out_n}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l72 lab=cap_n1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2680 300 0 0 {name=M7 w=8e-6 l=0.45e-6 ng=4 m=2 model=sg13_hv_nmos spiceprefix=X}
T {switch, scaled with its cap} 2720 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2700 270 0 1 {name=l73 lab=cap_p1}
C {devices/lab_pin.sym} 2660 300 0 0 {name=l74 lab=capsel1}
C {devices/lab_pin.sym} 2700 330 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2700 300 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 300 0 0 {name=M8 w=8e-6 l=0.45e-6 ng=4 m=2 model=sg13_hv_nmos spiceprefix=X}
T {switch} 3020 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 270 0 1 {name=l77 lab=cap_n1}
C {devices/lab_pin.sym} 2960 300 0 0 {name=l78 lab=capsel1}
C {devices/lab_pin.sym} 3000 330 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 3000 300 0 1 {name=l80 lab=vss}
C {sg13g2_pr/rppd.sym} 2800 600 0 0 {name=R9 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R7} 2840 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2800 570 0 0 {name=l81 lab=cap_p1}
C {devices/lab_pin.sym} 2800 630 0 0 {name=l82 lab=vss}
C {sg13g2_pr/rppd.sym} 3100 600 0 0 {name=R10 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R7} 3140 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3100 570 0 0 {name=l83 lab=cap_n1}
C {devices/lab_pin.sym} 3100 630 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3400 0 0 0 {name=C9 model=cap_cmim w=5.9e-6 l=5.9e-6 m=4 spiceprefix=X}
T {band bit 2, 4 units} 3440 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3400 -30 0 0 {name=l85 lab=out_p}
C {devices/lab_pin.sym} 3400 30 0 0 {name=l86 lab=cap_p2}
C {sg13g2_pr/cap_cmim.sym} 3700 0 0 0 {name=C10 model=cap_cmim w=5.9e-6 l=5.9e-6 m=4 spiceprefix=X}
T {band bit 2} 3740 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3700 -30 0 0 {name=l87 lab=out_n}
C {devices/lab_pin.sym} 3700 30 0 0 {name=l88 lab=cap_n2}
C {sg13g2_pr/sg13_hv_nmos.sym} 3380 300 0 0 {name=M9 w=8e-6 l=0.45e-6 ng=4 m=4 model=sg13_hv_nmos spiceprefix=X}
T {switch, scaled with its cap} 3420 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3400 270 0 1 {name=l89 lab=cap_p2}
C {devices/lab_pin.sym} 3360 300 0 0 {name=l90 lab=capsel2}
C {devices/lab_pin.sym} 3400 330 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 3400 300 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3680 300 0 0 {name=M10 w=8e-6 l=0.45e-6 ng=4 m=4 model=sg13_hv_nmos spiceprefix=X}
T {switch} 3720 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3700 270 0 1 {name=l93 lab=cap_n2}
C {devices/lab_pin.sym} 3660 300 0 0 {name=l94 lab=capsel2}
C {devices/lab_pin.sym} 3700 330 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 3700 300 0 1 {name=l96 lab=vss}
C {sg13g2_pr/rppd.sym} 3500 600 0 0 {name=R11 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R7} 3540 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3500 570 0 0 {name=l97 lab=cap_p2}
C {devices/lab_pin.sym} 3500 630 0 0 {name=l98 lab=vss}
C {sg13g2_pr/rppd.sym} 3800 600 0 0 {name=R12 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R7} 3840 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3800 570 0 0 {name=l99 lab=cap_n2}
C {devices/lab_pin.sym} 3800 630 0 0 {name=l100 lab=vss}
