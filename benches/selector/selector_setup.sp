selector window stage setup and clock to output at 1.72 GHz
.include header.spice
.include cells.spice
.include spice/selector.spice

.param freq=1.72e9 slip=2.5p
.param period={1/freq} start=1n edge=40p high={vdd} low={vdd-0.3} lead={90p}
.csparam period={period} start={start} slip={slip} lead={lead}
* slight damping of trap avoids a timestep failure of the hbt model at the fast corner
.option method=trap xmu=0.49

vavdd avdd 0 {vdd}
vsource source 0 {vdd}
vvss vss 0 0
ibias source ib 50u
xbias vss ib selector_bias

* run is released before the first phase edge, so the run starts from the cleared operating point
vrun run 0 pwl(0 0 {start/2} 0 {start/2+100p} {vdd})

* clock, and data that toggles once a period but arrives a little later each time
vclockp drive_clock_p 0 pulse({low} {high} {start-edge/2} {edge} {edge} {period/2-edge} {period})
vclockn drive_clock_n 0 pulse({high} {low} {start-edge/2} {edge} {edge} {period/2-edge} {period})
vdatap drive_data_p 0 pulse({low} {high} {start+period-lead-edge/2} {edge} {edge} {period+slip-edge} {2*(period+slip)})
vdatan drive_data_n 0 pulse({high} {low} {start+period-lead-edge/2} {edge} {edge} {period+slip-edge} {2*(period+slip)})
xr_clock_p drive_clock_p clock_p vss rppd w=1e-6 l=3.6e-6 m=1 b=0
xr_clock_n drive_clock_n clock_n vss rppd w=1e-6 l=3.6e-6 m=1 b=0
xr_data_p drive_data_p data_p vss rppd w=1e-6 l=3.6e-6 m=1 b=0
xr_data_n drive_data_n data_n vss rppd w=1e-6 l=3.6e-6 m=1 b=0

* stage under test, loaded by a master latch and a mux data pair
xflop avdd vss ib run data_p data_n clock_p clock_n q_p q_n selector_flop
xnext avdd vss ib q_p q_n next_clock_p next_clock_n next_p next_n run selector_latch
xclock avdd vss clock_n clock_p next_clock_p next_clock_n selector_clock
xmux_pair avdd vss ib q_p q_n mux_p mux_n selector_buffer

.tran 1p {start+40*period} 0 {period/100}

.control
run
let clock = v(clock_p) - v(clock_n)
let data = v(data_p) - v(data_n)
let q = v(q_p) - v(q_n)

* a failed measure keeps its old value, so every one starts from -1 and is checked below
let clock1 = -1
let output1 = -1
let clock2 = -1
let output2 = -1
let clock3 = -1
let output3 = -1
let clock4 = -1
let output4 = -1
let clock5 = -1
let output5 = -1
let clock6 = -1
let output6 = -1
let clock7 = -1
let output7 = -1
let clock8 = -1
let output8 = -1
let clock9 = -1
let output9 = -1
let clock10 = -1
let output10 = -1
let clock11 = -1
let output11 = -1
let clock12 = -1
let output12 = -1
let clock13 = -1
let output13 = -1
let clock14 = -1
let output14 = -1
let clock15 = -1
let output15 = -1
let clock16 = -1
let output16 = -1
let clock17 = -1
let output17 = -1
let clock18 = -1
let output18 = -1
let clock19 = -1
let output19 = -1
let clock20 = -1
let output20 = -1
let clock21 = -1
let output21 = -1
let clock22 = -1
let output22 = -1
let clock23 = -1
let output23 = -1
let clock24 = -1
let output24 = -1
let clock25 = -1
let output25 = -1
let clock26 = -1
let output26 = -1
let clock27 = -1
let output27 = -1
let clock28 = -1
let output28 = -1
let clock29 = -1
let output29 = -1
let clock30 = -1
let output30 = -1
let clock31 = -1
let output31 = -1
let clock32 = -1
let output32 = -1
let clock33 = -1
let output33 = -1
let clock34 = -1
let output34 = -1
let clock35 = -1
let output35 = -1
let clock36 = -1
let output36 = -1

