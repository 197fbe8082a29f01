v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {follower, 50 uA, light load on div16} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=avdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in_p}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=shift_p}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Q1} 340 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=avdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=in_n}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=shift_n}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=0.50e-6 l=21.91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {drops 0.57 V so the gates sit near 1.15 V} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 lab=shift_p}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 lab=gate_p}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R2 w=0.50e-6 l=21.91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches R1} 940 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l11 lab=shift_n}
C {devices/lab_pin.sym} 900 30 0 0 {name=l12 lab=gate_n}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C3 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
T {about 40 fF across R1 passes the edge past the gate load} 1240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l13 lab=shift_p}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l14 lab=gate_p}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C4 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
T {matches C3} 1540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l15 lab=shift_n}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l16 lab=gate_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M1 w=4u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ib reference diode} 40 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 220 0 0 {name=l17 lab=ib}
C {devices/lab_pin.sym} -20 250 0 0 {name=l18 lab=ib}
C {devices/lab_pin.sym} 20 280 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 250 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=M2 w=4u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {50 uA follower sink, vds about 1.15 V} 340 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 220 0 0 {name=l21 lab=gate_p}
C {devices/lab_pin.sym} 280 250 0 0 {name=l22 lab=ib}
C {devices/lab_pin.sym} 320 280 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 250 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=M3 w=4u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M2} 640 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 220 0 0 {name=l25 lab=gate_n}
C {devices/lab_pin.sym} 580 250 0 0 {name=l26 lab=ib}
C {devices/lab_pin.sym} 620 280 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 620 250 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=M4 w=8u l=0.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {comparator pair, wide for a low vgs} 940 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 220 0 0 {name=l29 lab=mirror}
C {devices/lab_pin.sym} 880 250 0 0 {name=l30 lab=gate_p}
C {devices/lab_pin.sym} 920 280 0 0 {name=l31 lab=source}
C {devices/lab_pin.sym} 920 250 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=M5 w=8u l=0.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M4} 1240 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l33 lab=amp}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l34 lab=gate_n}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l35 lab=source}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=M6 w=4u l=0.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load on dvdd} 1540 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l37 lab=mirror}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l38 lab=mirror}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l39 lab=dvdd}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l40 lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M7 w=4u l=0.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M6} 40 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 530 0 0 {name=l41 lab=amp}
C {devices/lab_pin.sym} -20 500 0 0 {name=l42 lab=mirror}
C {devices/lab_pin.sym} 20 470 0 0 {name=l43 lab=dvdd}
C {devices/lab_pin.sym} 20 500 0 0 {name=l44 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=M8 w=8u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {100 uA tail, twice M1} 340 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 470 0 0 {name=l45 lab=source}
C {devices/lab_pin.sym} 280 500 0 0 {name=l46 lab=ib}
C {devices/lab_pin.sym} 320 530 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 320 500 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M9 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {first inverter, threshold set high to even out the slow rise of amp} 640 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 470 0 0 {name=l49 lab=buffer}
C {devices/lab_pin.sym} 580 500 0 0 {name=l50 lab=amp}
C {devices/lab_pin.sym} 620 530 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 620 500 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=M10 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {strong pull-up for the high threshold} 940 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 530 0 0 {name=l53 lab=buffer}
C {devices/lab_pin.sym} 880 500 0 0 {name=l54 lab=amp}
C {devices/lab_pin.sym} 920 470 0 0 {name=l55 lab=dvdd}
C {devices/lab_pin.sym} 920 500 0 0 {name=l56 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=M11 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output inverter} 1240 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l57 lab=out}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l58 lab=buffer}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=M12 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice M11} 1540 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l61 lab=out}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l62 lab=buffer}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l63 lab=dvdd}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l64 lab=dvdd}
C {sg13g2_pr/cap_cpara.sym} 0 750 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
T {wire estimate} 40 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 720 0 0 {name=l65 lab=amp}
C {devices/lab_pin.sym} 0 780 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 750 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
T {wire estimate} 340 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 720 0 0 {name=l67 lab=out}
C {devices/lab_pin.sym} 300 780 0 0 {name=l68 lab=vss}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=dvdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=ib}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=in_p}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=in_n}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=out}
