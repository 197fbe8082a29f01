selector feedback delay for every pointer value at 1.25 GHz
.include header.spice
.include cells.spice
.include spice/selector.spice

.param freq=1.25e9
.param period={1/freq} start=2.5n edge=40p high={vdd} low={vdd-0.3}
.csparam period={period} start={start}
* slight damping of trap avoids a timestep failure of the hbt model at the fast corner
.option method=trap xmu=0.49

* supplies
vavdd avdd 0 {vdd}
vload load 0 {vdd}
vsource source 0 {vdd}
vvss vss 0 0
ibias source ib 50u

* run_hv rises as the level shifter passes a reference edge, 1.8 ns before the first terminal count
vrun drive_run 0 pwl(0 0 1n 0 1.2n {vdd})
xr_run drive_run run vss rppd w=1e-6 l=3.6e-6 m=1 b=0

* ring phases through the phase buffer load resistance
vph0p drive_ph0_p 0 pulse({low} {high} {start+0*period/8-edge/2} {edge} {edge} {period/2-edge} {period})
vph0n drive_ph0_n 0 pulse({high} {low} {start+0*period/8-edge/2} {edge} {edge} {period/2-edge} {period})
xrph0p drive_ph0_p ph0_p vss rppd w=1e-6 l=3.6e-6 m=1 b=0
xrph0n drive_ph0_n ph0_n vss rppd w=1e-6 l=3.6e-6 m=1 b=0
vph1p drive_ph1_p 0 pulse({low} {high} {start+1*period/8-edge/2} {edge} {edge} {period/2-edge} {period})
vph1n drive_ph1_n 0 pulse({high} {low} {start+1*period/8-edge/2} {edge} {edge} {period/2-edge} {period})
xrph1p drive_ph1_p ph1_p vss rppd w=1e-6 l=3.6e-6 m=1 b=0
xrph1n drive_ph1_n ph1_n vss rppd w=1e-6 l=3.6e-6 m=1 b=0
vph2p drive_ph2_p 0 pulse({low} {high} {start+2*period/8-edge/2} {edge} {edge} {period/2-edge} {period})
vph2n drive_ph2_n 0 pulse({high} {low} {start+2*period/8-edge/2} {edge} {edge} {period/2-edge} {period})
xrph2p drive_ph2_p ph2_p vss rppd w=1e-6 l=3.6e-6 m=1 b=0
xrph2n drive_ph2_n ph2_n vss rppd w=1e-6 l=3.6e-6 m=1 b=0
vph3p drive_ph3_p 0 pulse({low} {high} {start+3*period/8-edge/2} {edge} {edge} {period/2-edge} {period})
vph3n drive_ph3_n 0 pulse({high} {low} {start+3*period/8-edge/2} {edge} {edge} {period/2-edge} {period})
xrph3p drive_ph3_p ph3_p vss rppd w=1e-6 l=3.6e-6 m=1 b=0
xrph3n drive_ph3_n ph3_n vss rppd w=1e-6 l=3.6e-6 m=1 b=0

* terminal count, one period in four, 30 ps after phase 0 falls
vtcp drive_tc_p 0 pulse({low} {high} {start+period/2+30p-edge/2} {edge} {edge} {period-edge} {4*period})
vtcn drive_tc_n 0 pulse({high} {low} {start+period/2+30p-edge/2} {edge} {edge} {period-edge} {4*period})
xrtcp drive_tc_p tc_p vss rppd w=1e-6 l=3.6e-6 m=1 b=0
xrtcn drive_tc_n tc_n vss rppd w=1e-6 l=3.6e-6 m=1 b=0

* pointer counts up by one each cycle, about a quarter period after window 7 falls
vp0p drive_p0_p 0 pulse({low} {high} {start+3.2*period-edge/2} {edge} {edge} {4*period-edge} {8*period})
vp0n drive_p0_n 0 pulse({high} {low} {start+3.2*period-edge/2} {edge} {edge} {4*period-edge} {8*period})
xrp0p drive_p0_p p0_p vss rppd w=1e-6 l=3.6e-6 m=1 b=0
xrp0n drive_p0_n p0_n vss rppd w=1e-6 l=3.6e-6 m=1 b=0
vp1p drive_p1_p 0 pulse({low} {high} {start+7.2*period-edge/2} {edge} {edge} {8*period-edge} {16*period})
vp1n drive_p1_n 0 pulse({high} {low} {start+7.2*period-edge/2} {edge} {edge} {8*period-edge} {16*period})
xrp1p drive_p1_p p1_p vss rppd w=1e-6 l=3.6e-6 m=1 b=0
xrp1n drive_p1_n p1_n vss rppd w=1e-6 l=3.6e-6 m=1 b=0
vp2p drive_p2_p 0 pulse({low} {high} {start+15.2*period-edge/2} {edge} {edge} {16*period-edge} {32*period})
vp2n drive_p2_n 0 pulse({high} {low} {start+15.2*period-edge/2} {edge} {edge} {16*period-edge} {32*period})
xrp2p drive_p2_p p2_p vss rppd w=1e-6 l=3.6e-6 m=1 b=0
xrp2n drive_p2_n p2_n vss rppd w=1e-6 l=3.6e-6 m=1 b=0

xsel avdd vss ib run tc_p tc_n ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n
+ p0_p p0_n p1_p p1_n p2_p p2_n fb_p fb_n w7_p w7_n selector

