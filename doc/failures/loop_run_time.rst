Closed loop: run time of the loop testbench
===========================================

The loop testbench runs at most three decks at once at typical, where the
settling run on transistors takes one lane, and two at slow and fast. Its
decks were timed at typical in two hand runs of commit 63058b8 (schematic,
Debian's ngspice 44.2, run folders runs/loop-bench-sign-typical and
runs/loop-bench-settle-typical), each with one deck at a time, side by side,
while the other designers' runs kept the load of the eight cores near 8. CPU
time is that of ngspice and its children as the shell reports it, and wall
time is taken by the testbench.

.. list-table:: Deck times at typical (commit 63058b8, schematic)
   :header-rows: 1

   * - Deck
     - CPU (s)
     - Wall (s)
   * - dc sweep with run low (op)
     - 35
     - 35
   * - ring alone, one band and control (20 decks)
     - 18 to 33 each
     - 18 to 39 each
   * - pump gain
     - 22 to 23
     - 22 to 23
   * - sweep ahead of a pre-run or run
     - 39 to 44
     - 39 to 59
   * - pre-run, 20.2 ns (W = 33, 36, 39, 40)
     - 406 to 473
     - 440 to 554
   * - ten-cycle run (W = 33, 36)
     - 607 and 619
     - 694 and 693
   * - ten-cycle power run (W = 40)
     - 694
     - 719
   * - settling run, 128 reference cycles (W = 39)
     - 4058
     - 4396

The 40-cycle step runs, the lag run, the lead runs at W = 32 and 34 and the
behavioural settling run were not timed here. From the ten-cycle runs and
the pre-runs the whole IP takes about 8.3 s of CPU a nanosecond after an
operating point of about 250 s, which puts a 40-cycle step run near 1450 s.
The behavioural settling run took 2295 s of wall time for 320 cycles in its
own hand run at typical (Settling run: run time at a corner).

From these figures a whole run of the testbench at typical comes to about
100 minutes: 4 minutes for the operating point, the ring decks and the gain
deck, 20 minutes for six pre-runs in two rounds, 2 minutes of sweeps, and
73 minutes for the settling run, while the other two lanes finish the
behavioural run and the seven other runs in about 68 minutes. Without the
settling run on transistors it comes to about 70 minutes. At slow and fast a
run comes to about 55 minutes: 15 minutes up to the end of the one pre-run,
then the behavioural run in one lane and the step and lag runs in the other,
each near 38 minutes. None of these totals was measured as a whole run, and
the slow and fast corners were not run.

A later hand run on commit f1fa8d6 (typical, schematic, every transistor run
but the settling run, no behavioural run) took 58 minutes of wall time on
three lanes: six pre-runs of 406 to 498 s of CPU, ten-cycle runs of 616 to
775 s and the 40-cycle step run 1648 s, with the other designers' runs
sharing the cores.

Every transistor run spends about 250 s of its CPU time in its operating
point, where ngspice goes straight to dynamic gmin stepping (noopiter) with
every node outside the pump and filter held by .ic. The pre-run deck at
W = 39 of the run on commit f1fa8d6, cut to 20 ps of transient, took 284 s
(typical, schematic, Debian's ngspice 44.2, with the eight cores loaded).
Three ways round it were tried on that deck, and none serves.

- The transient with uic, which skips the operating point, stopped at its
  first time point (timestep too small in an npn13G2 of the word register's
  shift channel), because the nodes inside the device models start at 0 V.
- Holding the pump's and the filter's inner nodes too left the operating
  point as slow (the whole pre-run took 550 s against 485 s) and gave a wrong
  start: the differential control jumped from -74.7 mV to -4.3 mV within the
  first nanosecond, so the ring ran at 1.5562 GHz in place of 1.5166 GHz
  before the release.
- Plain Newton iteration (noopiter left out) failed and fell back to gmin
  stepping, and with itl1 = 2000 and no stepping it found no point in
  5.5 minutes of CPU.

At slow the operating point takes far longer. In a hand run of the whole
testbench at slow on commit d90eb5d (schematic, Debian's ngspice 44.2, run
folder runs/loop-slow, with eight to ten runs sharing the eight cores), the
supply sweep took 51 s and the ring-alone decks 29 to 37 s each, but the
pre-run at W = 39 took 1953 s of CPU against 406 to 498 s at typical, and
its deck cut to 20 ps of transient had not finished its operating point after
13.5 minutes of CPU. The 40-cycle step run had used 23 minutes of CPU and the
lag run 4 minutes when the run was stopped to free the cores, so neither
gave a figure. A whole run at slow with the step and lag runs was estimated
at about 90 minutes on two lanes, from these figures. At slow these two runs are therefore made by
``make loop-slow`` (record doc/records/loop_slow.txt) and not in the
sign-off run, and the rows lock_count and lock_sign stand pending at slow.
``make loop-slow`` has not been run to its end.
