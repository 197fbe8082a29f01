.subckt out_driver avdd vss ib in_p in_n clk_p clk_n
xbias avdd vss ib vbn out_driver_bias
xpre avdd vss vbn in_p in_n mid_p mid_n out_driver_pre
xmain avdd vss vbn mid_p mid_n clk_p clk_n out_driver_main
.ends out_driver
