Accumulator clear
=================

The first clearable latch drove 250 uA through an 8 um HV PMOS into the tail
degeneration. The typical bench showed two faults. The cleared output sat
0.75 V below avdd, so the followers of the k and n5 synchronisers had 1.53 V
collector to emitter, which would exceed 1.6 V at the fast corner. The
2.5 V step of run also coupled through the large PMOS into q_p and q_n, and a
follower sink NMOS reached 1.41 V for a few tens of picoseconds.

The clear current is now about 150 uA from a 3 um PMOS (q_p 0.41 V below
avdd), and the PMOS gate is fed through 20 kohm so that the edge of run no
longer kicks the latch outputs above avdd.
