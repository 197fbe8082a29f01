accumulator word register: 32 to 39 before the release of run, then 40 and 33 by load
.include header.spice
.include cells.spice
.include spice/shift.spice
.include spice/accumulator.spice
.option method=trap
.param period=468.2p edge=40p
.param release=16n

* window 7 from the selector, one ring period high in every four, which is the
* divider's shortest count, 2 kohm source
.subckt window out_p out_n top period=1n start=5n edge=40p
vp up top pulse(-0.3 0 {start} {edge} {edge} {period-edge} {4*period})
vn un top pulse(0 -0.3 {start} {edge} {edge} {period-edge} {4*period})
rp up out_p 2k
rn un out_n 2k
.ends

* selector decoder or divider modulus latch input, a base and wire on each side
.subckt cml_input in_p in_n avdd vss
xqp avdd in_p ep vss npn13G2 Nx=1
xqn avdd in_n en vss npn13G2 Nx=1
rp ep vss 10k
rn en vss 10k
cp in_p vss 10f
cn in_n vss 10f
.ends

* supplies ramp from zero, since ngspice finds no dc operating point of this deck
vavdd avdd 0 pwl(0 0 1n {vdd})
vacc avdd_acc 0 pwl(0 0 1n {vdd})
vnext avdd_next 0 pwl(0 0 1n {vdd})
vdvdd dvdd 0 pwl(0 0 1n {dvdd})
vlogic dvdd_logic 0 pwl(0 0 1n {dvdd})
iacc avdd_acc ib_acc 50u
ishift avdd ib_shift 50u

* logic outputs through kit inverters, each source the complement of its bit
* 39 is written 1.5 ns before the release, with 200 ps of skew between bits
vk0 k0_drive 0 pwl(0 0 1n {dvdd} 14.5n {dvdd} 14.55n 0 24n 0 24.05n {dvdd} 43.7n {dvdd} 43.75n 0)
vk1 k1_drive 0 pwl(0 0 1n {dvdd} 14.7n {dvdd} 14.75n 0 24.2n 0 24.25n {dvdd})
vk2 k2_drive 0 pwl(0 0 1n {dvdd} 14.9n {dvdd} 14.95n 0 24.4n 0 24.45n {dvdd})
vn5 n5_drive 0 pwl(0 0 1n {dvdd} 23.8n {dvdd} 23.85n 0 43.9n 0 43.95n {dvdd})
vload load_drive 0 pwl(0 0 1n {dvdd} 27.7n {dvdd} 27.75n 0 34.1n 0 34.15n {dvdd} 47.2n {dvdd} 47.25n 0 53.6n 0 53.65n {dvdd})
vrun run_drive 0 pwl(0 0 1n {dvdd} {release} {dvdd} {release+50p} 0)
xdk0 k0 k0_drive dvdd_logic 0 sg13g2_inv_1
xdk1 k1 k1_drive dvdd_logic 0 sg13g2_inv_1
xdk2 k2 k2_drive dvdd_logic 0 sg13g2_inv_1
xdn5 n5 n5_drive dvdd_logic 0 sg13g2_inv_1
xdload load load_drive dvdd_logic 0 sg13g2_inv_1
xdrun run run_drive dvdd_logic 0 sg13g2_inv_1

* level shifters as in serfrac
xshift_run dvdd avdd 0 run run_hv hv_shift
xshift_word avdd dvdd 0 ib_shift k0 k1 k2 n5 load
+ k0_p k0_n k1_p k1_n k2_p k2_n n5_p n5_n load_p load_n cml_shift

* first window 7/8 of a ring period after the divider's first count, which takes
* four ring periods after run has crossed to avdd
xw7 w7_p w7_n avdd_next window period={period} start={release+0.5n+5*period} edge={edge}

xdut avdd_acc 0 ib_acc w7_p w7_n k0_p k0_n k1_p k1_n k2_p k2_n n5_p n5_n load_p load_n run_hv
+ p0_p p0_n p1_p p1_n p2_p p2_n m5_p m5_n accumulator

* next stages
xload_p0 p0_p p0_n avdd_next 0 cml_input
xload_p1 p1_p p1_n avdd_next 0 cml_input
xload_p2 p2_p p2_n avdd_next 0 cml_input
xload_m5 m5_p m5_n avdd_next 0 cml_input
crun run_hv 0 30f

.control
tran 2p 68n 0 10p uic
if time[length(time) - 1] lt 67.9n
  echo "accumulator_tran: the transient stopped early"
  quit 1
end

* vector names that are no node of the deck
let wave_w7 = v(w7_p) - v(w7_n)
let wave_p0 = v(p0_p) - v(p0_n)
let wave_p1 = v(p1_p) - v(p1_n)
let wave_p2 = v(p2_p) - v(p2_n)
let wave_m5 = v(m5_p) - v(m5_n)
let wave_load = v(load)
let wave_run = v(run_hv)
wrdata accumulator_wave.txt wave_w7 wave_p0 wave_p1 wave_p2 wave_m5 wave_load wave_run

meas tran iacc avg i(vacc) from=30n to=68n
meas tran ishift avg i(vavdd) from=30n to=68n
meas tran ishift_dvdd avg i(vdvdd) from=30n to=68n
let iacc_ma = -1e3 * iacc
let ishift_ma = -1e3 * ishift
let ishift_dvdd_ma = -1e3 * ishift_dvdd
echo "accumulator_avdd_ma = $&iacc_ma"
echo "shift_avdd_ma = $&ishift_ma"
echo "shift_dvdd_ma = $&ishift_dvdd_ma"

* device stress
.endc
.end
