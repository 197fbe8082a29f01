v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=11.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {half the gate load, so ref sits mid-swing} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=avdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=ref}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {diode, nx=1, copies the vbe of a gate input} 540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l3 lab=ref}
C {devices/lab_pin.sym} 480 0 0 0 {name=l4 lab=ref}
C {devices/lab_pin.sym} 520 30 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 520 0 0 0 {name=l6 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R2 w=0.5e-6 l=130e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {same resistor as a gate tail} 1040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l8 lab=vss}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -300 -160 0 0 {name=p3 lab=ref}
