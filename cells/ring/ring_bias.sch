v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=nbias}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=2e-6 l=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit of every tail, 50 uA} 40 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=nbias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=deg}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 20 300 0 0 {name=R1 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {about 1 kohm, 50 mV like every tail} 60 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l5 lab=deg}
C {devices/lab_pin.sym} 20 330 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {about 0.6 pF, holds nbias against tail drain kick-back} 440 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l7 lab=nbias}
C {devices/lab_pin.sym} 400 30 0 0 {name=l8 lab=vss}
