selector window chain at 2.3 GHz with the pointer held at 7
.include header.spice
.include cells.spice
.include spice/selector.spice

.param freq=2.3e9
.param period={1/freq} start=1n edge=40p high={vdd} low={vdd-0.3}
.csparam period={period} start={start}
* slight damping of trap avoids a timestep failure of the hbt model at the fast corner
.option method=trap xmu=0.49
* rshunt gives the cut-off emitter nodes of cleared latches a dc path, without it the initial point failed at typical
.option rshunt=1e9

* supplies
vavdd avdd 0 {vdd}
vload load 0 {vdd}
vsource source 0 {vdd}
vvss vss 0 0
ibias source ib 50u

* run is released before the first phase edge, so the run starts from the cleared operating point
vrun run 0 pwl(0 0 {start/2} 0 {start/2+100p} {vdd})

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

* pointer at 7, the longest path through the chain
vp0p p0_p 0 {high}
vp0n p0_n 0 {low}
vp1p p1_p 0 {high}
vp1n p1_n 0 {low}
vp2p p2_p 0 {high}
vp2n p2_n 0 {low}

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

* at T/100 the full selector deck stopped on the first phase edges at typical with a time step too small
.tran 1p {start+37*period} 0 {period/200}

.control
run
let tc = v(tc_p) - v(tc_n)
let fb = v(fb_p) - v(fb_n)

* a failed measure keeps its old value, so every one starts from -1 and is checked below
let tc_cycle2 = -1
let fb_cycle2 = -1
let tc_cycle3 = -1
let fb_cycle3 = -1
let tc_cycle4 = -1
let fb_cycle4 = -1
let tc_cycle5 = -1
let fb_cycle5 = -1
let tc_cycle6 = -1
let fb_cycle6 = -1
let tc_cycle7 = -1
let fb_cycle7 = -1
let tc_cycle8 = -1
let fb_cycle8 = -1

* delay of each cycle, which must not change from cycle to cycle
meas tran tc_cycle2 when tc=0 rise=3
meas tran fb_cycle2 when fb=0 rise=1 td=$&tc_cycle2
meas tran tc_cycle3 when tc=0 rise=4
meas tran fb_cycle3 when fb=0 rise=1 td=$&tc_cycle3
meas tran tc_cycle4 when tc=0 rise=5
meas tran fb_cycle4 when fb=0 rise=1 td=$&tc_cycle4
meas tran tc_cycle5 when tc=0 rise=6
meas tran fb_cycle5 when fb=0 rise=1 td=$&tc_cycle5
meas tran tc_cycle6 when tc=0 rise=7
meas tran fb_cycle6 when fb=0 rise=1 td=$&tc_cycle6
meas tran tc_cycle7 when tc=0 rise=8
meas tran fb_cycle7 when fb=0 rise=1 td=$&tc_cycle7
meas tran tc_cycle8 when tc=0 rise=9
meas tran fb_cycle8 when fb=0 rise=1 td=$&tc_cycle8
let missing = 0
let missing = missing + (tc_cycle2 lt 0) + (fb_cycle2 lt 0)
let missing = missing + (tc_cycle3 lt 0) + (fb_cycle3 lt 0)
let missing = missing + (tc_cycle4 lt 0) + (fb_cycle4 lt 0)
let missing = missing + (tc_cycle5 lt 0) + (fb_cycle5 lt 0)
let missing = missing + (tc_cycle6 lt 0) + (fb_cycle6 lt 0)
let missing = missing + (tc_cycle7 lt 0) + (fb_cycle7 lt 0)
let missing = missing + (tc_cycle8 lt 0) + (fb_cycle8 lt 0)
if missing gt 0
  echo "selector_tran_high: $&missing measurements failed"
  quit 1
end
let shortest = fb_cycle2 - tc_cycle2
let longest = shortest
let delay = fb_cycle3 - tc_cycle3
let shortest = (delay lt shortest) * delay + (delay ge shortest) * shortest
let longest = (delay gt longest) * delay + (delay le longest) * longest
let delay = fb_cycle4 - tc_cycle4
let shortest = (delay lt shortest) * delay + (delay ge shortest) * shortest
let longest = (delay gt longest) * delay + (delay le longest) * longest
let delay = fb_cycle5 - tc_cycle5
let shortest = (delay lt shortest) * delay + (delay ge shortest) * shortest
let longest = (delay gt longest) * delay + (delay le longest) * longest
let delay = fb_cycle6 - tc_cycle6
let shortest = (delay lt shortest) * delay + (delay ge shortest) * shortest
let longest = (delay gt longest) * delay + (delay le longest) * longest
let delay = fb_cycle7 - tc_cycle7
let shortest = (delay lt shortest) * delay + (delay ge shortest) * shortest
let longest = (delay gt longest) * delay + (delay le longest) * longest
let delay = fb_cycle8 - tc_cycle8
let shortest = (delay lt shortest) * delay + (delay ge shortest) * shortest
let longest = (delay gt longest) * delay + (delay le longest) * longest

* every terminal count gives exactly one feedback edge
let count = length(time)
let later = (time[1,count-1] gt start + 4*period) * (time[1,count-1] lt start + 36*period)
let fb_high = fb gt 0
let tc_high = tc gt 0
let fb_edges = mean(later * (fb_high[1,count-1] - fb_high[0,count-2] gt 0)) * (count-1)
let tc_edges = mean(later * (tc_high[1,count-1] - tc_high[0,count-2] gt 0)) * (count-1)

let ps = 1e12
let ideal = 7 * period / 8 * ps
let shortest = shortest * ps
let spread = longest * ps - shortest
echo "delay_p7_ps = $&shortest"
echo "delay_spread_ps = $&spread"
echo "seven_steps_ps = $&ideal"
echo "tc_edges = $&tc_edges"
echo "fb_edges = $&fb_edges"
.endc
.end
