Closed loop: no operating point for the whole IP
================================================

The loop bench (benches/loop.tcl) instantiates the whole IP, serfrac, and must
start each run from a state with its control voltages preset. No run of the
whole IP has reached that state yet, so the bench is not in the sign-off
configuration and its rows stand in the pending list.

What was run, at the typical corner, with the netlists of 08:20 to 09:40 on
the day the loop was first assembled:

* The dc operating point of the whole IP fails. Dynamic and true gmin stepping
  and source stepping all fail, and ngspice's transient fallback did not end
  within 10 minutes. The same happens with the HBT self-heating switched off
  (selft=0 on every npn13G2, tried on a copy of the netlist only), so the
  cause is not the thermal node. The divider, accumulator and div16 benches
  already start with ``uic`` from a supply ramp for the same reason (see the
  note on the divider's operating point).
* A power-up from zero with ``uic`` and a 1 ns supply ramp stops between 57 and
  68 ns with "timestep too small" in the emitter follower Q2 of cml2cmos_core,
  under the plain and the damped trapezoidal rule (xmu=0.49), under gear, and
  with both the sparse and the KLU solver. The converter's own bench does not
  stop, and neither does a reduced deck of bias, div16 and cml2cmos driven by a
  CML source. With reltol=1e-4 and trtol=1 the power-up reaches 80 ns, at about
  10 s of CPU time a nanosecond (765 s).
* An operating point with every node of that power-up's last point given as
  .ic fails at the first time point (released nodes jump), and the same values
  given as .nodeset send Newton to NaN. With ``uic`` and every node's .ic, the
  run stops at its first time point, because the devices' internal nodes
  cannot be set and start at zero.

The power-up also showed two faults of the design, both in the design review
table: with hold set, vcm rises from 1.2 V to about 1.54 V while the PFD holds
UP and the pump drives into the hold switches, and the first feedback period
after run is released is 4T at every word.

Each block was then given its own operating point with the bias block in
place, its other bias outputs into 10 kohm and its CML inputs held at static
levels through 1 kohm. Ring, selector, accumulator, div16, pump and filter,
output driver, refbuf, cml2cmos and the shifters converge. The divider and
the PFD do not, under the sparse and KLU solvers and with a larger gmin. In
that test both PFD clocks sat high, where set and reset of the tristate PFD
fight each other, so the PFD case may be the test's own. The divider case is
not explained yet.

The ways still open are a start from one power-up kept as an ngspice snapshot
(snsave, snload and resume, with the sources altered between runs), which
needs a preset of the control through the design's own hold and pump paths,
and finding the latch whose operating point diverges, block by block with the
bias in place.
