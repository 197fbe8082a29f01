Bias: HBT stacks holding the supply while disabled
==================================================

With en low and every current off, the cascoded HBT stacks of the bandgap and
of the vcm input pair had their middle nodes near vss and their top nodes near
avdd. Q3 and Q4 of the bandgap showed a collector-emitter voltage of 2.5 V at
the typical corner and 2.64 V at the fast corner in bias_start.

While disabled, R4 is now opened by M3, and a switched divider (M13, R6, R7
and M14) holds vcas at 0.76 avdd. The cascode emitters then rest near 1.2 V and
each device of a stack holds about half the supply. The reference side of the
vcm pair gained its own cascode (Q3) for the same reason.

Two wake-up effects then showed up. vcas fell towards vss for 20 ns after en
rose, until its mirror unit came on, and the core stacks again held the supply.
A 3.7 pF capacitor on vcas (C1) bridges that gap. vbg also rises by 1 V in a
few nanoseconds, and the collector-base capacitance of the eight-unit Q2 lifted
its collector c2 to 1.74 V while the emitter was still at vss, for 1.71 V
across Q2 at the fast corner. C2 and C3 (0.34 pF) on the cascode emitters hold
them down. The worst HBT voltage of bias_start is now 1.59 V enabled and
1.60 V disabled, both at the fast corner.
