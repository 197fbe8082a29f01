Settling run: maximum time step
===============================

The settling run with the behavioural ring and dividers around the
transistor refbuf, PFD, pump, cmfb, filter and bias stopped at longer maximum
time steps. All of the runs below are scratch runs at typical on Debian's
ngspice 44.2 (schematic, run folders runs/loop-behavioural-dev-typical and
runs/loop-behavioural-pre), made with fixed stand-in values for the feedback
path delay (100 to 107 ps) instead of its fit, because they only tested the
time step.

.. list-table::
   :header-rows: 1

   * - Integration
     - Maximum step
     - Outcome
   * - gear
     - 13 ps (1/50 of the ring period)
     - 66 reference cycles ran, 260 s of analysis for 220 ns
   * - gear
     - 20 ps
     - "Timestep too small" at 10.80 ns, 1.8 ns after the release of run
   * - gear
     - 40 ps
     - "Timestep too small" at 11.38 ns
   * - gear, maxord=1
     - 40 ps
     - ran, but at 2.4 s of CPU a nanosecond against 1.2 s at 13 ps

Both failures named the npn13G2 xqd2_p of the charge pump, after "The
temperature limiting function received NaN", which is the failure that the
whole IP shows at 1/50 of the ring period in its substrate network. It sets
in once the PFD and pump start switching after the release. Backward Euler
damps it, but its truncation error control then takes more, shorter steps
than gear at 13 ps.

The settling runs are therefore made with gear and a maximum step of 1/50
of the ring period at the target frequency (13.1 ps at W = 39). The step is
a setting of the run, so the loop bench can choose a shorter one.
