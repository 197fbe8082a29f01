v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 100 0 0 {name=x1 VDD=dvdd VSS=vss prefix=sg13g2_}
T {twisted ring of two flops, 50% duty by construction} -60 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -90 80 0 0 {name=l1 lab=ref_in}
C {devices/lab_pin.sym} -90 100 0 0 {name=l2 lab=q2_n}
C {devices/lab_pin.sym} -90 120 0 0 {name=l3 lab=reset_n}
C {devices/lab_pin.sym} 90 80 0 0 {name=l4 lab=q1}
C {devices/lab_pin.sym} 90 100 0 0 {name=l5 lab=q1_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 100 0 0 {name=x2 VDD=dvdd VSS=vss prefix=sg13g2_}
T {second flop} 340 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 310 80 0 0 {name=l6 lab=ref_in}
C {devices/lab_pin.sym} 310 100 0 0 {name=l7 lab=q1}
C {devices/lab_pin.sym} 310 120 0 0 {name=l8 lab=reset_n}
C {devices/lab_pin.sym} 490 80 0 0 {name=l9 lab=q2}
C {devices/lab_pin.sym} 490 100 0 0 {name=l10 lab=q2_n}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 800 100 0 0 {name=x3 VDD=dvdd VSS=vss prefix=sg13g2_}
T {drives the logic clock tree} 740 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 100 0 0 {name=l11 lab=q2}
C {devices/lab_pin.sym} 840 100 0 0 {name=l12 lab=clk_logic}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=dvdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=ref_in}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=reset_n}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=clk_logic}
