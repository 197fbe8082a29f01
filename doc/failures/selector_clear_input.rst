Selector: clear input of the window latches
===========================================

Every window latch is cleared by a third HBT (Q7) on its own tail beside the
clock pair. Its collector reaches q_p through a cascode (Q8), so a cleared
latch holds q_p one swing below q_n and the tail current never changes. One
selector_clear cell makes the two levels from run (run_hv, 0 V or avdd). While
run is low an HV PMOS pulls cascode to avdd and clear sits one VBE below it,
above the clock high level. Once run is high, a divider and the diode set
cascode near 0.7 avdd and clear one VBE lower, below the clock low level. To
leave room for the clear above the clocks, each clock follower drives its
latches through 1.8 kohm with 80 fF across it, which lowers the clock high
level by a further 0.15 to 0.17 V (0.147 V at the cold point) without delaying
the edge. The tails carry 0.1 V of degeneration. All
figures are from the schematic on Debian's ngspice 44.2.

This note describes selector_clear as it was before the first window after
the release was found lost. Since then run_hv drives a local pair of
inverters in the cell, a 24 um PMOS holds cascode, and clear is a diode from
a node of its own ahead of cascode (Selector: first window after the release
of run, which gives the selector figures at four points after that change).
The figures below are from the cell before it.

Trials that failed
------------------

The clear level was first taken from a follower with its collector on avdd.
With run high its emitter sits near 0.7 avdd less a VBE, and the selector
operating point gave it 1.53 V collector to emitter at typical
(runs/clears-selector-op-typical, since overwritten), which would pass 1.6 V
at the fast corner. The clear device now is a diode from the cascode line.

With a 10 um HV PMOS the cascode line sat 0.11 V below avdd in an operating
point of the selector alone at typical with tc high (a hand-run deck, not
kept), so the clear was only about 0.08 V above the clock high level. The PMOS
is 80 um wide.

The clock shift was first a 2.7 kohm resistor alone. In the setup deck at the
slow corner (runs/clears-selector-setup-slow, since overwritten) the clock at
the latch pairs lagged its phase by about 50 ps with a swing of 0.24 V, clock
to output rose to 73 ps and no push-out was found over the lead range. The
capacitor across the resistor removes that delay.

With 2.7 kohm and the capacitor, selector_tran at the fast corner found 1.62 V
collector to emitter on the clock device that is off, whose collector floats
up while the tail dips at each clock crossing (runs/clears-selector-tran-fast,
since overwritten). A shift of 1.5 kohm brought it to 1.59 V, where the off
cascode Q8 reached 1.59 V as well because the cascode line sat too low once
run was high. A 4.8 kohm upper
divider resistor raised the cascode line and brought the worst device to
1.54 V. The 1.5 kohm shift then left the clear only 0.145 V above the clock
high level at ss, 2.375 V, -40 C (runs/clears-selector-op-cold, since
overwritten). The shift was raised to 1.8 kohm and the diode to eight units,
which gave 0.181 V there.

The eight-unit diode stopped selector_tran at typical with a time step too
small at 2.75 ns, and a four-unit diode stopped it at 2.53 ns on the first
phase edges (runs/clears-selector-tran-typical, since overwritten). Both ran
at a maximum step of T/100, and the run with the four-unit diode finishes at
T/200 (runs/clears-selector-tran200-typical), so selector_tran now uses T/200
and the diode has four units. The eight-unit diode was not run at T/200.
Before the 30 fF line loads were put on clear and cascode, the same deck had
stopped at 2.53 ns at typical as well.

A cold operating point of the selector with the bias block failed with tc high
at typical (all stepping methods, about 200 s, also with rshunt), as it did
with the PMOS clear. The operating-point deck therefore ramps avdd from 0 V in
50 steps for each state. At ss, 2.375 V, -40 C that ramp stopped at 0.475 V in
the bias block with tc high until rshunt of 1 Gohm was added.

Results
-------

The operating points come from selector_op.tcl, which ramps avdd for each of
the four states (run low or high, tc low or high) with the bias block and
judges every device of the selector. The cold point is ss, 2.375 V, -40 C with
the slow corner's models. No base-emitter junction is reversed at any point,
so the worst figure is the smallest forward bias.

========  ========  ===========  ===========  ========  ==========  ========  ========  =========
Point     Cleared   Clear above  Clear below  LV MOS    Base-       Tail HBT  Tail      HBT VCE
          swing     clock high   clock low    max (V)   emitter     VCE min   max (V)   max (V)
          min (V)   (V)          (V)                    max (V)     (V)
========  ========  ===========  ===========  ========  ==========  ========  ========  =========
typical   0.313     0.195        0.248        0.911     -0.235      0.508     0.911     1.208
slow      0.308     0.191        0.201        0.961     -0.074      0.534     0.961     1.116
fast      0.319     0.198        0.290        0.917     -0.326      0.474     0.917     1.275
cold      0.303     0.167        0.232        0.681     -0.367      0.539     0.649     1.221
========  ========  ===========  ===========  ========  ==========  ========  ========  =========

The runs are runs/clears-selector-op-typical, -slow, -fast and -cold. The
limits are 0.25 V, 0.15 V, 0.15 V, 1.32 V, 0.5 V, 0.3 V, 1.2 V and 1.6 V.

selector_setup.sp runs one stage at the corner's highest ring frequency of band
7 at +0.4 V (2.136, 1.682 and 2.692 GHz, and 2.692 GHz at the cold point) with
1 ps lead steps from 90 ps. selector_tran.sp releases run 1.8 ns before the
first terminal count and runs the window chain at 1.72 GHz.

========  ===========  ===========  ========  ===========  ==========  ========  =========  =======
Point     T/4 (ps)     Clock to     Setup     Chain        Step error  LV MOS    HBT VCE    avdd
                       output (ps)  (ps)      margin (ps)  (ps)        max (V)   max (V)    (mA)
========  ===========  ===========  ========  ===========  ==========  ========  =========  =======
typical   117.0        24.2         24        68.8         0.27        0.958     1.531      8.23
slow      148.6        34.3         28        86.4         0.40        1.011     1.327      8.00
fast      92.9         17.4         22        53.5         0.28        0.968     1.562      8.59
cold      92.9         26.2         30        36.7         0.26        0.693     1.536      7.63
========  ===========  ===========  ========  ===========  ==========  ========  =========  =======

The runs are runs/clears-selector-setup-* and runs/clears-selector-tran-* at
the same points. In every selector_tran run the first terminal count gave a
feedback edge, the eight windows rose in order and every terminal count gave
one feedback edge. The off clock device still reaches 1.56 V collector to
emitter at the fast corner, which leaves 40 mV to the limit.

selector_tran_high (2.3 GHz, pointer 7) gave eight feedback edges for eight
terminal counts with a delay spread of 0.134, 0.135 and 0.119 ps at typical,
slow and fast (runs/clears-selector-tran-high-*), and selector_tran_low gave a
step error of 0.32 ps at typical (runs/clears-selector-tran-low-typical).
