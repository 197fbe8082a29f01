.subckt accumulator avdd vss ib w7_p w7_n k0_p k0_n k1_p k1_n k2_p k2_n n5_p n5_n load_p load_n run
+ p0_p p0_n p1_p p1_n p2_p p2_n m5_p m5_n
xbias ib vss cml_bias
xstandby ib avdd vss cml_standby_bias

* clear level from run_hv, asserted while run is low
xlevel run clear avdd vss cml_clear_level

* masters track while w7 is high, so every flip-flop moves as w7 falls
xclock w7_p w7_n c_p c_n ib avdd vss cml_clock_follower

* load synchroniser
* Falls of w7 can be 1.25 reference cycles apart, so load must stay high for two
* reference cycles, and k and n5 must hold until load has been low for four.
xload_master load_p load_n c_p c_n l1m_p l1m_n clear ib avdd vss cml_latch_clear
xload_slave l1m_p l1m_n c_n c_p l1_p l1_n clear ib avdd vss cml_latch_clear

* The second stage stores the strobe inverted, so the clear leaves the strobe
* asserted and the word register transparent while run is low.
xstrobe_master l1_n l1_p c_p c_n l2m_p l2m_n clear ib avdd vss cml_latch_clear
xstrobe_slave l2m_p l2m_n c_n c_p strobe_n strobe_p clear ib avdd vss cml_latch_clear
xshift_strobe strobe_p strobe_n en_p en_n ib avdd vss cml_follower_lp

* word register, never cleared
xk0_word k0_p k0_n en_p en_n ks0_p ks0_n ib avdd vss cml_latch_lp
xk1_word k1_p k1_n en_p en_n ks1_p ks1_n ib avdd vss cml_latch_lp
xk2_word k2_p k2_n en_p en_n ks2_p ks2_n ib avdd vss cml_latch_lp
xn5_word n5_p n5_n en_p en_n n5s_p n5s_n ib avdd vss cml_latch_lp

* pointer register, cleared by run
xp0_master t0_p t0_n c_p c_n p0m_p p0m_n clear ib avdd vss cml_latch_clear
xp0_slave p0m_p p0m_n c_n c_p p0_p p0_n clear ib avdd vss cml_latch_clear
xp1_master s1_p s1_n c_p c_n p1m_p p1m_n clear ib avdd vss cml_latch_clear
xp1_slave p1m_p p1m_n c_n c_p p1_p p1_n clear ib avdd vss cml_latch_clear
xp2_master s2_p s2_n c_p c_n p2m_p p2m_n clear ib avdd vss cml_latch_clear
xp2_slave p2m_p p2m_n c_n c_p p2_p p2_n clear ib avdd vss cml_latch_clear

* select levels
xshift_k0 ks0_p ks0_n kl0_p kl0_n ib avdd vss cml_follower_lp
xshift_k1 ks1_p ks1_n kl1_p kl1_n ib avdd vss cml_follower_lp
xshift_k2 ks2_p ks2_n kl2_p kl2_n ib avdd vss cml_follower_lp
xshift_n5 n5s_p n5s_n n5l_p n5l_n ib avdd vss cml_follower_lp

* propagate t = p ^ k, and bit 0
xt0 p0_p p0_n p0_n p0_p kl0_p kl0_n t0_p t0_n ib avdd vss cml_mux_lp
xt1 p1_p p1_n p1_n p1_p kl1_p kl1_n t1_p t1_n ib avdd vss cml_mux_lp
xt2 p2_p p2_n p2_n p2_p kl2_p kl2_n t2_p t2_n ib avdd vss cml_mux_lp
xc0 p0_p p0_n kl0_p kl0_n c0_p c0_n ib avdd vss cml_gate_lp
xshift_t1 t1_p t1_n tl1_p tl1_n ib avdd vss cml_follower_lp
xshift_t2 t2_p t2_n tl2_p tl2_n ib avdd vss cml_follower_lp

* sum and carry chain, carry = t ? carry in : k
xs1 c0_p c0_n c0_n c0_p tl1_p tl1_n s1_p s1_n ib avdd vss cml_mux_lp
xc1 ks1_p ks1_n c0_p c0_n tl1_p tl1_n c1_p c1_n ib avdd vss cml_mux_lp
xs2 c1_p c1_n c1_n c1_p tl2_p tl2_n s2_p s2_n ib avdd vss cml_mux_lp
xc2 ks2_p ks2_n c1_p c1_n tl2_p tl2_n carry_p carry_n ib avdd vss cml_mux_lp

* m5 = carry | n5
xm5 carry_n carry_p n5l_n n5l_p m5_n m5_p ib avdd vss cml_gate_lp
.ends
