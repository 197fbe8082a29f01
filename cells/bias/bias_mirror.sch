v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror unit, 50 uA at 0.63 V vsg, saturated with the 0.35 V the cascode leaves} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=mid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pgate}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=avdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M2 l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hv cascode takes the output swing, wide so the output reaches avdd - 0.5 V} 940 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 30 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} 880 0 0 0 {name=l6 lab=vcg}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l7 lab=mid}
C {devices/lab_pin.sym} 920 0 0 0 {name=l8 lab=avdd}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=pgate}
C {devices/ipin.sym} -400 -180 0 0 {name=p2 lab=vcg}
C {devices/opin.sym} -400 -160 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -400 -140 0 0 {name=p4 lab=avdd}
