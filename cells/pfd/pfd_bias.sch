v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -400 -580 0 0 {name=p2 lab=ib}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {diode reference for the 50 uA from bias} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ref}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R1 w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {degeneration 0.1 V at 50 uA, each tail scales its own resistor} 340 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l5 lab=ref}
C {devices/lab_pin.sym} 300 30 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {keeps tail switching off the shared base line} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7 lab=ib}
C {devices/lab_pin.sym} 600 30 0 0 {name=l8 lab=vss}
