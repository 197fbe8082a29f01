PFD clock level shift and the feedback duty cycle
==================================================

Failure
-------

On the circuit of commit e11b68b the ten-cycle lag run of the loop bench at
slow gave two sign errors, against none allowed (make loop-slow, schematic,
Debian's ngspice 44.2). From -80.9 ps its cycles moved only part of
the charge that the pump gain gives for their offset (0.44 to 0.70), and
the 40-cycle lead run ended at -18.2 ps. Before the static phase repair
(commit ba25028) the same lag run moved 0.73 to 0.89 of that charge and
gave no sign error (hand run of the lag run alone, schematic).

Cause
-----

Each PFD flip-flop shifts its clock down through RF, with CF across it to
carry the edge, into four level sinks and the bases of five latch devices.
After the static phase repair RF was 4.8 kohm at 50 uA, CF was 10 um
square, and four sinks and four slave clock devices loaded that node, so
the level shift settled with a time constant of roughly a nanosecond (an
estimate from RF, CF and the node's load, not a measurement). The level of
the clock node just before a rising edge then depended on how long the
clock had been low.
In the whole IP the feedback is a window of one ring period, high for 658 ps
of the 3.2 ns reference period (20%), while the reference is high for half
of it. The pump bench drives both inputs at 50% and so does not see it.

A copy of the pump bench with the feedback at 20% duty, nominal at slow
(signoff sim of bench pump, schematic), put the point of zero charge at:

* -10.9 ps on the circuit of e11b68b;
* -3.6 ps on the circuit of ba25028;
* -1.4 ps on the circuit built now.

Fix
---

RF is 1.2 kohm (rppd 2 by 8.9 um) at 200 uA, so the clock still sits 0.24 V
under the asserted reset. The four sinks share 200 uA at the reference
density, under 0.1 V of degeneration (RT, rppd 2 by 3.62 um). CF is back to
7 um square. The PFD draws 1.99 mA at typical, against 1.53 mA before
(pump bench, schematic).

The faster level shift raised the pump gain that the model bench measures
by 2.2% at slow (25.46 to 26.02 uA), which put the largest bandwidth at
slow at 7.59 MHz, against 7.5 MHz. The reset capacitors CA_p and CA_n were
therefore enlarged from 2.4 to 3.2 um square, which lengthens the reset
pulse. Tried at 2.4, 3.2, 3.4 and 3.8 um, the model bench gave a peaking at
fast of 1.916, 1.967, 1.981 and 2.009 dB, and at slow a largest bandwidth
of 7.59, 7.32 and 7.26 MHz for 2.4, 3.2 and 3.4 um (signoff sim of bench
model, schematic; the slow run at 2.4 um had RF at 9.07 um). At 3.2 um the
model bench's gain is 25.18 uA at slow and 27.19 uA at fast.

With RF at 8.9 um the circuit is the one built now. A first trial with RF
at 9.07 um found no operating point in the model bench's fast-mode pump
deck at fast. In hand runs of that deck RF at 9.3 um and RT at 3.5 and
4.0 um failed as well, while RF at 8.9 um and RT at 3.7 um converged. That
deck starts from ngspice's own operating point, which is fragile for this
circuit.

Result
------

On the circuit built now, the step and lag runs at W = 39 gave no count and
no sign error at any corner. The lag run at slow moved from -80.9 to
-24.3 ps in ten cycles, and the lead runs ended at 5.6, 5.5 and 2.1 ps at
typical, slow and fast (hand runs of the loop bench's step and lag runs,
schematic). The sign-off run of commit cfac477 gave the same figures, and
no count or sign error in any of its transistor runs. With the transistor
runs' slow positive tail, the model's step response now differs from the
W = 39 step run by 20.25, 19.73 and 15.24% of the step at typical, slow and
fast, so the agreement row stays unmet at typical.
