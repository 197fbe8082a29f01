Spur: NaN after the release of run in the path deck
===================================================

The path deck (ring, divider and selector) stopped with a time step too small
and "The temperature limiting function received NaN" 0.63 to 0.73 ns after
the release of run, at every step longer than a hundredth of the ring period
that was tried (typical, schematic, Debian's ngspice 44.2). The model named
was always the last follower load of the deck, whichever that was, which is
the unrelated HBT that the kit notes describe for a diverged Newton step:

.. list-table::
   :header-rows: 1

   * - Sample, run
     - Integration and largest step
     - Stop, follower named
   * - 1, runs/spur-typical-1-old
     - trap, 1/70 of the ring period
     - 1.93 ns, third on w7_n
   * - 2, first run of sample 2
     - trap with xmu = 0.49, 1/50
     - 1.90 ns, third on w7_n
   * - 2, runs/exp3
     - gear, 1/50
     - 1.90 ns, third on w7_n
   * - 3, runs/spur-typical-3-old
     - trap with xmu = 0.49, 1/50, without the loads on w7
     - 1.90 ns, the one on fb_n
   * - 3, a later run
     - trap with xmu = 0.49, 1/50, without the loads on w7 and fb
     - 1.90 ns, second on tap0_n

The loads on w7 and fb were taken out for two of these runs on the
assumption that the named follower was at fault, and were put back once the
name moved to the next load. The retry at 0.7 of the step ran through in some
runs and not in others (sample 3 stopped again at 1/71). The first form of the
bench, with the accumulator, stopped the same way at 2.70 ns.

The path deck now runs at a hundredth of the ring period from the start, the
step of every run of the whole IP, which the runs of sample 1 at 1/100 passed.
The path deck of sample 1 at 1/100 under plain trap and the same deck at 1/50
with xmu = 0.49 (runs/exp2, which ran through) gave window delays within
0.2 ps of each other about their mean, so the step does not move the offsets.
