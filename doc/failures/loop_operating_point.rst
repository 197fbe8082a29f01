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
reset while run is low, and each of those blocks finds its own operating
point with the bias block in place (selector and PFD operating-point decks,
typical). The divider's latches are not cleared yet.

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
* A power-up from 0 V cannot stand in. With the filter preset by .ic under
  uic the preset charge drains through the pump's junctions while the
  supplies ramp, and the control falls to 0.6 V within 2 ns. The bias
  delivers no pump current for the first 30 ns (its reference mirror sits
  at 0.16 V at 2 ns and 0.31 V at 28 ns), so every run would need a long
  power-up.

What does work
--------------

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

Clear the divider's latches, then build the operating point up block by
block from the converging subset (each added block given .nodeset values
from its own operating point), or start from every node of a long settled
power-up given as .ic without uic, which is recorded here as a departure
from the start that the review asked for if it is used.
