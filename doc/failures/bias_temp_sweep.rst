Bias: false operating point in the temperature sweep
====================================================

The first temperature sweep of bias_op ran after the kick transient and found
vbg at 0.80 V with 176 uA in every output, the start-up still pulling pgate
down, over the whole range from -40 to 125 C. The same sweep run first, after
an op, or after a reset found vbg within 1.5 mV of 1.037 V at the typical
corner. An op at 27 C with every node of the false point given as a nodeset
also converged to the normal point, and every supply ramp and enable transient
of bias_start reaches it at all three corners. A 200 uA pull on pgate for
200 ns, which drove every output to between 140 and 210 uA, also ended at the
normal point at every corner (run by hand, not kept as a deck).

The false point is taken to come from the state that the sweep inherits from
the transient. The deck now resets the circuit before the sweep. Moving the
start-up sense from vbg to vcas was tried on the way and dropped. The sweep
after the transient then found another false point (vbg at 0.49 V), and vcas
is held high while disabled, so the kick would not fire at enable.
