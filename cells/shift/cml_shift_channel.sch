v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input inverter} 40 -60 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {nand pair keeps one base high at every instant, 2 um holds it against the tail kick} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 lab=true}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=in_n}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 lab=dvdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M3} 940 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 lab=true}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=comp}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l15 lab=dvdd}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pull-down, input device at the bottom to keep the stack node quiet} 1240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=true}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=comp}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=stack_t}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M5} 1540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=stack_t}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=in_n}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=M7 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second nand, mirror of the first} 40 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 280 0 0 {name=l25 lab=comp}
C {devices/lab_pin.sym} -20 250 0 0 {name=l26 lab=in}
C {devices/lab_pin.sym} 20 220 0 0 {name=l27 lab=dvdd}
C {devices/lab_pin.sym} 20 250 0 0 {name=l28 lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=M8 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M7} 340 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 280 0 0 {name=l29 lab=comp}
C {devices/lab_pin.sym} 280 250 0 0 {name=l30 lab=true}
C {devices/lab_pin.sym} 320 220 0 0 {name=l31 lab=dvdd}
C {devices/lab_pin.sym} 320 250 0 0 {name=l32 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=M9 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M5} 640 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 220 0 0 {name=l33 lab=comp}
C {devices/lab_pin.sym} 580 250 0 0 {name=l34 lab=true}
C {devices/lab_pin.sym} 620 280 0 0 {name=l35 lab=stack_c}
C {devices/lab_pin.sym} 620 250 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=M10 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M5} 940 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 220 0 0 {name=l37 lab=stack_c}
C {devices/lab_pin.sym} 880 250 0 0 {name=l38 lab=in}
C {devices/lab_pin.sym} 920 280 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 920 250 0 0 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 250 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {switch pair at dvdd levels, 30 uA} 1240 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l41 lab=mid_n}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l42 lab=true}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l43 lab=tail}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 250 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Q1} 1540 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l45 lab=mid_p}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l46 lab=comp}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l47 lab=tail}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 500 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
T {cascode, keeps every vce under 1.6 V} 40 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 470 0 0 {name=l49 lab=out_n}
C {devices/lab_pin.sym} -20 500 0 0 {name=l50 lab=vcas}
C {devices/lab_pin.sym} 20 530 0 0 {name=l51 lab=mid_n}
C {devices/lab_pin.sym} 20 500 0 0 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 500 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
T {matches Q3} 340 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 470 0 0 {name=l53 lab=out_p}
C {devices/lab_pin.sym} 280 500 0 0 {name=l54 lab=vcas}
C {devices/lab_pin.sym} 320 530 0 0 {name=l55 lab=mid_p}
C {devices/lab_pin.sym} 320 500 0 0 {name=l56 lab=vss}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=R1 w=0.50e-6 l=20.16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {300 mV swing at 30 uA, with margin for the low rppd corner} 640 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 470 0 0 {name=l57 lab=avdd}
C {devices/lab_pin.sym} 600 530 0 0 {name=l58 lab=out_n}
C {sg13g2_pr/rppd.sym} 900 500 0 0 {name=R2 w=0.50e-6 l=20.16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches R1} 940 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 470 0 0 {name=l59 lab=avdd}
C {devices/lab_pin.sym} 900 530 0 0 {name=l60 lab=out_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=M11 w=6u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {30 uA tail, 0.6 of the reference} 1240 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l61 lab=tail}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l62 lab=vbn}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 500 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 1540 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 470 0 0 {name=l65 lab=out_p}
C {devices/lab_pin.sym} 1500 530 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 750 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 40 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 720 0 0 {name=l67 lab=out_n}
C {devices/lab_pin.sym} 0 780 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 750 0 0 {name=C3 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
T {about 75 fF, damps the kick of the input edge so that the base stays within 60 mV of dvdd} 340 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 720 0 0 {name=l69 lab=true}
C {devices/lab_pin.sym} 300 780 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 750 0 0 {name=C4 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
T {matches C3} 640 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 720 0 0 {name=l71 lab=comp}
C {devices/lab_pin.sym} 600 780 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 750 0 0 {name=C5 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
T {about 6 fF, halves the overshoot that the input edge couples into in_n} 940 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 720 0 0 {name=l73 lab=in_n}
C {devices/lab_pin.sym} 900 780 0 0 {name=l74 lab=vss}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=dvdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=vcas}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=in}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=out_p}
C {devices/opin.sym} -400 -260 0 0 {name=p8 lab=out_n}
