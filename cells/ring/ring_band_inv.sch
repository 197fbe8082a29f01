v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -180 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=avdd}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 w=2e-6 l=0.45e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hv, gate sees avdd} 40 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=out}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=avdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M2 w=1e-6 l=0.45e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hv, static drive of the cap switches} 40 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} -20 300 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 330 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l8 lab=vss}