* pfd clock input on fb, three register inputs on w7
xq_pfd_p load fb_p pfd_p vss npn13G2 Nx=1
xr_pfd_p pfd_p vss vss rppd w=0.5e-6 l=13e-6 m=1 b=0
xq_pfd_n load fb_n pfd_n vss npn13G2 Nx=1
xr_pfd_n pfd_n vss vss rppd w=0.5e-6 l=13e-6 m=1 b=0
xq_register0_p load w7_p register0_p vss npn13G2 Nx=1
xr_register0_p register0_p vss vss rppd w=0.5e-6 l=13e-6 m=1 b=0
xq_register0_n load w7_n register0_n vss npn13G2 Nx=1
xr_register0_n register0_n vss vss rppd w=0.5e-6 l=13e-6 m=1 b=0
xq_register1_p load w7_p register1_p vss npn13G2 Nx=1
xr_register1_p register1_p vss vss rppd w=0.5e-6 l=13e-6 m=1 b=0
xq_register1_n load w7_n register1_n vss npn13G2 Nx=1
xr_register1_n register1_n vss vss rppd w=0.5e-6 l=13e-6 m=1 b=0
xq_register2_p load w7_p register2_p vss npn13G2 Nx=1
xr_register2_p register2_p vss vss rppd w=0.5e-6 l=13e-6 m=1 b=0
xq_register2_n load w7_n register2_n vss npn13G2 Nx=1
xr_register2_n register2_n vss vss rppd w=0.5e-6 l=13e-6 m=1 b=0
xc_fb_p fb_p vss cparasitic C=10f
xc_fb_n fb_n vss cparasitic C=10f
xc_w7_p w7_p vss cparasitic C=10f
xc_w7_n w7_n vss cparasitic C=10f

* at T/100 the run stopped on the first phase edges at typical with a time step too small
.tran 1p {start+37*period} 0 {period/200}

.control
run
define bigger(x, y) ((x) gt (y)) * (x) + ((x) le (y)) * (y)
let tc = v(tc_p) - v(tc_n)
let fb = v(fb_p) - v(fb_n)
let ph0 = v(ph0_p) - v(ph0_n)
let ph1 = v(ph1_p) - v(ph1_n)
let ph2 = v(ph2_p) - v(ph2_n)
let ph3 = v(ph3_p) - v(ph3_n)
let window0 = v(xsel.window0_p) - v(xsel.window0_n)
let window1 = v(xsel.window1_p) - v(xsel.window1_n)
let window2 = v(xsel.window2_p) - v(xsel.window2_n)
let window3 = v(xsel.window3_p) - v(xsel.window3_n)
let window4 = v(xsel.window4_p) - v(xsel.window4_n)
let window5 = v(xsel.window5_p) - v(xsel.window5_n)
let window6 = v(xsel.window6_p) - v(xsel.window6_n)
let window7 = v(xsel.window7_p) - v(xsel.window7_n)

* a failed measure keeps its old value, so every one starts from -1 and is checked at the end
let tc_cycle1 = -1
let tc_cycle2 = -1
let tc_cycle3 = -1
let tc_cycle4 = -1
let tc_cycle5 = -1
let tc_cycle6 = -1
let tc_cycle7 = -1
let tc_cycle8 = -1
let fb_cycle1 = -1
let fb_cycle2 = -1
let fb_cycle3 = -1
let fb_cycle4 = -1
let fb_cycle5 = -1
let fb_cycle6 = -1
let fb_cycle7 = -1
let fb_cycle8 = -1
let clock0 = -1
let clock1 = -1
let clock2 = -1
let clock3 = -1
let clock4 = -1
let clock5 = -1
let clock6 = -1
let clock7 = -1
let output0 = -1
let output1 = -1
let output2 = -1
let output3 = -1
let output4 = -1
let output5 = -1
let output6 = -1
let output7 = -1
let avdd_avg = 1

* feedback delay for each pointer value, the pointer is c mod 8 in cycle c
meas tran tc_cycle1 when tc=0 rise=2
meas tran fb_cycle1 when fb=0 rise=1 td=$&tc_cycle1
let delay1 = fb_cycle1 - tc_cycle1
meas tran tc_cycle2 when tc=0 rise=3
meas tran fb_cycle2 when fb=0 rise=1 td=$&tc_cycle2
let delay2 = fb_cycle2 - tc_cycle2
meas tran tc_cycle3 when tc=0 rise=4
meas tran fb_cycle3 when fb=0 rise=1 td=$&tc_cycle3
let delay3 = fb_cycle3 - tc_cycle3
meas tran tc_cycle4 when tc=0 rise=5
meas tran fb_cycle4 when fb=0 rise=1 td=$&tc_cycle4
let delay4 = fb_cycle4 - tc_cycle4
meas tran tc_cycle5 when tc=0 rise=6
meas tran fb_cycle5 when fb=0 rise=1 td=$&tc_cycle5
let delay5 = fb_cycle5 - tc_cycle5
meas tran tc_cycle6 when tc=0 rise=7
meas tran fb_cycle6 when fb=0 rise=1 td=$&tc_cycle6
let delay6 = fb_cycle6 - tc_cycle6
meas tran tc_cycle7 when tc=0 rise=8
meas tran fb_cycle7 when fb=0 rise=1 td=$&tc_cycle7
let delay7 = fb_cycle7 - tc_cycle7
meas tran tc_cycle8 when tc=0 rise=9
meas tran fb_cycle8 when fb=0 rise=1 td=$&tc_cycle8
let delay0 = fb_cycle8 - tc_cycle8

