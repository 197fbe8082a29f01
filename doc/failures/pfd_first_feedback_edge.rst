PFD: first feedback edge after run release missed at fast
==========================================================

In the run release case of the PFD tristate bench (benches/pfd/pfd_tran.sp), run
rises at 6 ns while the reference runs, and the feedback clock stays low until
its first rising edge at 8.1 ns. At the fast corner the feedback flop does not
take that edge. UP rises at 8.09 ns on the reference edge, DN stays low, and UP
only falls at 11.54 ns after the next feedback edge, so the first UP pulse is
3443 ps wide instead of about 245 ps. The next pulse is normal (DN 148 ps on the
11.3 ns feedback edge). At typical the same case gives a first UP pulse of
326 ps, and the hold release case passes at both corners. The figures are from
the schematic on Debian's ngspice 44.2 (runs/helper-benchfaults/tran-fast and
tran-typical).

A probe of the run release case alone (runs/helper-benchfaults/probe-fast and
probe-typical, a copy of that case with its nodes written out, not kept as a
bench) points to the cause, read from node voltages (the device currents were
not written). The deasserted rst sits at 1.52 V at fast and 1.43 V at
typical, which is the level where ckl_p and ckl_n of the flop cross. During a
rising clock edge the reset transistor of the master (QM5) therefore takes a
share of the master tail and pulls m_p down through QM8, while the clock pair
is still balanced. At fast the master of the feedback flop went from +0.26 V
differential to 0.00 V at 8.20 ns and then resolved low, so DN never rose. On
the next edge (11.3 ns) its least differential was +0.06 V and it recovered.
At typical the same two edges came down to +0.03 V and +0.11 V. At the first
edge rst was about 4 mV and hd 7 mV higher than at the next, as both still
settle after the release, which is the likely reason that edge tips.

The later edges come close as well, so the margin is small at both corners and
not only after a release. The deasserted rst must sit clearly below the clock
crossing level, or the reset must be kept off the master tail while the clock
switches. The cells are unchanged and the fix is open.

At fast the tristate bench prints the 3443 ps first pulse, reports the late UP
pulse of the case as a failed measure (UP has no rising edge after 10.4 ns)
and exits non-zero.

A trial with the reset buffer swinging 0.4 V (loads of 4 kohm, delay
capacitors 1.7 um square) set DN on that edge at all three corners, with the
released rst 80 mV below the clock crossing at typical and 54 to 58 mV at
fast, and the tristate bench with its cases held by run until 0.5 ns passed at
every corner. The PFD operating-point deck then found no operating point at
fast in three of its four points, although the held state exists (1.262 mA
from the PFD supply in the point that converged, as before). Which device
first goes to NaN was not found, so the trial is kept on branch pfd-level-2
and not in the design (runs/helper-pfdlevel2 of that branch, schematic,
ngspice 44.2).
