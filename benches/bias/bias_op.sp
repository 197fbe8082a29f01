bias operating point with every output into 0.7 V and 1.9 V
.include header.spice
.include cells.spice
.include spice/bias.spice

.option method=trap
vdd avdd 0 {vdd}
ven en 0 {vdd}
xb avdd 0 en ib_ring ib_sel ib_div ib_acc ib_pfd ib_pump ib_out ib_div16 ib_c2c ib_ref ib_shift vcm bias

* loads, each through its own ammeter
vload load 0 0.7
vring ib_ring load 0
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

* loop check, 5 uA into vbg for 20 ns
ikick 0 xb.vbg pulse(0 5u 100n 1n 1n 20n 1)

.control
let points = 0
dc vload 0.7 1.9 1.2
let points = length(v(load))
if points ne 2
  echo error: load sweep did not run
  quit 1
end

* output currents
let delivered = 0
let low = 1e9
let high = 0
foreach name ring sel div acc pfd pump out div16 c2c ref shift
  let current = 1e6 * i(v$name)
  let delivered = delivered + current
  let least = vecmin(current)
  let most = vecmax(current)
  let low = low * (low le least) + least * (least lt low)
  let high = high * (high ge most) + most * (most gt high)
  let at07 = current[0]
  let at19 = current[1]
  echo ib_{$name}_07_ua = $&at07
  echo ib_{$name}_19_ua = $&at19
end
let ib_mean_ua = mean(delivered) / 11
let ib_spread_pct = 100 * (high - low) / ib_mean_ua
let ib_dev_pct = 100 * (ib_mean_ua / 50 - 1)
echo ib_mean_ua = $&ib_mean_ua
echo ib_spread_pct = $&ib_spread_pct
echo ib_dev_pct = $&ib_dev_pct

* references and supply at the 0.7 V point
let vbg = v(xb.vbg)[0]
let vcm = v(vcm)[0]
let iavdd_ma = -1e3 * i(vdd)[0]
let own_ma = iavdd_ma - delivered[0] / 1e3
echo vbg = $&vbg
echo vcm = $&vcm
echo iavdd_ma = $&iavdd_ma
echo own_ma = $&own_ma

* settling of the master loop after the kick
let stop = 0
tran 0.2n 400n
let stop = time[length(time) - 1]
if stop lt 399.9n
  echo error: kick run stopped at $&stop
  quit 1
end
let current = i(vring)
let final = current[length(current) - 1]
let kick_peak_pct = 100 * vecmax(abs(current - final)) / final
let settle = 1
let settle = vecmax(time * (abs(current - final) gt 0.001 * final)) - 122n
let kick_settle_ns = 1e9 * settle
echo kick_peak_pct = $&kick_peak_pct
echo kick_settle_ns = $&kick_settle_ns

* vbg from -40 to 125 C at this corner's process and supply
* reset first, because a temperature sweep that starts from the transient's state settles on a false point
reset
let points = 0
dc temp -40 125 5
let points = length(v(xb.vbg))
if points ne 34
  echo error: temperature sweep did not run
  quit 1
end
let vbg_temp_mv = 1e3 * (vecmax(v(xb.vbg)) - vecmin(v(xb.vbg)))
let ib_temp_pct = 100 * (vecmax(i(vring)) - vecmin(i(vring))) / mean(i(vring))
echo vbg_temp_mv = $&vbg_temp_mv
echo ib_temp_pct = $&ib_temp_pct

setplot dc1
let window = 1
source benches/bias/bias_stress.inc
echo lv_worst_v = $&lv_worst
echo hbt_vce_worst_v = $&hbt_worst
.endc
.end