* steps between successive pointer values, 7 to 0 wraps by one period
let step_error = 0
let step1 = delay1 - delay0
let step_error = bigger(step_error, abs(step1 - period/8))
let step2 = delay2 - delay1
let step_error = bigger(step_error, abs(step2 - period/8))
let step3 = delay3 - delay2
let step_error = bigger(step_error, abs(step3 - period/8))
let step4 = delay4 - delay3
let step_error = bigger(step_error, abs(step4 - period/8))
let step5 = delay5 - delay4
let step_error = bigger(step_error, abs(step5 - period/8))
let step6 = delay6 - delay5
let step_error = bigger(step_error, abs(step6 - period/8))
let step7 = delay7 - delay6
let step_error = bigger(step_error, abs(step7 - period/8))
let step8 = delay0 + period - delay7
let step_error = bigger(step_error, abs(step8 - period/8))

* clock to window output of each stage in cycle 3
let from0 = start + 13*period + 0*period/8 - period/4
meas tran clock0 when ph0=0 rise=1 td=$&from0
meas tran output0 when window0=0 rise=1 td=$&clock0
let from1 = start + 13*period + 1*period/8 - period/4
meas tran clock1 when ph1=0 rise=1 td=$&from1
meas tran output1 when window1=0 rise=1 td=$&clock1
let from2 = start + 13*period + 2*period/8 - period/4
meas tran clock2 when ph2=0 rise=1 td=$&from2
meas tran output2 when window2=0 rise=1 td=$&clock2
let from3 = start + 13*period + 3*period/8 - period/4
meas tran clock3 when ph3=0 rise=1 td=$&from3
meas tran output3 when window3=0 rise=1 td=$&clock3
let from4 = start + 13*period + 4*period/8 - period/4
meas tran clock4 when ph0=0 fall=1 td=$&from4
meas tran output4 when window4=0 rise=1 td=$&clock4
let from5 = start + 13*period + 5*period/8 - period/4
meas tran clock5 when ph1=0 fall=1 td=$&from5
meas tran output5 when window5=0 rise=1 td=$&clock5
let from6 = start + 13*period + 6*period/8 - period/4
meas tran clock6 when ph2=0 fall=1 td=$&from6
meas tran output6 when window6=0 rise=1 td=$&clock6
let from7 = start + 13*period + 7*period/8 - period/4
meas tran clock7 when ph3=0 fall=1 td=$&from7
meas tran output7 when window7=0 rise=1 td=$&clock7
let clock_to_output = 0
let clock_to_output = bigger(clock_to_output, output0 - clock0)
let clock_to_output = bigger(clock_to_output, output1 - clock1)
let clock_to_output = bigger(clock_to_output, output2 - clock2)
let clock_to_output = bigger(clock_to_output, output3 - clock3)
let clock_to_output = bigger(clock_to_output, output4 - clock4)
let clock_to_output = bigger(clock_to_output, output5 - clock5)
let clock_to_output = bigger(clock_to_output, output6 - clock6)
let clock_to_output = bigger(clock_to_output, output7 - clock7)

* every terminal count gives exactly one feedback edge, and fb stays low while the pointer moves
let count = length(time)
let later = (time[1,count-1] gt start + 4*period) * (time[1,count-1] lt start + 36*period)
let fb_high = fb gt 0
let tc_high = tc gt 0
let fb_edges = mean(later * (fb_high[1,count-1] - fb_high[0,count-2] gt 0)) * (count-1)
let tc_edges = mean(later * (tc_high[1,count-1] - tc_high[0,count-2] gt 0)) * (count-1)
let cycle_phase = (time - start) / (4*period) - floor((time - start) / (4*period))
let quiet = (cycle_phase gt 0.78) * (cycle_phase lt 0.98) * (time gt start + 4*period)
let fb_quiet = vecmax(quiet * fb - (1 - quiet) * 10)

* supply current
meas tran avdd_avg avg i(vavdd) from=$&start

