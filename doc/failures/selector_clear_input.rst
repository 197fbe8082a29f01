Selector: clear input of the window latches
===========================================

Every window latch is cleared by a third HBT (Q7) on its own tail beside the
clock pair. Its collector reaches q_p through a cascode (Q8), so a cleared
latch holds q_p one swing below q_n and the tail current never changes. One
selector_clear cell makes the two levels from run (run_hv, 0 V or avdd). While
run is low an HV PMOS pulls cascode to avdd and clear sits one VBE below it,
above the clock high level. Once run is high, a divider and the diode set
cascode near 0.72 avdd and clear one VBE lower, below the clock low level. To
leave room for the clear above the clocks, each clock follower drives its
latches through 1.8 kohm with 80 fF across it, which lowers the clocks by about
0.13 V without delaying the edge. The tails carry 0.1 V of degeneration. All
figures are from the schematic on Debian's ngspice 44.2.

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
cascode Q8 with its base at 0.7 avdd reached 1.59 V as well. A 4.8 kohm upper
divider resistor raised the cascode line and brought the worst device to
1.54 V. The 1.5 kohm shift then left the clear only 0.145 V above the clock
high level at ss, 2.375 V, -40 C (runs/clears-selector-op-cold, since
overwritten), so the shift is 1.8 kohm and the diode is four units wide.

An eight-unit diode stopped selector_tran at typical with a time step too
small at 2.75 ns, and a four-unit diode stopped it at 2.53 ns on the first
phase edges (runs/clears-selector-tran-typical, since overwritten). Both ran
at a maximum step of T/100, and the run with the four-unit diode finishes at
T/200 (runs/clears-selector-tran200-typical), so selector_tran now uses T/200.
Before the 30 fF line loads were put on clear and cascode, the same deck had
stopped at 2.53 ns at typical as well.

A cold operating point of the selector with the bias block failed with tc high
at typical (all stepping methods, about 200 s, also with rshunt), as it did
with the PMOS clear. The operating-point deck therefore ramps avdd from 0 V in
50 steps for each state. At ss, 2.375 V, -40 C that ramp stopped at 0.475 V in
the bias block with tc high until rshunt of 1 Gohm was added.
