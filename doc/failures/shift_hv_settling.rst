Level shifters: hv_shift too slow at the slow corner
====================================================

The first hv_shift, with 2 um HV NMOS pull-downs and 0.3/1 um HV PMOS
cross-coupled loads, settled in 2.75 ns at the slow corner. The weak loads made
the falling output slow, since the low node of the latch is pulled up only
through them.

The pull-downs are now 4 um and the loads 0.6/0.4 um. At the slow corner the
output settles in about 1.4 ns, and the static current stays in the leakage
range.