* worst terminal voltages of the selector devices
let hbt = 0
let hbt = bigger(hbt, vecmax(v(avdd) - v(xsel.xflop0.xclock.emitter_p)))
let hbt = bigger(hbt, vecmax(v(avdd) - v(xsel.xflop0.xclock.emitter_n)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop0.master_n) - v(xsel.xflop0.xmaster.track)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop0.master_p) - v(xsel.xflop0.xmaster.track)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop0.master_n) - v(xsel.xflop0.xmaster.hold)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop0.master_p) - v(xsel.xflop0.xmaster.hold)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop0.xmaster.track) - v(xsel.xflop0.xmaster.tail)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop0.xmaster.hold) - v(xsel.xflop0.xmaster.tail)))
let hbt = bigger(hbt, vecmax(v(xsel.window0_n) - v(xsel.xflop0.xslave.track)))
let hbt = bigger(hbt, vecmax(v(xsel.window0_p) - v(xsel.xflop0.xslave.track)))
let hbt = bigger(hbt, vecmax(v(xsel.window0_n) - v(xsel.xflop0.xslave.hold)))
let hbt = bigger(hbt, vecmax(v(xsel.window0_p) - v(xsel.xflop0.xslave.hold)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop0.xslave.track) - v(xsel.xflop0.xslave.tail)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop0.xslave.hold) - v(xsel.xflop0.xslave.tail)))
let hbt = bigger(hbt, vecmax(v(avdd) - v(xsel.xflop1.xclock.emitter_p)))
let hbt = bigger(hbt, vecmax(v(avdd) - v(xsel.xflop1.xclock.emitter_n)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop1.master_n) - v(xsel.xflop1.xmaster.track)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop1.master_p) - v(xsel.xflop1.xmaster.track)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop1.master_n) - v(xsel.xflop1.xmaster.hold)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop1.master_p) - v(xsel.xflop1.xmaster.hold)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop1.xmaster.track) - v(xsel.xflop1.xmaster.tail)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop1.xmaster.hold) - v(xsel.xflop1.xmaster.tail)))
let hbt = bigger(hbt, vecmax(v(xsel.window1_n) - v(xsel.xflop1.xslave.track)))
let hbt = bigger(hbt, vecmax(v(xsel.window1_p) - v(xsel.xflop1.xslave.track)))
let hbt = bigger(hbt, vecmax(v(xsel.window1_n) - v(xsel.xflop1.xslave.hold)))
let hbt = bigger(hbt, vecmax(v(xsel.window1_p) - v(xsel.xflop1.xslave.hold)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop1.xslave.track) - v(xsel.xflop1.xslave.tail)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop1.xslave.hold) - v(xsel.xflop1.xslave.tail)))
let hbt = bigger(hbt, vecmax(v(avdd) - v(xsel.xflop2.xclock.emitter_p)))
let hbt = bigger(hbt, vecmax(v(avdd) - v(xsel.xflop2.xclock.emitter_n)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop2.master_n) - v(xsel.xflop2.xmaster.track)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop2.master_p) - v(xsel.xflop2.xmaster.track)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop2.master_n) - v(xsel.xflop2.xmaster.hold)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop2.master_p) - v(xsel.xflop2.xmaster.hold)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop2.xmaster.track) - v(xsel.xflop2.xmaster.tail)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop2.xmaster.hold) - v(xsel.xflop2.xmaster.tail)))
let hbt = bigger(hbt, vecmax(v(xsel.window2_n) - v(xsel.xflop2.xslave.track)))
let hbt = bigger(hbt, vecmax(v(xsel.window2_p) - v(xsel.xflop2.xslave.track)))
let hbt = bigger(hbt, vecmax(v(xsel.window2_n) - v(xsel.xflop2.xslave.hold)))
let hbt = bigger(hbt, vecmax(v(xsel.window2_p) - v(xsel.xflop2.xslave.hold)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop2.xslave.track) - v(xsel.xflop2.xslave.tail)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop2.xslave.hold) - v(xsel.xflop2.xslave.tail)))
let hbt = bigger(hbt, vecmax(v(avdd) - v(xsel.xflop3.xclock.emitter_p)))
let hbt = bigger(hbt, vecmax(v(avdd) - v(xsel.xflop3.xclock.emitter_n)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop3.master_n) - v(xsel.xflop3.xmaster.track)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop3.master_p) - v(xsel.xflop3.xmaster.track)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop3.master_n) - v(xsel.xflop3.xmaster.hold)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop3.master_p) - v(xsel.xflop3.xmaster.hold)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop3.xmaster.track) - v(xsel.xflop3.xmaster.tail)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop3.xmaster.hold) - v(xsel.xflop3.xmaster.tail)))
let hbt = bigger(hbt, vecmax(v(xsel.window3_n) - v(xsel.xflop3.xslave.track)))
let hbt = bigger(hbt, vecmax(v(xsel.window3_p) - v(xsel.xflop3.xslave.track)))
let hbt = bigger(hbt, vecmax(v(xsel.window3_n) - v(xsel.xflop3.xslave.hold)))
let hbt = bigger(hbt, vecmax(v(xsel.window3_p) - v(xsel.xflop3.xslave.hold)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop3.xslave.track) - v(xsel.xflop3.xslave.tail)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop3.xslave.hold) - v(xsel.xflop3.xslave.tail)))
let hbt = bigger(hbt, vecmax(v(avdd) - v(xsel.xflop4.xclock.emitter_p)))
let hbt = bigger(hbt, vecmax(v(avdd) - v(xsel.xflop4.xclock.emitter_n)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop4.master_n) - v(xsel.xflop4.xmaster.track)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop4.master_p) - v(xsel.xflop4.xmaster.track)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop4.master_n) - v(xsel.xflop4.xmaster.hold)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop4.master_p) - v(xsel.xflop4.xmaster.hold)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop4.xmaster.track) - v(xsel.xflop4.xmaster.tail)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop4.xmaster.hold) - v(xsel.xflop4.xmaster.tail)))
let hbt = bigger(hbt, vecmax(v(xsel.window4_n) - v(xsel.xflop4.xslave.track)))
let hbt = bigger(hbt, vecmax(v(xsel.window4_p) - v(xsel.xflop4.xslave.track)))
let hbt = bigger(hbt, vecmax(v(xsel.window4_n) - v(xsel.xflop4.xslave.hold)))
let hbt = bigger(hbt, vecmax(v(xsel.window4_p) - v(xsel.xflop4.xslave.hold)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop4.xslave.track) - v(xsel.xflop4.xslave.tail)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop4.xslave.hold) - v(xsel.xflop4.xslave.tail)))
let hbt = bigger(hbt, vecmax(v(avdd) - v(xsel.xflop5.xclock.emitter_p)))
let hbt = bigger(hbt, vecmax(v(avdd) - v(xsel.xflop5.xclock.emitter_n)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop5.master_n) - v(xsel.xflop5.xmaster.track)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop5.master_p) - v(xsel.xflop5.xmaster.track)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop5.master_n) - v(xsel.xflop5.xmaster.hold)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop5.master_p) - v(xsel.xflop5.xmaster.hold)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop5.xmaster.track) - v(xsel.xflop5.xmaster.tail)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop5.xmaster.hold) - v(xsel.xflop5.xmaster.tail)))
let hbt = bigger(hbt, vecmax(v(xsel.window5_n) - v(xsel.xflop5.xslave.track)))
let hbt = bigger(hbt, vecmax(v(xsel.window5_p) - v(xsel.xflop5.xslave.track)))
let hbt = bigger(hbt, vecmax(v(xsel.window5_n) - v(xsel.xflop5.xslave.hold)))
let hbt = bigger(hbt, vecmax(v(xsel.window5_p) - v(xsel.xflop5.xslave.hold)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop5.xslave.track) - v(xsel.xflop5.xslave.tail)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop5.xslave.hold) - v(xsel.xflop5.xslave.tail)))
let hbt = bigger(hbt, vecmax(v(avdd) - v(xsel.xflop6.xclock.emitter_p)))
let hbt = bigger(hbt, vecmax(v(avdd) - v(xsel.xflop6.xclock.emitter_n)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop6.master_n) - v(xsel.xflop6.xmaster.track)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop6.master_p) - v(xsel.xflop6.xmaster.track)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop6.master_n) - v(xsel.xflop6.xmaster.hold)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop6.master_p) - v(xsel.xflop6.xmaster.hold)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop6.xmaster.track) - v(xsel.xflop6.xmaster.tail)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop6.xmaster.hold) - v(xsel.xflop6.xmaster.tail)))
let hbt = bigger(hbt, vecmax(v(xsel.window6_n) - v(xsel.xflop6.xslave.track)))
let hbt = bigger(hbt, vecmax(v(xsel.window6_p) - v(xsel.xflop6.xslave.track)))
let hbt = bigger(hbt, vecmax(v(xsel.window6_n) - v(xsel.xflop6.xslave.hold)))
let hbt = bigger(hbt, vecmax(v(xsel.window6_p) - v(xsel.xflop6.xslave.hold)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop6.xslave.track) - v(xsel.xflop6.xslave.tail)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop6.xslave.hold) - v(xsel.xflop6.xslave.tail)))
let hbt = bigger(hbt, vecmax(v(avdd) - v(xsel.xflop7.xclock.emitter_p)))
let hbt = bigger(hbt, vecmax(v(avdd) - v(xsel.xflop7.xclock.emitter_n)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop7.master_n) - v(xsel.xflop7.xmaster.track)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop7.master_p) - v(xsel.xflop7.xmaster.track)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop7.master_n) - v(xsel.xflop7.xmaster.hold)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop7.master_p) - v(xsel.xflop7.xmaster.hold)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop7.xmaster.track) - v(xsel.xflop7.xmaster.tail)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop7.xmaster.hold) - v(xsel.xflop7.xmaster.tail)))
let hbt = bigger(hbt, vecmax(v(xsel.window7_n) - v(xsel.xflop7.xslave.track)))
let hbt = bigger(hbt, vecmax(v(xsel.window7_p) - v(xsel.xflop7.xslave.track)))
let hbt = bigger(hbt, vecmax(v(xsel.window7_n) - v(xsel.xflop7.xslave.hold)))
let hbt = bigger(hbt, vecmax(v(xsel.window7_p) - v(xsel.xflop7.xslave.hold)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop7.xslave.track) - v(xsel.xflop7.xslave.tail)))
let hbt = bigger(hbt, vecmax(v(xsel.xflop7.xslave.hold) - v(xsel.xflop7.xslave.tail)))
let hbt = bigger(hbt, vecmax(v(xsel.dummy_n) - v(xsel.xdummy.tail)))
let hbt = bigger(hbt, vecmax(v(xsel.dummy_p) - v(xsel.xdummy.tail)))
let hbt = bigger(hbt, vecmax(v(w7_n) - v(xsel.xbuffer.tail)))
let hbt = bigger(hbt, vecmax(v(w7_p) - v(xsel.xbuffer.tail)))
let hbt = bigger(hbt, vecmax(v(xsel.reference) - v(xsel.xreference.tail)))
let hbt = bigger(hbt, vecmax(v(xsel.xdecode0.miss) - v(xsel.xdecode0.tail)))
let hbt = bigger(hbt, vecmax(v(avdd) - v(xsel.xdecode0.tail)))
let hbt = bigger(hbt, vecmax(v(avdd) - v(xsel.s0)))
let hbt = bigger(hbt, vecmax(v(xsel.xdecode1.miss) - v(xsel.xdecode1.tail)))
let hbt = bigger(hbt, vecmax(v(avdd) - v(xsel.xdecode1.tail)))
let hbt = bigger(hbt, vecmax(v(avdd) - v(xsel.s1)))
let hbt = bigger(hbt, vecmax(v(xsel.xdecode2.miss) - v(xsel.xdecode2.tail)))
let hbt = bigger(hbt, vecmax(v(avdd) - v(xsel.xdecode2.tail)))
let hbt = bigger(hbt, vecmax(v(avdd) - v(xsel.s2)))
let hbt = bigger(hbt, vecmax(v(xsel.xdecode3.miss) - v(xsel.xdecode3.tail)))
let hbt = bigger(hbt, vecmax(v(avdd) - v(xsel.xdecode3.tail)))
let hbt = bigger(hbt, vecmax(v(avdd) - v(xsel.s3)))
let hbt = bigger(hbt, vecmax(v(xsel.xdecode4.miss) - v(xsel.xdecode4.tail)))
let hbt = bigger(hbt, vecmax(v(avdd) - v(xsel.xdecode4.tail)))
let hbt = bigger(hbt, vecmax(v(avdd) - v(xsel.s4)))
let hbt = bigger(hbt, vecmax(v(xsel.xdecode5.miss) - v(xsel.xdecode5.tail)))
let hbt = bigger(hbt, vecmax(v(avdd) - v(xsel.xdecode5.tail)))
let hbt = bigger(hbt, vecmax(v(avdd) - v(xsel.s5)))
let hbt = bigger(hbt, vecmax(v(xsel.xdecode6.miss) - v(xsel.xdecode6.tail)))
let hbt = bigger(hbt, vecmax(v(avdd) - v(xsel.xdecode6.tail)))
let hbt = bigger(hbt, vecmax(v(avdd) - v(xsel.s6)))
let hbt = bigger(hbt, vecmax(v(xsel.xdecode7.miss) - v(xsel.xdecode7.tail)))
let hbt = bigger(hbt, vecmax(v(avdd) - v(xsel.xdecode7.tail)))
let hbt = bigger(hbt, vecmax(v(avdd) - v(xsel.s7)))
let hbt = bigger(hbt, vecmax(v(fb_n) - v(xsel.xmux.emitter0)))
let hbt = bigger(hbt, vecmax(v(fb_p) - v(xsel.xmux.emitter0)))
let hbt = bigger(hbt, vecmax(v(xsel.xmux.emitter0) - v(xsel.xmux.tail)))
let hbt = bigger(hbt, vecmax(v(fb_n) - v(xsel.xmux.emitter1)))
let hbt = bigger(hbt, vecmax(v(fb_p) - v(xsel.xmux.emitter1)))
let hbt = bigger(hbt, vecmax(v(xsel.xmux.emitter1) - v(xsel.xmux.tail)))
let hbt = bigger(hbt, vecmax(v(fb_n) - v(xsel.xmux.emitter2)))
let hbt = bigger(hbt, vecmax(v(fb_p) - v(xsel.xmux.emitter2)))
let hbt = bigger(hbt, vecmax(v(xsel.xmux.emitter2) - v(xsel.xmux.tail)))
let hbt = bigger(hbt, vecmax(v(fb_n) - v(xsel.xmux.emitter3)))
let hbt = bigger(hbt, vecmax(v(fb_p) - v(xsel.xmux.emitter3)))
let hbt = bigger(hbt, vecmax(v(xsel.xmux.emitter3) - v(xsel.xmux.tail)))
let hbt = bigger(hbt, vecmax(v(fb_n) - v(xsel.xmux.emitter4)))
let hbt = bigger(hbt, vecmax(v(fb_p) - v(xsel.xmux.emitter4)))
let hbt = bigger(hbt, vecmax(v(xsel.xmux.emitter4) - v(xsel.xmux.tail)))
let hbt = bigger(hbt, vecmax(v(fb_n) - v(xsel.xmux.emitter5)))
let hbt = bigger(hbt, vecmax(v(fb_p) - v(xsel.xmux.emitter5)))
let hbt = bigger(hbt, vecmax(v(xsel.xmux.emitter5) - v(xsel.xmux.tail)))
let hbt = bigger(hbt, vecmax(v(fb_n) - v(xsel.xmux.emitter6)))
let hbt = bigger(hbt, vecmax(v(fb_p) - v(xsel.xmux.emitter6)))
let hbt = bigger(hbt, vecmax(v(xsel.xmux.emitter6) - v(xsel.xmux.tail)))
let hbt = bigger(hbt, vecmax(v(fb_n) - v(xsel.xmux.emitter7)))
let hbt = bigger(hbt, vecmax(v(fb_p) - v(xsel.xmux.emitter7)))
let hbt = bigger(hbt, vecmax(v(xsel.xmux.emitter7) - v(xsel.xmux.tail)))
let mos = 0
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xbias.source))))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xbias.source))))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xflop0.xmaster.source))))
let mos = bigger(mos, vecmax(abs(v(xsel.xflop0.xmaster.tail) - v(xsel.xflop0.xmaster.source))))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xflop0.xmaster.tail))))
let mos = bigger(mos, vecmax(v(xsel.xflop0.xmaster.tail)))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xflop0.xslave.source))))
let mos = bigger(mos, vecmax(abs(v(xsel.xflop0.xslave.tail) - v(xsel.xflop0.xslave.source))))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xflop0.xslave.tail))))
let mos = bigger(mos, vecmax(v(xsel.xflop0.xslave.tail)))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xflop1.xmaster.source))))
let mos = bigger(mos, vecmax(abs(v(xsel.xflop1.xmaster.tail) - v(xsel.xflop1.xmaster.source))))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xflop1.xmaster.tail))))
let mos = bigger(mos, vecmax(v(xsel.xflop1.xmaster.tail)))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xflop1.xslave.source))))
let mos = bigger(mos, vecmax(abs(v(xsel.xflop1.xslave.tail) - v(xsel.xflop1.xslave.source))))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xflop1.xslave.tail))))
let mos = bigger(mos, vecmax(v(xsel.xflop1.xslave.tail)))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xflop2.xmaster.source))))
let mos = bigger(mos, vecmax(abs(v(xsel.xflop2.xmaster.tail) - v(xsel.xflop2.xmaster.source))))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xflop2.xmaster.tail))))
let mos = bigger(mos, vecmax(v(xsel.xflop2.xmaster.tail)))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xflop2.xslave.source))))
let mos = bigger(mos, vecmax(abs(v(xsel.xflop2.xslave.tail) - v(xsel.xflop2.xslave.source))))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xflop2.xslave.tail))))
let mos = bigger(mos, vecmax(v(xsel.xflop2.xslave.tail)))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xflop3.xmaster.source))))
let mos = bigger(mos, vecmax(abs(v(xsel.xflop3.xmaster.tail) - v(xsel.xflop3.xmaster.source))))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xflop3.xmaster.tail))))
let mos = bigger(mos, vecmax(v(xsel.xflop3.xmaster.tail)))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xflop3.xslave.source))))
let mos = bigger(mos, vecmax(abs(v(xsel.xflop3.xslave.tail) - v(xsel.xflop3.xslave.source))))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xflop3.xslave.tail))))
let mos = bigger(mos, vecmax(v(xsel.xflop3.xslave.tail)))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xflop4.xmaster.source))))
let mos = bigger(mos, vecmax(abs(v(xsel.xflop4.xmaster.tail) - v(xsel.xflop4.xmaster.source))))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xflop4.xmaster.tail))))
let mos = bigger(mos, vecmax(v(xsel.xflop4.xmaster.tail)))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xflop4.xslave.source))))
let mos = bigger(mos, vecmax(abs(v(xsel.xflop4.xslave.tail) - v(xsel.xflop4.xslave.source))))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xflop4.xslave.tail))))
let mos = bigger(mos, vecmax(v(xsel.xflop4.xslave.tail)))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xflop5.xmaster.source))))
let mos = bigger(mos, vecmax(abs(v(xsel.xflop5.xmaster.tail) - v(xsel.xflop5.xmaster.source))))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xflop5.xmaster.tail))))
let mos = bigger(mos, vecmax(v(xsel.xflop5.xmaster.tail)))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xflop5.xslave.source))))
let mos = bigger(mos, vecmax(abs(v(xsel.xflop5.xslave.tail) - v(xsel.xflop5.xslave.source))))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xflop5.xslave.tail))))
let mos = bigger(mos, vecmax(v(xsel.xflop5.xslave.tail)))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xflop6.xmaster.source))))
let mos = bigger(mos, vecmax(abs(v(xsel.xflop6.xmaster.tail) - v(xsel.xflop6.xmaster.source))))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xflop6.xmaster.tail))))
let mos = bigger(mos, vecmax(v(xsel.xflop6.xmaster.tail)))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xflop6.xslave.source))))
let mos = bigger(mos, vecmax(abs(v(xsel.xflop6.xslave.tail) - v(xsel.xflop6.xslave.source))))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xflop6.xslave.tail))))
let mos = bigger(mos, vecmax(v(xsel.xflop6.xslave.tail)))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xflop7.xmaster.source))))
let mos = bigger(mos, vecmax(abs(v(xsel.xflop7.xmaster.tail) - v(xsel.xflop7.xmaster.source))))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xflop7.xmaster.tail))))
let mos = bigger(mos, vecmax(v(xsel.xflop7.xmaster.tail)))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xflop7.xslave.source))))
let mos = bigger(mos, vecmax(abs(v(xsel.xflop7.xslave.tail) - v(xsel.xflop7.xslave.source))))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xflop7.xslave.tail))))
let mos = bigger(mos, vecmax(v(xsel.xflop7.xslave.tail)))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xdummy.source))))
let mos = bigger(mos, vecmax(abs(v(xsel.xdummy.drain) - v(xsel.xdummy.source))))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xdummy.drain))))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xbuffer.source))))
let mos = bigger(mos, vecmax(abs(v(xsel.xbuffer.drain) - v(xsel.xbuffer.source))))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xbuffer.drain))))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xmux.source))))
let mos = bigger(mos, vecmax(abs(v(xsel.xmux.tail) - v(xsel.xmux.source))))
let mos = bigger(mos, vecmax(abs(v(ib) - v(xsel.xmux.tail))))

