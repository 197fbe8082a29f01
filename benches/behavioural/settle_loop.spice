* ring frequency from the cubic fitted to the ring-alone tuning at this corner
* The control is clipped at 1.5 V and the tuning held above 125 MHz, because
* the solver's first steps towards the dc state pass through controls far
* outside the fitted points, where the cubic overflows.
.func ring_frequency(x) {ring_a} + x*({ring_b} + x*({ring_c} + {ring_d}*x))
.func clipped(x) max(-1.5, min(1.5, x))
bring_tune ring_tune 0 v=max(1, 8e-9*ring_frequency(clipped(v(vctl_p,vctl_n))))

* one oscillator at eight times the ring frequency clocks a johnson counter,
* so every phase takes its edges from the same d_osc through the same flop
aring ring_tune ring_eighth ring_osc
.model ring_osc d_osc(cntl_array=[1 100] freq_array=[1e9 100e9] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
aring_q0 ph7 ring_eighth null null ph0 ph4 ring_flop
aring_q1 ph0 ring_eighth null null ph1 ph5 ring_flop
aring_q2 ph1 ring_eighth null null ph2 ph6 ring_flop
aring_q3 ph2 ring_eighth null null ph3 ph7 ring_flop
.model ring_flop d_dff(clk_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)

* run and word inputs
adigital [run k0 k1 k2 n5 load] [run_d k0_d k1_d k2_d n5_d load_d] logic_input
.model logic_input adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=1e-12 fall_delay=1e-12)
arun_n run_d clear inverter

* divider, every flip-flop moving as tap0 falls (ph4 rises)
* a' = run & !b & !(c & mf), tc = a & !b, so the count is 4 with mf low and 5 with it high
adiv_sync run_d ph4 null clear run_sync null div_flop
adiv_x [c mf] x_n nand_gate
adiv_da [run_sync b_n x_n] da and_gate
adiv_a da ph4 null clear a a_n div_flop
adiv_b a ph4 null clear b b_n div_flop
adiv_c b ph4 null clear c c_n div_flop
adiv_tc [a b_n] tc and_gate

* modulus latch, open while tc is high
adiv_modulus m5 tc null clear mf mf_n modulus_latch
.model modulus_latch d_dlatch(data_delay={tff} enable_delay={tff} set_delay={tff} reset_delay={tff}
+ rise_delay=1e-12 fall_delay=1e-12 ic=0)

* window chain, flip-flops 0 and 1 on tc and flip-flop i on window i-2
awin0 tc ph0 null clear w0 null window0
awin1 tc ph1 null clear w1 null window1
awin2 w0 ph2 null clear w2 null window2
awin3 w1 ph3 null clear w3 null window3
awin4 w2 ph4 null clear w4 null window4
awin5 w3 ph5 null clear w5 null window5
awin6 w4 ph6 null clear w6 null window6
awin7 w5 ph7 null clear w7 w7_n window7

