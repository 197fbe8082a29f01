selector and divider released through the run level shifter at 1.52 GHz
.include header.spice
.include cells.spice
.include spice/shift.spice
.include spice/divider.spice
.include spice/accumulator.spice
.include spice/selector.spice

.param freq=1.5234375e9
.param period={1/freq} edge=40p swing=0.3 word_swing=0.33 release=3n
.csparam period={period} release={release}
.option method=trap xmu=0.49

* supplies and bias currents
vavdd avdd 0 {vdd}
vdvdd dvdd 0 1.2
vvss vss 0 0
isel avdd ib_sel 50u
idiv avdd ib_div 50u
iacc avdd ib_acc 50u

* run from a dvdd logic output through about 1 kohm, then the top level's shifter
vrun drive_run 0 pwl(0 0 {release} 0 {release+50p} 1.2)
xr_run drive_run run vss rppd w=1e-6 l=3.6e-6 m=1 b=0
xshift_run dvdd avdd vss run run_hv hv_shift

* the pfd's run input, the one load of run_hv not in this deck
xm_pfd_run avdd run_hv avdd avdd sg13_hv_pmos w=8u l=0.4u ng=1 m=1

* ring phases and tap0 through the buffer load resistance, tap0 in phase with phase 0, levels from avdd
vph0p drive_ph0_p avdd pulse({-swing} 0 {0*period/8} {edge} {edge} {period/2-edge} {period})
vph0n drive_ph0_n avdd pulse(0 {-swing} {0*period/8} {edge} {edge} {period/2-edge} {period})
xrph0p drive_ph0_p ph0_p vss rppd w=1e-6 l=3.6e-6 m=1 b=0
xrph0n drive_ph0_n ph0_n vss rppd w=1e-6 l=3.6e-6 m=1 b=0
xrtap0p drive_ph0_p tap0_p vss rppd w=1e-6 l=3.6e-6 m=1 b=0
xrtap0n drive_ph0_n tap0_n vss rppd w=1e-6 l=3.6e-6 m=1 b=0
vph1p drive_ph1_p avdd pulse({-swing} 0 {1*period/8} {edge} {edge} {period/2-edge} {period})
vph1n drive_ph1_n avdd pulse(0 {-swing} {1*period/8} {edge} {edge} {period/2-edge} {period})
xrph1p drive_ph1_p ph1_p vss rppd w=1e-6 l=3.6e-6 m=1 b=0
xrph1n drive_ph1_n ph1_n vss rppd w=1e-6 l=3.6e-6 m=1 b=0
vph2p drive_ph2_p avdd pulse({-swing} 0 {2*period/8} {edge} {edge} {period/2-edge} {period})
vph2n drive_ph2_n avdd pulse(0 {-swing} {2*period/8} {edge} {edge} {period/2-edge} {period})
xrph2p drive_ph2_p ph2_p vss rppd w=1e-6 l=3.6e-6 m=1 b=0
xrph2n drive_ph2_n ph2_n vss rppd w=1e-6 l=3.6e-6 m=1 b=0
vph3p drive_ph3_p avdd pulse({-swing} 0 {3*period/8} {edge} {edge} {period/2-edge} {period})
vph3n drive_ph3_n avdd pulse(0 {-swing} {3*period/8} {edge} {edge} {period/2-edge} {period})
xrph3p drive_ph3_p ph3_p vss rppd w=1e-6 l=3.6e-6 m=1 b=0
xrph3n drive_ph3_n ph3_n vss rppd w=1e-6 l=3.6e-6 m=1 b=0

* word 39 (k = 7, n5 low) and load low, as the word shifter holds them
vk_high drive_high avdd 0
vk_low drive_low avdd {-word_swing}
xrk0p drive_high k0_p vss rppd w=1e-6 l=3.6e-6 m=1 b=0
xrk0n drive_low k0_n vss rppd w=1e-6 l=3.6e-6 m=1 b=0
xrk1p drive_high k1_p vss rppd w=1e-6 l=3.6e-6 m=1 b=0
xrk1n drive_low k1_n vss rppd w=1e-6 l=3.6e-6 m=1 b=0
xrk2p drive_high k2_p vss rppd w=1e-6 l=3.6e-6 m=1 b=0
xrk2n drive_low k2_n vss rppd w=1e-6 l=3.6e-6 m=1 b=0
xrn5p drive_low n5_p vss rppd w=1e-6 l=3.6e-6 m=1 b=0
xrn5n drive_high n5_n vss rppd w=1e-6 l=3.6e-6 m=1 b=0
xrloadp drive_low load_p vss rppd w=1e-6 l=3.6e-6 m=1 b=0
xrloadn drive_high load_n vss rppd w=1e-6 l=3.6e-6 m=1 b=0

* feedback path as at the top level
xdivider avdd vss ib_div tap0_p tap0_n m5_p m5_n run_hv tc_p tc_n divider
xsel avdd vss ib_sel run_hv tc_p tc_n ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n
+ p0_p p0_n p1_p p1_n p2_p p2_n fb_p fb_n w7_p w7_n selector
xaccumulator avdd vss ib_acc w7_p w7_n k0_p k0_n k1_p k1_n k2_p k2_n n5_p n5_n load_p load_n run_hv
+ p0_p p0_n p1_p p1_n p2_p p2_n m5_p m5_n accumulator

