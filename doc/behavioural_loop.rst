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
