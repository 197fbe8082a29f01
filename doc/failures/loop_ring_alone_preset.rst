Closed loop: presets from the ring alone miss in the whole IP
=============================================================

The loop testbench takes its presets from decks of the ring alone at the
corner: the ring with its phase and tap buffers, two follower inputs with
their wire on every phase and three on tap0, its current from vbg over an
rppd resistor and its control through 6 kohm, as the ring block testbench
builds it. The band is the one whose centre is nearest W/8 times f_ref, and
the control comes from a parabola through three of the band's five points at
-0.4, -0.2, 0, +0.2 and +0.4 V.

In the whole IP that control leaves the ring well off the target. The
pre-runs of the whole IP measured the output before the release of run
(typical, schematic, Debian's ngspice 44.2, testbench of commit 63058b8):

.. list-table:: Presets from the ring alone in the whole IP (typical, schematic)
   :header-rows: 1

   * - W
     - Band
     - Control from the ring alone (V)
     - Whole IP at that control (ppm)
     - Corrected control (V)
     - Run folder
   * - 33
     - 3
     - -0.0185
     - -4790
     - -0.0047
     - runs/loop-bench-sign-typical
   * - 36
     - 4
     - -0.0412
     - -5379
     - -0.0257
     - runs/loop-bench-sign-typical
   * - 39
     - 5
     - -0.0747
     - -5987
     - -0.0575
     - runs/loop-bench-settle-typical
   * - 40
     - 5
     - -0.0009
     - -4937
     - 0.0137
     - runs/loop-bench-sign-typical

The three band centres that the ring alone gives at typical (1.2974, 1.4264
and 1.5630 GHz for bands 3, 4 and 5) also sit 0.3 to 0.45% above the whole
IP's own tuning runs of commit 56b6f3c (1.293, 1.421 and 1.556 GHz).

A frequency error of 0.6% moves the feedback edge by about 19 ps in every
reference cycle. The ten-cycle runs with a lead would then drift away from
the reference faster than a correct pump brings them back, and their last
offset would exceed the first whatever the PFD does, so the sign test could
not pass on a correct design.

Cause
-----

Not found. The ring alone differs from the ring in the IP in its current
(an ideal copy of vbg over rppd against the bias block's mirror), its loads
(follower models against the divider, selector, driver and div16 inputs) and
the source of its control (6 kohm against the pump, cmfb and filter). No deck
was run to separate them.

Fix in the testbench
--------------------

The pre-run measures the output frequency before the release, and the runs
take the control corrected once along the slope of the local parabola. The
ring then runs at W/8 times f_ref, and every ring edge from the start (a
fixed offset on one ring node at t = 0) moves in proportion to the period. The
runs therefore release run at the pre-run's release time scaled by the same
ratio, so that the release meets the ring at the same phase, and the first
feedback edge and the reference placed on it are scaled alike. The release moved 43 to 54 ps earlier. The corrected controls lie within
1 mV of those that the earlier testbench found from tuning runs of the whole
IP and a second pre-run (commit 56b6f3c). The lead runs at W = 33, 36 and 40
started 75.7 to 75.9 ps ahead against the 80 ps aimed at, so the scaled
placement lands about 4 ps short. The behavioural settling run keeps the preset of the ring alone,
because its ring is fitted to those decks.