* clear inputs, their cascodes and the clear level
let reverse = -10
foreach index 0 1 2 3 4 5 6 7
  let hbt = bigger(hbt, vecmax(v(xsel.xflop{$index}.xmaster.clear_collector) - v(xsel.xflop{$index}.xmaster.tail)))
  let hbt = bigger(hbt, vecmax(v(xsel.xflop{$index}.master_p) - v(xsel.xflop{$index}.xmaster.clear_collector)))
  let hbt = bigger(hbt, vecmax(v(xsel.xflop{$index}.xslave.clear_collector) - v(xsel.xflop{$index}.xslave.tail)))
  let hbt = bigger(hbt, vecmax(v(xsel.window{$index}_p) - v(xsel.xflop{$index}.xslave.clear_collector)))
  let reverse = bigger(reverse, vecmax(v(xsel.xflop{$index}.xmaster.tail) - v(xsel.clear)))
  let reverse = bigger(reverse, vecmax(v(xsel.xflop{$index}.xslave.tail) - v(xsel.clear)))
  let reverse = bigger(reverse, vecmax(v(xsel.xflop{$index}.xmaster.clear_collector) - v(xsel.cascode)))
  let reverse = bigger(reverse, vecmax(v(xsel.xflop{$index}.xslave.clear_collector) - v(xsel.cascode)))
