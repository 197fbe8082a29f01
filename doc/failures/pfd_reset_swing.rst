PFD reset swing: trials on the way to the 0.7 V swing
=====================================================

Every figure below is from the schematic on Debian's ngspice 44.2, PFD
tristate bench (benches/pfd/pfd_tran.sp), run folders runs/pfd-<trial>-<corner>.

Buffer devices off at two VBE
-----------------------------

With QD1 and QD2 driven through followers and no cascode, the buffer device
that is off has avdd on its collector and its emitter two VBE below, 1.65 to
1.7 V at fast by the kit's VBE at 50 and 100 uA. QC1 and QC2 were added before
the first run for this reason.

0.65 V swing with rst followers of nx 4 (t1, t2)
------------------------------------------------

Loads of 6.5 kohm, delay capacitors 2 um and then 1.2 um square, QR1 nx 4 and
QR3 nx 2. Every edge was taken at typical and fast, but the reset pulse was
299 ps (2 um) and 269 ps (1.2 um) at typical, the held rst was only 138 mV
above the clock high level at fast, and the reference source QV1 reached
1.69 V collector to emitter at fast with RV3 taking 0.8 V (RV3 takes 1 V again). The swing at fast
was 0.555 V, because the bench's 50 uA bias does not follow the resistor
corner while the loads do.

Capacitor on hd (t3)
--------------------

A 4 um square capacitor from hd to avdd, meant to halve the overshoot of rst
when MH1 or MH2 turns off, stretched the release of run to 999 ps at typical,
and with QR3 at nx 4 the rst node was so heavily loaded that the reset pulse
grew to 310 ps. The fast corner found no operating point. The capacitor was
removed, QR1 and QR3 went back to nx 1, and QR2 went to 150 uA.

Common operating point of the tristate bench at fast (t3, t4)
-------------------------------------------------------------

After the changes above, the seven cases of the bench found no operating point
together at fast (dynamic and true gmin stepping and source stepping failed,
then the transient operating point stopped), with or without nodesets on rst
and hd, and with gminsteps=100 or with gmin stepping off and 100 source steps.
The run case and the 100 ps lead case each converged alone in a few seconds
(runs/pfd-op1-fast and runs/pfd-op2-fast), and all seven together converged
with rshunt=1e10 (runs/pfd-opallr-fast), which the bench now sets.

Operating-point deck with nodesets (op, fast)
---------------------------------------------

Nodesets of rst at avdd - 0.85 V and hd at avdd did not bring the four held
points of the PFD operating-point deck (benches/pfd/pfd_op.sp) to converge at
fast (runs/pfd-op-fast). The deck now reaches each point by a dc ramp of avdd
from 0 V in 50 steps with the clock sources referred to avdd, and all four
points converged at typical, slow, fast and ss, 2.375 V, -40 C in 5 to 11 s
each (runs/pfd-op3-<corner>, Debian's ngspice 44.2). Its stress figures are now
the worst over the ramp. The PFD supply current while held is 1.260, 1.077,
1.425 and 1.161 mA at the four points with the bias block's current.

RR2 at 2 kohm (t5)
------------------

With RR2 at 2 kohm (0.3 V at 150 uA), QR2 reached 1.624 V collector to emitter
at fast in the run release case. RR2 is now 2.33 kohm, which gave 1.570 V at
fast but leaves QR2 short of 0.3 V at ss, 2.375 V, -40 C (see the failure note
on the first feedback edge).
