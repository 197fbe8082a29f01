Spur: NaN in static follower loads
==================================

The path deck first loaded w7 with three follower inputs (an npn13G2 base with
5 kohm from its emitter and 20 fF of wire), as the selector testbench loads it
for the pointer register, and fb with one such input for the PFD. Both nets
sit still until window 7 and window 0 rise. At typical the runs stopped about
0.7 ns after the release of run with a time step too small and "The
temperature limiting function received NaN" in one of these followers
(schematic, Debian's ngspice 44.2):

.. list-table::
   :header-rows: 1

   * - Sample, run
     - Integration and largest step
     - Stop
   * - 1, runs/spur-typical-1-old
     - trap, 1/70 of the ring period
     - 1.93 ns, third follower on w7_n
   * - 2, first run of sample 2
     - trap with xmu = 0.49, 1/50
     - 1.90 ns, third follower on w7_n
   * - 2, runs/exp3
     - gear, 1/50
     - 1.90 ns, third follower on w7_n
   * - 3, runs/spur-typical-3-old
     - trap with xmu = 0.49, 1/50, w7 with wire only
     - 1.90 ns, follower on fb_n

The first form of the bench, with the accumulator, stopped the same way at
2.70 ns in the follower on fb_n. A retry at 0.7 of the step ran through
where it was made, at about twice the CPU.

Neither w7 nor fb times a window edge in the path deck, so there each now
carries only its wire (60 fF on w7, 20 fF on fb). The mux deck, where fb is
timed, keeps the PFD's follower on fb. Sample 2 ran clean with w7 as wire
alone under trap with xmu = 0.49 at 1/50 of the ring period
(runs/spur-typical-2). The path deck of sample 1 run at 1/100 under plain
trap and the same deck at 1/50 with xmu = 0.49 (runs/exp2) gave window delays
within 0.2 ps of each other about their mean, so the damped trap of the
selector testbench is kept. The follower loads on tap0 stay.