end
let hbt = bigger(hbt, vecmax(v(xsel.cascode) - v(xsel.clear)))
let hv_vdb = vecmax(abs(v(avdd) - v(xsel.cascode)))

* the first terminal count after the release already gives a feedback edge, and the windows rise in order
let first_tc = -1
let first_fb = -1
meas tran first_tc when tc=0 rise=1
meas tran first_fb when fb=0 rise=1
let in_order = (output1 gt output0) * (output2 gt output1) * (output3 gt output2) * (output4 gt output3)
let in_order = in_order * (output5 gt output4) * (output6 gt output5) * (output7 gt output6)

let missing = avdd_avg gt 0
let missing = missing + (first_tc lt 0) + (first_fb lt 0)
let missing = missing + (tc_cycle1 lt 0)
let missing = missing + (tc_cycle2 lt 0)
let missing = missing + (tc_cycle3 lt 0)
let missing = missing + (tc_cycle4 lt 0)
let missing = missing + (tc_cycle5 lt 0)
let missing = missing + (tc_cycle6 lt 0)
let missing = missing + (tc_cycle7 lt 0)
let missing = missing + (tc_cycle8 lt 0)
let missing = missing + (fb_cycle1 lt 0)
let missing = missing + (fb_cycle2 lt 0)
let missing = missing + (fb_cycle3 lt 0)
let missing = missing + (fb_cycle4 lt 0)
let missing = missing + (fb_cycle5 lt 0)
let missing = missing + (fb_cycle6 lt 0)
let missing = missing + (fb_cycle7 lt 0)
let missing = missing + (fb_cycle8 lt 0)
let missing = missing + (clock0 lt 0)
let missing = missing + (clock1 lt 0)
let missing = missing + (clock2 lt 0)
let missing = missing + (clock3 lt 0)
let missing = missing + (clock4 lt 0)
let missing = missing + (clock5 lt 0)
let missing = missing + (clock6 lt 0)
let missing = missing + (clock7 lt 0)
let missing = missing + (output0 lt 0)
let missing = missing + (output1 lt 0)
let missing = missing + (output2 lt 0)
let missing = missing + (output3 lt 0)
let missing = missing + (output4 lt 0)
let missing = missing + (output5 lt 0)
let missing = missing + (output6 lt 0)
let missing = missing + (output7 lt 0)
if missing gt 0
  echo "selector_tran_low: $&missing measurements failed"
  quit 1
