cold start of the ring from the settled bias
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/bias.spice
.include @ROOT@/spice/ring.spice

* settled supply and bias, the controls held at vcm as in the search, or
* offset from it by a common-mode error
vdd avdd 0 {vdd}
ven en 0 {vdd}
xbias avdd 0 en ib_ring ib_sel ib_div ib_acc ib_pfd ib_pump ib_out ib_div16 ib_c2c ib_ref ib_shift vcm bias
vload load 0 0.8
vsel ib_sel load 0
vdiv ib_div load 0
vacc ib_acc load 0
vpfd ib_pfd load 0
vpump ib_pump load 0
vout ib_out load 0
vdiv16 ib_div16 load 0
vc2c ib_c2c load 0
vref ib_ref load 0
vshift ib_shift load 0
voffset control vcm @OFFSET@
rhold_p control vctl_p 6k
rhold_n control vctl_n 6k
vband0 band0 0 @BAND0@
vband1 band1 0 @BAND1@
vband2 band2 0 @BAND2@
xring avdd 0 ib_ring vctl_p vctl_n band0 band1 band2 ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n tap0_p tap0_n ring

* next-stage loads as in the ring block testbench: two follower inputs on
* every phase, three on tap0, each with its wire
@LOADS@

* The ring rests at its balanced point, which is a dc solution. A charge of
* 0.5 fC into one ring node stands in for the noise that starts it.
ikick 0 xring.r0_p pwl(0 0 @KICK@ 0 @KICK_ON@ 5u @KICK_END@ 5u @KICK_OFF@ 0)

.option method=trap klu
.save v(tap0_p) v(tap0_n) v(xring.r0_p) v(xring.r0_n) v(vcm) i(vdd)
.control
tran 1p @STOP@ 0 @MAXSTEP@
rusage cputime
let stopped = time[length(time) - 1]
if stopped < @STOP_CHECK@
  echo error: stopped at $&stopped
  quit 1
end
let tap = v(tap0_p) - v(tap0_n)
wrdata @NAME@.txt tap v(vcm)
.endc
.end
