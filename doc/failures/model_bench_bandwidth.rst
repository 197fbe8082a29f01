Model bench: bandwidth above its limit at typical and fast
==========================================================

The parameter sets that the model bench wrote at the three corners were run
through the phase-domain model by hand (`python -m model figures`), with the
model package as it stood before it was merged. The block figures are from
the schematic on Debian's ngspice 44.2, the loop figures from the model.

Figures
-------

=======  ===============  ===============  ============  ======  =========  ========================
Corner   -3 dB min (MHz)  -3 dB max (MHz)  Peaking (dB)  Spread  Icp·R (V)  Run
=======  ===============  ===============  ============  ======  =========  ========================
typical  3.94             8.57             1.59          2.16    0.165      runs/model-typical-first
slow     4.15             7.32             1.32          1.73    0.179      runs/model-slow
fast     3.68             9.23             1.99          2.62    0.152      runs/model-fast-first
=======  ===============  ===============  ============  ======  =========  ========================

Spread is the ratio of the largest to the least local tuning slope Kvco/N
over the cases that the model takes, and Icp·R is the measured pump gain
times the fitted filter resistance. The limit on the bandwidth row is 2.5
to 7.5 MHz, so typical and fast fail.

Cause
-----

The spread exceeds the 1.6:1 that one Icp·R can cover (design review B8), at
every corner. At typical the bench measured 25.96 uA of pump gain and
6.36 kohm per side, 0.165 V, where the plan centres Icp·R near 0.145 V on
5.3 kohm (design review B16).

Fix
---

Neither is in the model bench. The plan's answer to a spread beyond 1.6:1 is
the pump's 2-bit current code set from the band, and Icp·R is to be centred
again once the model is merged. The same parameter sets serve to check both.
