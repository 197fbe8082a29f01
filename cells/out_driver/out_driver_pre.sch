v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {1 mA at Nx=1, near peak ft} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=out_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in_p}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Q1} 340 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=out_p}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=in_n}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=2.00e-6 l=2.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {300 mV swing at 1 mA} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 lab=avdd}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 lab=out_n}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R2 w=2.00e-6 l=2.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches R1} 940 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l11 lab=avdd}
C {devices/lab_pin.sym} 900 30 0 0 {name=l12 lab=out_p}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
T {1 mA tail, Nx=2 to stay near the reference density} 1240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=emitter}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R3 w=2.00e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1 mA, trimmed for base current and density} 1540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l17 lab=emitter}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 250 0 0 {name=C1 model=cparasitic C=8f spiceprefix=X}
T {wire estimate} 40 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 220 0 0 {name=l19 lab=out_p}
C {devices/lab_pin.sym} 0 280 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 250 0 0 {name=C2 model=cparasitic C=8f spiceprefix=X}
T {wire estimate} 340 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 220 0 0 {name=l21 lab=out_n}
C {devices/lab_pin.sym} 300 280 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 250 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
T {wire estimate} 640 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 220 0 0 {name=l23 lab=tail}
C {devices/lab_pin.sym} 600 280 0 0 {name=l24 lab=vss}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=in_p}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=in_n}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=out_p}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=out_n}
