Accumulator: follower sinks at the fast corner
==============================================

The accumulator's followers (cml_follower for the clock, cml_follower_lp for
the strobe, the word bits and the adder's select levels) first relied on their
own drop across the sink resistor to keep the LV sink's drain below 1.32 V.
The accumulator bench, which counts drain to bulk, found the drain of the high
side at 1.33 V in steady running at fast and 1.396 V just after run is
released (xdut.xshift_strobe, and the k1 and k2 followers at 1.395 V), against
1.27 V at typical and 1.18 V at slow (runs/word-register-*-c and
runs/word-register-fast-e, schematic, Debian's ngspice 44.2, after the start
window). The earlier accumulator bench left the bulk pairs out and read 1.21 V
at typical.

This is the follower sink fault of the divider (serfrac design review, B21).
The shared leaves now hold each sink's drain under an HBT cascode, and the
accumulator clocks its cleared latches through cml_clock_follower, as the
divider does. With them the worst LV device inside the accumulator reads
0.962, 1.027 and 0.964 V at typical, slow and fast after the start window
(runs/word-register-*-merged).

In the start window, which the bench prints but does not judge, the new
cascodes see up to 1.566, 1.534 and 1.634 V from collector to emitter at
typical, slow and fast (the clock follower and the strobe follower) during the
1 ns supply ramp from zero. The fast figure is above 1.6 V. Whether a real
supply ramp with the bias block's start-up reaches it is not simulated here.
