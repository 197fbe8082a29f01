Closed loop: presets from the ring alone miss in the whole IP
=============================================================

The loop testbench takes its presets from decks of the ring alone at the
corner: the ring with its phase and tap buffers, two follower inputs with
their wire on every phase and three on tap0, its current from vbg over an
rppd resistor and its control through 6 kohm, as the ring block testbench
builds it. The band is the one whose centre is nearest W/8 times f_ref, and
the control comes from a parabola through three of the band's five points at
-0.4, -0.2, 0, +0.2 and +0.4 V.

In the whole IP that control leaves the ring well off the target. At W = 39
and typical the ring alone puts band 5 at 1.5630 GHz at 0 V and asks for
-0.0747 V, and the pre-run of the whole IP at that control measured the
output 5987 ppm slow before the release of run (run folder
runs/loop-bench-settle-typical, typical, schematic, Debian's ngspice 44.2).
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
feedback edge and the reference placed on it are scaled alike. At W = 39 the
control moved from -0.0747 to -0.0575 V and the release 53.9 ps earlier.
The initial offset that each run prints shows how well the scaled placement
holds. The behavioural settling run keeps the preset of the ring alone,
because its ring is fitted to those decks.
