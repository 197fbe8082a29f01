Settling run: no operating point at the fast corner
===================================================

At the fast corner (ff, 2.625 V, -40 C) the supply sweeps that reach the dc
state of the delay fit and of the settling deck stopped. All runs below are
schematic, on Debian's ngspice 44.2, in run folder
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
     - swept in 51 s, and the fit ran (42 s of sweep and 197 s of run in an
       attempt whose settling deck then stopped)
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
   * - settling deck
     - from 0.3 V, dvdd following avdd
     - gmin and source stepping failed at 0.3 V, stopped
   * - settling deck
     - from 0.5 V, dvdd held at 1.26 V
     - swept in 6.5 s

The same decks swept from 0 V with dvdd held at typical and slow. The delay
fit now sweeps from 0.5 V with dvdd following avdd, and the settling deck
from 0.5 V with dvdd held, the two combinations that found the fast corner's
operating points, and with them the fast run went through (128 reference
cycles, figures in the behavioural loop reference). Why the bandgap fails in
one sweep and not in the other was not found.
