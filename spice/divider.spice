.subckt divider avdd vss ib clk_p clk_n m5_p m5_n run tc_p tc_n
xbias ib vss cml_bias
xstandby ib avdd vss cml_standby_bias

* clear level from run_hv, asserted while run is low
xlevel run clear avdd vss cml_clear_level

* masters track while tap0 is high, so every flip-flop moves on its falling edge
xclock clk_p clk_n c_p c_n ib avdd vss cml_clock_follower

* run synchroniser, every latch cleared while run is low
xreceive clear r0_p r0_n ib avdd vss cmos_to_cml
xsync_master r0_p r0_n c_p c_n rm_p rm_n clear ib avdd vss cml_latch_clear
xsync_slave rm_p rm_n c_n c_p rs_p rs_n clear ib avdd vss cml_latch_clear
xsync_shift rs_p rs_n rl_p rl_n ib avdd vss cml_follower_lp

* next state of a: a' = run & !b & !(c & mf)
xgate_y b_n b_p rl_p rl_n y_p y_n ib avdd vss cml_gate
xgate_x c_q_p c_q_n mfl_p mfl_n x_p x_n ib avdd vss cml_gate
xshift_x x_p x_n xl_p xl_n ib avdd vss cml_follower
xgate_a y_p y_n xl_n xl_p da_p da_n ib avdd vss cml_gate

* counter a -> b -> c
xa_master da_p da_n c_p c_n am_p am_n clear ib avdd vss cml_counter_latch
xa_slave am_p am_n c_n c_p a_p a_n clear ib avdd vss cml_counter_latch
xb_master a_p a_n c_p c_n bm_p bm_n clear ib avdd vss cml_counter_latch
xb_slave bm_p bm_n c_n c_p b_p b_n clear ib avdd vss cml_counter_latch
xc_master b_p b_n c_p c_n cm_p cm_n clear ib avdd vss cml_counter_latch
xc_slave cm_p cm_n c_n c_p c_q_p c_q_n clear ib avdd vss cml_counter_latch

* terminal count a & !b, glitch-free because a and b never change on the same edge
xshift_a a_p a_n al_p al_n ib avdd vss cml_follower
xgate_tc b_n b_p al_p al_n tc_p tc_n ib avdd vss cml_gate

* modulus latch, open while tc is high
xshift_tc tc_p tc_n tl_p tl_n ib avdd vss cml_clock_follower
xmodulus m5_p m5_n tl_p tl_n mf_p mf_n clear ib avdd vss cml_latch_clear
xshift_mf mf_p mf_n mfl_p mfl_n ib avdd vss cml_follower_lp
.ends
