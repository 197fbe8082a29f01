Accumulator bench: start from zero
==================================

The accumulator bench (benches/accumulator/accumulator.tcl around
accumulator_tran.sp) drives the word register through the word shifter
(cml_shift) from kit inverters. All figures below are from the schematic on
Debian's ngspice 44.2, in run folders runs/word-register-<corner>-<trial>.

No operating point
------------------

With run low every latch of the accumulator has one dc state (P and the strobe
cleared, the word register transparent), so the deck was tried from its dc
operating point with constant supplies. ngspice reported NaN in the HBT
temperature limiting function, and gmin stepping, source stepping and the
transient operating point all failed (typical, runs/word-register-typical-op).
The deck therefore starts from zero with uic and a 1 ns supply ramp, as the
earlier accumulator bench did.

Shifter cascode bias
--------------------

In the first trial (typical, runs/word-register-typical-a) the cascode bases of
cml_shift were held by 150 fF to vss behind a divider of about 47 kohm. After
the 1 ns ramp vcas reached only 0.46 V at 2 ns and 1.67 V at 20 ns against
1.875 V, so the cascode of the load channel saw 2.31 V from collector to
emitter, and the k and load outputs were still balanced 4 ns after the ramp,
which left the first pointer sample unsettled.

The capacitor now returns to avdd, so vcas starts with the supply and decays to
its divider level. The same trial gave 1.39 V as the worst collector-emitter
voltage (typical, runs/word-register-typical-b). run is released at 16 ns,
after the word shifter has settled.

Start window
------------

The first 10 ns after the ramp are printed apart (acc_start_worst_*) and are not
judged, because a 1 ns ramp from zero with ideal bias currents is no real
power-up. In that window the follower sink of the clock follower reaches
1.58, 1.59 and 1.61 V at typical, slow and fast (runs/word-register-*-c). A real
supply ramp and the bias block's start-up are not covered by this bench.

Measurement error found on the way
----------------------------------

The first trial also reported 2.5 V on the input inverter of hv_shift. The deck
had saved run_hv into a vector named run, and ngspice resolves v(run) to a
vector of that name before the node, so the stress line read run_hv. Saved
vectors are now named wave_*, which no node of the deck uses.
