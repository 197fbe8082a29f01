Closed loop: sign test of the lead runs before the PFD reset repair
===================================================================

The sign test of the loop testbench judges every reference cycle of a run
from the change of differential filter charge, C1 v(c1) + C2 v(vctl) on each
side, between samples taken a quarter of a reference period ahead of each
reference edge. A cycle counts as a sign error when that step has the wrong
sign or is zero, when the offset of the feedback edge exceeds 20 ps and the
step lies outside a factor of two of the charge expected for that offset,
or when the cycle has other than one UP pulse and one DN pulse. The expected
charge is twice the pump gain times the offset, because the pump moves both
sides. A run whose last offset is not smaller in magnitude than its first
counts one more error. The ten-cycle runs are judged over all ten cycles,
and the 40-cycle step run and the settling run over their first ten.

The pump gain comes from a short deck of the PFD, pump, cmfb and filter on
transistors at the corner, with CML clocks through 3 kohm and ideal 50 uA
references as in the pump testbench. Two cycles with the feedback 80 ps
late and two with it 80 ps early give half the differential charge of a
cycle over its offset.

Runs
----

The test ran once, outside CI, on the design before the repair of the PFD
reset level: the loop testbench of commit 63058b8 with the circuits of that
commit, at typical, schematic, on Debian's ngspice 44.2, with

``LOOP_RUNS="ten_w33_lead ten_w36_lead power_w40" LOOP_DECKS=1 tclsh benches/sim.tcl runs/loop-bench-sign.tcl typical``

where runs/loop-bench-sign.tcl is a link to benches/loop.tcl, so that the run
has its own folder (runs/loop-bench-sign-typical). The run took 4013 s of
CPU and 74 minutes of wall time, one deck at a time beside another hand run
of the testbench on a loaded machine. The pump gain deck gave
24.52 uA (24.59 uA with the feedback late, 24.45 uA with it early), so an
80 ps offset should move about 3.9 fC.

.. list-table:: Lead runs before the PFD repair (typical, schematic)
   :header-rows: 1

   * - Run
     - Initial offset (ps)
     - Last offset (ps)
     - First cycle charge (fC)
     - Expected (fC)
     - Pulses in the first cycle
     - Sign errors
     - Count errors
     - CPU (s)
   * - W = 33, lead
     - 75.7
     - -179.8
     - 100.71
     - 3.71
     - UP 1, DN 0
     - 3
     - 0
     - 606
   * - W = 36, lead
     - 75.9
     - -166.0
     - 91.94
     - 3.72
     - UP 1, DN 0
     - 3
     - 0
     - 619
   * - W = 40, lead (power run)
     - 75.9
     - -150.7
     - 81.73
     - 3.72
     - UP 1, DN 0
     - 4
     - 0
     - 694

Every run fails the test, as it must before the repair. In each of them the
feedback flip-flop misses the first feedback edge after the release, so the
first cycle has an UP pulse and no DN pulse and moves 22 to 27 times the
expected charge. UP then stays high into the second cycle, which has a DN
pulse and no UP pulse and again moves far more than its offset asks for.
The runs start with the reference about 76 ps ahead of the feedback and end
with the feedback 150 to 180 ps ahead of the reference, which counts once
more. At W = 40 the third cycle also moved 0.68 fC against
2.05 fC expected with the feedback 41.8 ps ahead, a third of the expected
charge. From
the fourth cycle on, every cycle of the three runs moved within 25% of the
expected charge. Every feedback period was right (no count error).

The initial offsets are about 4 ps short of the 80 ps that the placement
aims at, after the control correction of the failure note on presets from
the ring alone. The control common mode ended 4.3 to 4.5 mV below vcm and
fell at 12.7 to 14.8 mV a microsecond over each run, as in the settling run
of the design review.

The settling run at W = 39 of the same testbench commit (128 reference
cycles, run folder runs/loop-bench-settle-typical, a second hand run with
``LOOP_RUNS=settle_w39``) missed the first feedback edge in the same way,
although the earlier testbench's lead run at W = 39 had kept it. Its first
cycle moved 84.05 fC against 3.78 fC expected from an initial offset of
77.0 ps, with an UP pulse and no DN pulse, and its second cycle had no UP
pulse, so its first ten cycles give 2 sign errors. It ended with an
offset of -10.3 ps after 128 cycles, so the last offset does not count.

The gain deck gives UP and DN gains within 0.6% of each other, so the
excess UP charge that the design review saw in the lead runs against the lag
runs at W = 32, 34 and 39 does not come from the pump's two gains. The lag
runs were not part of this hand run.
