v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {local inverter for the second pull-down} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=in_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice M1} 340 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=in_n}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 lab=dvdd}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M3 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pull-down, wide so 1.14 V on the gate beats the latch when slow} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=low}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M4 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches M3} 940 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=high}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=in_n}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M5 w=0.6u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cross-coupled pull-up, loses to M3 yet settles in under 2 ns} 1240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l17 lab=high}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=low}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l19 lab=avdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M6 w=0.6u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches M5} 1540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l21 lab=low}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=high}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l23 lab=avdd}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=M7 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output inverter} 40 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 220 0 0 {name=l25 lab=out}
C {devices/lab_pin.sym} -20 250 0 0 {name=l26 lab=low}
C {devices/lab_pin.sym} 20 280 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 250 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 250 0 0 {name=M8 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {twice M7} 340 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 280 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} 280 250 0 0 {name=l30 lab=low}
C {devices/lab_pin.sym} 320 220 0 0 {name=l31 lab=avdd}
C {devices/lab_pin.sym} 320 250 0 0 {name=l32 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=M9 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {dummy inverter, same load on both latch nodes} 640 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 220 0 0 {name=l33 lab=spare}
C {devices/lab_pin.sym} 580 250 0 0 {name=l34 lab=high}
C {devices/lab_pin.sym} 620 280 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 620 250 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 250 0 0 {name=M10 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches M8} 940 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 280 0 0 {name=l37 lab=spare}
C {devices/lab_pin.sym} 880 250 0 0 {name=l38 lab=high}
C {devices/lab_pin.sym} 920 220 0 0 {name=l39 lab=avdd}
C {devices/lab_pin.sym} 920 250 0 0 {name=l40 lab=avdd}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=dvdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=avdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=in}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=out}
