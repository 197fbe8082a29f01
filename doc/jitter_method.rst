Random jitter estimate
======================

ngspice has no periodic noise analysis, and its devices are silent in
transient. The random jitter of serfrac is therefore an estimate: the ring's
impulse sensitivity is measured with charge kicks in one transient, the noise
of every source is found by .noise with the circuit held at points of its
cycle, and model/jitter.py combines the two with the loop response into phase
noise by source and the jitter integrated from 100 kHz to 100 MHz. Every
jitter figure on this page comes from that model and is an estimate.

The estimate works in time. Each source gives a one-sided power spectral
density of the output edge time in s²/Hz, and the jitter is the square root
of its integral over the band. In time the divider's gain is one, since a
reference edge that moves by dt moves the output edges by dt; the phase noise
L(f) is ½(2π f_out)² times the time density.

Decks
-----

benches/model/noise.tcl writes and runs five decks on Debian's ngspice 44.2,
at most two at once, and returns the noise section of the parameter set. Its
layout is given in model/jitter.py.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Deck
     - Contents
   * - noise_isf
     - The ring with its phase and tap buffers, loaded as in the ring block
       testbench, at band 4 and a differential control of 0 V. 32 kicks of
       3 fC (10 ps wide) are injected differentially across stage 0's
       outputs, 3.618 periods apart, so their phases spread over the cycle.
       The edges of stage 0 give a common period and one edge offset between
       kicks by least squares, leaving out 1.5 periods after each kick; each
       kick's delay over its charge is the sensitivity at its phase. A step of
       1 uA on ib at the end gives the frequency's sensitivity to the bias.
       The time step is at most 1/200 of the period.
   * - noise_stage
     - One ring_stage held at the terminal voltages of 16 points of the cycle
       taken from noise_isf (inputs, outputs, the control at 1.2 V, the ring's
       own nbias and band lines). The outputs are held by sources, whose
       currents give the differential short-circuit noise current
       (i_p - i_n)/2 that matches the kick.
   * - noise_pump
     - pump_filter (pump, cmfb and filter) with both control lines shorted to
       ground through 1 F, with both branches off, both on (the reset pulse)
       and UP alone. The noise current i_p - i_n in the shorts is split by
       device into the filter resistors (RA and RB of each side) and the
       rest.
   * - noise_bias
     - The bias block into the ring's reference (ring_bias). The noise at its
       gate, referred to a current source beside ib, is the ib noise that the
       ring's tails follow.
   * - noise_edge
     - A tap buffer held at its input crossing and loaded like tap0. Its
       integrated output noise voltage over the slope of tap0 at the crossing
       in noise_isf is the edge jitter of one CML gate.

The kick size was checked once by hand at the slow corner (runs/try_isf-slow
and runs/try_isf6-slow, schematic): with 6 fC instead of 3 fC the rms
sensitivity changed by 0.07% and the largest change at one phase was 152 s/C
against a peak of 1690 s/C. The edge times settle within 0.75 periods of a kick
to 0.04 ps rms or less, so 1.5 periods of recovery is enough.

Sources
-------

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Source
     - Treatment
   * - ring
     - Free running, through 1 - H. The white part of each held point's
       current (its level at the ring frequency) is weighted by the
       sensitivity squared at that phase. The rest (flicker) is taken as one
       slow source at each point, weighted by the cycle's mean of sensitivity
       times its amplitude. Four stages add in power.
   * - bias
     - Free running, through 1 - H. The ib noise current times the measured
       frequency sensitivity is a frequency noise.
   * - pump
     - Through H, referred to the reference edge time by 1/(2 Icp f_ref), since
       an offset dt gives a differential charge of 2 Icp dt each cycle. The
       reset state is weighted by reset_s f_ref and the idle state by the rest
       of the cycle.
   * - filter
     - The filter resistors' part of the same current, through H.
   * - reference
     - Seven CML gates of edge jitter each reference cycle (refbuf counted as
       two, the two PFD flip-flops, phase buffer, window flip-flop and mux),
       white over the reference's Nyquist band, through H. The divider is
       retimed by the window chain and adds none. This count is an estimate;
       only the tap buffer is simulated.

Results
-------

