.subckt hv_shift dvdd avdd vss in out
xcore dvdd avdd vss in out hv_shift_core
.ends hv_shift

.subckt cml_shift avdd dvdd vss ib in0 in1 in2 in3 in4
+ out0_p out0_n out1_p out1_n out2_p out2_n out3_p out3_n out4_p out4_n
xbias avdd vss ib vcas vbn cml_shift_bias
xch0 avdd dvdd vss vbn vcas in0 out0_p out0_n cml_shift_channel
xch1 avdd dvdd vss vbn vcas in1 out1_p out1_n cml_shift_channel
xch2 avdd dvdd vss vbn vcas in2 out2_p out2_n cml_shift_channel
xch3 avdd dvdd vss vbn vcas in3 out3_p out3_n cml_shift_channel
xch4 avdd dvdd vss vbn vcas in4 out4_p out4_n cml_shift_channel
.ends cml_shift
