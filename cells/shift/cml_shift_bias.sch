v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R3 w=0.50e-6 l=5.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {lifts the ib port 0.15 V above the diode, inside the bias compliance} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 w=10u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ib reference diode, wide for 0.3 V of tail headroom} 340 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l3 lab=vbn}
C {devices/lab_pin.sym} 280 0 0 0 {name=l4 lab=vbn}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l6 lab=vss}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=0.50e-6 l=121.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {cascode base at 0.75 avdd, 10 uA divider} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7 lab=avdd}
C {devices/lab_pin.sym} 600 30 0 0 {name=l8 lab=vcas}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R2 w=0.50e-6 l=364.63e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {lower leg, sets the cascode emitters between 1.0 and 1.6 V} 940 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l9 lab=vcas}
C {devices/lab_pin.sym} 900 30 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {about 150 fF to avdd, holds vcas during edges and lifts it with a fast supply ramp} 1240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l11 lab=vcas}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l12 lab=avdd}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=ib}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=vcas}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=vbn}