end

* figures
let ps = 1e12
let delay0 = delay0 * ps
echo "delay_p0_ps = $&delay0"
let delay1 = delay1 * ps
echo "delay_p1_ps = $&delay1"
let delay2 = delay2 * ps
echo "delay_p2_ps = $&delay2"
let delay3 = delay3 * ps
echo "delay_p3_ps = $&delay3"
let delay4 = delay4 * ps
echo "delay_p4_ps = $&delay4"
let delay5 = delay5 * ps
echo "delay_p5_ps = $&delay5"
let delay6 = delay6 * ps
echo "delay_p6_ps = $&delay6"
let delay7 = delay7 * ps
echo "delay_p7_ps = $&delay7"
let step1 = step1 * ps
echo "step1_ps = $&step1"
let step2 = step2 * ps
echo "step2_ps = $&step2"
let step3 = step3 * ps
echo "step3_ps = $&step3"
let step4 = step4 * ps
echo "step4_ps = $&step4"
let step5 = step5 * ps
echo "step5_ps = $&step5"
let step6 = step6 * ps
echo "step6_ps = $&step6"
let step7 = step7 * ps
echo "step7_ps = $&step7"
let step8 = step8 * ps
echo "step8_ps = $&step8"
let ideal_step = period / 8 * ps
let step_error = step_error * ps
let clock_to_output = clock_to_output * ps
let fb_quiet = fb_quiet * 1000
let avdd_current = -avdd_avg * 1000
echo "ideal_step_ps = $&ideal_step"
echo "step_error_ps = $&step_error"
echo "clock_to_output_ps = $&clock_to_output"
echo "tc_edges = $&tc_edges"
echo "fb_edges = $&fb_edges"
echo "fb_quiet_max_mv = $&fb_quiet"
echo "avdd_ma = $&avdd_current"
echo "lv_mos_max_v = $&mos"
echo "hbt_vce_max_v = $&hbt"
echo "clear_reverse_vbe_max_v = $&reverse"
echo "clear_hv_vdb_max_v = $&hv_vdb"
let first_fb_ps = (first_fb - first_tc) * ps
echo "first_fb_after_tc_ps = $&first_fb_ps"
echo "windows_in_order = $&in_order"

* judged
let failed = (first_fb lt first_tc) + (first_fb gt tc_cycle1) + (in_order lt 1) + (fb_edges ne tc_edges)
let failed = failed + (mos gt 1.32) + (hbt gt 1.6) + (reverse gt 0.5)
if failed gt 0
  echo "selector_tran_low: $&failed checks failed"
  quit 1
end
.endc
.end
