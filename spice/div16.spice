.subckt div16 avdd vss ib clk_p clk_n out_p out_n
xbias ib vss cml_bias
xstandby ib avdd vss cml_standby_bias
xclock clk_p clk_n c0_p c0_n ib avdd vss cml_follower

* stage 1 at the ring rate
xmaster1 q1_n q1_p c0_p c0_n m1_p m1_n ib avdd vss cml_latch
xslave1 m1_p m1_n c0_n c0_p q1_p q1_n ib avdd vss cml_latch
xshift1 q1_p q1_n c1_p c1_n ib avdd vss cml_follower

* stage 2
xmaster2 q2_n q2_p c1_p c1_n m2_p m2_n ib avdd vss cml_latch
xslave2 m2_p m2_n c1_n c1_p q2_p q2_n ib avdd vss cml_latch
xshift2 q2_p q2_n c2_p c2_n ib avdd vss cml_follower_lp

* stages 3 and 4 run at a quarter rate or less, so they take the low-power cells
xmaster3 q3_n q3_p c2_p c2_n m3_p m3_n ib avdd vss cml_latch_lp
xslave3 m3_p m3_n c2_n c2_p q3_p q3_n ib avdd vss cml_latch_lp
xshift3 q3_p q3_n c3_p c3_n ib avdd vss cml_follower_lp
xmaster4 out_n out_p c3_p c3_n m4_p m4_n ib avdd vss cml_latch_lp
xslave4 m4_p m4_n c3_n c3_p out_p out_n ib avdd vss cml_latch_lp
.ends
