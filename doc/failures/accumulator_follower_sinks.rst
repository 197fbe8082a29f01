Accumulator: follower sinks at the fast corner
==============================================

The accumulator's followers (cml_follower for the clock, cml_follower_lp for
the strobe, the word bits and the adder's select levels) rely on their own
drop across the sink resistor to keep the LV sink's drain below 1.32 V. The
accumulator bench, which counts drain to bulk, found the drain of the high
side at 1.33 V in steady running at fast and 1.396 V just after run is
released (xdut.xshift_strobe, and the k1 and k2 followers at 1.395 V), against
1.27 V at typical and 1.18 V at slow (runs/word-register-*-c and
runs/word-register-fast-e, schematic, Debian's ngspice 44.2, after the start
window). The earlier accumulator bench left the bulk pairs out and read 1.21 V
at typical.

This is the follower sink fault of the divider (serfrac design review, B21),
and the repair belongs to those shared leaves: a sink whose drain is held by an
HBT cascode, or an HV device. The accumulator takes it over unchanged once the
leaves carry it.
