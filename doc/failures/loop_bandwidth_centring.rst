Loop bandwidth centred on the measured tuning slopes
====================================================

The parameter sets that the model bench measured on the first filter (6.36
kohm and 31.2 pF a side at typical, schematic, Debian's ngspice 44.2) put the
closed-loop bandwidth at 3.67 to 9.23 MHz over the three corners, against the
2.5 to 7.5 MHz limit. The spread within each corner is 1.8:1 to 2.5:1 and comes
from the S-shaped tuning curve, so a pump current code set from the band
cannot remove it. The overall ratio of 2.5 fits inside the limit's 3:1 only if
the whole response is moved down, and the filter was scaled to do that.

Attempt 1, scaling in the model
-------------------------------

The measured parameter sets (typical, slow and fast) were scaled by hand and
run through `python -m model figures` (run folder runs/retune-attempt1, model).
Scaling R and the fast-mode R by s and C1 and C2 by 1/s² keeps the zero and
the pole at the same fractions of the crossover and scales the whole response
by s. The table gives the least and the largest bandwidth, the peaking and the
relock time at each corner. "none" means the model found no fast-mode length
of its choices (16 to 256 reference cycles) after which both directions of the
widest in-band change stay within 100 ppm, so it printed no relock figure and
exited non-zero.

=====  ===================  ===================  ===================  ========================  =====================
s      Typical (MHz)        Slow (MHz)           Fast (MHz)           Peaking typ/slow/fast dB  Relock typ/slow/fast
=====  ===================  ===================  ===================  ========================  =====================
1.00   3.94 to 8.57         4.15 to 7.32         3.67 to 9.23         1.59 / 1.32 / 1.99        0.496 / 0.662 / 0.374
0.70   2.76 to 6.00         2.90 to 5.12         2.57 to 6.46         1.59 / 1.32 / 1.99        none / none / 0.602
0.72   2.84 to 6.17         2.99 to 5.27         2.65 to 6.65         1.59 / 1.32 / 1.99        none / none / 0.563
0.74   2.92 to 6.34         3.07 to 5.41         2.72 to 6.83         1.59 / 1.32 / 1.99        0.733 / none / 0.554
0.76   3.00 to 6.51         3.15 to 5.56         2.79 to 7.02         1.59 / 1.32 / 1.99        0.717 / none / 0.544
0.78   3.08 to 6.68         3.24 to 5.71         2.87 to 7.20         1.59 / 1.32 / 1.99        0.675 / none / 0.502
0.80   3.15 to 6.86         3.32 to 5.85         2.94 to 7.39         1.59 / 1.32 / 1.99        0.662 / none / 0.490
0.82   3.23 to 7.03         3.40 to 6.00         3.01 to 7.57         1.59 / 1.32 / 1.99        0.650 / none / 0.480
=====  ===================  ===================  ===================  ========================  =====================

Relock times are in microseconds. s = 0.79 and 0.81 were run as well and fall
between their neighbours (fast at most 7.29 and 7.48 MHz, slow without a
relock figure). The bandwidth is centred on the limits in ratio at s = 0.744,
where both ends have 9% of margin, and the fast corner's top end crosses
7.5 MHz above s = 0.812.

At slow the relock is the binding figure. Without the model's cap on the
fast-mode length, the widest change on band 6 (words 33 and 39) settles in:

=====  ==========================  =================
s      Slow relock, worse way      Fast mode needed
=====  ==========================  =================
1.00   0.662 us, no slip           256 cycles
0.81   0.883 us, 3 slips           320 cycles
0.78   0.941 us, 4 slips           320 cycles
0.76   0.957 us, 4 slips           320 cycles
0.74   1.005 us, 5 slips           384 cycles
=====  ==========================  =================

These were run with the model's own relock function at fast-mode lengths of
256, 320, 384 and 512 cycles (runs/retune-attempt1, the probe files). The relock
grows faster than 1/s because the slower fast-mode loop starts to slip cycles.
No s both keeps the fast corner under 7.5 MHz and lets the slow corner relock
within 256 cycles (0.82 us), so under the model as it stands every s either
fails the bandwidth at fast or leaves slow without a relock figure.

s = 0.76 was chosen. It keeps 6% of margin at the fast corner's top end and
12% at its bottom end, and the slow relock stays under 1 us once the fast mode
may last long enough. Below it the slow relock reaches 1 us.

Scaling the pump current by s with R and C kept moves the crossover by s as
well, but leaves the zero and the pole where they were, so the zero comes
closer to the crossover and the phase margin falls. Peaking rises above the
2 dB limit at fast:

=====  ===================  ===================  ===================  ========================  =====================
s      Typical (MHz)        Slow (MHz)           Fast (MHz)           Peaking typ/slow/fast dB  Relock typ/slow/fast
=====  ===================  ===================  ===================  ========================  =====================
0.74   3.02 to 6.25         3.12 to 5.33         2.88 to 6.77         1.96 / 1.63 / 2.44        0.490 / 0.723 / 0.493
0.80   3.23 to 6.78         3.35 to 5.78         3.06 to 7.33         1.86 / 1.54 / 2.32        0.486 / 0.701 / 0.445
=====  ===================  ===================  ===================  ========================  =====================

The zero ratio at fast falls from 4.04 to 3.07 at s = 0.74. The pump scaling
(fast-mode current scaled alike) relocks within 256 cycles at slow, but it
fails the peaking row, so the filter was scaled instead.

A fast-mode resistance away from 0.51 R was tried in the model as well (s =
0.76 at slow with R fast at 0.5 to 1.4 times its usual 0.51 R, and R fast
kept at its old value at s = 0.78). None relocked at slow within 256 cycles in both
directions, and keeping the old R fast lost the typical relock as well. The
settling is set by cycle slips there and does not improve steadily with
either direction of the change.

Attempt 2, the filter scaled by 0.76
------------------------------------

RA and RB were shortened from 11.34 and 12.88 um to 8.32 and 9.95 um, which
gives 4.83 kohm a side and 2.48 kohm in fast mode at typical, the same 0.512
fraction with the 0.3 kohm fast switch across RB. C1 is eight 67 um squares
(54.0 pF, four 72 um squares before) and C2 a 37.35 um square (2.10 pF, 1.21 pF
before), both sides alike. The lengths and sizes were set from the kit's rppd
and cmim at typical (runs/retune-rppd, Debian's ngspice 44.2). The two C1
capacitors take 1.73 times the area they took before, about 72000 um² in all.

The model bench was run at the three corners on the new schematic (run
folders runs/retune-model-typical, runs/retune-model-slow and
runs/retune-model-fast, schematic, Debian's ngspice 44.2, loop figures from
the model).

=======  =========  ============  ==========  ==========  ==========  ==========
Corner   R (kohm)   R fast        C1 (pF)     C2 (pF)     Icp (uA)    Icp R (V)
=======  =========  ============  ==========  ==========  ==========  ==========
typical  4.833      2.477         54.00       2.111       26.15       0.126
slow     5.395      3.000         59.41       2.321       25.35       0.137
fast     4.332      2.125         48.60       1.901       26.83       0.116
=======  =========  ============  ==========  ==========  ==========  ==========

=======  ==============  ===============  ===============  ============  ==========  ==========  ==========
Corner   bandwidth_mhz   bandwidth_min    bandwidth_max    peaking_db    relock_us   jitter_ps   startup_us
=======  ==============  ===============  ===============  ============  ==========  ==========  ==========
typical  3.02            3.02             6.56             1.59          0.717       2.13        0.883
slow     3.17            3.17             5.59             1.31          none        2.94        1.193
fast     2.81            2.81             7.08             1.98          0.538       1.63        0.594
=======  ==============  ===============  ===============  ============  ==========  ==========  ==========

Before the change the same figures were 3.94 to 8.57, 4.15 to 7.32 and 3.67
to 9.23 MHz, peaking 1.59, 1.32 and 1.99 dB, relock 0.496, 0.662 and
0.374 us, jitter 1.87, 2.57 and 1.44 ps and start-up 0.512, 0.783 and
0.245 us. The bandwidth and peaking rows now pass at every corner, and the
jitter stays well inside 8 ps at slow.

The model bench fails at slow. The model finds no fast-mode length of 256
cycles or less for the widest change on band 6, exits non-zero, and the bench
then prints none of the model's figures, so the bandwidth, peaking, relock and
jitter rows have no figure at slow. The slow figures above come from the same
parameter set run through the model by hand
(runs/retune-model-slow/model_by_hand.txt). With a 384-cycle fast mode the
slow relock is 0.931 us from word 33 to 39 and 0.970 us back (3 and 4 slips),
and 320 cycles is not enough for the way back. A fixed 384-cycle fast mode
also serves typical and fast, which settle in 0.717 and 0.538 us with it. The
fast-mode length is set by the logic and chosen with the model, so the slow
relock needs the model's choices and the logic's count to reach 384 cycles.
Its 3% of margin is thin.

The start-up grows with C1. The cold-start decks put the control common mode
last, at 0.883, 1.193 and 0.594 us (typical, slow, fast), where the whole
start-up took 0.512, 0.783 and 0.245 us before. That is up to 0.41 us more
against the cold-start budget, which left 0.3 us.

Other benches on the new filter
-------------------------------

Every figure here is from the schematic on Debian's ngspice 44.2 and is set
against the earlier sign-off run's figure at the same corner and sample.

The pump bench's static phase error is nearly unchanged. The ten fast samples gave 1.45 to 10.49 ps against 1.50
to 10.57 ps (runs/retune-pump-fast), the ten slow samples 0.57 to 19.57 ps
against 0.56 to 19.64 ps (runs/retune-pump-slow) and the ten typical samples
0.82 to 13.03 ps against 0.80 to 13.13 ps (runs/retune-pump-typical). The
limit is 25 ps.

The cmfb bench (runs/retune-cmfb-fast and the other corners' folders of the
same name):

=======  =============  ================  ==================  ==================  =====================
Corner   cm_error_mv    cm_drift (mV/us)  Time constant (ns)  Hold cm_error (mV)  Hold cm_drift (mV/us)
=======  =============  ================  ==================  ==================  =====================
typical  2.358 (2.371)  0.006 (0.010)     113.7 (58.3)        3.944 (6.262)       0.084 (0.139)
slow     0.327 (0.237)  0.078 (0.008)     171.3 (87.8)        1.632 (3.387)       0.173 (0.248)
fast     3.379 (3.378)  0.004 (0.006)     85.5 (44.5)         6.100 (8.886)       0.204 (0.132)
=======  =============  ================  ==================  ==================  =====================

The figure before each change is in parentheses. The limits are 10 mV and
1 mV/us, and both rows pass at every corner. The common-mode loop takes about
twice as long to settle, since C1 is 1.73 times larger. At slow its drift rose
tenfold to 0.078 mV/us, still a thirteenth of the limit. The cause was not
looked into; the slower settling may still reach the window over which the
slope is taken.
The differential drift fell at every corner (1.66, 1.42 and 2.03 mV/us against
2.87, 2.44 and 3.50 mV/us). The stress figures (worst LV, VCE and HV
drain-bulk) are unchanged.

The loop bench's behavioural settling run at fast (runs/retune-loop-beh-fast,
behavioural ring and dividers around the transistor refbuf, PFD, pump, cmfb,
filter and bias, 128 reference cycles) now fails. lock_ppm is 123.1 ppm
against the 100 ppm limit, where it was 76.7 ppm. The windows of 16 cycles
moved as follows:

======  =============  =============
Window  Before (ppm)   After (ppm)
======  =============  =============
0       2086.0         2135.5
1       -55.6          150.4
2       -172.3         -180.9
3       -124.1         -152.3
4       -76.7          -123.1
5       -53.4          -93.2
6       -37.3          -66.6
7       -23.2          -44.5
======  =============  =============

The error now falls to about 0.7 of itself each window late in the run, where
it fell to about 0.65, and every window from window 5 on is within 100 ppm
where before every window from window 4 on was. The run judges its last four
windows (4 to 7), so the slower loop needs about one more window of 16 cycles
before them. That was not run. The run's control common mode drifted by
3.17 mV/us against 1.05 mV/us before (no row judges it). The run took 1038 s
of CPU.

The circuit change therefore breaks the lock row at fast by 23 ppm. Nothing
in the bench or its limit was changed.

The three parameter sets of attempt 2 are kept as model test cases
(retuned_typical, retuned_slow and retuned_fast in the model's case folder),
so that a change of the fast-mode choices can be checked on the slow set.

Outcome
-------

The scaled filter was not taken into the design. It meets the bandwidth and
peaking rows at every corner, but it fails the lock row at fast in the
128-cycle settling run and it needs a fast mode of 384 cycles at slow for a
relock within 1 us, so the circuit keeps the first filter (6.36 kohm and
31.2 pF a side at typical) and the bandwidth row stays unmet with that
filter's figures. The model now offers fast-mode lengths up to 512 cycles.
A next attempt has two parts that were not run here: the settling run made
one window of 16 cycles longer, which the slower loop needs before the four
judged windows, and a fast mode of 384 cycles carried into the logic, with
the slow relock checked against its 3% of margin.
