* reference with 40 ps edges, sliced at its mid-point
* the bridge reads a value equal to its threshold as low, so the rising mid vertex sits 1 nV above it
* and both edges switch exactly on their breakpoints
vref refa 0 pwl(0 0 {tref_edge/2} {dvdd/2+1e-9} {tref_edge} {dvdd} {tref/2} {dvdd}
+ {tref/2+tref_edge/2} {dvdd/2} {tref/2+tref_edge} 0 {tref} 0) r=0 td={tref_first-tref_edge/2}
aref [refa] [ref] ref_slicer
.model ref_slicer adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=1e-12 fall_delay=1e-12)

* pfd
apfd_up one ref null reset up null pfd_flop
apfd_dn one fb null reset dn null pfd_flop
apfd_and [up dn] reset pfd_reset
.model pfd_flop d_dff(clk_delay={tpfd} set_delay={tpfd} reset_delay={tpfd} rise_delay=1e-12 fall_delay=1e-12)
.model pfd_reset d_and(rise_delay={treset} fall_delay={treset})

* differential pump and per-side filter
apump [up dn] [upa dna] pump_switch
.model pump_switch dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={tpump} t_fall={tpump})
bpump_p vcm vctl_p i={icp}*(v(upa)-v(dna))
bpump_n vctl_n vcm i={icp}*(v(upa)-v(dna))
vcm vcm 0 {vcm}
rfilter_p vctl_p zero_p {rf}
c1_p zero_p vcm {c1}
c2_p vctl_p vcm {c2}
rfilter_n vctl_n zero_n {rf}
c1_n zero_n vcm {c1}
c2_n vctl_n vcm {c2}
.ic v(vctl_p)={vcm+vinit/2} v(zero_p)={vcm+vinit/2} v(vctl_n)={vcm-vinit/2} v(zero_n)={vcm-vinit/2}

* ring
* one oscillator at eight times the ring frequency clocks a johnson counter, so every phase takes
* its edges from the same d_osc through the same flop delay
aring %vd(vctl_p vctl_n) ring_eighth ring_eighth
.model ring_eighth d_osc(cntl_array=[-1 1] freq_array=[{8*(f0-kvco)} {8*(f0+kvco)}] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
aring_q0 ph7 ring_eighth null null ph0 ph4 ring_flop
aring_q1 ph0 ring_eighth null null ph1 ph5 ring_flop
aring_q2 ph1 ring_eighth null null ph2 ph6 ring_flop
aring_q3 ph2 ring_eighth null null ph3 ph7 ring_flop
.model ring_flop d_dff(clk_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)

* word bits
aword [k0a k1a k2a n5a] [k0 k1 k2 n5] word_bits
vk0 k0a 0 {k0}
vk1 k1a 0 {k1}
vk2 k2a 0 {k2}
vn5 n5a 0 {n5}
.model word_bits adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
apull one logic_one
.model logic_one d_pullup(load=1e-15)

* divider /4,/5 on the falling edge of tap0
* the count runs 0, M-1, ..., 1 and tc is high in state 0
adiv_clock ph0 div_clock inverter
adiv_zero [s2 s1 s0] zero nor_gate
adiv_load5 [zero modulus] load5 and_gate
adiv_load4 [zero modulus_n] load4 and_gate
adiv_s1a [s1 s0] s1_keep and_gate
adiv_s0a [s1 s0_n] s0_keep and_gate
adiv_s1d [load4 s1_keep s2] s1_next or_gate
adiv_s0d [load4 s0_keep s2] s0_next or_gate
adiv_tcd [s2_n s1_n s0] tc_next and_gate
adiv_s2 load5 div_clock null null s2 s2_n div_flop
adiv_s1 s1_next div_clock null null s1 s1_n div_flop
adiv_s0 s0_next div_clock null null s0 s0_n div_start
adiv_tc tc_next div_clock null null tc null div_flop
adiv_mod m5 tc null null modulus modulus_n div_flop
.model div_flop d_dff(clk_delay={tff} rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model div_start d_dff(clk_delay={tff} rise_delay=1e-12 fall_delay=1e-12 ic=1)

* window chain
awin0 tc ph0 null null w0 null window_flop
awin1 w0 ph1 null null w1 null window_flop
awin2 w1 ph2 null null w2 null window_flop
awin3 w2 ph3 null null w3 null window_flop
awin4 w3 ph4 null null w4 null window_flop
awin5 w4 ph5 null null w5 null window_flop
awin6 w5 ph6 null null w6 null window_flop
awin7 w6 ph7 null null w7 null window_flop
.model window_flop d_dff(clk_delay={tff} rise_delay=1e-12 fall_delay=1e-12 ic=0)

* one-hot mux
amux0 [w0 p2_n p1_n p0_n] pick0 and_gate
amux1 [w1 p2_n p1_n p0] pick1 and_gate
amux2 [w2 p2_n p1 p0_n] pick2 and_gate
amux3 [w3 p2_n p1 p0] pick3 and_gate
amux4 [w4 p2 p1_n p0_n] pick4 and_gate
amux5 [w5 p2 p1_n p0] pick5 and_gate
amux6 [w6 p2 p1 p0_n] pick6 and_gate
amux7 [w7 p2 p1 p0] pick7 and_gate
amux [pick0 pick1 pick2 pick3 pick4 pick5 pick6 pick7] fb or_gate

* pointer register, clocked as w7 falls
apointer_clock w7 pointer_clock inverter
apointer0 sum0 pointer_clock null null p0 p0_n pointer_flop
apointer1 sum1 pointer_clock null null p1 p1_n pointer_flop
apointer2 sum2 pointer_clock null null p2 p2_n pointer_flop
.model pointer_flop d_dff(clk_delay={tff} rise_delay=1e-12 fall_delay=1e-12 ic=0)

* p + k and its carry
aadd_x0 [p0 k0] sum0 xor_gate
aadd_c1 [p0 k0] carry1 and_gate
aadd_x1 [p1 k1] half1 xor_gate
aadd_s1 [half1 carry1] sum1 xor_gate
aadd_g1 [p1 k1] generate1 and_gate
aadd_p1 [half1 carry1] propagate1 and_gate
aadd_c2 [generate1 propagate1] carry2 or_gate
aadd_x2 [p2 k2] half2 xor_gate
aadd_s2 [half2 carry2] sum2 xor_gate
aadd_g2 [p2 k2] generate2 and_gate
aadd_p2 [half2 carry2] propagate2 and_gate
aadd_c3 [generate2 propagate2] carry3 or_gate
amod [carry3 n5] m5 or_gate

.model and_gate d_and(rise_delay={tgate} fall_delay={tgate})
.model or_gate d_or(rise_delay={tgate} fall_delay={tgate})
.model inverter d_inverter(rise_delay={tgate} fall_delay={tgate})
.model nor_gate d_nor(rise_delay={tgate} fall_delay={tgate})
.model xor_gate d_xor(rise_delay={tgate} fall_delay={tgate})

* analog copies for measurement
* the ramps must span several time steps, because the bridge sets no breakpoint at their ends and
* a crossing interpolated across a corner is off by up to half a step
aprobe [ref fb ph0 tc] [ref_probe fb_probe ring_probe tc_probe] probe
.model probe dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={tprobe} t_fall={tprobe})
