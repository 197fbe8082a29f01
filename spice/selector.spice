.subckt selector_flop avdd vss vbn clear cascode d_p d_n ph_p ph_n q_p q_n
xclock avdd vss ph_p ph_n clock_p clock_n selector_clock
xmaster avdd vss vbn d_p d_n clock_n clock_p master_p master_n clear cascode selector_latch
xslave avdd vss vbn master_p master_n clock_p clock_n q_p q_n clear cascode selector_latch
.ends selector_flop

.subckt selector avdd vss ib run tc_p tc_n ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n
+ p0_p p0_n p1_p p1_n p2_p p2_n fb_p fb_n w7_p w7_n
xbias vss ib selector_bias

* clear levels from run
xclear avdd vss run clear cascode selector_clear

* window chain, phase i >= 4 is pair i-4 inverted
* run low clears every latch with q_p low, so every window and fb are low
* stage i samples window i-2, still high at phase i, which gives every stage a quarter period of setup
xflop0 avdd vss ib clear cascode tc_p tc_n ph0_p ph0_n window0_p window0_n selector_flop
xflop1 avdd vss ib clear cascode tc_p tc_n ph1_p ph1_n window1_p window1_n selector_flop
xflop2 avdd vss ib clear cascode window0_p window0_n ph2_p ph2_n window2_p window2_n selector_flop
xflop3 avdd vss ib clear cascode window1_p window1_n ph3_p ph3_n window3_p window3_n selector_flop
xflop4 avdd vss ib clear cascode window2_p window2_n ph0_n ph0_p window4_p window4_n selector_flop
xflop5 avdd vss ib clear cascode window3_p window3_n ph1_n ph1_p window5_p window5_n selector_flop
xflop6 avdd vss ib clear cascode window4_p window4_n ph2_n ph2_p window6_p window6_n selector_flop
xflop7 avdd vss ib clear cascode window5_p window5_n ph3_n ph3_p window7_p window7_n selector_flop

* windows 6 and 7 drive no stage, so a buffer gives each the load of a master latch
xdummy avdd vss ib window6_p window6_n dummy_p dummy_n selector_buffer
xbuffer avdd vss ib window7_p window7_n w7_p w7_n selector_buffer

* one-hot decoder, gate i takes the low side of every pointer bit set in i
xreference avdd vss reference selector_reference
xdecode0 avdd vss p0_p p1_p p2_p reference s0 selector_decode
xdecode1 avdd vss p0_n p1_p p2_p reference s1 selector_decode
xdecode2 avdd vss p0_p p1_n p2_p reference s2 selector_decode
xdecode3 avdd vss p0_n p1_n p2_p reference s3 selector_decode
xdecode4 avdd vss p0_p p1_p p2_n reference s4 selector_decode
xdecode5 avdd vss p0_n p1_p p2_n reference s5 selector_decode
xdecode6 avdd vss p0_p p1_n p2_n reference s6 selector_decode
xdecode7 avdd vss p0_n p1_n p2_n reference s7 selector_decode

* mux
xmux avdd vss ib window0_p window0_n window1_p window1_n window2_p window2_n window3_p window3_n
+ window4_p window4_n window5_p window5_n window6_p window6_n window7_p window7_n
+ s0 s1 s2 s3 s4 s5 s6 s7 fb_p fb_n selector_mux
.ends selector
