PFD held reset above the HBT collector-emitter limit
====================================================

The first held reset cut the tail of the reset buffer (QD3 in pfd_reset) by
driving about 430 uA from avdd through an HV PMOS and 2.9 kohm into its
degeneration node, so that r_p rose to avdd and rst stayed asserted. With no
current in the buffer pair its emitter node, and with it the collector of QD3,
floated up to 2.16 V. When run or hold was released the degeneration node fell
back to 0.2 V before QD3 had pulled its collector down, and QD3 saw 1.91 V
collector to emitter for about 100 ps at typical (schematic, release case of the PFD
tristate bench, benches/pfd/pfd_tran.sp). The pump bench showed 1.92 V at its hold
release. Any held state that cuts a single-level tail leaves its collector one
small VBE below avdd, so the tail passes through this voltage whenever it turns
on again, however slowly it is released.

Fix
---

Every tail now keeps its current while held. A second emitter follower (QR3)
is placed beside QR1 on rst, with its base on hd. While run is low or hold is
high, MH1 or MH2 pulls hd to avdd and QR3 holds rst at its asserted level, while
the gate and buffer go on following UP and DN. Otherwise RH1 (29 kohm) parks hd
at rst, so QR3 is off without a reverse base-emitter voltage, and MH1 and MH2
stay below 1.2 V drain to bulk. The cost is the RH1 current of about 27 uA while
held and some extra capacitance on rst.

When MH1 or MH2 turns off, its channel charge lifts hd above avdd and rst
overshoots its asserted level by up to 0.25 V for about 100 ps. This raised the
collector of the rst follower source QR2 to 1.57 V collector to emitter at fast
(schematic, PFD tristate bench at fast, before RR2 was lengthened), so RR2 now takes
0.38 V instead of 0.3 V. A longer RR2 (0.45 V) left the fast operating point of
the tristate bench without convergence.

The figures below are from the schematic, PFD tristate bench and PFD operating
point bench, ngspice 44.2.

========================== ========= ========= ================================
Figure                     typical   fast      bench
========================== ========= ========= ================================
worst HBT vce              1.455 V   1.532 V   pfd_tran.sp
reset pulse, zero offset   203.6 ps  151.9 ps  pfd_tran.sp
release of run             329 ps    261 ps    pfd_tran.sp
release of hold            399 ps    331 ps    pfd_tran.sp
MH1, MH2 drain to bulk     1.08 V    1.11 V    pfd_tran.sp
supply current, held       1.118 mA  1.132 mA  pfd_tran.sp
========================== ========= ========= ================================

The hold inverter (MI1, MI2) still swings from vss to avdd and sees up to
2.68 V drain to bulk at fast, above the HV model's VDB_MAX of 1.6 V. Both
devices are listed with this reason in pfd_reset.
