divider clear with tap0 static, operating points with run low and run high
.include header.spice
.include cells.spice
.include spice/divider.spice
* rshunt gives the cut-off emitter nodes of cleared latches a dc path
.option sparse rshunt=1e9
.param balanced=2.3464 clock_state=0 run_state=0

* tap0 through 1 kohm, balanced as the ring's dc point leaves it (0), high (1) or low (-1)
vsupply avdd 0 {vdd}
iib avdd ib 50u
vclock_p up 0 {clock_state == 0 ? balanced : (clock_state > 0 ? vdd : vdd - 0.3)}
vclock_n un 0 {clock_state == 0 ? balanced : (clock_state > 0 ? vdd - 0.3 : vdd)}
rclock_p up clk_p 1k
rclock_n un clk_n 1k

* m5 high from a cml stage
rm5_p avdd m5_p 3k
vm5_n avdd un5 0.3
rm5_n un5 m5_n 3k

vrun run 0 {run_state * vdd}

xdut avdd 0 ib clk_p clk_n m5_p m5_n run tc_p tc_n divider

* selector window flip-flop input
xqp avdd tc_p ep 0 npn13G2 Nx=1
xqn avdd tc_n en 0 npn13G2 Nx=1
rp ep 0 10k
rn en 0 10k

.control
set failures = 0
set worst_swing = 10
set worst_tail = 0
set worst_drain = 0
set worst_vdb = 0

* run low, tap0 balanced, high and low
foreach state 0 1 -1
  alterparam clock_state = $state
  reset
  destroy all
  let swing = -1
  let tail = -1
  let drain = -1
  let vdb = -1
  op
  let swings = vector(10)
  let tails = vector(10)
  let drains = vector(10)
  let vdbs = vector(10)
  let swings[0] = v(xdut.r0_n) - v(xdut.r0_p)
  let tails[0] = v(xdut.xreceive.ts)
  let drains[0] = v(xdut.xreceive.t)
  let vdbs[0] = v(avdd) - v(xdut.xreceive.pd)
  let swings[1] = v(xdut.rm_n) - v(xdut.rm_p)
  let tails[1] = v(xdut.xsync_master.ts)
  let drains[1] = v(xdut.xsync_master.t)
  let vdbs[1] = v(avdd) - v(xdut.xsync_master.pd)
  let swings[2] = v(xdut.rs_n) - v(xdut.rs_p)
  let tails[2] = v(xdut.xsync_slave.ts)
  let drains[2] = v(xdut.xsync_slave.t)
  let vdbs[2] = v(avdd) - v(xdut.xsync_slave.pd)
  let swings[3] = v(xdut.am_n) - v(xdut.am_p)
  let tails[3] = v(xdut.xa_master.ts)
  let drains[3] = v(xdut.xa_master.t)
  let vdbs[3] = v(avdd) - v(xdut.xa_master.pd)
  let swings[4] = v(xdut.a_n) - v(xdut.a_p)
  let tails[4] = v(xdut.xa_slave.ts)
  let drains[4] = v(xdut.xa_slave.t)
  let vdbs[4] = v(avdd) - v(xdut.xa_slave.pd)
  let swings[5] = v(xdut.bm_n) - v(xdut.bm_p)
  let tails[5] = v(xdut.xb_master.ts)
  let drains[5] = v(xdut.xb_master.t)
  let vdbs[5] = v(avdd) - v(xdut.xb_master.pd)
  let swings[6] = v(xdut.b_n) - v(xdut.b_p)
  let tails[6] = v(xdut.xb_slave.ts)
  let drains[6] = v(xdut.xb_slave.t)
  let vdbs[6] = v(avdd) - v(xdut.xb_slave.pd)
  let swings[7] = v(xdut.cm_n) - v(xdut.cm_p)
  let tails[7] = v(xdut.xc_master.ts)
  let drains[7] = v(xdut.xc_master.t)
  let vdbs[7] = v(avdd) - v(xdut.xc_master.pd)
  let swings[8] = v(xdut.c_q_n) - v(xdut.c_q_p)
  let tails[8] = v(xdut.xc_slave.ts)
  let drains[8] = v(xdut.xc_slave.t)
  let vdbs[8] = v(avdd) - v(xdut.xc_slave.pd)
  let swings[9] = v(xdut.mf_n) - v(xdut.mf_p)
  let tails[9] = v(xdut.xmodulus.ts)
  let drains[9] = v(xdut.xmodulus.t)
  let vdbs[9] = v(avdd) - v(xdut.xmodulus.pd)
  let swing = vecmin(swings)
  let tail = vecmax(tails)
  let drain = vecmax(drains)
  let vdb = vecmax(vdbs)
  echo "run low, tap0 state $state"
  print swings
  print tails
  print v(tc_n) - v(tc_p) v(xdut.a_p) v(tc_p) v(tc_n) v(xdut.xa_slave.pd) v(xdut.xa_slave.rg) i(vsupply)
  if swing lt 0.3
    let count = $failures + 1
    set failures = "$&count"
  end
  if swing lt $worst_swing
    set worst_swing = "$&swing"
  end
  if tail gt $worst_tail
    set worst_tail = "$&tail"
  end
  if drain gt $worst_drain
    set worst_drain = "$&drain"
  end
  if vdb gt $worst_vdb
    set worst_vdb = "$&vdb"
  end
end

* run high, where the operating point must still converge with tap0 static
set high_failures = 0
foreach state 0 1 -1
  alterparam run_state = 1
  alterparam clock_state = $state
  reset
  destroy all
  let converged = 0
  op
  let converged = 1 + 0 * v(tc_p)
  echo "run high, tap0 state $state"
  if converged eq 1
    print v(xdut.a_n) - v(xdut.a_p) v(xdut.b_n) - v(xdut.b_p) v(xdut.c_q_n) - v(xdut.c_q_p) v(xdut.mf_n) - v(xdut.mf_p) v(tc_n) - v(tc_p) i(vsupply)
  else
    let count = $high_failures + 1
    set high_failures = "$&count"
  end
end

echo "divider_clear_swing_v = $worst_swing"
echo "divider_clear_failures = $failures"
echo "divider_clear_tail_v = $worst_tail"
echo "divider_clear_tail_drain_v = $worst_drain"
echo "divider_clear_hv_vdb_v = $worst_vdb"
echo "divider_run_high_op_failures = $high_failures"
if $failures gt 0
  quit 1
end
quit 0
.endc
.end
