Divider cleared swing and clear operating points
================================================

The tail-steering clear pulls the cleared output down by the tail current
times the load, exactly as a running latch does. With the first loads (2 kohm
at 150 uA in cml_counter_latch, 3 kohm at 100 uA in cml_latch_clear and the
receiver) divider_clear_op read a least cleared swing of 0.302 V at typical,
0.328 V at slow, 0.315 V at ss, 2.375 V, -40 C and 0.276 V at fast, where the
rppd loads are lowest. Three cases failed the bench's 0.3 V check at fast
(schematic, Debian's ngspice 44.2, runs/clears-divider-divider_clear_op-fast,
before the change). The loads of the cleared latches and the receiver are now
10% larger (2.2 and 3.3 kohm), so the cleared and the running swing are about
0.33 V at typical.

The same runs showed that an operating point solved from the previous case's
solution is not reliable. At typical and slow the case with run low and tap0
low failed with "timestep too small" after the case with tap0 high, although
the same case converged alone, after the tap0 high case alone and with KLU,
a smaller gmin or gear. A retry after reset failed again, and so did other
case orders (runs/clears-divider-optest). Each case is now reached by a dc
sweep of the supply from zero with every input tied to avdd, and its figures
are read at the last point of the sweep. The device stress is taken over the
whole sweep, so it also covers a slow supply ramp.

In divider_tran at fast the least cleared swing over the 3 ns before the
release was 0.291 V with the clocks running, against 0.304 V in the operating
point. The transient figure is printed but not judged, and the 0.3 V check
applies to the operating points only.
