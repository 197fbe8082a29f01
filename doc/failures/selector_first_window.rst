Selector: first window after the release of run
================================================

While run is low every window latch is cleared, and the clear is released by
run_hv, the output of the run level shifter (hv_shift). The divider's clear
switch is an HV NMOS on run_hv, so the divider starts counting once run_hv
passes about 1 V. The selector's clear was held by an 80 um HV PMOS with its
gate on run_hv, which only turns off near 2 V. Its clear level then fell
through a 3.6 kohm divider on a line loaded by sixteen cascode bases and the
PMOS drain. The first terminal count came while the clear was still between
its asserted and released levels, so some latches of the first window chain
were still partly cleared.

Failure
-------

In the feedback path of the whole IP at typical (schematic, Debian's ngspice
44.2, run folder runs/first-window of the main tree, not rerun here), run_hv
rose from 0 at 4.1 ns to 2.4 V at 6.5 ns. The first terminal count rose at
5.85 ns, when the clear level had only begun to fall (1.48 V at 6.0 ns, 1.06 V
at 8.0 ns). Windows 0, 2, 4 and 6 did not open in the first window, the
pointer register stepped to 7 and fb did not rise at P = 0. The first feedback
edge after the release was lost.

The release deck (benches/selector/release.sp) checks the same release with the
run shifter, the divider, the accumulator and the selector, ring phases and tap0
from sources through the phase buffer resistance, word 39 and a ring period of
656 ps. Run rises through 1 kohm in 50 ps at 3 ns. The deck prints the time from
the first terminal count to the clear's settling within 50 mV of its released
level, the margin from that settling to the first rising edge of phase 0 after
the terminal count, the windows that opened in order within the first
terminal count and the pointer at the first fb edge. It exits non-zero when
that margin is not positive, when a window is lost or when fb does not rise in
the first terminal count at P = 0.

Cause
-----

A design deck of the shifter, the selector and the run_hv loads of the
divider, accumulator and PFD (runs/design, hand-run, typical, not kept in the
project) gave these times after the edge of run:

=========================  ===============  ============
Event                      80 um PMOS       fix
=========================  ===============  ============
run_hv at 1 V              0.92 ns          0.36 ns
run_hv at 2 V              1.91 ns          0.62 ns
clear within 50 mV         3.51 ns          1.20 ns
=========================  ===============  ============

The 80 um gate was most of the load on run_hv, so the shifter's output rose at
about 1 V/ns. The PMOS released cascode late in that ramp, and cascode then
fell with a time constant near 0.7 ns. clear followed cascode one VBE lower.

Fix
---

run_hv now drives a local pair of HV inverters in selector_clear. The first
(a 4 um NMOS against a 0.6 um PMOS) trips near 1 V of run_hv, about where the
divider's switch turns on. Its output, run_n, is the return of every divider
in the cell, so none draws current while run is low. The second inverter
drives a 24 um PMOS that holds cascode at avdd. Q1's base moved from cascode to
a node of its own (top), made by 10 kohm from avdd and 24.5 kohm to run_n. top
carries only one base, so clear falls as fast as its own pull-down (34 kohm to
vss and 34 kohm to run_n) allows, ahead of cascode. Because clear leads, no
cleared latch loses its cascode while its clear input still conducts.

The asserted clear stays within 7 mV of its old level at every point, and the
released clear is 10 to 34 mV higher (table below). The cell draws about
0.25 mA while run is high, about 0.09 mA more than before (selector_tran at
typical), and about 0.03 mA while run is low, against 0.23 mA before. run_hv now rises about four times faster,
and the divider, the accumulator and the PFD see that faster edge.

Results
-------

Release deck, schematic, Debian's ngspice 44.2, run folders runs/release-before-release-POINT
on the design before the fix and runs/release-after-release-POINT after it:

The point cold is ss at 2.375 V and -40 C. Run to TC is the time from the edge
of run to the first terminal count, TC to clear from that terminal count to the
clear's settling and margin from the settling to the first phase edge.

=======  ======  ===========  ===========  ========  =========  ==========  =======  ========  ======
Point    Design  Run to TC    TC to clear  Margin    Held       Released    Windows  Pointer   Result
                 (ps)         (ps)         (ps)      clear (V)  clear (V)   opened   at fb
