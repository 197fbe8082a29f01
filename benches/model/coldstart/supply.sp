cold start of bias, cmfb, pump and filter from 0 V
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/bias.spice
.include @ROOT@/spice/pump_filter.spice

* supply ramp, with bias_en and hold high from the start as the logic holds them
vdd avdd 0 pwl(0 0 @RAMP@ {vdd})
ven en_source 0 pwl(0 0 @RAMP@ {vdd})
ren en_source en 1k
vhold hold_source 0 pwl(0 0 @RAMP@ {vdd} @RELEASE@ {vdd} @RELEASE_END@ 0)
rhold hold_source hold 1k
vfast fast 0 0

* bias
xbias avdd 0 en ib_ring ib_sel ib_div ib_acc ib_pfd ib_pump ib_out ib_div16 ib_c2c ib_ref ib_shift vcm bias
vring ib_ring ring_ib 0
xring_bias ring_ib 0 ring_bias
vload load 0 pwl(0 0 @RAMP@ 0.8)
vsel ib_sel load 0
vdiv ib_div load 0
vacc ib_acc load 0
vpfd ib_pfd load 0
vout ib_out load 0
vdiv16 ib_div16 load 0
vc2c ib_c2c load 0
vref ib_ref load 0
vshift ib_shift load 0

* pfd outputs held low, 0.29 V swing on 1.5 kohm
vup_p up_sp 0 pwl(0 0 @RAMP@ {vdd-0.29})
vup_n up_sn 0 pwl(0 0 @RAMP@ {vdd})
vdn_p dn_sp 0 pwl(0 0 @RAMP@ {vdd-0.29})
vdn_n dn_sn 0 pwl(0 0 @RAMP@ {vdd})
rup_p up_sp up_p 1.5k
rup_n up_sn up_n 1.5k
rdn_p dn_sp dn_p 1.5k
rdn_n dn_sn dn_n 1.5k

* pump, cmfb and filter, with the steering gates of the four ring stages on each control line
xdut avdd 0 ib_pump vcm up_p up_n dn_p dn_n fast hold vctl_p vctl_n pump_filter
xcring_p vctl_p 0 cparasitic C=100f
xcring_n vctl_n 0 cparasitic C=100f

.option method=trap
.control
tran @STEP@ @STOP@ 0 @MAXSTEP@
rusage cputime
let stopped = time[length(time) - 1]
if stopped < @STOP_CHECK@
  echo error: stopped at $&stopped
  quit 1
end
let ib = i(vring)
let cm = (v(vctl_p) + v(vctl_n)) / 2
let diff = v(vctl_p) - v(vctl_n)
let c1 = (v(xdut.xfilter.c1_p) + v(xdut.xfilter.c1_n)) / 2
wrdata @NAME@.txt ib v(vcm) cm diff c1 v(xdut.cmn) v(xdut.cmg) v(avdd)
@STRESS@
.endc
.end
