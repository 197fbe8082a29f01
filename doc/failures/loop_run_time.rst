Closed loop: run time of the loop testbench
===========================================

When this note was written the loop testbench ran at most three decks at
once at typical, where the settling run on transistors took one lane, and
two at slow and fast (it now runs six and three, Sign-off run: past the
two-hour limit of landing). Its decks were timed at typical in two hand runs of commit 63058b8 (schematic,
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
at about 90 minutes on two lanes, from these figures, so for a while these
two runs were made only by ``make loop-slow``. Its run on commit 100a7da
(record doc/records/loop_slow.txt) took 1839 s of CPU for the pre-run, 1585 s
for the step run and 686 s for the lag run. With the start described under
Operating point at slow the step and lag runs at slow are back in the
sign-off run.

Operating point at slow
-----------------------

The operating point's time goes into the initial conditions and not into the
devices. While it is solved, ngspice clears the matrix row of every node held
by .ic on each Newton iteration, and it finds that row's entries by a search
over every node of the circuit (12972 equations, 9180 nodes with those inside
the device models). A profile (perf) of the present start's operating point
on the deck below put nearly all of its CPU time in that search. The same
deck with plain Newton iteration and no stepping gave up after 25 iterations
and took 15.8 s of matrix load time against 0.16 s of reordering, factoring
and solving, about 0.63 s an iteration with the 3162 nodes that the present
start holds. The time of the operating point is therefore its number of
iterations times a cost in proportion to the number of held nodes.

The trials below were made on the pre-run deck at W = 39 of ``make
loop-slow`` on commit 100a7da, cut to 20 ps of transient (slow, schematic,
Debian's ngspice 44.2, run folder runs/loop-op-slow, with three to seven
other runs sharing the eight cores). Each differs from the present start as
its row says. CPU time is that of ngspice as the shell reports it, and a
stopped trial was stopped by hand before it had an operating point.

.. list-table:: Operating point of the W = 39 pre-run at slow (schematic)
   :header-rows: 1

   * - Trial
     - Held by .ic
     - CPU (s)
     - Result
   * - present start
     - 3162
     - 1666
     - dynamic gmin stepping failed, true gmin stepping completed
   * - sparse solver in place of KLU
     - 3162
     - 394
     - stopped
   * - HBT temperature nodes free
     - 2379
     - 394
     - stopped
   * - HBT substrate and resistor thermal nodes free
     - 1872
     - 657
     - stopped in dynamic gmin stepping
   * - HBT temperature, HBT substrate and resistor thermal nodes free
     - 1089
     - 771
     - dynamic gmin stepping failed, stopped in true gmin stepping
   * - .ic on the 378 differential nodes, .nodeset on the other 711
     - 378
     - 475
     - stopped
   * - .ic on the latch outputs, the ring, the reference divider and the
       bias lines only
     - 273
     - 263
     - no operating point (gmin stepping, source stepping and the
       transient operating point failed)
   * - source stepping alone (gminsteps = 0, srcsteps = 1)
     - 3162
     - 33
     - no operating point (source stepping and the transient operating
       point failed)
   * - fixed gmin stepping (gminsteps = 10, itl2 = 100)
     - 3162
     - 55
     - no operating point (gmin stepping, source stepping and the
       transient operating point failed)
   * - pump's 17 HBT temperature nodes held too
     - 3179
     - 353
     - dynamic gmin stepping completed
   * - pump's temperature nodes held, resistor thermal nodes free
     - 2628
     - 117
     - stopped
   * - pump's temperature nodes held, HBT substrate and resistor thermal
       nodes free
     - 1889
     - 214
     - dynamic gmin stepping completed

In every trial that left the pump's HBT temperature nodes free, ngspice
reported NaN in the HBT model's temperature limiting function, and in none
that held them. Held at the sweep's values, they let dynamic gmin stepping
complete at slow as it does at typical. The HBTs' substrate nodes and the
resistors' thermal nodes (the kit's rppd leaves self-heating off) then come
out of the operating point at the same values and need not be held.

The loop runs now take the last of these starts: the pump's HBT temperature
nodes are held with the other nodes, and the HBTs' substrate nodes and the
resistors' thermal nodes are not. For the W = 39 pre-run at slow this holds
1890 nodes, the last trial's 1889 and the selector's net s1, which that
trial left free as well. The last trial's operating point matches that of the
present start to within 6.2 µV on every node. The largest differences are on
the pump's temperature nodes (6.2 µK), and every circuit node, the control,
the latches, the ring's held node and the bias lines among them, is within
7 nV. The initial solution that the whole run below prints agrees with the
present start's to the six digits printed, but for the same temperature
nodes.

The whole pre-run deck at W = 39 was then run once at slow with this start
(run folder runs/loop-op-slow, deck whole_final) and compared with the same
deck from the present start in the run of ``make loop-slow`` on commit
100a7da (run folder runs/loop-slow-slow), both schematic on Debian's ngspice
44.2. The figures are computed from each wave file as the loop testbench
computes them.

.. list-table:: W = 39 pre-run at slow, present and new start (schematic)
   :header-rows: 1

   * - Figure
     - Present start
     - New start
   * - CPU time of the deck (s)
     - 1839
     - 360
   * - preset check (ppm)
     - -1436.1930
     - -1436.1930
   * - first period (ring periods)
     - 4.8427967
     - 4.8427967
   * - release shift (ps)
     - -12.92574
     - -12.92574
   * - reference delay (ps)
     - 149.27904
     - 149.27904
   * - control drift to the first feedback edge (mV)
     - 0.00048
     - 0.00048

The saved voltages of the two runs (the ring's tap, the feedback and
reference clocks, both sides of the control and of c1, vcm, UP and DN)
differ by at most 0.2 nV over the first 2 ns and by at most 5.6 nV over the
whole 20.2 ns, and the supply currents by at most 0.13 nA, so the new start
is not kicked. The step and lag runs at slow were not rerun with it.

At typical the present start's dynamic gmin stepping completes, and the new
start saves the smaller part of the time that goes with the held nodes. Its
check used the W = 39 pre-run deck of the hand run on commit f1fa8d6 (band 5,
preset control -74.7 mV), started from a new supply sweep on the netlists of
commit 100a7da (typical, schematic, Debian's ngspice 44.2, run folder
runs/loop-op-typical). This is not a deck of a run of the testbench.

.. list-table:: W = 39 pre-run at typical, present and new start (schematic)
   :header-rows: 1

   * - Figure
     - Present start
     - New start
   * - CPU time of the deck cut to 20 ps (s)
     - 342
     - 204
   * - CPU time of the whole deck, 20.2 ns (s)
     - 520
     - 402
   * - preset check (ppm)
     - -4521.2746
     - -4521.2746
   * - first period (ring periods)
     - 4.8520853
     - 4.8520853
   * - release shift (ps)
     - -40.69147
     - -40.69147
   * - reference delay (ps)
     - 105.28693
     - 105.28693
   * - control drift to the first feedback edge (mV)
     - -0.0020
     - -0.0020

The operating points differ by at most 8.9 µV, on the pump's temperature
nodes, and by at most 9 nV on every circuit node. Over the whole run the
saved voltages differ by at most 9.9 nV, the avdd current by at most 0.6 nA
and the dvdd current by at most 20 nA.