* pfd clock input on fb
xq_pfd_p avdd fb_p pfd_p vss npn13G2 Nx=1
xr_pfd_p pfd_p vss vss rppd w=0.5e-6 l=13e-6 m=1 b=0
xq_pfd_n avdd fb_n pfd_n vss npn13G2 Nx=1
xr_pfd_n pfd_n vss vss rppd w=0.5e-6 l=13e-6 m=1 b=0
xc_fb_p fb_p vss cparasitic C=10f
xc_fb_n fb_n vss cparasitic C=10f

.tran 1p {release+16*period} 0 {period/100}

.control
run
let tc = v(tc_p) - v(tc_n)
let fb = v(fb_p) - v(fb_n)
let ph0 = v(ph0_p) - v(ph0_n)
let clear = v(xsel.clear)
let cascode = v(xsel.cascode)
foreach index 0 1 2 3 4 5 6 7
  let window{$index} = v(xsel.window{$index}_p) - v(xsel.window{$index}_n)
end
let pointer0 = v(p0_p) - v(p0_n)
let pointer1 = v(p1_p) - v(p1_n)
let pointer2 = v(p2_p) - v(p2_n)

* a failed measure keeps its old value, so every one starts from -1 and is checked below
let tc_first = -1
let tc_second = -1
let edge_first = -1
let fb_first = -1
let clear_held = -1
let clear_released = -1
let clear_settled = -1
let cascode_settled = -1
let bit0 = -1
let bit1 = -1
let bit2 = -1
let open0 = -1
let open1 = -1
let open2 = -1
let open3 = -1
let open4 = -1
let open5 = -1
let open6 = -1
let open7 = -1
let cascode_released = -1

meas tran tc_first when tc=0 rise=1 td=$&release
meas tran tc_second when tc=0 rise=2 td=$&release
meas tran edge_first when ph0=0 rise=1 td=$&tc_first
meas tran fb_first when fb=0 rise=1 td=$&release
let held_at = release - 0.1n
meas tran clear_held find clear at=$&held_at

* released levels over the last two ring periods, settling as the last crossing 50 mV above them
let quiet_from = release + 14*period
let quiet_to = release + 16*period
meas tran clear_released avg clear from=$&quiet_from to=$&quiet_to
meas tran cascode_released avg cascode from=$&quiet_from to=$&quiet_to
let clear_limit = clear_released + 0.05
let cascode_limit = cascode_released + 0.05
meas tran clear_settled when clear=$&clear_limit cross=last
meas tran cascode_settled when cascode=$&cascode_limit cross=last

* first opening of each window after the release
meas tran open0 when window0=0 rise=1 td=$&release
meas tran open1 when window1=0 rise=1 td=$&release
meas tran open2 when window2=0 rise=1 td=$&release
meas tran open3 when window3=0 rise=1 td=$&release
meas tran open4 when window4=0 rise=1 td=$&release
meas tran open5 when window5=0 rise=1 td=$&release
meas tran open6 when window6=0 rise=1 td=$&release
meas tran open7 when window7=0 rise=1 td=$&release

* pointer register at the first feedback edge
meas tran bit0 find pointer0 at=$&fb_first
meas tran bit1 find pointer1 at=$&fb_first
meas tran bit2 find pointer2 at=$&fb_first

let missing = (tc_first lt 0) + (tc_second lt 0) + (edge_first lt 0) + (clear_held lt 0)
let missing = missing + (clear_released lt 0) + (cascode_released lt 0) + (clear_settled lt 0) + (cascode_settled lt 0)
if missing gt 0
  echo "release: $&missing measurements failed"
  quit 1
end

* a window that stays shut until the second terminal count, or opens out of order, is lost
let opened = 0
let previous = tc_first
foreach index 0 1 2 3 4 5 6 7
  let opened = opened + (open{$index} gt previous) * (open{$index} lt tc_second)
  let previous = open{$index}
end
let all_open = opened eq 8
let fb_in_first = (fb_first gt tc_first) * (fb_first lt tc_second)
let pointer = -1
if fb_first gt 0
  let pointer = (bit0 gt 0) + 2 * (bit1 gt 0) + 4 * (bit2 gt 0)
end

* figures
let ps = 1e12
let tc_to_release = (clear_settled - tc_first) * ps
let release_margin = (edge_first - clear_settled) * ps
let cascode_margin = (edge_first - cascode_settled) * ps
let run_to_tc = (tc_first - release) * ps
echo "run_to_first_tc_ps = $&run_to_tc"
echo "tc_to_clear_release_ps = $&tc_to_release"
echo "clear_release_margin_ps = $&release_margin"
echo "cascode_release_margin_ps = $&cascode_margin"
echo "clear_held_v = $&clear_held"
echo "clear_released_v = $&clear_released"
echo "cascode_released_v = $&cascode_released"
echo "first_windows_opened = $&opened"
echo "first_windows_all_open = $&all_open"
echo "first_fb_in_first_tc = $&fb_in_first"
echo "first_fb_pointer = $&pointer"

* judged
let failed = (all_open lt 1) + (fb_in_first lt 1) + (pointer ne 0) + (release_margin le 0)
if failed gt 0
  echo "release: $&failed checks failed"
  quit 1
end
echo "release: every window of the first terminal count opened"
.endc
.end
