Spur: run time of the feedback path
===================================

The spur bench must give the eight feedback edge offsets of one mismatch
sample within 90 s of CPU. Its first form ran the ring with its phase and tap
buffers, the divider, the selector and the accumulator (with the bias block
and level shifters) over eight reference cycles at W = 33, so that the
pointer walked through every value. At typical, sample 1, this took 646 s of
CPU on Debian's ngspice 44.2 (schematic, a run whose folder has since been
reused): 63 s for the supply sweep of 0.05 V
steps and the rest for 30.4 ns of transient, whose first try stopped at
2.7 ns with NaN in a follower load on fb and ran through at 0.7 of the step.
The transient cost about 0.19 s a time point. Without the accumulator, the
level shifter of the word and the bias block, a pass of 4.8 ns still cost
0.2 s a point, so no choice of blocks brings eight reference cycles near the
budget.

An operating point of the path from ngspice's own guess failed with the
bandgap in the deck and also without it (singular matrix in the divider,
gmin stepping failed), so every start is a supply sweep from 0.5 V.

The offset of pointer value P is the delay from the tap0 edge to window P,
less P/8 of a ring period, plus the delay of the mux from window P to fb. The
bench now measures the two parts in separate decks:

* The path deck runs the ring, the divider and the selector after the release
  of run, with the pointer held at 0 and the modulus at 4 by sources through
  the selector testbench's source resistance. One terminal count passes down
  the whole window chain, so every window rises once.
* The mux deck runs the decoder and mux with their bias, every window driven
  through the same source resistance with the levels and edge that the path
  deck measured on window 0, in the window pattern of the chain with a cycle
  of three ring periods, and the pointer stepping 0 to 7 2.1 periods into
  each cycle, after window 7 falls. A lead cycle at pointer 7 comes first.
  Without it the plain typical models gave pointer 0 a delay 0.27 ps above
  the others, and with it the eight delays lie within 0.03 ps (standard
  deviation) of each other (runs/muxcheck, mux_a and mux_d).

The divider and accumulator have no part in the time of a feedback edge once
the terminal count and pointer arrive within their margins, so no offset
depends on their mismatch. The two decks draw the sample's mismatch each for
its own devices, so the sum is one sample of the ring, window chain and mux.

Checks of the split (typical, schematic, Debian's ngspice 44.2):

* In the path deck of sample 1 (runs/spur-typical-1-old, first split run), fb
  follows window 0 through the deck's own mux by 21.30 ps, against 21.60 ps
  for pointer 0 in the mux deck, and the direct offset of pointer 0 is 27.69 ps
  against 27.99 ps from the two parts. The two muxes are different draws.
* The path deck of runs/exp2 with the plain typical models (runs/nominal) gives window
  delays with a standard deviation of 0.32 ps about their mean, against
  2.3 ps with the mismatch of sample 1, so the spread is the mismatch's.

The control of the mid word comes from a ring-alone deck at two controls, and
the pump current and filter from a deck of operating points and a
small-signal analysis, so every loop parameter is a simulation at the corner.
The pump current is the static current with UP or DN held, 24.7 uA at typical
sample 1, where the loop testbench's charge-based pump gain read 25.75 uA
without mismatch.

.. list-table:: CPU of sample 1 at typical (runs/spur-typical-1, Debian's ngspice 44.2)
   :header-rows: 1

   * - Deck
     - CPU (s)
   * - ring tuning at two controls
     - 7.0
   * - pump current and filter
     - 1.4
   * - supply sweep
     - 10.9
   * - path, one pass of the window chain, 1/100 of the ring period
     - 46.3
   * - mux, eight pointer values
     - 7.5
   * - total
     - 73.0

Results
-------

All ten samples of each corner were run with the present bench (schematic,
Debian's ngspice 44.2, runs/spur-CORNER-SAMPLE, typical samples 1 to 7 before
the edge of window 0 was timed from its own 20% crossing, a change that moves
no figure of a run that passed). The sideband comes from model.spur with the
loop of model.loop as it stands on the model branch (commit ca4e3d9), which
this branch does not hold, so the bench itself stops at its model step, and
these figures were made from its parameter file and offsets by hand. Two runs
of signoff sim with that model.loop copied in gave the same figures for
typical samples 1 and 2.

.. list-table:: Offsets rms about their mean (ps), spur_dbc at the worst word (dBc) and CPU (s)
   :header-rows: 1

   * - Sample
     - typical rms
     - typical spur
     - typical CPU
     - slow rms
     - slow spur
     - slow CPU
     - fast rms
     - fast spur
     - fast CPU
   * - 1
     - 2.59
     - -61.5
     - 73.0
     - 3.92
     - -61.4
     - 77.7
     - 1.89
     - -61.8
     - 45.8
   * - 2
     - 4.12
     - -56.6
     - 52.4
     - 5.38
     - -57.3
     - 62.8
     - 3.30
     - -56.7
     - 33.7
   * - 3
     - 3.32
     - -58.9
     - 82.6
     - 4.41
     - -59.9
     - 82.8
     - 2.63
     - -59.3
     - 48.6
   * - 4
     - 6.37
     - -51.9
     - 52.5
     - 9.08
     - -51.9
     - 89.2
     - 4.75
     - -52.7
     - 38.7
   * - 5
     - 4.08
     - -56.8
     - 55.8
     - 5.71
     - -56.8
     - 81.0
     - 3.21
     - -57.0
     - 53.9
   * - 6
     - 5.83
     - -54.1
     - 58.4
     - 8.69
     - -53.7
     - 84.0
     - 4.51
     - -54.6
     - 34.4
   * - 7
     - 3.85
     - -56.8
     - 75.3
     - 5.13
     - -57.6
     - 54.7
     - 3.03
     - -56.9
     - 47.0
   * - 8
     - 2.85
     - -59.0
     - 70.3
     - 4.09
     - -58.8
     - 60.6
     - 2.14
     - -59.8
     - 48.1
   * - 9
     - 4.19
     - -55.3
     - 76.8
     - 6.32
     - -54.7
     - 60.3
     - 3.07
     - -56.4
     - 54.1
   * - 10
     - 4.11
     - -56.7
     - 83.6
     - 5.77
     - -56.5
     - 52.6
     - 3.22
     - -57.5
     - 44.2

The worst word is 33 in every sample but typical 1 and fast 1, where it is
35. The worst sideband is -51.9 dBc (typical sample 4 and slow sample 4)
against the limit of -35 dBc, with offsets of 6.4 and 9.1 ps rms, so the
phase-spacing budget of 3 ps rms is exceeded by most samples while the spur
row keeps 17 dB. Every run is within the 90 s of CPU, but slow sample 4 took
89.2 s, of which 21.6 s went to the supply sweep, on a machine busy with other
runs.

At fast sample 4 the first run stopped in the mux deck (runs/spur-fast-4-old):
a bump on window 0 after the release crossed 20% of its swing, so the edge
was timed at 1.8 ns and no window of the mux deck rose in its cycle. The edge
is now timed from the last 20% crossing before the 80% one.
