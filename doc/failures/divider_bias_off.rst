Divider with the bias off
=========================

With the follower sinks under HBT cascodes and the clears steering the latch
tails, the first cut still overstressed the tails of every gate and latch
whenever ib was off. With no tail current, each tail node follows the highest
base on it less the VBE of a leakage current, and those bases (follower
outputs and latch outputs) sit a small VBE below avdd. The operating points
of the divider with ib at 0 put the tail NMOS of cml_gate 1.43 V above its
bulk at typical, 1.59 V at slow, 1.33 V at fast and 1.07 V at ss, 2.375 V,
-40 C. With run high the released clear HBT of the modulus latch was reversed
by 0.82 V at slow, because its emitter floated with the tail.

These figures come from a hand-run operating-point deck of the divider alone
(schematic, Debian's ngspice 44.2, runs/clears-divider-scratch, not kept),
with tap0 held high and every device terminal checked.

A protection that leans on each tail's own IR drop would fail in the same way
as the old follower sinks, so a standby current was added instead.
cml_standby_bias feeds about 9 uA from avdd into ib through a diode while ib
is off, which keeps every mirror at roughly a tenth of its current. Once ib
runs, a mirror unit of the cell takes the whole standby current and the diode
turns off, so the running mirror ratios do not move. With it the same deck
gave at most 1.15 V on any LV terminal with ib at 0, at every corner and at
ss, -40 C.

The first standby diode was an HBT. Once ib ran, its base-emitter junction sat
reversed by 0.54 to 0.68 V over the corners, so it is now a diode-connected
LV NMOS, which only turns off.
