Closed loop: no operating point for the whole IP
================================================

The loop bench (benches/loop.tcl) starts every run from the dc operating
point of the whole IP with run low, with initial conditions only on the
filter capacitors (the preset control) and on one ring node. ngspice has not
found that operating point yet, so the bench stops at its first run and the
rows lock_typical, lock, lock_count, lock_sign and power stand in the pending
list.

Cause, as far as it is known
----------------------------

The first build had latches with no dc state (the divider's holding latches,
the sixteen window latches and the PFD's flip-flops while the clocks are
static). The window latches are now cleared by run and the PFD is held in
reset while run is low. The selector's and the PFD's own operating-point
decks converge, with their clocks driven from sources. With bias, shifters
and the divider or the selector alone, and the clocks held at the ring's
balanced level, the operating point fails, and so it does for the divider
with its clocks 0.15 V apart. The divider's latches are not cleared yet.

A dc sweep of the supply of the three feedback blocks alone (divider,
selector, accumulator on their own avdd source, swept from 0 V with the rest
of the IP at 2.5 V, sparse solver) shows where it goes wrong. With the ring
driving their clocks the sweep fails at 1.46 V, and in the steps before that
the latch pairs of the divider and the accumulator drift apart while their
clock sits at the ring's balanced level (divider bm from -7 to -14 mV). With
the selector's and divider's clocks held by sources at the ring's balanced
level instead, the sweep reaches 2.5 V in 53 s of CPU, which is the dc
solution of the IP except for the ring's load by those clock inputs. Its
states are the cleared ones: tc, m5, w7 and fb low, the pointer at 0, the
divider's a, b and run synchroniser low, vcm at 1.2011 V.

The whole IP still fails. Every run below is at typical on Debian's ngspice
44.2, with run low, the schematic of the commit that holds this note and the
old divider.

* The operating point fails under dynamic, true and spice3 gmin stepping
  (also with 200 steps) and under source stepping, with the KLU and the
  sparse solver, with gmin raised to 1e-9, with rshunt of 1e9 and 1e8, with
  self-heating switched off on every HBT (selft=0 on a copy of the netlist),
  with .nodeset on the five holding latches of the divider, with .nodeset on
  every node from the last point of a 40 ns power-up, and with the ring's
  nodes or the selector's and accumulator's latch outputs forced by .ic.
* The transient operating point (optran) stops at its first step with KLU,
  and with the sparse solver it ran for more than 15 minutes of CPU time
  without ending.
* Removing blocks from a copy of the top level: with the divider, selector
  and accumulator removed (fb held by a source) the operating point
  converges with the sparse solver and fails with KLU. Adding back the
  selector alone (tc and the pointer held by sources) or the accumulator
  alone makes it fail again, with run low and with run high. The failure is
  therefore not the clear of those latches. With the PFD removed as well as
  the three feedback blocks it converges under KLU's gmin stepping.
* .nodeset does not carry a solution into the operating point here: the
  plain Newton iteration fails even from the exact operating point of decks
  that converge without nodesets, and seeding the whole IP with the sweep's
  solution above (2869 nodes, both solvers) failed too.
* A power-up from 0 V cannot stand in. With the filter preset by .ic under
  uic the preset charge drains through the pump's junctions while the
  supplies ramp, and the control falls to 0.6 V within 2 ns. The bias
  delivers no pump current for the first 30 ns (its reference mirror sits
  at 0.16 V at 2 ns and 0.31 V at 28 ns), so every run would need a long
  power-up.

What does work
--------------

A start from every node of a settled power-up does run. A 300 ns power-up
from 0 V with hold high (KLU, 1505 s of CPU) ends with the bias settled and
vcm at 1.2011 V. With every node of its last point given as .ic, except the
filter's, which carry the preset, and no uic, KLU's gmin stepping reaches the
operating point and a 10 ns transient follows (376 s of CPU in all, most of
it in the operating point). The ring runs from the start and fb stays low.
The control moves 30 mV on one side within the first 0.6 ns and recovers
toward the C1 voltage with the filter's 7 ns ripple pole, because nodes next
to the filter keep their power-up values. This start places .ic on every
latch, which the review's start does not allow, and it costs a 25 minute
power-up a corner and five minutes a run, so it is recorded here and not
used by the loop bench.

Bias, pump, cmfb and filter alone, started from their operating point with
the preset forced by .ic and the PFD's outputs idle, hold vcm at 1.201 V and
the control within 0.1 mV of the preset over 200 ns. The collapse of the
control to about 0.2 V seen in the first closed loop came from the
power-up start, not from the cmfb.

A 40 ns power-up of the whole IP runs on ngspice 44.2 with uic and a 1 ns
supply ramp (158 s of CPU), and the sparse solver costs about 1.4 times
KLU's CPU time in transient (12 ns of power-up, 74 s against 51 s).

Next steps
----------

Clear the divider's latches first, and give every latch a clear that wins
with its clock at the ring's balanced level, since that is where the sweep
shows the pairs drifting. If the operating point still fails, the start from
a settled power-up above is the one known to run.
