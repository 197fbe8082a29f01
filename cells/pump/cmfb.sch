v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=ib}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=vctl_p}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=vctl_n}
C {devices/opin.sym} -400 -480 0 0 {name=p7 lab=cmg}
C {devices/opin.sym} -400 -460 0 0 {name=p8 lab=cmn}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MA1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {senses vctl_p, thick oxide for the full control range} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=sense}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vctl_p}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=sa1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MA2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reference side} 340 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=cmg}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=vcm}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=sa2}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RA w=0.5e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {degeneration, linear over 0.3 V a side} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 lab=sa1}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 lab=sa2}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MA3 l=2u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail 10 uA} 940 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l11 lab=sa1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l12 lab=ib}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MA4 l=2u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail 10 uA} 1240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 lab=sa2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l16 lab=ib}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MB1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {senses vctl_n} 1540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l19 lab=sense}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l20 lab=vctl_n}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l21 lab=sb1}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MB2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reference side} 40 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l23 lab=cmg}
C {devices/lab_pin.sym} -20 200 0 0 {name=l24 lab=vcm}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 lab=sb2}
C {devices/lab_pin.sym} 20 200 0 0 {name=l26 lab=vss}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=RB w=0.5e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {degeneration, linear over 0.3 V a side} 340 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 170 0 0 {name=l27 lab=sb1}
C {devices/lab_pin.sym} 300 230 0 0 {name=l28 lab=sb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MB3 l=2u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail 10 uA} 640 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 170 0 0 {name=l29 lab=sb1}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=ib}
C {devices/lab_pin.sym} 620 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MB4 l=2u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail 10 uA} 940 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 170 0 0 {name=l33 lab=sb2}
C {devices/lab_pin.sym} 880 200 0 0 {name=l34 lab=ib}
C {devices/lab_pin.sym} 920 230 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 920 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPA l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sense side sum} 1240 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l37 lab=sense}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=sense}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l39 lab=avdd}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l40 lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MPB l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {subtracts the sense sum at cmg} 1540 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l41 lab=cmg}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l42 lab=sense}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l43 lab=avdd}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l44 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPD l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {one unit of the filter sources, supplies what the reference side draws above the sense sum} 40 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 430 0 0 {name=l45 lab=cmg}
C {devices/lab_pin.sym} -20 400 0 0 {name=l46 lab=cmg}
C {devices/lab_pin.sym} 20 370 0 0 {name=l47 lab=avdd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l48 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=MPV l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {takes the excess of the sense sum as cmg rises} 340 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 430 0 0 {name=l49 lab=cmn}
C {devices/lab_pin.sym} 280 400 0 0 {name=l50 lab=vb}
C {devices/lab_pin.sym} 320 370 0 0 {name=l51 lab=cmg}
C {devices/lab_pin.sym} 320 400 0 0 {name=l52 lab=cmg}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MPR1 l=2u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
T {two MPD, sets the standing current with MPR2} 640 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 430 0 0 {name=l53 lab=r1}
C {devices/lab_pin.sym} 580 400 0 0 {name=l54 lab=r1}
C {devices/lab_pin.sym} 620 370 0 0 {name=l55 lab=avdd}
C {devices/lab_pin.sym} 620 400 0 0 {name=l56 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 400 0 0 {name=MPR2 l=1u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
T {two MPV} 940 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 430 0 0 {name=l57 lab=vb}
C {devices/lab_pin.sym} 880 400 0 0 {name=l58 lab=vb}
C {devices/lab_pin.sym} 920 370 0 0 {name=l59 lab=r1}
C {devices/lab_pin.sym} 920 400 0 0 {name=l60 lab=r1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MNW l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode keeps MNV under 1.32 V} 1240 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l61 lab=vb}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l62 lab=vcm}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l63 lab=w1}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MNV l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 0.15 uA} 1540 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l65 lab=w1}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l66 lab=ib}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MND l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one unit of the filter sinks} 40 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l69 lab=cmn}
C {devices/lab_pin.sym} -20 600 0 0 {name=l70 lab=cmn}
C {devices/lab_pin.sym} 20 630 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l72 lab=vss}
