selector window stage setup and clock to output at the corner's highest ring frequency
.include header.spice
.include cells.spice
.include spice/selector.spice

.param freq=2.136e9 slip=1p
.param period={1/freq} start=1n edge=40p high={vdd} low={vdd-0.3} lead=90p
* slight damping of trap avoids a timestep failure of the hbt model at the fast corner
.option method=trap xmu=0.49

vavdd avdd 0 {vdd}
vsource source 0 {vdd}
vvss vss 0 0
ibias source ib 50u
xbias vss ib selector_bias
btemperature celsius 0 v=temper
rtemperature celsius 0 1k

* run is released before the first phase edge, so the run starts from the cleared operating point
vrun run 0 pwl(0 0 {start/2} 0 {start/2+100p} {vdd})
xclear avdd vss run clear cascode selector_clear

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
xflop avdd vss ib clear cascode data_p data_n clock_p clock_n q_p q_n selector_flop
xnext avdd vss ib q_p q_n next_clock_p next_clock_n next_p next_n clear cascode selector_latch
xclock avdd vss clock_n clock_p next_clock_p next_clock_n selector_clock
xmux_pair avdd vss ib q_p q_n mux_p mux_n selector_buffer

.control
* highest ring frequency of band 7 at +0.4 V from the ring bench, the fast figure at 2.375 V and -40 C
op
let ring = 0
if (v(avdd) gt 2.45) and (v(avdd) lt 2.55)
  let ring = 2.136e9
end
if v(avdd) gt 2.55
  let ring = 2.692e9
end
if (v(avdd) lt 2.45) and (v(celsius) gt 27)
  let ring = 1.682e9
end
if (v(avdd) lt 2.45) and (v(celsius) lt 27)
  let ring = 2.692e9
end
if ring eq 0
  echo "selector_setup: no ring frequency for this supply and temperature"
  quit 1
end
set ring_hz = "$&ring"
let celsius = v(celsius)
echo "temperature_c = $&celsius"
echo "ring_ghz = $&ring"

* one clock edge a period, the data lead shrinks by slip each time down to 10 ps
set steps = 80
alterparam freq = $ring_hz
reset
let stop = 1e-9 + ($steps + 4) / $ring_hz
let step_limit = 0.01 / $ring_hz
tran 1p $&stop 0 $&step_limit
let period = 1 / $ring_hz
let clock = v(clock_p) - v(clock_n)
let q = v(q_p) - v(q_n)

* a failed measure keeps its old value, so each one starts from -1 and is checked
let delay = vector($steps)
let missing = 0
let index = 0
while index lt $steps
  let edge_time = -1
  let output_time = -1
  let edge_number = index + 2
  meas tran edge_time when clock=0 rise=$&edge_number
  meas tran output_time when q=0 cross=1 td=$&edge_time
  if (edge_time lt 0) or (output_time lt 0)
    let missing = missing + 1
  end
  let delay[index] = output_time - edge_time
  let index = index + 1
end
if missing gt 0
  echo "selector_setup: $&missing measurements failed"
  quit 1
end
let leads = 90e-12 - 1e-12 * vector($steps)

* setup is the lead at which clock to output has grown by 10 percent
let reference = delay[0]
let setup = -1
let index = 1
while index lt $steps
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
let quarter_period = period / 4 * ps
let clock_to_output = reference * ps
let setup = setup * ps
let chain_margin = quarter_period - clock_to_output - setup
echo "quarter_period_ps = $&quarter_period"
echo "clock_to_output_ps = $&clock_to_output"
echo "setup_ps = $&setup"
echo "chain_margin_ps = $&chain_margin"
if chain_margin le 0
  echo "selector_setup: clock to output plus setup exceeds a quarter period"
  quit 1
end
.endc
.end
