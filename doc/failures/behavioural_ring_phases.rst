Behavioural loop: ring phases from separate oscillators
=======================================================

The first behavioural ring was eight d_osc instances on the same control
voltage, with initial phases 45 degrees apart. Their edges drifted from the
ideal spacing by 0.1 to 0.8 ps, and the error depended on where the time steps
fell. Adding one probe to the deck raised the period errors at word 39 from 0
to 139 and the static phase error to ±0.8 ps, with the pattern repeating every
four feedback cycles.

The ring is now one d_osc at eight times the ring frequency clocking a
four-flop Johnson counter, whose true and inverted outputs are the eight
phases. Every phase takes its edges from the same oscillator through the same
flop delay. At word 39 the phases then lie within 0.001 ps of their ideal
spacing, and every feedback period after settling is 3200.000 ps.