* one clock edge a period from the second on, the data lead shrinks by slip each time
meas tran clock1 when clock=0 rise=2
meas tran output1 when q=0 cross=1 td=$&clock1
meas tran clock2 when clock=0 rise=3
meas tran output2 when q=0 cross=1 td=$&clock2
meas tran clock3 when clock=0 rise=4
meas tran output3 when q=0 cross=1 td=$&clock3
meas tran clock4 when clock=0 rise=5
meas tran output4 when q=0 cross=1 td=$&clock4
meas tran clock5 when clock=0 rise=6
meas tran output5 when q=0 cross=1 td=$&clock5
meas tran clock6 when clock=0 rise=7
meas tran output6 when q=0 cross=1 td=$&clock6
meas tran clock7 when clock=0 rise=8
meas tran output7 when q=0 cross=1 td=$&clock7
meas tran clock8 when clock=0 rise=9
meas tran output8 when q=0 cross=1 td=$&clock8
meas tran clock9 when clock=0 rise=10
meas tran output9 when q=0 cross=1 td=$&clock9
meas tran clock10 when clock=0 rise=11
meas tran output10 when q=0 cross=1 td=$&clock10
meas tran clock11 when clock=0 rise=12
meas tran output11 when q=0 cross=1 td=$&clock11
meas tran clock12 when clock=0 rise=13
meas tran output12 when q=0 cross=1 td=$&clock12
meas tran clock13 when clock=0 rise=14
meas tran output13 when q=0 cross=1 td=$&clock13
meas tran clock14 when clock=0 rise=15
meas tran output14 when q=0 cross=1 td=$&clock14
meas tran clock15 when clock=0 rise=16
meas tran output15 when q=0 cross=1 td=$&clock15
meas tran clock16 when clock=0 rise=17
meas tran output16 when q=0 cross=1 td=$&clock16
meas tran clock17 when clock=0 rise=18
meas tran output17 when q=0 cross=1 td=$&clock17
meas tran clock18 when clock=0 rise=19
meas tran output18 when q=0 cross=1 td=$&clock18
meas tran clock19 when clock=0 rise=20
meas tran output19 when q=0 cross=1 td=$&clock19
meas tran clock20 when clock=0 rise=21
meas tran output20 when q=0 cross=1 td=$&clock20
meas tran clock21 when clock=0 rise=22
meas tran output21 when q=0 cross=1 td=$&clock21
meas tran clock22 when clock=0 rise=23
meas tran output22 when q=0 cross=1 td=$&clock22
meas tran clock23 when clock=0 rise=24
meas tran output23 when q=0 cross=1 td=$&clock23
meas tran clock24 when clock=0 rise=25
meas tran output24 when q=0 cross=1 td=$&clock24
meas tran clock25 when clock=0 rise=26
meas tran output25 when q=0 cross=1 td=$&clock25
meas tran clock26 when clock=0 rise=27
meas tran output26 when q=0 cross=1 td=$&clock26
meas tran clock27 when clock=0 rise=28
meas tran output27 when q=0 cross=1 td=$&clock27
meas tran clock28 when clock=0 rise=29
meas tran output28 when q=0 cross=1 td=$&clock28
meas tran clock29 when clock=0 rise=30
meas tran output29 when q=0 cross=1 td=$&clock29
meas tran clock30 when clock=0 rise=31
meas tran output30 when q=0 cross=1 td=$&clock30
meas tran clock31 when clock=0 rise=32
meas tran output31 when q=0 cross=1 td=$&clock31
meas tran clock32 when clock=0 rise=33
meas tran output32 when q=0 cross=1 td=$&clock32
meas tran clock33 when clock=0 rise=34
meas tran output33 when q=0 cross=1 td=$&clock33
meas tran clock34 when clock=0 rise=35
meas tran output34 when q=0 cross=1 td=$&clock34
meas tran clock35 when clock=0 rise=36
meas tran output35 when q=0 cross=1 td=$&clock35
meas tran clock36 when clock=0 rise=37
meas tran output36 when q=0 cross=1 td=$&clock36
let missing = 0
let missing = missing + (clock1 lt 0) + (output1 lt 0)
let missing = missing + (clock2 lt 0) + (output2 lt 0)
let missing = missing + (clock3 lt 0) + (output3 lt 0)
let missing = missing + (clock4 lt 0) + (output4 lt 0)
let missing = missing + (clock5 lt 0) + (output5 lt 0)
let missing = missing + (clock6 lt 0) + (output6 lt 0)
let missing = missing + (clock7 lt 0) + (output7 lt 0)
let missing = missing + (clock8 lt 0) + (output8 lt 0)
let missing = missing + (clock9 lt 0) + (output9 lt 0)
let missing = missing + (clock10 lt 0) + (output10 lt 0)
let missing = missing + (clock11 lt 0) + (output11 lt 0)
let missing = missing + (clock12 lt 0) + (output12 lt 0)
let missing = missing + (clock13 lt 0) + (output13 lt 0)
let missing = missing + (clock14 lt 0) + (output14 lt 0)
let missing = missing + (clock15 lt 0) + (output15 lt 0)
let missing = missing + (clock16 lt 0) + (output16 lt 0)
let missing = missing + (clock17 lt 0) + (output17 lt 0)
let missing = missing + (clock18 lt 0) + (output18 lt 0)
let missing = missing + (clock19 lt 0) + (output19 lt 0)
let missing = missing + (clock20 lt 0) + (output20 lt 0)
let missing = missing + (clock21 lt 0) + (output21 lt 0)
let missing = missing + (clock22 lt 0) + (output22 lt 0)
let missing = missing + (clock23 lt 0) + (output23 lt 0)
let missing = missing + (clock24 lt 0) + (output24 lt 0)
let missing = missing + (clock25 lt 0) + (output25 lt 0)
let missing = missing + (clock26 lt 0) + (output26 lt 0)
let missing = missing + (clock27 lt 0) + (output27 lt 0)
let missing = missing + (clock28 lt 0) + (output28 lt 0)
let missing = missing + (clock29 lt 0) + (output29 lt 0)
let missing = missing + (clock30 lt 0) + (output30 lt 0)
let missing = missing + (clock31 lt 0) + (output31 lt 0)
let missing = missing + (clock32 lt 0) + (output32 lt 0)
let missing = missing + (clock33 lt 0) + (output33 lt 0)
let missing = missing + (clock34 lt 0) + (output34 lt 0)
let missing = missing + (clock35 lt 0) + (output35 lt 0)
let missing = missing + (clock36 lt 0) + (output36 lt 0)
if missing gt 0
  echo "selector_setup: $&missing measurements failed"
  quit 1
