Settling run: run time at a corner
==================================

The settling run with the behavioural ring and dividers must take well under
30 minutes of one core at a corner. At typical (W = 39, 320 reference cycles,
run folder runs/loop-behavioural-settle-typical, schematic, Debian's ngspice
44.2) it took 2243 s of ngspice analysis time and 2295 s of wall time, so it
misses that aim.

.. list-table::
   :header-rows: 1

   * - Deck
     - Analysis time (s)
   * - feedback path fit, sweep and run (transistors, 30.5 ns)
     - 34 and 383
   * - settling deck, sweep and two pre-runs
     - 4, 34 and 34
   * - settling run, 1.03 us
     - 1754

The ring-alone tuning deck took another 58 s. The settling run itself took
1.7 s of CPU a nanosecond. It ran while another settling run of this work
and the other designers' runs shared the eight cores, so part of the time is
load. Its maximum step of 1/50 of the ring period is the longest that runs
(see Settling run: maximum time step), and most of its time points sit at
that step. One time point in seven is shorter than 5 ps. Those most likely
fall at the breakpoints of the behavioural ring's XSPICE events (the
eight-times oscillator and the Johnson counter), which was not checked.

Not tried: a ring stand-in with fewer events (an oscillator at four times
the ring frequency with flip-flops on both edges), and the settling sweep and
pre-runs side by side with the delay fit, which would save about a minute.
