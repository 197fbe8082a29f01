Settling run: no operating point at the fast corner
===================================================

At the fast corner (ff, 2.625 V, -40 C) the settling run did not start. All
runs below are schematic, on Debian's ngspice 44.2, in run folder
runs/loop-behavioural-settle-fast.

.. list-table::
   :header-rows: 1

   * - Deck
     - Sweep of avdd
     - Outcome
   * - delay fit
     - from 0 V
     - gmin and source stepping failed at 0 V, and the transient operating
       point was still running after 8 minutes when it was stopped
   * - delay fit
     - from 0.5 V, dvdd following avdd
     - swept in 51 s, and the fit ran (42 s of sweep and 197 s of run in the
       fast run)
   * - delay fit
     - the single point at 2.625 V
     - gmin and source stepping failed, stopped
   * - settling deck
     - from 0.5 V, dvdd following avdd
     - no operating point at 0.5 V (transient operating point failed), then
       "Timestep too small" at avdd = 1.12 V in the bandgap's npn13G2 xq1
   * - settling deck
     - from 0 V, dvdd following avdd or held at 1.26 V
     - gmin and source stepping failed at 0 V, stopped

The same decks swept from 0 V at typical and slow. The fast corner's fitted
values (ring tuning and feedback path) are in the behavioural loop
reference, but its settling figures were not made. Not tried: a finer sweep
step near 1.1 V, nodesets from the typical sweep's last point, and a start
with the bias block's start-up node set.