The deck figures come from schematic decks on Debian's ngspice 44.2 in the
hand runs runs/noise-slow, runs/noise-typical and runs/noise-fast.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Slow
     - Typical
     - Fast
   * - ring frequency, band 4, 0 V (GHz)
     - 1.150
     - 1.425
     - 1.772
   * - largest delay and advance per charge (ps/fC)
     - 1.50, 1.69
     - 1.42, 1.46
     - 1.25, 1.38
   * - fit residual (ps rms)
     - 0.10
     - 0.09
     - 0.08
   * - ib into the ring (uA), df/dib (MHz/uA)
     - 45.1, 1.48
     - 50.1, 1.59
     - 55.8, 1.53
   * - one CML gate's edge jitter (fs rms)
     - 209
     - 147
     - 113
   * - free-running ring at 1 MHz from its carrier (dBc/Hz)
     - -94.8
     - -95.0
     - -95.0

The jitter below is the model's, from these noise sections with model.loop
of commit ca4e3d9 and the parameter sets of the model bench's hand runs
model-slow, model-typical-first and model-fast-first (pump gain, reset
pulse, filter, feedback delay and the ring's tuning curves of each corner).
The loop response is taken at each word's lock point on the band whose
control lies nearest the centre. The word with the largest jitter is shown.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Slow
     - Typical
     - Fast
   * - jitter_ps, largest word
     - 2.57 (W = 37)
     - 1.87 (W = 40)
     - 1.44 (W = 38)
   * - least over W = 32 to 40 (ps)
     - 2.49
     - 1.82
     - 1.40
   * - ring (ps, share of variance)
     - 2.38, 85.7%
     - 1.70, 82.4%
     - 1.29, 81.1%
   * - bias
     - 0.83, 10.4%
     - 0.62, 11.1%
     - 0.44, 9.3%
   * - filter
     - 0.43, 2.8%
     - 0.42, 5.0%
     - 0.40, 7.6%
   * - pump
     - 0.25, 0.9%
     - 0.21, 1.3%
     - 0.19, 1.7%
   * - reference
     - 0.13, 0.2%
     - 0.10, 0.3%
     - 0.08, 0.3%

The slow corner's 2.57 ps compares with 8 ps for the row, and each source
stays inside its part of the noise budget (ring 3 ps, pump, filter and bias
1.5 ps together, reference path 1.5 ps). A textbook third-order response
built by hand from the loop bench's pump gain and filter and the ring
bench's slopes gives 2.62 to 2.71 ps at slow and 1.98 ps at typical at
W = 36, so the figures do not hang on the details of the loop model.

The free-running ring falls at 20 dB a decade from 100 kHz to 100 MHz, so
its white noise sets the jitter. Removing the mean of the sensitivity, which
carries the flicker, changes the ring's part by less than 0.01 ps. At the
crossing point at slow, a by-hand summary of the stage deck
(runs/noise-slow/stage_devices.sp) puts 48% of the white current in the two
load resistors and 38% in the four HBTs at 1 GHz; at 100 kHz the fixed tail
M4 gives 36%, the steering pair 27% and the load resistors' flicker 23%.

The decks take 96 s (fast), 134 s (typical) and 129 to 133 s (slow) of CPU a
corner, of which the kick transient takes 93 to 131 s. With other runs on
the machine the same decks took up to 176 s. The wall time is about 2.5 to
3.2 minutes with two decks at once, nearly all of it the kick transient.

What the estimate leaves out
----------------------------

* The ring is measured at band 4 and the centre of the control range only.
  Other bands and controls are taken to have the same time noise.
* The base current noise of the phase and tap buffers and the next stage's
  inputs on a ring node, supply and substrate noise, and the reference
  source's own jitter.
* The held points ignore the charge currents of the stage's own capacitances,
  and the stage's flicker is taken as fully correlated over the cycle.
* Pump noise folded by the sampling at f_ref, the UP-only state (measured but
  unused, since the static phase error is a few ps) and fast mode.
* The bias noise into the pump, which is common to UP and DN and cancels
  except through their mismatch.
* Mismatch, the extracted layout and the phase-spacing spur, which is
  deterministic and counted as a spur.
