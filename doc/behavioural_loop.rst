Behavioural loop
================

The behavioural loop is a testbench of the whole serfrac loop in which every
block is a behavioural stand-in built from ngspice behavioural sources and
XSPICE digital models. Its runs show that the feedback arithmetic
M·T + (P' - P)·T/8 = (N + k/8)·T closes the loop at integer and fractional
words. Its divider is simpler than the circuit: the window chain samples
W[i-1], the modulus is an edge flip-flop, and k and n5 are parameters with no
word register or clear. The settling run at a corner (described below) has its
own feedback path, which follows the circuit. The stand-ins are never part of
the IP, and every figure in this section comes from the behavioural model, not
from transistors.

Model
-----

The loop netlist is benches/behavioural/behavioural_loop.spice. The command
bench benches/behavioural.tcl writes one deck a word around it.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Stand-in
   * - Reference
     - PWL source of 312.5 MHz from 0 to dvdd with 40 ps edges, sliced at
       dvdd/2 by an adc_bridge. Each mid-point is a PWL vertex, so the digital
       edge falls exactly on a breakpoint.
   * - PFD
     - Two D flip-flops with their data tied high, clocked by the reference
       and the feedback, reset by the AND of UP and DN through treset.
   * - Pump
     - Behavioural current sources of Icp per side, switched by UP and DN
       through a dac_bridge with tpump edges. UP drives current into vctl_p
       and out of vctl_n.
   * - Loop filter
     - Per side, R in series with C1 and C2 across both, returned to vcm.
   * - Ring
     - One d_osc at 8·(f0 + Kvco·(vctl_p - vctl_n)) clocking a four-flop
       Johnson counter. Its true outputs are ph0 to ph3 and its inverted
       outputs ph4 to ph7, each 45 degrees behind the one before. ph0 serves
       as tap0.
   * - Divider
     - Down counter on the falling edge of tap0 running 0, M - 1, ..., 1,
       with a registered TC that is high for one ring period in state 0. The
       modulus flip-flop samples m5 on the rising edge of TC and sets M of the
       next count to 4 or 5.
   * - Window chain
     - Eight D flip-flops, flip-flop i clocked by the rising edge of phase i.
       W[0] samples TC and W[i] samples W[i-1].
   * - Mux
     - One-hot 8:1 selector passing W[P] to the PFD as fb.
   * - Pointer register
     - Three flip-flops, P <= P + k on the falling edge of W[7]. The carry of
       P + k is combinational, and m5 = carry OR n5.

Every part is set by a .param, so a fit at a corner can replace any of them
through the overrides of ``behavioural::parameters``.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Parameter
     - Default
     - Meaning
   * - f0
     - W/8 · f_ref · (1 ± 0.02)
     - ring frequency at zero differential control
   * - kvco
     - 360 MHz/V
     - ring gain per differential volt
   * - icp
     - 25 uA
     - pump current per side
   * - rf, c1, c2
     - 6.4 kohm, 31 pF, 1.2 pF
     - filter per side
   * - vcm, vinit
     - 1.2 V, 0 V
     - control common mode and starting differential control
   * - tff
     - 25 ps
     - clock to output of the divider, window and pointer flip-flops
   * - tgate
     - 5 ps
     - delay of every gate
   * - tpfd, treset
     - 20 ps, 200 ps
     - PFD flip-flop delay and reset delay
   * - tpump
     - 10 ps
     - pump switching edge
   * - tref_edge, tprobe
     - 40 ps, 100 ps
     - reference edge and probe bridge edge, 0 to 100%
   * - k0, k1, k2, n5
     - from W
     - word bits, n5 = 1 only for W = 40
   * - tref, tref_first
     - 3.2 ns, computed
     - reference period and its first mid-point crossing

Every XSPICE gate, flip-flop and bridge has its delay set, because the
defaults of 1 ns would not fit in a window of T/8. The digital reference,
feedback, tap0 and TC are copied to analog probe nodes through a dac_bridge
with 100 ps ramps for measurement. The ramps must span several time steps,
because the bridge sets no breakpoint at their ends.

Run
---

The bench runs words 32, 36, 39 and 40. Word 39 has an odd k, so all eight
pointer values and both moduli occur. Each run starts with both control nodes
at vcm and the ring 2% away from its target (fast at 32 and 39, slow at 36 and
40), and with the first reference edge 80 ps ahead of the first feedback edge.
It lasts 2.5 us with the trapezoidal method and a maximum step of 1/50 of the
target ring period. The reference, feedback, tap0 and TC probes and the
differential control are written with wrdata, and every figure is measured
with benches/measure.tcl.

.. code-block:: sh

   make sim DECK=benches/behavioural.tcl CORNER=typical

The four runs and their measurement take about 70 s on one core. The bench
exits with a non-zero code when a simulation fails or a figure cannot be
measured, for example when the final 16-cycle window is still
outside 100 ppm.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - lock_ppm_w<W>
     - Worst frequency error of tap0 against W/8 · 312.5 MHz over the final
       four windows of 16 reference cycles (2W ring cycles each), in ppm.
   * - period_errors_w<W>
     - Feedback cycles after settling whose period differs from W/8 times the
       mean ring period inside that cycle by more than 1% of T/8.
   * - pointers_w<W>
     - Distinct positions of the feedback edge within the ring period after
       settling, in eighths.
   * - moduli_w<W>
     - Distinct counts of ring periods between terminal counts after settling.
   * - settle_us_w<W>
     - End of the last sliding window of 16 reference cycles whose frequency
       error exceeds 100 ppm, from the start of the run.
   * - start_phase_ps_w<W>
     - First feedback edge minus the nearest reference edge.
   * - phase_ps_w<W>
     - Mean phase error of the final 16 feedback edges, positive when the
       reference leads.
   * - lock_ppm, period_errors
     - Worst lock_ppm and total period_errors over the four words.

Results
-------

The results below come from the behavioural model, run with
``make sim DECK=benches/behavioural.tcl CORNER=typical`` (run folder
runs/behavioural-typical/).

.. list-table::
   :header-rows: 1

   * - W
     - lock_ppm
     - period_errors
     - pointers
     - moduli
     - settle (us)
     - start phase (ps)
     - final phase (ps)
   * - 32
     - 0.004
     - 0
     - 1
     - 1
     - 0.710
     - 80.0
     - -0.0002
   * - 36
     - 0.002
     - 0
     - 2
     - 2
     - 0.713
     - 80.0
     - 0.0001
   * - 39
     - 0.002
     - 0
     - 8
     - 2
     - 0.717
     - 80.0
     - -0.00004
   * - 40
     - 0.001
     - 0
     - 1
     - 1
     - 0.711
     - 80.0
     - 0.00003

Every word settles within 0.72 us, close to the 0.8 us that the loop budget
gives for the typical corner, and no feedback period after settling misses its
value. The slow and fast runs include their own corner header but use the same
parameters, so they give the same figures (lock_ppm within 0.002 ppm) until
fitted values are passed in.

A copy of the loop netlist with the carry registered on the pointer clock was
also run at word 39. It read 142 period errors while lock_ppm stayed at
0.07 ppm, so a wrong modulus timing shows in period_errors and not in the
frequency figure.

The lock transient at word 39 is drawn in doc/lock_transient.png by
doc/plots/lock.py (``make plots``) from the same run's waveform file.

Settling run at a corner
------------------------

Where the closed loop on transistors would take over 30 minutes a corner,
the specification lets a settling run with a behavioural oscillator and
dividers, fitted to their benches at that corner, stand in for it. The
procedure ``behavioural_settle`` in benches/loop/behavioural_settle.tcl makes
that run. The transistor refbuf, PFD, pump, cmfb, loop filter, bias and the
level shifters for hold, fast, run and bias_en are the circuit's own
subcircuits from spice/ and the netlisted leaves, connected as at the top
level. The ring, divider, window chain, mux, accumulator and the output of
the mux are the stand-ins in benches/behavioural/settle_loop.spice. Each bias
output of a block that is left out feeds a cml_bias diode load. Every figure
of the run names it, and none of them stands for the settling run on
transistors.

Stand-ins
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Stand-in
   * - Ring
     - One d_osc at eight times the ring frequency clocks a four-flop Johnson
       counter, whose outputs are ph0 to ph7. The frequency follows
       f = a + b·v + c·v² + d·v³ of the differential control v, fitted to the
       ring-alone tuning at the preset band. The control is clipped at
       ±1.5 V and the frequency held above 125 MHz, which only the solver's
       first steps towards the dc state reach. ph0 is tap0.
   * - Divider
     - Flip-flops a, b and c on the fall of tap0, with a' = run·!b·!(c·mf)
       and TC = a·!b, so TC is high for one ring period every 4 periods, or
       every 5 while mf is high. run reaches a through a synchronising
       flip-flop.
   * - Modulus latch
     - A latch from m5 to mf, open while TC is high.
   * - Window chain
     - Flip-flops 0 and 1 sample TC, and flip-flop i samples W[i-2], each on
       the rise of phase i.
   * - Mux
     - One-hot AND-OR of W[P], with a NOR for the complement.
   * - Pointer register
     - P <= P + k on the fall of W7. The carry is combinational, and m5 is
       the carry OR n5.
   * - Word register
     - k and n5, transparent while run is low (through the set and reset
       inputs) and loaded on the fall of W7 while the strobe, synchronised by
       two flip-flops on the same clock, is high. The strobe is held low in
       the settling run.
   * - Clears
     - run low clears every divider, window, pointer and synchroniser
       flip-flop and the modulus latch, but not the word register, so the
       first feedback period after the release is already (N + k/8)·T.
   * - Feedback output
     - A dac_bridge ramp scales the mux's measured levels below avdd,
       which drive fb_p and fb_n through an rppd of the mux load's size
       (2 um by 4.4 um) with the mux's 5 fF wire load, into the PFD.

Each window flip-flop carries the fitted delay of its pointer value less the
delay of the mux and the output stage, so the feedback edge at the PFD input
comes the fitted delay after the phase edge that clocks it. Where that would
leave a window less than 1 ps, every window is lengthened by the same amount
(delay_excess_ps). That keeps the differences between pointer values and
moves only the ring's phase against the reference, which no figure of the run
depends on. Every other flip-flop has 20 ps of clock-to-output delay and every
gate 1 ps, because the XSPICE default of 1 ns would not fit in a window.

The stand-in does not model the ring's phase noise, amplitude or start-up,
the spacing error of its phases other than through the delay of each pointer
value, the steering gates' load on the control (a few fF against the
filter's 1.2 pF of C2), the dependence of the feedback delay on the ring
frequency, setup and hold in the divider and window chain, the supply current
of the left-out blocks, or mismatch. The reference divider is left out, so
ref_in carries the refbuf alone.

benches/behavioural/path_check.tcl runs the feedback path alone, on a ring
held at 1.5 GHz, with window delays of 10 to 17 ps by pointer value. run is
released at 5 ns with W = 33, the bits change to 39 at 40 ns and to 40 at
90 ns, and each change is followed one reference cycle later by a load strobe
of one reference cycle. Every feedback period must be the word in force at
its start or the one before it, and each word must have taken over by the
next change. In its run (runs/loop-behavioural-path-typical, behavioural
model, Debian's ngspice 44.2) the first period after the release was 33.01
eighths, and all 43 periods were right. A period misses its word only by the
difference between the window delays of its two pointer values, at most 7 ps
or 0.09 of an eighth.

Fits at the corner
~~~~~~~~~~~~~~~~~~

The tuning points are fitted by least squares with a cubic. The steering
pairs bend the tuning curve both ways, so a parabola through the five points
of the ring-alone deck at typical misses them by up to 1052 ppm, where the
cubic misses them by 2 ppm. A fit that misses any point by more than 500 ppm,
or whose slope is not positive over the points, stops the run.

The feedback path is fitted on transistors by benches/feedback/feedback_delay.tcl.
Its deck holds every instance of the top level but the pump and filter and the
reference divider, connected as in spice/serfrac.spice, with the preset
control applied through 6 kohm per side and the loop bench's loads on the
ports. hold is high, so the PFD is held in reset and loads fb as in the loop.
Every node is held at the last point of a dc sweep of avdd (from 0.5 V, with
dvdd held; a start that fails is made once more with dvdd following avdd)
while the operating point is solved, with a 20 mV kick on one ring node, and
run is released 4 ns into the run at W = 39. The maximum step is 1/100 of
the ring period, the step that runs of the whole IP need (at 1/50 the run
stopped at typical with NaN in an npn13G2, Closed loop: runs stopped with NaN
after the release of run). The run covers every pointer value, and from its
feedback edges the procedure takes the delay from tap0 to fb at each pointer
value, the high and low levels of fb_p at the middle of its pulses, and the
20 to 80% time of fb_p - fb_n. Each edge's pointer value is read from the
pointer register's three bits an eighth of a ring period before the edge (P
changes only at the fall of w7, after every window has closed), so the fit
does not depend on which window comes first after the release. The delay is
taken from the last tap0 edge before the feedback edge, less P eighths of
the ring period, and brought within half a period of zero; a delay outside
0 to a quarter of the ring period, the time that the window chain gives each
flip-flop, stops the fit. Before this, the pointer values were counted from
the first edge after the release as 0, and the second start at typical
gave window delays of 623 ps, which is what a first edge at P = 7 with a
delay near 50 ps gives when counted as 0 (7/8 of 656 ps plus 50 ps); the
pointer register was not saved in that run, so this is not confirmed
(Closed loop: runs stopped with NaN after the release of run).

Two short pre-runs of the settling deck then set the output stage. The first
runs with a bridge ramp of the fitted edge over 0.6 and measures the edge at
the PFD input. The second runs with the ramp shortened by what the resistor
and the PFD input added, and gives the delay of the output stage from the
first feedback edge after the release. The later edges of a pre-run are
not used, because the PFD holds DN from the first one on and the ring slows.

Start and reference placement
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The start follows the loop bench. A dc sweep of avdd from 0.5 V with run low
and dvdd held (at the fast corner no operating point is found at 0 V) reaches
the dc state, and every node outside the pump and filter is held there by .ic
while ngspice solves the run's operating point, with the preset control on
vctl, c1 and the filter's middle node of each side around vcm. run is released
at 9 ns. The second pre-run, with one early reference pulse at 1 ns and none
after the release, gives the delay of the reference path (the crossing at the
PFD input less the source's mid-edge) and the first feedback edge. The
reference train then starts so that its first edge reaches the PFD 80 ps ahead
of the first feedback edge, shifted by the change of the window flip-flop
delay between the pre-run and the run. The first feedback period is the word's
own, so no lead-in edge is needed. Every run uses gear with the maximum step
given by the caller, 1/50 of the ring period in the runs below (see Settling
run: maximum time step, among the failure notes).

Procedure
~~~~~~~~~

``behavioural_settle $settings`` takes a dictionary and returns one. It
raises an error on a failed deck, a fault in an ngspice log, a missing
vector, too few edges, or a fit that fails its checks.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Setting
     - Meaning
   * - ngspice
     - simulator path (Debian's ngspice 44.2)
   * - root, header, netlist, folder
     - project root, $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the run folder
   * - corner, vdd, dvdd
     - corner name and its supplies
   * - word, band
     - word and preset band
   * - tuning
     - list of {differential control, frequency} pairs of the ring alone at
       that band and corner, at least five
   * - preset_v
     - differential control at the preset
   * - lead_s
     - reference lead at the first feedback edge (80 ps)
   * - cycles
     - reference cycles of the run, 320 unless set, at least 64
   * - step_s
     - maximum time step

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Result
     - Meaning
   * - lock_ppm
     - worst magnitude of the tap0 frequency error against W/8·f_ref over
       the last four windows of 16 reference cycles
   * - windows_ppm
     - error of every whole window of 16 reference cycles, counted back from
       the last reference edge, earliest first
   * - period_errors
     - feedback periods from the first edge after the release that differ
       from W/8 ring periods by 0.4 of an eighth or more
   * - initial_offset_ps, last_offset_ps
     - feedback edge less reference edge at the PFD input, at the first and
       last reference edge, positive when the reference leads
   * - control_common_v, vcm_v
     - mean of (vctl_p + vctl_n)/2 and of vcm over the last window
   * - cm_drift_mv_per_us
     - least-squares slope of the window means of the control common mode
       over the last half of the windows
   * - fitted
     - the fitted values used: ring_a_hz to ring_d_hz_per_v3,
       tuning_residual_ppm, preset_error_ppm, delays_ps (pointer values 0 to
       7), delay_spread_ps, fb_high_v, fb_low_v, fb_edge_ps, fb_ramp_ps,
       fb_edge_realised_ps, output_stage_ps, delay_excess_ps,
       reference_delay_ps
   * - cpu_s, wall_s
     - ngspice's analysis time summed over every deck, and the procedure's
       wall time
   * - run
     - a sentence naming the run

benches/behavioural/settle_corner.tcl runs the procedure at one corner by
hand, from a ring-alone deck of its own (benches/behavioural/ring_points.tcl:
the ring block with its phase and tap buffers and the ring bench's loads,
control through 6 kohm, stepped through the eight band centres and then five
controls of the nearest band, 6 and 8 ns a step).

.. code-block:: sh

   make sim DECK=benches/behavioural/settle_corner.tcl CORNER=slow

Results at the corners
~~~~~~~~~~~~~~~~~~~~~~

The runs below are at W = 39 with a maximum step of 1/50 of the target ring
period (13.1 ps), on Debian's ngspice 44.2 (schematic, run folders
runs/loop-behavioural-settle-<corner>). Typical and slow were made with
settle_corner.tcl for 320 reference cycles. At fast the first attempt stopped
in the supply sweeps (see Settling run: no operating point at the fast
corner), and the run was then made from that attempt's ring-alone points for
128 reference cycles (eight windows), because 320 would not have finished in
the time left. The transistor blocks are those of this branch, with the PFD
before the repair of its reset level (design review B18) and the cmfb before
its rework (B27).

.. list-table:: Fitted values
   :header-rows: 1

   * - Value
     - Typical
     - Slow
     - Fast
   * - Band
     - 5
     - 7
     - 2
   * - Preset control (V)
     - -0.0676
     - -0.0307
     - 0.0564
   * - a (GHz)
     - 1.56092
     - 1.53630
     - 1.48790
   * - b (MHz/V)
     - 559.0
     - 419.8
     - 630.1
   * - c (MHz/V²)
     - 22.4
     - 10.9
     - 43.7
   * - d (MHz/V³)
     - -660.8
     - -352.0
     - -912.4
   * - Tuning residual (ppm)
     - 2.0
     - 10.6
     - 2.4
   * - Delay tap0 to fb, P = 0 to 7 (ps)
     - 40.0, 40.1, 39.9, 39.5, 40.0, 40.4, 40.3, 39.6
     - 55.6, 55.5, 55.3, 55.0, 55.5, 55.6, 55.2, 54.8
     - 29.0, 30.1, 28.9, 30.4, 29.0, 30.7, 28.9, 30.4
   * - Delay spread (ps)
     - 0.90
     - 0.82
     - 1.76
   * - fb high (V)
     - 2.4961
     - 2.3724
     - 2.6202
   * - fb low (V)
     - 2.1900
     - 2.0604
     - 2.3244
   * - fb edge, 20 to 80% (ps)
     - 31.7
     - 40.6
     - 27.0
   * - Bridge ramp (ps)
     - 52.7
     - 67.3
     - 44.8
   * - Edge at the PFD input (ps)
     - 31.8
     - 40.6
     - 27.0
   * - Output stage (ps)
     - 35.5
     - 44.3
     - 30.4
   * - Reference path delay (ps)
     - 105.5
     - 149.6
     - 79.0

.. list-table:: Settling run figures
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - lock_ppm
     - 0.070
     - 2.288
     - 6.098
   * - Last four windows (ppm)
     - -0.070, -0.034, 0.009, 0.037
     - -2.288, -1.927, -1.672, -1.486
     - -6.098, -4.086, -2.743, -1.936
   * - First five windows (ppm)
     - 3513.5, -1629.1, -147.7, -12.4, -7.0
     - 1463.2, 388.8, 4.3, -35.6, -32.4
     - 3182.6, -1385.5, -85.3, -9.8, -6.1
   * - period_errors
     - 0
     - 0
     - 0
   * - Initial offset (ps)
     - 80.3
     - 80.3
     - 80.3
   * - Last offset (ps)
     - -4.8
     - -6.5
     - -4.3
   * - Control common mode (V)
     - 1.1833
     - 1.1823
     - 1.1902
   * - vcm (V)
     - 1.2011
     - 1.2023
     - 1.1986
   * - Common-mode drift (mV/us)
     - -14.3
     - -15.1
     - -14.9
   * - Delay fit run (s)
     - 383
     - 387
     - 192
   * - Settling run (s)
     - 1754
     - 1665
     - 595
   * - cpu_s, whole procedure (s)
     - 2243
     - 2142
     - 900
   * - wall_s (s)
     - 2295
     - 2174
     - 917
   * - Ring-alone decks (s)
     - 58
     - 45
     - 99

Every feedback period from the first edge after the release was right at all
three corners, and the first reference edge reached the PFD 80.3 ps ahead of
the first feedback edge. At typical every window from the fourth on is within
100 ppm, as in the settling run on transistors at typical recorded in the
design review (2054, -1333, -172, -45.5 and -31.1 ppm in its first five
windows). At typical the differential control on vctl went from -67.6 mV to
+9.0 mV between 0.8 ns before the first and 0.8 ns before the second
reference edge. An 80 ps UP pulse moves it by less than 4 mV, so this points
to the PFD missing the first feedback edge after the release (design review
B18). UP and DN were not saved, so this is not confirmed. At slow the loop
was still settling slowly in the last windows, at about 2 ppm. At fast the windows
were 3183, -1386, -85.3, -9.8 and -6.1 ppm in the first five and still
shrinking at the end of the 128 cycles, so its lock_ppm of 6.1 ppm comes
from windows 4 to 7. At fast the output stage (30.4 ps) was slower than the
shortest fitted delay, so every window delay was lengthened by 2.5 ps.

The control common mode fell steadily at every corner, 14.3, 15.1 and 14.9 mV (typical, slow, fast) a microsecond
over the last half of the run, and ended 17.8, 20.0 and 8.4 mV below vcm. That is the
drift that design review B27 found in the settling run on transistors (14.6
mV a microsecond), so it comes from the transistor pump, cmfb and filter,
which this run keeps.

The procedure took 2243 s of ngspice time at typical and 2142 s at slow,
beyond the 30 minutes a corner that it should stay well under, and 900 s at
fast for 128 cycles (see Settling
run: run time at a corner, among the failure notes). The typical and slow
runs swept avdd from 0 V with dvdd held in both the delay fit and the
settling deck. The fast run swept from 0.5 V, with dvdd following avdd in
the delay fit and held in the settling deck, as the committed decks now do.
Every sweep ends in the same cleared dc state.

The measurements added here are tested in tests/settle.test.

Measurement library
-------------------

benches/measure.tcl is sourced by the loop benches and contains the procedures
below in namespace measure. Each one raises an error on missing, garbled or
too short input rather than returning a value. Its tests are tests/measure.test.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Procedure
     - Returns
   * - read_wrdata path names
     - Dictionary of time and one column a name from a wrdata file of time and
       value pairs. The time columns must agree.
   * - crossings time values level direction
     - Linearly interpolated crossing times, rise or fall.
   * - periods edges
     - Differences of successive edges.
   * - frequency edges from to
     - Mean frequency of the whole periods inside the window.
   * - ppm frequency target
     - Frequency error in ppm, positive when fast.
   * - window_errors edges cycles target windows
     - Error of each of the final windows of a whole number of cycles.
   * - lock_ppm edges cycles target ?windows?
     - Largest magnitude of those errors, four windows by default.
   * - settling_time edges cycles target limit
     - End of the last sliding window outside the limit.
   * - phase_errors reference feedback
     - Each feedback edge minus the nearest reference edge.
   * - period_errors feedback ring ratio from ?fraction?
     - Feedback cycles whose period misses ratio times the ring period by
       more than fraction of T/8, 0.01 by default.
   * - cycle_counts edges ring from
     - Ring edges in each cycle of a slower clock.
   * - pointer_positions feedback ring from
     - Distinct feedback edge positions in eighths of a ring period.
   * - average time values from to
     - Trapezoidal mean over a window.
   * - average_power time supplies from to
     - Sum of the mean products of voltage and delivered current over a
       window. Each voltage can be a number or a waveform.
