Control common mode walking away from vcm in lock
=================================================

In the 320-cycle settling run of the whole IP the control common mode fell at
14.6 mV a microsecond from vcm. On the 32.2 pF of each side (C1 and C2) that is
0.47 uA a side that nothing corrected.

The first cmfb corrected the common mode only through the pump. Its two
degenerated pairs trimmed the source reference pbias, and a source cell reaches
the control only while its UP or DN pulse is on. In lock both pulses last about
200 ps of the 3.2 ns reference cycle, so the cmfb acted for about 6% of the time.

The cause was confirmed with the pump, cmfb and filter driven from the bias block
(schematic, typical, Debian's ngspice 44.2, runs/cmfb-explore). All figures below
are cycle means of the common mode minus vcm.

=================================================================  =================
Case                                                               Common-mode drift
=================================================================  =================
transistor PFD, reference-like clocks, 10 ps lead (explore.sp)     about -14 mV/us
PWL pulses of 205 and 200 ps through 1.5 kohm (d2.sp)              -19.1 mV/us
no pulses, PFD outputs idle (d1.sp)                                +0.27 mV/us
=================================================================  =================

The walk therefore comes from the pulses and not from leakage of the dumps or
of the hold switches, which together moved the common mode by less than 10 nA a
side. A dc operating point with both UP and DN held on and the control forced
to vcm (dc.sp) gave a net sink of 2.82 uA a side, because the source cells then
carried less than the sink cells, and a correction of 18 uS a side for a change
in common mode. Averaged over the 6.4% duty of the pulses that is 1.15 uS, a
time constant of about 28 us on 32.2 pF, and the 0.62 uA a side measured in
d2.sp would settle only about 0.5 V below vcm. The rest of the 0.62 uA (about
0.44 uA) is charge left on the control by the switching of the output switches,
which no pump trim at this duty can follow.

The cmfb now drives common-mode current into both C1 nodes all the time. Class
AB sources and sinks in the loop filter (MPC and MNK) are mirrored from the cmfb
(MPD and MND), and the trials that led to that stage are in the note on the cmfb
output stage. The pump's source reference is a fixed branch of about 22 uA sized
to keep pbias where the old cmfb held it at zero error (1.9000 V before, 1.9003 V
after, typical), so the pump gain and the filter values are unchanged to first
order.

Result
------

The cmfb bench (benches/cmfb.tcl) drives the pump, cmfb and filter from the bias
block with lock-like pulses for 2 us, starting 30 mV above vcm with a
differential control of -0.106 V, and runs a second deck with hold high for
100 ns before the pulses start. Its figures are taken on cycle means of the
common mode minus vcm. The figures below are from the runs named in the table
(schematic, Debian's ngspice 44.2).

RESULTS_TABLE
