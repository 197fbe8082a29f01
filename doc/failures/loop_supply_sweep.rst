Closed loop: supply sweeps at slow and fast
===========================================

Every loop run takes its dc state with run low from a dc sweep of avdd
(Closed loop: no operating point for the whole IP). The first runs of the loop
testbench at slow and fast stopped in these sweeps, which had only been run at
typical before.

The sweep went from 0 V in steps of 10 mV. From 0 V the fast samples of the
pump testbench stopped near 0.47 V once the cmfb had its class AB stage, and
the behavioural settling run's sweep found no point at fast, so the sweeps
were started at 0.5 V. A start of 0.5 V in steps of 10 mV then ended at
2.37 V at slow and 2.62 V at fast, because ngspice leaves out a last point
that the summed steps overshoot, and the testbench stopped on its check that
the sweep reaches the supply.

Moving the start to 0.495 V or cutting the step to 9.97 mV, so that the sweep
lands on the supply, made the sweeps at slow and fast take minutes in place of
under one. The table gives the sweep of the pre-run at W = 39 run alone
(schematic, Debian's ngspice 44.2, run alone by hand from the decks that
the loop testbench wrote at slow and fast on commit 9fbcf63, while the other
designers' runs kept the eight cores busy). The delay fit's decks below came
from the run at fast on commit d90eb5d, and the settling run's sweep from the
run at fast on commit 9c39e1b.

.. list-table:: Supply sweeps of the pre-run deck at W = 39
   :header-rows: 1

   * - Corner
     - hold
     - Sweep
     - Result
   * - slow
     - low
     - 0.5 V to 2.375 V in 10 mV
     - 55 s, ends at 2.37 V
   * - slow
     - low
     - 0 V to 2.375 V in 10 mV
     - 68 s, ends at 2.37 V
   * - slow
     - low
     - 0.495 V to 2.375 V in 10 mV
     - no end after 8.8 minutes of CPU
   * - slow
     - low
     - 0.505 V to 2.375 V in 10 mV
     - fell back to gmin stepping near 2.05 V, stopped after 2 minutes
   * - slow
     - low
     - 0.5 V to 2.375 V in 5 mV
     - no end after 4 minutes, last point printed 2.055 V
   * - slow
     - low
     - 0.5 V to 2.375 V in 9.97 mV, itl2 = 300
     - fell back to gmin stepping, stopped after 6 minutes
   * - fast
     - low
     - 0.495 V to 2.625 V in 10 mV
     - no end after 7.4 minutes of CPU
   * - fast
     - low
     - 0.5 V to 2.625 V in 10 mV or 5 mV
     - gmin stepping near 1.03 V, stopped after 6 minutes
   * - fast
     - low
     - 0 V to 2.625 V in 10 mV
     - gmin stepping from the first point, stopped after 6 minutes
   * - fast
     - low, band 4
     - 0.5 V to 2.625 V in 10 mV
     - no end after 3 minutes
   * - fast
     - high
     - 0.5 V to 2.625 V in 10 mV
     - 101 s
   * - slow
     - high
     - 0.5 V to 2.375 V in 9.97 mV
     - 58 s, ends at 2.375 V
   * - fast
     - high
     - 0.5 V to 2.625 V in 9.98 mV
     - 124 s, ends at 2.625 V

With hold low and run low the sweep meets supplies at which no step
converges, and ngspice falls back to gmin stepping on the whole IP, which is
the same solve that takes about 250 s in every run's operating point. Which
node makes the step fail was not found, because ngspice does not report it.
With hold high, which holds the PFD in reset, every sweep tried ran in one to
two minutes. The operating-point deck of the testbench, which holds hold high,
never stalled.

The delay fit of the behavioural settling run sweeps its own deck of
refbuf, word register, divider, selector, accumulator and output stage, with
hold high. With dvdd following avdd it stopped at 1.12 V at fast (a time step
too small in the word register's shift channel, after 961 s), and from 0.5 V
in 10 mV steps it had not passed 1.11 V after 4 minutes. With dvdd held, as
in the settling deck and the loop runs, it ran in 52 s, and with dvdd
following avdd up to its own value in 55 s.

The settling run's own supply sweep (behavioural ring and dividers, hold low)
stopped near 1.0 V at fast in the bias core, in steps that land on 2.625 V
and in 10 mV steps alike (94 and 100 s), and ran in 8 s with hold high. The
delay fit's run from its sweep with dvdd held stopped at 6.1 ns at typical,
twice, with NaN in the follower of the cml2cmos core, where the same fit
with dvdd following avdd had run in earlier hand runs.

Fix: the sweep holds hold high, as the logic does until it releases the loop,
and the run starts with hold low at time zero, 9 ns before run is released.
The sweep starts at 0.5 V with the longest equal step of at most 10 mV that
lands on the supply (measure::sweep_step), and the runs of one word and band
share one sweep, which cuts the sweeps at slow and fast from three to one.
The settling run's sweep holds hold high too. The delay fit sweeps with
dvdd held, and where that start fails, once more with dvdd following avdd.
A deck stopped by a time step too small runs once more at 0.7 of its
maximum step, or a sweep in one step more (measure::retry_text).

The first runs from the hold-high sweep started with the control moving. The
.ic of the start held hold_hv and the other nodes that follow hold at their
high values while the operating point was solved, so the pump's hold switches
were closed in it and opened at time zero. Before the first feedback edge the
differential control moved by 12.5 mV at typical (hand run on commit 80ebcd2)
and by -8.5 mV at fast (commit e88a81c), against -0.02 mV in the earlier run
from a hold-low sweep at typical (commit f1fa8d6). The runs then started far
off frequency. At typical the 40-cycle lead run went from 73.0 to 123.0 ps and
four of the seven runs counted a sign error because their last offset was
larger than their first, and at fast the lag run went from -56.8 to
-107.3 ps, although every cycle's charge had the right sign. The start now
leaves the nodes that follow hold (hold_hv, the hold level shifter and the
PFD reset's hold_n) to the operating point, which solves them with hold low.
On commit 980d509 the control moved by -0.002 mV at typical and -0.011 mV at
fast before the first feedback edge, and the lag run at fast went from -82.2
to 3.3 ps with no count or sign error.