end
let delay = vector(36)
let delay[0] = output1 - clock1
let delay[1] = output2 - clock2
let delay[2] = output3 - clock3
let delay[3] = output4 - clock4
let delay[4] = output5 - clock5
let delay[5] = output6 - clock6
let delay[6] = output7 - clock7
let delay[7] = output8 - clock8
let delay[8] = output9 - clock9
let delay[9] = output10 - clock10
let delay[10] = output11 - clock11
let delay[11] = output12 - clock12
let delay[12] = output13 - clock13
let delay[13] = output14 - clock14
let delay[14] = output15 - clock15
let delay[15] = output16 - clock16
let delay[16] = output17 - clock17
let delay[17] = output18 - clock18
let delay[18] = output19 - clock19
let delay[19] = output20 - clock20
let delay[20] = output21 - clock21
let delay[21] = output22 - clock22
let delay[22] = output23 - clock23
let delay[23] = output24 - clock24
let delay[24] = output25 - clock25
let delay[25] = output26 - clock26
let delay[26] = output27 - clock27
let delay[27] = output28 - clock28
let delay[28] = output29 - clock29
let delay[29] = output30 - clock30
let delay[30] = output31 - clock31
let delay[31] = output32 - clock32
let delay[32] = output33 - clock33
let delay[33] = output34 - clock34
let delay[34] = output35 - clock35
let delay[35] = output36 - clock36
let leads = lead - slip * vector(36)

* setup is the lead at which clock to output has grown by 10 percent
let reference = delay[0]
let setup = -1
let index = 1
while index lt 36
  if delay[index] gt 1.1 * reference
    let setup = leads[index - 1]
    break
  end
  let index = index + 1
end

if setup lt 0
  echo "selector_setup: no push-out found, the lead range is too short"
  quit 1
end

let ps = 1e12
let ideal_step = period / 8 * ps
let clock_to_output = reference * ps
let setup = setup * ps
let margin = ideal_step - clock_to_output - setup
let chain_margin = 2 * ideal_step - clock_to_output - setup
echo "ideal_step_ps = $&ideal_step"
echo "clock_to_output_ps = $&clock_to_output"
echo "setup_ps = $&setup"
echo "stage_margin_ps = $&margin"
echo "chain_margin_ps = $&chain_margin"
.endc
.end
