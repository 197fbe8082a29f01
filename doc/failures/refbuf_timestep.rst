Reference buffer: time step too small in the load gate
======================================================

The refbuf bench stopped at 18.6 ns with "timestep too small" in an HBT of the
CML gate that loads ref_p and ref_n, first at the slow corner and then at the
typical corner. The same stop was seen in the out_driver bench at the slow
corner. Neither a smaller gmin nor gear integration helped.

The HBT decks now run with reltol=1e-4 and trtol=1, which keeps the truncation
error estimate from taking a step across the edge. The out_driver deck runs
with a 5 ps step, which was enough there.
