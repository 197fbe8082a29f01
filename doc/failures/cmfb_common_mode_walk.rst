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
block with PWL pulses of 205 ps (UP) and 200 ps (DN) each reference cycle for
2 us, at the PFD's output swing of 0.29 V through 1.5 kohm with 60 ps edges, and
with 100 fF on each control line for the ring's steering gates. The lock run
starts 30 mV above vcm with a differential control of -0.106 V. The error and
drift are taken over its last microsecond on cycle means of the common mode
minus vcm, which remove the pump's ripple within a cycle, and cm_peak_mv gives the
largest instantaneous value there. The time constant is the time the cycle
means take to fall to 1/e of the initial step from their final value. The hold
run keeps hold high for 100 ns and starts the pulses one cycle after its
release. hold_cm_error_mv is the largest cycle mean from the release to the end
at 1.1 us, and hold_cm_drift_mv_per_us is taken over the last 0.5 us.

=======================  =======  ======  ======  ==================
Figure                   typical  slow    fast    ss, 2.375 V, -40 C
=======================  =======  ======  ======  ==================
cm_error_mv              2.371    0.237   3.378   2.348
cm_drift_mv_per_us       0.010    0.008   0.006   0.007
cm_time_constant_ns      58.3     87.8    44.5    78.5
cm_peak_mv               4.062    1.434   5.561   4.498
cm_final_mv              -2.356   -0.225  -3.375  -2.336
vcm_v                    1.2015   1.2028  1.1989  1.2065
hold_cm_error_mv         6.262    3.387   8.886   5.899
hold_cm_drift_mv_per_us  0.139    0.248   0.132   0.020
worst_lv_v               1.9010   1.7701  2.0563  1.7336
worst_vce_v              1.0559   0.9539  1.1232  1.2100
worst_hv_vdb_v           2.5072   2.3819  2.6319  2.3825
=======================  =======  ======  ======  ==================

All runs are schematic, on Debian's ngspice 44.2, in the folders runs/cmfb-typical,
cmfb-slow, cmfb-fast and cmfb-slow_cold. A run of one corner takes 10 to 13
minutes of one core. The largest error in the hold run comes at the release,
when the hold switches put their channel charge on the control, and it decays
with the same time constant. The worst LV and HV
figures belong to devices of the pump and to the cmfb input devices, which are
listed in the note on terminal voltages.

Mismatch was checked at dc only (runs/cmfb-mismatch, mm.sp, typical mismatch
models, seeds 1 to 10). The control pair was forced at differentials of -0.4,
-0.106, 0 and +0.4 V with its common mode left free, and the cmfb held it
against an average pump sink of 0.62 uA a side. The largest difference between
the two sides' cmfb currents, taken as (p - n)/2, was 19.1 nA at -0.106 V and
25.8 nA at +0.4 V (seed 5), which is 0.07% and 0.09% of 27.5 uA. The common
mode then sat between -7.8 and +4.8 mV from vcm over all seeds and
differentials.

The pump bench was run once at typical with no mismatch on the image's ngspice
45, on these cells (runs/pump-typical) and on the cells before the change
(runs/old-tree/runs/pump-typical). The pump gain moved by about -1%, and the
differential current with the control held at 1.4 and 1.0 V rose because the
cmfb sources and sinks now see different drain voltages on the two sides.

==============  ======  =====
Figure          before  after
==============  ======  =====
icp_up_ua       24.10   23.89
icp_dn_ua       23.96   23.68
icp_fast_ua     100.12  99.28
spe_ps          0.001   0.002
leak_pct        0.0013  0.0778
offset_edge_ps  2.27    4.80
iavdd_pump_ma   0.643   0.677
==============  ======  =====

Not run: the pump bench with mismatch samples, and the cold start from 0 V, in which cmg may fall far enough to put the LV PMOS
MPB near 1.32 V to its bulk.
