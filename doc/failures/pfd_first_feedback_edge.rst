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
not only after a release.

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

Repair
------

The reset now swings about 0.7 V around the clock crossing, so that the
released rst sits well below the clock low level and the asserted rst well
above the clock high level:

* The reset buffer loads (RD1, RD2) are 7.2 kohm at 100 uA. QD1 and QD2 are
  driven through followers (QE1, QE2), because their collectors would otherwise
  sit 0.6 V below their bases. Cascodes QC1 and QC2 (base at vcas, 0.35 V below
  avdd) keep the buffer device that is off below 1.6 V, which two VBE across it
  would exceed at fast. RD4 is removed and the delay capacitors CD1 and CD2 are
  gone, since the larger swing alone sets the pulse.
* The clocks are shifted 0.24 V below the follower output (RFp, RFn) instead
  of 0.15 V. A 73.5 fF MIM capacitor across each resistor (CFp, CFn) was
  added later to carry the clock edge (PFD clock edge at the latch pairs). Every tail and follower source carries 0.1 V of degeneration, and
  the reference in pfd_bias matches it.
* The rst follower source (QR2) runs at 150 uA so that rst falls fast enough,
  and RR2 takes 0.35 V off its VCE. QR1 and QR3 share a 1.67 kohm collector
  resistor (RR3), because they see the whole rst swing plus a VBE.

The tristate bench prints the released rst below the settled clock low level
and the held rst above the settled clock high level, takes the least master
differential over the 80 ps after every rising clock edge at the latch pair,
and exits non-zero when a master reaches zero there or a first pulse after a
release is longer than 1 ns. The cold point is the slow corner's header at
-40 C (ss, 2.375 V, res, cap and hbt wcs).

=================================== ======= ======= ======= =================
Figure                              typical slow    fast    ss, 2.375 V, -40 C
=================================== ======= ======= ======= =================
released rst below clock low (mV)   170.9   209.5   128.7   190.9
held rst above clock high (mV)      167.3   159.6   159.3   192.8
least master margin (mV)            146.7   151.3   131.2   161.2
first DN pulse after run (ps)       228.7   321.6   171.0   240.6
first UP pulse after run (ps)       339.0   437.2   276.0   349.8
reset pulse, zero offset (ps)       233.5   328.2   174.3   244.3
release of run (ps)                 432.9   588.0   340.6   434.2
worst HBT vce (V)                   1.481   1.492   1.570   1.522
least tail or source vce (V)        0.450   0.468   0.465   0.138
settled flop tail vce (V)           0.630   0.683   0.657   0.325
MH1, MH2 drain to bulk (V)          1.498   1.452   1.493   1.629
supply current, running (mA)        1.258   1.193   1.277   1.257
=================================== ======= ======= ======= =================

The columns are from runs/pfd-t8-typical, runs/pfd-t10-slow, runs/pfd-t10-fast
and runs/pfd-t9-cold (schematic, Debian's ngspice 44.2), with the cells of the
repair before CFp and CFn and the present bench. The note on the PFD clock
edge at the latch pairs gives the same figures with the capacitors. Every case, including the run and hold releases, took the first
feedback edge at all four points.

Two figures miss their limits at ss, 2.375 V, -40 C. The least tail VCE of
0.138 V is that of the flop tails (QM6, QS8) while the clock pair crosses,
when the tail node falls by about half the clock swing. With the clocks
settled the same tails keep 0.325 V. The rst follower source QR2 keeps
0.28 V at its least there, short of 0.3 V by the RR2 drop that the fast corner
needs for the overshoot of rst after the release of hd. MH1 and MH2 see 1.63 V
drain to bulk while hd is parked at the released rst, above the HV model's
VDB_MAX of 1.6 V, and are listed with that reason in pfd_reset. The reset
pulse at slow is 328 ps, longer than the 200 ps of the plan. The seven cases
of the bench find a common operating point at fast only with rshunt=1e10
(100 pS at every node), although each case alone converges without it.
