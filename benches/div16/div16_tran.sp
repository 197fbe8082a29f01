div16 ratio, supply and stress at 2.3 and 1.25 GHz
.include header.spice
.include cells.spice
.include spice/div16.spice
.option method=trap
.param fast_period=434.78p slow_period=800p edge=40p

* tap0 from a cml stage, 1 kohm source
.subckt tap out_p out_n top period=1n
vp up top pulse(0 -0.3 0 {edge} {edge} {period/2-edge} {period})
vn un top pulse(-0.3 0 0 {edge} {edge} {period/2-edge} {period})
rp up out_p 1k
rn un out_n 1k
.ends

* cml2cmos input, a follower base and wire on each side
.subckt converter_input in_p in_n avdd vss
xqp avdd in_p ep vss npn13G2 Nx=1
xqn avdd in_n en vss npn13G2 Nx=1
rp ep vss 10k
rn en vss 10k
cp in_p vss 10f
cn in_n vss 10f
.ends

* supply and inputs ramp from zero, since a dc operating point of the latches often fails to converge
vsupply supply 0 pwl(0 0 1n {vdd})
vfast supply avdd_fast 0
vslow supply avdd_slow 0
ifast supply ib_fast 50u
islow supply ib_slow 50u

xtap_fast clk_fast_p clk_fast_n supply tap period={fast_period}
xfast avdd_fast 0 ib_fast clk_fast_p clk_fast_n out_fast_p out_fast_n div16
xload_fast out_fast_p out_fast_n supply 0 converter_input

xtap_slow clk_slow_p clk_slow_n supply tap period={slow_period}
xslow avdd_slow 0 ib_slow clk_slow_p clk_slow_n out_slow_p out_slow_n div16
xload_slow out_slow_p out_slow_n supply 0 converter_input

.control
tran 2p 60n 0 8p uic
let valid = 1
if time[length(time) - 1] lt 59.9n
  let valid = 0
end

* ratio over whole output periods after start-up
let out_fast = v(out_fast_p) - v(out_fast_n)
let out_slow = v(out_slow_p) - v(out_slow_n)
let fast_first = -1
let fast_last = -1
let slow_first = -1
let slow_last = -1
meas tran fast_first when out_fast=0 rise=1 td=5n
meas tran fast_last when out_fast=0 rise=5 td=5n
meas tran slow_first when out_slow=0 rise=1 td=5n
meas tran slow_last when out_slow=0 rise=3 td=5n
if fast_first lt 0 or fast_last lt 0 or slow_first lt 0 or slow_last lt 0
  let valid = 0
end
let ratio_fast = (fast_last - fast_first) / 4 / 434.78p
let ratio_slow = (slow_last - slow_first) / 2 / 800p

* supply after start-up
let i_fast = -1
let i_slow = -1
meas tran i_fast avg i(vfast) from=20n to=60n
meas tran i_slow avg i(vslow) from=20n to=60n
if i_fast lt 0 or i_slow lt 0
  let valid = 0
end
let iavdd_fast = i_fast * 1000
let iavdd_slow = i_slow * 1000

