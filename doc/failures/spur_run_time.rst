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

The CPU of one sample at typical is about 65 s (table). The control of the
mid word comes from a ring-alone deck at two controls, and the pump current
and filter from a deck of operating points and a small-signal analysis, so
every loop parameter is a simulation at the corner.

.. list-table:: CPU a sample at typical (runs/spur-typical-2, Debian's ngspice 44.2)
   :header-rows: 1

   * - Deck
     - CPU (s)
   * - ring tuning at two controls
     - 8.7
   * - pump current and filter
     - 0.9
   * - supply sweep
     - 8.0
   * - path, one pass of the window chain
     - 40.9
   * - mux, eight pointer values
     - 6.3
   * - total
     - 64.8
