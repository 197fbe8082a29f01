* serfrac top level: analog blocks, with the logic's control inputs at dvdd

.subckt serfrac avdd dvdd vss ref_in reset_n clk_p clk_n clk_logic ring_div16
+ band0 band1 band2 k0 k1 k2 n5 load hold fast run bias_en

* controls to avdd
xshift_band0 dvdd avdd vss band0 band0_hv hv_shift
xshift_band1 dvdd avdd vss band1 band1_hv hv_shift
xshift_band2 dvdd avdd vss band2 band2_hv hv_shift
xshift_hold dvdd avdd vss hold hold_hv hv_shift
xshift_fast dvdd avdd vss fast fast_hv hv_shift
xshift_run dvdd avdd vss run run_hv hv_shift
xshift_bias dvdd avdd vss bias_en bias_en_hv hv_shift
xshift_word avdd dvdd vss ib_shift k0 k1 k2 n5 load
+ k0_p k0_n k1_p k1_n k2_p k2_n n5_p n5_n load_p load_n cml_shift

* bias
xbias avdd vss bias_en_hv ib_ring ib_sel ib_div ib_acc ib_pfd ib_pump ib_out ib_div16
+ ib_c2c ib_ref ib_shift vcm bias

* reference path
xrefbuf avdd dvdd vss ib_ref ref_in ref_p ref_n refbuf
xrefdiv dvdd vss ref_in reset_n clk_logic refdiv4

* phase detector, pump and filter
xpfd avdd vss ib_pfd ref_p ref_n fb_p fb_n hold_hv run_hv up_p up_n dn_p dn_n pfd
xpump avdd vss ib_pump vcm up_p up_n dn_p dn_n fast_hv hold_hv vctl_p vctl_n pump_filter

* oscillator
xring avdd vss ib_ring vctl_p vctl_n band0_hv band1_hv band2_hv
+ ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n tap0_p tap0_n ring

* feedback path
xdivider avdd vss ib_div tap0_p tap0_n m5_p m5_n run_hv tc_p tc_n divider
xselector avdd vss ib_sel run_hv tc_p tc_n ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n
+ p0_p p0_n p1_p p1_n p2_p p2_n fb_p fb_n w7_p w7_n selector
xaccumulator avdd vss ib_acc w7_p w7_n k0_p k0_n k1_p k1_n k2_p k2_n n5_p n5_n load_p load_n run_hv
+ p0_p p0_n p1_p p1_n p2_p p2_n m5_p m5_n accumulator

* outputs
xout avdd vss ib_out tap0_p tap0_n clk_p clk_n out_driver
xdiv16 avdd vss ib_div16 tap0_p tap0_n d16_p d16_n div16
xc2c avdd dvdd vss ib_c2c d16_p d16_n ring_div16 cml2cmos

.ends serfrac