* device stress of both copies once the bias has settled
let mos = 0*time
let vce = 0*time
let mos = (mos+abs(v(ib_fast)-v(xfast.xbias.s))+abs(mos-abs(v(ib_fast)-v(xfast.xbias.s))))/2
let mos = (mos+abs(v(xfast.xclock.a_p)-v(ib_fast))+abs(mos-abs(v(xfast.xclock.a_p)-v(ib_fast))))/2
let mos = (mos+abs(v(ib_fast)-v(xfast.xclock.s_p))+abs(mos-abs(v(ib_fast)-v(xfast.xclock.s_p))))/2
let mos = (mos+abs(v(xfast.xclock.a_p)-v(xfast.xclock.s_p))+abs(mos-abs(v(xfast.xclock.a_p)-v(xfast.xclock.s_p))))/2
let mos = (mos+abs(v(xfast.xclock.a_n)-v(ib_fast))+abs(mos-abs(v(xfast.xclock.a_n)-v(ib_fast))))/2
let mos = (mos+abs(v(ib_fast)-v(xfast.xclock.s_n))+abs(mos-abs(v(ib_fast)-v(xfast.xclock.s_n))))/2
let mos = (mos+abs(v(xfast.xclock.a_n)-v(xfast.xclock.s_n))+abs(mos-abs(v(xfast.xclock.a_n)-v(xfast.xclock.s_n))))/2
let mos = (mos+abs(v(xfast.xmaster1.t)-v(ib_fast))+abs(mos-abs(v(xfast.xmaster1.t)-v(ib_fast))))/2
let mos = (mos+abs(v(ib_fast)-v(xfast.xmaster1.ts))+abs(mos-abs(v(ib_fast)-v(xfast.xmaster1.ts))))/2
let mos = (mos+abs(v(xfast.xmaster1.t)-v(xfast.xmaster1.ts))+abs(mos-abs(v(xfast.xmaster1.t)-v(xfast.xmaster1.ts))))/2
let mos = (mos+abs(v(xfast.xslave1.t)-v(ib_fast))+abs(mos-abs(v(xfast.xslave1.t)-v(ib_fast))))/2
let mos = (mos+abs(v(ib_fast)-v(xfast.xslave1.ts))+abs(mos-abs(v(ib_fast)-v(xfast.xslave1.ts))))/2
let mos = (mos+abs(v(xfast.xslave1.t)-v(xfast.xslave1.ts))+abs(mos-abs(v(xfast.xslave1.t)-v(xfast.xslave1.ts))))/2
let mos = (mos+abs(v(xfast.xshift1.a_p)-v(ib_fast))+abs(mos-abs(v(xfast.xshift1.a_p)-v(ib_fast))))/2
let mos = (mos+abs(v(ib_fast)-v(xfast.xshift1.s_p))+abs(mos-abs(v(ib_fast)-v(xfast.xshift1.s_p))))/2
let mos = (mos+abs(v(xfast.xshift1.a_p)-v(xfast.xshift1.s_p))+abs(mos-abs(v(xfast.xshift1.a_p)-v(xfast.xshift1.s_p))))/2
let mos = (mos+abs(v(xfast.xshift1.a_n)-v(ib_fast))+abs(mos-abs(v(xfast.xshift1.a_n)-v(ib_fast))))/2
let mos = (mos+abs(v(ib_fast)-v(xfast.xshift1.s_n))+abs(mos-abs(v(ib_fast)-v(xfast.xshift1.s_n))))/2
let mos = (mos+abs(v(xfast.xshift1.a_n)-v(xfast.xshift1.s_n))+abs(mos-abs(v(xfast.xshift1.a_n)-v(xfast.xshift1.s_n))))/2
let mos = (mos+abs(v(xfast.xmaster2.t)-v(ib_fast))+abs(mos-abs(v(xfast.xmaster2.t)-v(ib_fast))))/2
let mos = (mos+abs(v(ib_fast)-v(xfast.xmaster2.ts))+abs(mos-abs(v(ib_fast)-v(xfast.xmaster2.ts))))/2
let mos = (mos+abs(v(xfast.xmaster2.t)-v(xfast.xmaster2.ts))+abs(mos-abs(v(xfast.xmaster2.t)-v(xfast.xmaster2.ts))))/2
let mos = (mos+abs(v(xfast.xslave2.t)-v(ib_fast))+abs(mos-abs(v(xfast.xslave2.t)-v(ib_fast))))/2
let mos = (mos+abs(v(ib_fast)-v(xfast.xslave2.ts))+abs(mos-abs(v(ib_fast)-v(xfast.xslave2.ts))))/2
let mos = (mos+abs(v(xfast.xslave2.t)-v(xfast.xslave2.ts))+abs(mos-abs(v(xfast.xslave2.t)-v(xfast.xslave2.ts))))/2
let mos = (mos+abs(v(xfast.xshift2.a_p)-v(ib_fast))+abs(mos-abs(v(xfast.xshift2.a_p)-v(ib_fast))))/2
let mos = (mos+abs(v(ib_fast)-v(xfast.xshift2.s_p))+abs(mos-abs(v(ib_fast)-v(xfast.xshift2.s_p))))/2
let mos = (mos+abs(v(xfast.xshift2.a_p)-v(xfast.xshift2.s_p))+abs(mos-abs(v(xfast.xshift2.a_p)-v(xfast.xshift2.s_p))))/2
let mos = (mos+abs(v(xfast.xshift2.a_n)-v(ib_fast))+abs(mos-abs(v(xfast.xshift2.a_n)-v(ib_fast))))/2
let mos = (mos+abs(v(ib_fast)-v(xfast.xshift2.s_n))+abs(mos-abs(v(ib_fast)-v(xfast.xshift2.s_n))))/2
let mos = (mos+abs(v(xfast.xshift2.a_n)-v(xfast.xshift2.s_n))+abs(mos-abs(v(xfast.xshift2.a_n)-v(xfast.xshift2.s_n))))/2
let mos = (mos+abs(v(xfast.xmaster3.t)-v(ib_fast))+abs(mos-abs(v(xfast.xmaster3.t)-v(ib_fast))))/2
let mos = (mos+abs(v(ib_fast)-v(xfast.xmaster3.ts))+abs(mos-abs(v(ib_fast)-v(xfast.xmaster3.ts))))/2
let mos = (mos+abs(v(xfast.xmaster3.t)-v(xfast.xmaster3.ts))+abs(mos-abs(v(xfast.xmaster3.t)-v(xfast.xmaster3.ts))))/2
let mos = (mos+abs(v(xfast.xslave3.t)-v(ib_fast))+abs(mos-abs(v(xfast.xslave3.t)-v(ib_fast))))/2
let mos = (mos+abs(v(ib_fast)-v(xfast.xslave3.ts))+abs(mos-abs(v(ib_fast)-v(xfast.xslave3.ts))))/2
let mos = (mos+abs(v(xfast.xslave3.t)-v(xfast.xslave3.ts))+abs(mos-abs(v(xfast.xslave3.t)-v(xfast.xslave3.ts))))/2
let mos = (mos+abs(v(xfast.xshift3.a_p)-v(ib_fast))+abs(mos-abs(v(xfast.xshift3.a_p)-v(ib_fast))))/2
let mos = (mos+abs(v(ib_fast)-v(xfast.xshift3.s_p))+abs(mos-abs(v(ib_fast)-v(xfast.xshift3.s_p))))/2
let mos = (mos+abs(v(xfast.xshift3.a_p)-v(xfast.xshift3.s_p))+abs(mos-abs(v(xfast.xshift3.a_p)-v(xfast.xshift3.s_p))))/2
let mos = (mos+abs(v(xfast.xshift3.a_n)-v(ib_fast))+abs(mos-abs(v(xfast.xshift3.a_n)-v(ib_fast))))/2
let mos = (mos+abs(v(ib_fast)-v(xfast.xshift3.s_n))+abs(mos-abs(v(ib_fast)-v(xfast.xshift3.s_n))))/2
let mos = (mos+abs(v(xfast.xshift3.a_n)-v(xfast.xshift3.s_n))+abs(mos-abs(v(xfast.xshift3.a_n)-v(xfast.xshift3.s_n))))/2
let mos = (mos+abs(v(xfast.xmaster4.t)-v(ib_fast))+abs(mos-abs(v(xfast.xmaster4.t)-v(ib_fast))))/2
let mos = (mos+abs(v(ib_fast)-v(xfast.xmaster4.ts))+abs(mos-abs(v(ib_fast)-v(xfast.xmaster4.ts))))/2
let mos = (mos+abs(v(xfast.xmaster4.t)-v(xfast.xmaster4.ts))+abs(mos-abs(v(xfast.xmaster4.t)-v(xfast.xmaster4.ts))))/2
let mos = (mos+abs(v(xfast.xslave4.t)-v(ib_fast))+abs(mos-abs(v(xfast.xslave4.t)-v(ib_fast))))/2
let mos = (mos+abs(v(ib_fast)-v(xfast.xslave4.ts))+abs(mos-abs(v(ib_fast)-v(xfast.xslave4.ts))))/2
let mos = (mos+abs(v(xfast.xslave4.t)-v(xfast.xslave4.ts))+abs(mos-abs(v(xfast.xslave4.t)-v(xfast.xslave4.ts))))/2
let vce = (vce+v(avdd_fast)-v(xfast.c0_p)+abs(vce-(v(avdd_fast)-v(xfast.c0_p))))/2
let vce = (vce+v(avdd_fast)-v(xfast.c0_n)+abs(vce-(v(avdd_fast)-v(xfast.c0_n))))/2
let vce = (vce+v(xfast.m1_n)-v(xfast.xmaster1.e1)+abs(vce-(v(xfast.m1_n)-v(xfast.xmaster1.e1))))/2
let vce = (vce+v(xfast.m1_p)-v(xfast.xmaster1.e1)+abs(vce-(v(xfast.m1_p)-v(xfast.xmaster1.e1))))/2
let vce = (vce+v(xfast.m1_n)-v(xfast.xmaster1.e2)+abs(vce-(v(xfast.m1_n)-v(xfast.xmaster1.e2))))/2
let vce = (vce+v(xfast.m1_p)-v(xfast.xmaster1.e2)+abs(vce-(v(xfast.m1_p)-v(xfast.xmaster1.e2))))/2
let vce = (vce+v(xfast.xmaster1.e1)-v(xfast.xmaster1.t)+abs(vce-(v(xfast.xmaster1.e1)-v(xfast.xmaster1.t))))/2
let vce = (vce+v(xfast.xmaster1.e2)-v(xfast.xmaster1.t)+abs(vce-(v(xfast.xmaster1.e2)-v(xfast.xmaster1.t))))/2
let vce = (vce+v(xfast.q1_n)-v(xfast.xslave1.e1)+abs(vce-(v(xfast.q1_n)-v(xfast.xslave1.e1))))/2
let vce = (vce+v(xfast.q1_p)-v(xfast.xslave1.e1)+abs(vce-(v(xfast.q1_p)-v(xfast.xslave1.e1))))/2
let vce = (vce+v(xfast.q1_n)-v(xfast.xslave1.e2)+abs(vce-(v(xfast.q1_n)-v(xfast.xslave1.e2))))/2
let vce = (vce+v(xfast.q1_p)-v(xfast.xslave1.e2)+abs(vce-(v(xfast.q1_p)-v(xfast.xslave1.e2))))/2
let vce = (vce+v(xfast.xslave1.e1)-v(xfast.xslave1.t)+abs(vce-(v(xfast.xslave1.e1)-v(xfast.xslave1.t))))/2
let vce = (vce+v(xfast.xslave1.e2)-v(xfast.xslave1.t)+abs(vce-(v(xfast.xslave1.e2)-v(xfast.xslave1.t))))/2
let vce = (vce+v(avdd_fast)-v(xfast.c1_p)+abs(vce-(v(avdd_fast)-v(xfast.c1_p))))/2
let vce = (vce+v(avdd_fast)-v(xfast.c1_n)+abs(vce-(v(avdd_fast)-v(xfast.c1_n))))/2
let vce = (vce+v(xfast.m2_n)-v(xfast.xmaster2.e1)+abs(vce-(v(xfast.m2_n)-v(xfast.xmaster2.e1))))/2
let vce = (vce+v(xfast.m2_p)-v(xfast.xmaster2.e1)+abs(vce-(v(xfast.m2_p)-v(xfast.xmaster2.e1))))/2
let vce = (vce+v(xfast.m2_n)-v(xfast.xmaster2.e2)+abs(vce-(v(xfast.m2_n)-v(xfast.xmaster2.e2))))/2
let vce = (vce+v(xfast.m2_p)-v(xfast.xmaster2.e2)+abs(vce-(v(xfast.m2_p)-v(xfast.xmaster2.e2))))/2
let vce = (vce+v(xfast.xmaster2.e1)-v(xfast.xmaster2.t)+abs(vce-(v(xfast.xmaster2.e1)-v(xfast.xmaster2.t))))/2
let vce = (vce+v(xfast.xmaster2.e2)-v(xfast.xmaster2.t)+abs(vce-(v(xfast.xmaster2.e2)-v(xfast.xmaster2.t))))/2
let vce = (vce+v(xfast.q2_n)-v(xfast.xslave2.e1)+abs(vce-(v(xfast.q2_n)-v(xfast.xslave2.e1))))/2
let vce = (vce+v(xfast.q2_p)-v(xfast.xslave2.e1)+abs(vce-(v(xfast.q2_p)-v(xfast.xslave2.e1))))/2
let vce = (vce+v(xfast.q2_n)-v(xfast.xslave2.e2)+abs(vce-(v(xfast.q2_n)-v(xfast.xslave2.e2))))/2
let vce = (vce+v(xfast.q2_p)-v(xfast.xslave2.e2)+abs(vce-(v(xfast.q2_p)-v(xfast.xslave2.e2))))/2
let vce = (vce+v(xfast.xslave2.e1)-v(xfast.xslave2.t)+abs(vce-(v(xfast.xslave2.e1)-v(xfast.xslave2.t))))/2
let vce = (vce+v(xfast.xslave2.e2)-v(xfast.xslave2.t)+abs(vce-(v(xfast.xslave2.e2)-v(xfast.xslave2.t))))/2
let vce = (vce+v(avdd_fast)-v(xfast.c2_p)+abs(vce-(v(avdd_fast)-v(xfast.c2_p))))/2
let vce = (vce+v(avdd_fast)-v(xfast.c2_n)+abs(vce-(v(avdd_fast)-v(xfast.c2_n))))/2
let vce = (vce+v(xfast.m3_n)-v(xfast.xmaster3.e1)+abs(vce-(v(xfast.m3_n)-v(xfast.xmaster3.e1))))/2
let vce = (vce+v(xfast.m3_p)-v(xfast.xmaster3.e1)+abs(vce-(v(xfast.m3_p)-v(xfast.xmaster3.e1))))/2
let vce = (vce+v(xfast.m3_n)-v(xfast.xmaster3.e2)+abs(vce-(v(xfast.m3_n)-v(xfast.xmaster3.e2))))/2
let vce = (vce+v(xfast.m3_p)-v(xfast.xmaster3.e2)+abs(vce-(v(xfast.m3_p)-v(xfast.xmaster3.e2))))/2
let vce = (vce+v(xfast.xmaster3.e1)-v(xfast.xmaster3.t)+abs(vce-(v(xfast.xmaster3.e1)-v(xfast.xmaster3.t))))/2
let vce = (vce+v(xfast.xmaster3.e2)-v(xfast.xmaster3.t)+abs(vce-(v(xfast.xmaster3.e2)-v(xfast.xmaster3.t))))/2
let vce = (vce+v(xfast.q3_n)-v(xfast.xslave3.e1)+abs(vce-(v(xfast.q3_n)-v(xfast.xslave3.e1))))/2
let vce = (vce+v(xfast.q3_p)-v(xfast.xslave3.e1)+abs(vce-(v(xfast.q3_p)-v(xfast.xslave3.e1))))/2
let vce = (vce+v(xfast.q3_n)-v(xfast.xslave3.e2)+abs(vce-(v(xfast.q3_n)-v(xfast.xslave3.e2))))/2
let vce = (vce+v(xfast.q3_p)-v(xfast.xslave3.e2)+abs(vce-(v(xfast.q3_p)-v(xfast.xslave3.e2))))/2
let vce = (vce+v(xfast.xslave3.e1)-v(xfast.xslave3.t)+abs(vce-(v(xfast.xslave3.e1)-v(xfast.xslave3.t))))/2
let vce = (vce+v(xfast.xslave3.e2)-v(xfast.xslave3.t)+abs(vce-(v(xfast.xslave3.e2)-v(xfast.xslave3.t))))/2
let vce = (vce+v(avdd_fast)-v(xfast.c3_p)+abs(vce-(v(avdd_fast)-v(xfast.c3_p))))/2
let vce = (vce+v(avdd_fast)-v(xfast.c3_n)+abs(vce-(v(avdd_fast)-v(xfast.c3_n))))/2
let vce = (vce+v(xfast.m4_n)-v(xfast.xmaster4.e1)+abs(vce-(v(xfast.m4_n)-v(xfast.xmaster4.e1))))/2
let vce = (vce+v(xfast.m4_p)-v(xfast.xmaster4.e1)+abs(vce-(v(xfast.m4_p)-v(xfast.xmaster4.e1))))/2
let vce = (vce+v(xfast.m4_n)-v(xfast.xmaster4.e2)+abs(vce-(v(xfast.m4_n)-v(xfast.xmaster4.e2))))/2
let vce = (vce+v(xfast.m4_p)-v(xfast.xmaster4.e2)+abs(vce-(v(xfast.m4_p)-v(xfast.xmaster4.e2))))/2
let vce = (vce+v(xfast.xmaster4.e1)-v(xfast.xmaster4.t)+abs(vce-(v(xfast.xmaster4.e1)-v(xfast.xmaster4.t))))/2
let vce = (vce+v(xfast.xmaster4.e2)-v(xfast.xmaster4.t)+abs(vce-(v(xfast.xmaster4.e2)-v(xfast.xmaster4.t))))/2
let vce = (vce+v(out_fast_n)-v(xfast.xslave4.e1)+abs(vce-(v(out_fast_n)-v(xfast.xslave4.e1))))/2
let vce = (vce+v(out_fast_p)-v(xfast.xslave4.e1)+abs(vce-(v(out_fast_p)-v(xfast.xslave4.e1))))/2
let vce = (vce+v(out_fast_n)-v(xfast.xslave4.e2)+abs(vce-(v(out_fast_n)-v(xfast.xslave4.e2))))/2
let vce = (vce+v(out_fast_p)-v(xfast.xslave4.e2)+abs(vce-(v(out_fast_p)-v(xfast.xslave4.e2))))/2
let vce = (vce+v(xfast.xslave4.e1)-v(xfast.xslave4.t)+abs(vce-(v(xfast.xslave4.e1)-v(xfast.xslave4.t))))/2
let vce = (vce+v(xfast.xslave4.e2)-v(xfast.xslave4.t)+abs(vce-(v(xfast.xslave4.e2)-v(xfast.xslave4.t))))/2
let mos = (mos+abs(v(ib_slow)-v(xslow.xbias.s))+abs(mos-abs(v(ib_slow)-v(xslow.xbias.s))))/2
let mos = (mos+abs(v(xslow.xclock.a_p)-v(ib_slow))+abs(mos-abs(v(xslow.xclock.a_p)-v(ib_slow))))/2
let mos = (mos+abs(v(ib_slow)-v(xslow.xclock.s_p))+abs(mos-abs(v(ib_slow)-v(xslow.xclock.s_p))))/2
let mos = (mos+abs(v(xslow.xclock.a_p)-v(xslow.xclock.s_p))+abs(mos-abs(v(xslow.xclock.a_p)-v(xslow.xclock.s_p))))/2
let mos = (mos+abs(v(xslow.xclock.a_n)-v(ib_slow))+abs(mos-abs(v(xslow.xclock.a_n)-v(ib_slow))))/2
let mos = (mos+abs(v(ib_slow)-v(xslow.xclock.s_n))+abs(mos-abs(v(ib_slow)-v(xslow.xclock.s_n))))/2
let mos = (mos+abs(v(xslow.xclock.a_n)-v(xslow.xclock.s_n))+abs(mos-abs(v(xslow.xclock.a_n)-v(xslow.xclock.s_n))))/2
let mos = (mos+abs(v(xslow.xmaster1.t)-v(ib_slow))+abs(mos-abs(v(xslow.xmaster1.t)-v(ib_slow))))/2
let mos = (mos+abs(v(ib_slow)-v(xslow.xmaster1.ts))+abs(mos-abs(v(ib_slow)-v(xslow.xmaster1.ts))))/2
let mos = (mos+abs(v(xslow.xmaster1.t)-v(xslow.xmaster1.ts))+abs(mos-abs(v(xslow.xmaster1.t)-v(xslow.xmaster1.ts))))/2
let mos = (mos+abs(v(xslow.xslave1.t)-v(ib_slow))+abs(mos-abs(v(xslow.xslave1.t)-v(ib_slow))))/2
let mos = (mos+abs(v(ib_slow)-v(xslow.xslave1.ts))+abs(mos-abs(v(ib_slow)-v(xslow.xslave1.ts))))/2
let mos = (mos+abs(v(xslow.xslave1.t)-v(xslow.xslave1.ts))+abs(mos-abs(v(xslow.xslave1.t)-v(xslow.xslave1.ts))))/2
let mos = (mos+abs(v(xslow.xshift1.a_p)-v(ib_slow))+abs(mos-abs(v(xslow.xshift1.a_p)-v(ib_slow))))/2
let mos = (mos+abs(v(ib_slow)-v(xslow.xshift1.s_p))+abs(mos-abs(v(ib_slow)-v(xslow.xshift1.s_p))))/2
let mos = (mos+abs(v(xslow.xshift1.a_p)-v(xslow.xshift1.s_p))+abs(mos-abs(v(xslow.xshift1.a_p)-v(xslow.xshift1.s_p))))/2
let mos = (mos+abs(v(xslow.xshift1.a_n)-v(ib_slow))+abs(mos-abs(v(xslow.xshift1.a_n)-v(ib_slow))))/2
let mos = (mos+abs(v(ib_slow)-v(xslow.xshift1.s_n))+abs(mos-abs(v(ib_slow)-v(xslow.xshift1.s_n))))/2
let mos = (mos+abs(v(xslow.xshift1.a_n)-v(xslow.xshift1.s_n))+abs(mos-abs(v(xslow.xshift1.a_n)-v(xslow.xshift1.s_n))))/2
let mos = (mos+abs(v(xslow.xmaster2.t)-v(ib_slow))+abs(mos-abs(v(xslow.xmaster2.t)-v(ib_slow))))/2
let mos = (mos+abs(v(ib_slow)-v(xslow.xmaster2.ts))+abs(mos-abs(v(ib_slow)-v(xslow.xmaster2.ts))))/2
let mos = (mos+abs(v(xslow.xmaster2.t)-v(xslow.xmaster2.ts))+abs(mos-abs(v(xslow.xmaster2.t)-v(xslow.xmaster2.ts))))/2
let mos = (mos+abs(v(xslow.xslave2.t)-v(ib_slow))+abs(mos-abs(v(xslow.xslave2.t)-v(ib_slow))))/2
let mos = (mos+abs(v(ib_slow)-v(xslow.xslave2.ts))+abs(mos-abs(v(ib_slow)-v(xslow.xslave2.ts))))/2
let mos = (mos+abs(v(xslow.xslave2.t)-v(xslow.xslave2.ts))+abs(mos-abs(v(xslow.xslave2.t)-v(xslow.xslave2.ts))))/2
let mos = (mos+abs(v(xslow.xshift2.a_p)-v(ib_slow))+abs(mos-abs(v(xslow.xshift2.a_p)-v(ib_slow))))/2
let mos = (mos+abs(v(ib_slow)-v(xslow.xshift2.s_p))+abs(mos-abs(v(ib_slow)-v(xslow.xshift2.s_p))))/2
let mos = (mos+abs(v(xslow.xshift2.a_p)-v(xslow.xshift2.s_p))+abs(mos-abs(v(xslow.xshift2.a_p)-v(xslow.xshift2.s_p))))/2
let mos = (mos+abs(v(xslow.xshift2.a_n)-v(ib_slow))+abs(mos-abs(v(xslow.xshift2.a_n)-v(ib_slow))))/2
let mos = (mos+abs(v(ib_slow)-v(xslow.xshift2.s_n))+abs(mos-abs(v(ib_slow)-v(xslow.xshift2.s_n))))/2
let mos = (mos+abs(v(xslow.xshift2.a_n)-v(xslow.xshift2.s_n))+abs(mos-abs(v(xslow.xshift2.a_n)-v(xslow.xshift2.s_n))))/2
let mos = (mos+abs(v(xslow.xmaster3.t)-v(ib_slow))+abs(mos-abs(v(xslow.xmaster3.t)-v(ib_slow))))/2
let mos = (mos+abs(v(ib_slow)-v(xslow.xmaster3.ts))+abs(mos-abs(v(ib_slow)-v(xslow.xmaster3.ts))))/2
let mos = (mos+abs(v(xslow.xmaster3.t)-v(xslow.xmaster3.ts))+abs(mos-abs(v(xslow.xmaster3.t)-v(xslow.xmaster3.ts))))/2
let mos = (mos+abs(v(xslow.xslave3.t)-v(ib_slow))+abs(mos-abs(v(xslow.xslave3.t)-v(ib_slow))))/2
let mos = (mos+abs(v(ib_slow)-v(xslow.xslave3.ts))+abs(mos-abs(v(ib_slow)-v(xslow.xslave3.ts))))/2
let mos = (mos+abs(v(xslow.xslave3.t)-v(xslow.xslave3.ts))+abs(mos-abs(v(xslow.xslave3.t)-v(xslow.xslave3.ts))))/2
let mos = (mos+abs(v(xslow.xshift3.a_p)-v(ib_slow))+abs(mos-abs(v(xslow.xshift3.a_p)-v(ib_slow))))/2
let mos = (mos+abs(v(ib_slow)-v(xslow.xshift3.s_p))+abs(mos-abs(v(ib_slow)-v(xslow.xshift3.s_p))))/2
let mos = (mos+abs(v(xslow.xshift3.a_p)-v(xslow.xshift3.s_p))+abs(mos-abs(v(xslow.xshift3.a_p)-v(xslow.xshift3.s_p))))/2
let mos = (mos+abs(v(xslow.xshift3.a_n)-v(ib_slow))+abs(mos-abs(v(xslow.xshift3.a_n)-v(ib_slow))))/2
let mos = (mos+abs(v(ib_slow)-v(xslow.xshift3.s_n))+abs(mos-abs(v(ib_slow)-v(xslow.xshift3.s_n))))/2
let mos = (mos+abs(v(xslow.xshift3.a_n)-v(xslow.xshift3.s_n))+abs(mos-abs(v(xslow.xshift3.a_n)-v(xslow.xshift3.s_n))))/2
let mos = (mos+abs(v(xslow.xmaster4.t)-v(ib_slow))+abs(mos-abs(v(xslow.xmaster4.t)-v(ib_slow))))/2
let mos = (mos+abs(v(ib_slow)-v(xslow.xmaster4.ts))+abs(mos-abs(v(ib_slow)-v(xslow.xmaster4.ts))))/2
let mos = (mos+abs(v(xslow.xmaster4.t)-v(xslow.xmaster4.ts))+abs(mos-abs(v(xslow.xmaster4.t)-v(xslow.xmaster4.ts))))/2
let mos = (mos+abs(v(xslow.xslave4.t)-v(ib_slow))+abs(mos-abs(v(xslow.xslave4.t)-v(ib_slow))))/2
let mos = (mos+abs(v(ib_slow)-v(xslow.xslave4.ts))+abs(mos-abs(v(ib_slow)-v(xslow.xslave4.ts))))/2
let mos = (mos+abs(v(xslow.xslave4.t)-v(xslow.xslave4.ts))+abs(mos-abs(v(xslow.xslave4.t)-v(xslow.xslave4.ts))))/2
let vce = (vce+v(avdd_slow)-v(xslow.c0_p)+abs(vce-(v(avdd_slow)-v(xslow.c0_p))))/2
let vce = (vce+v(avdd_slow)-v(xslow.c0_n)+abs(vce-(v(avdd_slow)-v(xslow.c0_n))))/2
let vce = (vce+v(xslow.m1_n)-v(xslow.xmaster1.e1)+abs(vce-(v(xslow.m1_n)-v(xslow.xmaster1.e1))))/2
let vce = (vce+v(xslow.m1_p)-v(xslow.xmaster1.e1)+abs(vce-(v(xslow.m1_p)-v(xslow.xmaster1.e1))))/2
let vce = (vce+v(xslow.m1_n)-v(xslow.xmaster1.e2)+abs(vce-(v(xslow.m1_n)-v(xslow.xmaster1.e2))))/2
let vce = (vce+v(xslow.m1_p)-v(xslow.xmaster1.e2)+abs(vce-(v(xslow.m1_p)-v(xslow.xmaster1.e2))))/2
let vce = (vce+v(xslow.xmaster1.e1)-v(xslow.xmaster1.t)+abs(vce-(v(xslow.xmaster1.e1)-v(xslow.xmaster1.t))))/2
let vce = (vce+v(xslow.xmaster1.e2)-v(xslow.xmaster1.t)+abs(vce-(v(xslow.xmaster1.e2)-v(xslow.xmaster1.t))))/2
let vce = (vce+v(xslow.q1_n)-v(xslow.xslave1.e1)+abs(vce-(v(xslow.q1_n)-v(xslow.xslave1.e1))))/2
let vce = (vce+v(xslow.q1_p)-v(xslow.xslave1.e1)+abs(vce-(v(xslow.q1_p)-v(xslow.xslave1.e1))))/2
let vce = (vce+v(xslow.q1_n)-v(xslow.xslave1.e2)+abs(vce-(v(xslow.q1_n)-v(xslow.xslave1.e2))))/2
let vce = (vce+v(xslow.q1_p)-v(xslow.xslave1.e2)+abs(vce-(v(xslow.q1_p)-v(xslow.xslave1.e2))))/2
let vce = (vce+v(xslow.xslave1.e1)-v(xslow.xslave1.t)+abs(vce-(v(xslow.xslave1.e1)-v(xslow.xslave1.t))))/2
let vce = (vce+v(xslow.xslave1.e2)-v(xslow.xslave1.t)+abs(vce-(v(xslow.xslave1.e2)-v(xslow.xslave1.t))))/2
let vce = (vce+v(avdd_slow)-v(xslow.c1_p)+abs(vce-(v(avdd_slow)-v(xslow.c1_p))))/2
let vce = (vce+v(avdd_slow)-v(xslow.c1_n)+abs(vce-(v(avdd_slow)-v(xslow.c1_n))))/2
let vce = (vce+v(xslow.m2_n)-v(xslow.xmaster2.e1)+abs(vce-(v(xslow.m2_n)-v(xslow.xmaster2.e1))))/2
let vce = (vce+v(xslow.m2_p)-v(xslow.xmaster2.e1)+abs(vce-(v(xslow.m2_p)-v(xslow.xmaster2.e1))))/2
let vce = (vce+v(xslow.m2_n)-v(xslow.xmaster2.e2)+abs(vce-(v(xslow.m2_n)-v(xslow.xmaster2.e2))))/2
let vce = (vce+v(xslow.m2_p)-v(xslow.xmaster2.e2)+abs(vce-(v(xslow.m2_p)-v(xslow.xmaster2.e2))))/2
let vce = (vce+v(xslow.xmaster2.e1)-v(xslow.xmaster2.t)+abs(vce-(v(xslow.xmaster2.e1)-v(xslow.xmaster2.t))))/2
let vce = (vce+v(xslow.xmaster2.e2)-v(xslow.xmaster2.t)+abs(vce-(v(xslow.xmaster2.e2)-v(xslow.xmaster2.t))))/2
let vce = (vce+v(xslow.q2_n)-v(xslow.xslave2.e1)+abs(vce-(v(xslow.q2_n)-v(xslow.xslave2.e1))))/2
let vce = (vce+v(xslow.q2_p)-v(xslow.xslave2.e1)+abs(vce-(v(xslow.q2_p)-v(xslow.xslave2.e1))))/2
let vce = (vce+v(xslow.q2_n)-v(xslow.xslave2.e2)+abs(vce-(v(xslow.q2_n)-v(xslow.xslave2.e2))))/2
let vce = (vce+v(xslow.q2_p)-v(xslow.xslave2.e2)+abs(vce-(v(xslow.q2_p)-v(xslow.xslave2.e2))))/2
let vce = (vce+v(xslow.xslave2.e1)-v(xslow.xslave2.t)+abs(vce-(v(xslow.xslave2.e1)-v(xslow.xslave2.t))))/2
let vce = (vce+v(xslow.xslave2.e2)-v(xslow.xslave2.t)+abs(vce-(v(xslow.xslave2.e2)-v(xslow.xslave2.t))))/2
let vce = (vce+v(avdd_slow)-v(xslow.c2_p)+abs(vce-(v(avdd_slow)-v(xslow.c2_p))))/2
let vce = (vce+v(avdd_slow)-v(xslow.c2_n)+abs(vce-(v(avdd_slow)-v(xslow.c2_n))))/2
let vce = (vce+v(xslow.m3_n)-v(xslow.xmaster3.e1)+abs(vce-(v(xslow.m3_n)-v(xslow.xmaster3.e1))))/2
let vce = (vce+v(xslow.m3_p)-v(xslow.xmaster3.e1)+abs(vce-(v(xslow.m3_p)-v(xslow.xmaster3.e1))))/2
let vce = (vce+v(xslow.m3_n)-v(xslow.xmaster3.e2)+abs(vce-(v(xslow.m3_n)-v(xslow.xmaster3.e2))))/2
let vce = (vce+v(xslow.m3_p)-v(xslow.xmaster3.e2)+abs(vce-(v(xslow.m3_p)-v(xslow.xmaster3.e2))))/2
let vce = (vce+v(xslow.xmaster3.e1)-v(xslow.xmaster3.t)+abs(vce-(v(xslow.xmaster3.e1)-v(xslow.xmaster3.t))))/2
let vce = (vce+v(xslow.xmaster3.e2)-v(xslow.xmaster3.t)+abs(vce-(v(xslow.xmaster3.e2)-v(xslow.xmaster3.t))))/2
let vce = (vce+v(xslow.q3_n)-v(xslow.xslave3.e1)+abs(vce-(v(xslow.q3_n)-v(xslow.xslave3.e1))))/2
let vce = (vce+v(xslow.q3_p)-v(xslow.xslave3.e1)+abs(vce-(v(xslow.q3_p)-v(xslow.xslave3.e1))))/2
let vce = (vce+v(xslow.q3_n)-v(xslow.xslave3.e2)+abs(vce-(v(xslow.q3_n)-v(xslow.xslave3.e2))))/2
let vce = (vce+v(xslow.q3_p)-v(xslow.xslave3.e2)+abs(vce-(v(xslow.q3_p)-v(xslow.xslave3.e2))))/2
let vce = (vce+v(xslow.xslave3.e1)-v(xslow.xslave3.t)+abs(vce-(v(xslow.xslave3.e1)-v(xslow.xslave3.t))))/2
let vce = (vce+v(xslow.xslave3.e2)-v(xslow.xslave3.t)+abs(vce-(v(xslow.xslave3.e2)-v(xslow.xslave3.t))))/2
let vce = (vce+v(avdd_slow)-v(xslow.c3_p)+abs(vce-(v(avdd_slow)-v(xslow.c3_p))))/2
let vce = (vce+v(avdd_slow)-v(xslow.c3_n)+abs(vce-(v(avdd_slow)-v(xslow.c3_n))))/2
let vce = (vce+v(xslow.m4_n)-v(xslow.xmaster4.e1)+abs(vce-(v(xslow.m4_n)-v(xslow.xmaster4.e1))))/2
let vce = (vce+v(xslow.m4_p)-v(xslow.xmaster4.e1)+abs(vce-(v(xslow.m4_p)-v(xslow.xmaster4.e1))))/2
let vce = (vce+v(xslow.m4_n)-v(xslow.xmaster4.e2)+abs(vce-(v(xslow.m4_n)-v(xslow.xmaster4.e2))))/2
let vce = (vce+v(xslow.m4_p)-v(xslow.xmaster4.e2)+abs(vce-(v(xslow.m4_p)-v(xslow.xmaster4.e2))))/2
let vce = (vce+v(xslow.xmaster4.e1)-v(xslow.xmaster4.t)+abs(vce-(v(xslow.xmaster4.e1)-v(xslow.xmaster4.t))))/2
let vce = (vce+v(xslow.xmaster4.e2)-v(xslow.xmaster4.t)+abs(vce-(v(xslow.xmaster4.e2)-v(xslow.xmaster4.t))))/2
let vce = (vce+v(out_slow_n)-v(xslow.xslave4.e1)+abs(vce-(v(out_slow_n)-v(xslow.xslave4.e1))))/2
let vce = (vce+v(out_slow_p)-v(xslow.xslave4.e1)+abs(vce-(v(out_slow_p)-v(xslow.xslave4.e1))))/2
let vce = (vce+v(out_slow_n)-v(xslow.xslave4.e2)+abs(vce-(v(out_slow_n)-v(xslow.xslave4.e2))))/2
let vce = (vce+v(out_slow_p)-v(xslow.xslave4.e2)+abs(vce-(v(out_slow_p)-v(xslow.xslave4.e2))))/2
let vce = (vce+v(xslow.xslave4.e1)-v(xslow.xslave4.t)+abs(vce-(v(xslow.xslave4.e1)-v(xslow.xslave4.t))))/2
let vce = (vce+v(xslow.xslave4.e2)-v(xslow.xslave4.t)+abs(vce-(v(xslow.xslave4.e2)-v(xslow.xslave4.t))))/2
let lv_mos_v = -1
let hbt_vce = -1
meas tran lv_mos_v max mos from=5n
meas tran hbt_vce max vce from=5n
if lv_mos_v lt 0 or hbt_vce lt 0
  let valid = 0
end

* figures only from a complete run
if valid eq 0
  echo "div16_tran: a simulation or measurement failed"
  quit 1
end
echo "div16_ratio_2g3 = $&ratio_fast"
echo "div16_ratio_1g25 = $&ratio_slow"
echo "div16_iavdd_ma = $&iavdd_fast"
echo "div16_iavdd_1g25_ma = $&iavdd_slow"
echo "div16_idvdd_ma = 0"
echo "div16_lv_mos_v = $&lv_mos_v"
echo "div16_hbt_vce = $&hbt_vce"
.endc
.end
