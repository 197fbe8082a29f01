selector operating points with the bias block, run low and high, tc low and high
.include header.spice
.include cells.spice
.include spice/bias.spice
.include spice/selector.spice

* rshunt gives the cut-off emitter nodes of cleared latches a dc path; without it the
* ramp with tc high stopped at 0.475 V in the bias block at 2.375 V and -40 C
.option rshunt=1e9
.param run_state=0 tc_state=0
.csparam supply={vdd}

vdd avdd 0 {vdd}
xb avdd 0 avdd ib_ring ib_sel ib_div ib_acc ib_pfd ib_pump ib_out ib_div16 ib_c2c ib_ref ib_shift vcm bias

* other bias outputs into 0.7 V
vload load 0 0.7
vring ib_ring load 0
vdiv ib_div load 0
vacc ib_acc load 0
vpfd ib_pfd load 0
vpump ib_pump load 0
vout ib_out load 0
vdiv16 ib_div16 load 0
vc2c ib_c2c load 0
vref ib_ref load 0
vshift ib_shift load 0

* every input follows avdd, so that the supply ramp leads each state to its own operating point
vselector avdd avdd_selector 0
vlow avdd low 0.3
erun run 0 avdd 0 {run_state}
etc_p tc_source_p low avdd low {tc_state}
etc_n tc_source_n low avdd low {1-tc_state}

* phases static with every p side high, tc and the pointer through the buffer resistance
xr_ph0_p avdd ph0_p 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
xr_ph0_n low ph0_n 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
xr_ph1_p avdd ph1_p 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
xr_ph1_n low ph1_n 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
xr_ph2_p avdd ph2_p 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
xr_ph2_n low ph2_n 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
xr_ph3_p avdd ph3_p 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
xr_ph3_n low ph3_n 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
xr_tc_p tc_source_p tc_p 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
xr_tc_n tc_source_n tc_n 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
xr_p0_p low p0_p 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
xr_p0_n avdd p0_n 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
xr_p1_p low p1_p 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
xr_p1_n avdd p1_n 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
xr_p2_p low p2_p 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
xr_p2_n avdd p2_n 0 rppd w=1e-6 l=3.6e-6 m=1 b=0

xsel avdd_selector 0 ib_sel run tc_p tc_n ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n
+ p0_p p0_n p1_p p1_n p2_p p2_n fb_p fb_n w7_p w7_n selector

* pfd clock input on fb, three register inputs on w7
xq_pfd_p avdd fb_p pfd_p 0 npn13G2 Nx=1
xr_pfd_p pfd_p 0 0 rppd w=0.5e-6 l=13e-6 m=1 b=0
xq_pfd_n avdd fb_n pfd_n 0 npn13G2 Nx=1
xr_pfd_n pfd_n 0 0 rppd w=0.5e-6 l=13e-6 m=1 b=0
xq_register0_p avdd w7_p register0_p 0 npn13G2 Nx=1
xr_register0_p register0_p 0 0 rppd w=0.5e-6 l=13e-6 m=1 b=0
xq_register0_n avdd w7_n register0_n 0 npn13G2 Nx=1
xr_register0_n register0_n 0 0 rppd w=0.5e-6 l=13e-6 m=1 b=0
xq_register1_p avdd w7_p register1_p 0 npn13G2 Nx=1
xr_register1_p register1_p 0 0 rppd w=0.5e-6 l=13e-6 m=1 b=0
xq_register1_n avdd w7_n register1_n 0 npn13G2 Nx=1
xr_register1_n register1_n 0 0 rppd w=0.5e-6 l=13e-6 m=1 b=0
xq_register2_p avdd w7_p register2_p 0 npn13G2 Nx=1
xr_register2_p register2_p 0 0 rppd w=0.5e-6 l=13e-6 m=1 b=0
xq_register2_n avdd w7_n register2_n 0 npn13G2 Nx=1
xr_register2_n register2_n 0 0 rppd w=0.5e-6 l=13e-6 m=1 b=0

.control
* each state is the last point of a ramp of avdd from 0, since a cold operating point
* of the selector with the bias block fails with tc high
let step = supply / 50

alterparam run_state = 0
alterparam tc_state = 0
reset
destroy all
dc vdd 0 $&supply $&step
write op_run_low_tc_low.raw

alterparam run_state = 0
alterparam tc_state = 1
reset
destroy all
dc vdd 0 $&supply $&step
write op_run_low_tc_high.raw

alterparam run_state = 1
alterparam tc_state = 1
reset
destroy all
dc vdd 0 $&supply $&step
write op_run_high_tc_high.raw

alterparam run_state = 1
alterparam tc_state = 0
reset
destroy all
dc vdd 0 $&supply $&step
write op_run_high_tc_low.raw
.endc
.end