=======  ======  ===========  ===========  ========  =========  ==========  =======  ========  ======
typical  before  2056         1581         -1361     1.743      1.027       8        0         fails
typical  after   1401         -206         426       1.746      1.061       8        0         passes
slow     before  2749         1889         -1703     1.712      1.063       8        0         fails
slow     after   2093         -566         751       1.719      1.091       8        0         passes
fast     before  2030         1031         -786      1.801      1.040       8        0         fails
fast     after   1374         -444         689       1.802      1.071       8        0         passes
cold     before  2725         1230         -1022     1.542      0.880       8        0         fails
cold     after   1413         23           185       1.541      0.890       8        0         passes
=======  ======  ===========  ===========  ========  =========  ==========  =======  ========  ======

On the design before the fix the deck fails at every point on the margin
alone. With its phase of run against the ring the partly released latches
still caught the first terminal count, so it did not lose a window as the
whole IP did. After the fix the clear settles 185 to 751 ps ahead of the first
phase edge, every window opens in order 82 ps apart and fb rises 18 ps after
window 0 with the pointer at 0 (typical). cascode settles later, as intended,
and is not judged.

Selector decks with the fix
---------------------------

Every selector deck passed at the four points before and after the fix
(schematic, Debian's ngspice 44.2, run folders runs/release-before-DECK-POINT
and runs/release-after-DECK-POINT). Over and under are the clear's margins
above the clock high level and below the clock low level in selector_op (at
least 0.15 V), tail VCE its least tail HBT VCE (at least 0.3 V), and VCE, LV
and current come from selector_tran.

=======  ======  ======  ======  ========  ========  ======  =======  ===========
Point    Design  Over    Under   Tail VCE  VCE (V)   LV (V)  avdd     Chain
                 (V)     (V)     (V)                         (mA)     margin (ps)
=======  ======  ======  ======  ========  ========  ======  =======  ===========
typical  before  0.195   0.248   0.508     1.531     0.958   8.231    68.8
typical  after   0.198   0.222   0.429     1.532     0.918   8.321    68.8
slow     before  0.191   0.201   0.534     1.327     1.011   8.001    86.4
slow     after   0.198   0.166   0.456     1.311     0.966   8.072    86.4
fast     before  0.198   0.290   0.474     1.562     0.968   8.588    53.5
fast     after   0.199   0.266   0.388     1.562     0.966   8.700    55.4
cold     before  0.167   0.232   0.539     1.536     0.693   7.626    36.7
cold     after   0.166   0.220   0.471     1.536     0.649   7.708    38.6
=======  ======  ======  ======  ========  ========  ======  =======  ===========

The higher released clear costs 34 mV of the under margin at slow, which
leaves 16 mV over its limit. A top divider of 10 and 22 kohm would lower the
released clear by about 50 mV; it was not run. The step errors of
selector_tran and its low form and the delay spread of the high form moved by
0.02 ps or less. selector_op now finds its largest HV drain-to-bulk voltage,
avdd, on M4 and M5 of selector_clear, where it found 20 mV on M1 before.

Trials that failed
------------------

A first form of the fix lowered the cascode divider to 2.4 and 7 kohm and the
clear pull-down to 17 kohm, with Q1 still a diode from cascode. The design deck
settled clear 1.53 ns after run at typical, but the asserted clear dropped by
25 mV (Q1 at twice the current), and the selector operating points had left
only 17 mV over the 0.15 V limit at the cold point. With Q1 at nx = 8 to
recover that drop the design deck found no operating point at typical.

The operating point of these decks is fragile. A design deck with
rshunt = 1e9 failed where the same deck without it converged, and the release
deck with the first form of the fix failed at typical (source stepping failed).
A form of the release deck that ramped the supplies from 0 V to avoid the
operating point was dropped, because the 50 uA bias current charged the
selector's mirror gates by only 0.23 V in the 3 ns after the ramp, so the
latches had no tail current and every window sat at 0 V (runs/debug-after,
typical). The deck now starts from its operating point with fixed supplies and
every point converged.