* The fitted delay from a phase edge to the feedback edge at the PFD input is
* put into the window flip-flop of that pointer value, less the mux and the
* output stage, so each pointer value keeps its own delay.
.model window0 d_dff(clk_delay={window_delay0} reset_delay={tff} rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model window1 d_dff(clk_delay={window_delay1} reset_delay={tff} rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model window2 d_dff(clk_delay={window_delay2} reset_delay={tff} rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model window3 d_dff(clk_delay={window_delay3} reset_delay={tff} rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model window4 d_dff(clk_delay={window_delay4} reset_delay={tff} rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model window5 d_dff(clk_delay={window_delay5} reset_delay={tff} rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model window6 d_dff(clk_delay={window_delay6} reset_delay={tff} rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model window7 d_dff(clk_delay={window_delay7} reset_delay={tff} rise_delay=1e-12 fall_delay=1e-12 ic=0)

* one-hot mux, both outputs through gates of equal delay
amux0 [w0 p2_n p1_n p0_n] pick0 and_gate
amux1 [w1 p2_n p1_n p0] pick1 and_gate
amux2 [w2 p2_n p1 p0_n] pick2 and_gate
amux3 [w3 p2_n p1 p0] pick3 and_gate
amux4 [w4 p2 p1_n p0_n] pick4 and_gate
amux5 [w5 p2 p1_n p0] pick5 and_gate
amux6 [w6 p2 p1 p0_n] pick6 and_gate
amux7 [w7 p2 p1 p0] pick7 and_gate
amux_p [pick0 pick1 pick2 pick3 pick4 pick5 pick6 pick7] fb_d or_gate
amux_n [pick0 pick1 pick2 pick3 pick4 pick5 pick6 pick7] fb_d_n nor_gate

* word register, transparent while run is low through the set and reset
* inputs, then loaded as w7 falls while the synchronised strobe is high
aload_sync0 load_d w7_n null clear load_meta null div_flop
aload_sync1 load_meta w7_n null clear load_sync null div_flop
aload_n load_sync load_sync_n inverter
xword_k0 k0_d clear load_sync load_sync_n w7_n kr0 kr0_n word_bit
xword_k1 k1_d clear load_sync load_sync_n w7_n kr1 kr1_n word_bit
xword_k2 k2_d clear load_sync load_sync_n w7_n kr2 kr2_n word_bit
xword_n5 n5_d clear load_sync load_sync_n w7_n n5_reg n5_reg_n word_bit
.subckt word_bit input clear load load_n clock out out_n
ainput_n input input_n inverter
aopen_set [clear input] open_set and_gate
aopen_reset [clear input_n] open_reset and_gate
anew [load input] take_new and_gate
aold [load_n out] take_old and_gate
anext [take_new take_old] next or_gate
aflop next clock open_set open_reset out out_n div_flop
.ends word_bit

* pointer register P <= P + k, clocked as w7 falls and cleared by run
apointer0 sum0 w7_n null clear p0 p0_n div_flop
apointer1 sum1 w7_n null clear p1 p1_n div_flop
apointer2 sum2 w7_n null clear p2 p2_n div_flop

* P + k and its carry, m5 = carry | n5
aadd_x0 [p0 kr0] sum0 xor_gate
aadd_c1 [p0 kr0] carry1 and_gate
aadd_x1 [p1 kr1] half1 xor_gate
aadd_s1 [half1 carry1] sum1 xor_gate
aadd_g1 [p1 kr1] generate1 and_gate
aadd_p1 [half1 carry1] propagate1 and_gate
aadd_c2 [generate1 propagate1] carry2 or_gate
aadd_x2 [p2 kr2] half2 xor_gate
aadd_s2 [half2 carry2] sum2 xor_gate
aadd_g2 [p2 kr2] generate2 and_gate
aadd_p2 [half2 carry2] propagate2 and_gate
aadd_c3 [generate2 propagate2] carry3 or_gate
amod [carry3 n5_reg] m5 or_gate

.model div_flop d_dff(clk_delay={tff} set_delay={tff} reset_delay={tff} rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model and_gate d_and(rise_delay={tgate} fall_delay={tgate})
.model or_gate d_or(rise_delay={tgate} fall_delay={tgate})
.model nor_gate d_nor(rise_delay={tgate} fall_delay={tgate})
.model nand_gate d_nand(rise_delay={tgate} fall_delay={tgate})
.model xor_gate d_xor(rise_delay={tgate} fall_delay={tgate})
.model inverter d_inverter(rise_delay={tgate} fall_delay={tgate})

* feedback output: the mux's levels below avdd and its edge, behind a
* resistor of its own load's size, into the PFD
afb_stage [fb_d fb_d_n] [fb_x_p fb_x_n] fb_bridge
.model fb_bridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={fb_ramp} t_fall={fb_ramp})
bfb_p fb_source_p 0 v=v(avdd) - {fb_drop} - {fb_swing}*(1 - v(fb_x_p))
bfb_n fb_source_n 0 v=v(avdd) - {fb_drop} - {fb_swing}*(1 - v(fb_x_n))
xrfb_p fb_source_p fb_p 0 rppd w=2e-6 l=4.4e-6 m=1 b=0
xrfb_n fb_source_n fb_n 0 rppd w=2e-6 l=4.4e-6 m=1 b=0
xcfb_p fb_p 0 cparasitic C=5f
xcfb_n fb_n 0 cparasitic C=5f

* tap0 copied to an analog node for measurement; the ramp spans several time
* steps, because the bridge sets no breakpoint at its end
aprobe [ph0] [tap0_probe] probe
.model probe dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={tprobe} t_fall={tprobe})
