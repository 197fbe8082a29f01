Divider run receiver
====================

The first receiver for run switched the tail with an HV PMOS from out_p into
the tail node through 9 kohm. With run low the 1 um PMOS dropped 0.6 V, so
only about 70 uA of the 100 uA tail was taken from the pair and the output
swing was 0.14 V instead of 0.3 V. A stronger PMOS would instead have raised
the tail node until the LV NMOS tail saw more than 1.32 V.

The PMOS now drives about 150 uA into the tail's degeneration resistor. The
source node rises to about 0.33 V, the tail NMOS is nearly cut off, and out_p
is pulled 0.4 V below out_n without any node near the LV limit. The clearable
latch of the accumulator uses the same circuit.
