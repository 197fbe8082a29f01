CML to CMOS converter: duty cycle at the fast corner
====================================================

The first cml2cmos gave a duty cycle of 51.3% at 145 MHz at the fast corner and
a delay near 500 ps. The 11.4 kOhm level-shift resistors and the gate load of the
comparator pair slowed both edges, and the mirror-loaded comparator rose more
slowly than it fell.

A 40 fF MIM capacitor across each level-shift resistor carries the edge to the
gates, and the first inverter after the comparator has its threshold raised
(0.3 um NMOS, 1.5 um PMOS) to balance the slow rise of the comparator output.
