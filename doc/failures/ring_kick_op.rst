Ring bench: operating point under the start kick
================================================

The ring bench starts each run from an operating point with the two outputs of
stage 0 held apart by .ic. At the slow corner every run at vctl_p - vctl_n =
-0.4 V stopped with "Transient op failed, timestep too small", after the
dynamic gmin and source stepping of the KLU solver had failed. The same deck
without the kick, or with the sparse solver, reached its operating point.

The kick is now smaller (40 mV, centred 0.16 V below avdd, near the balanced
level), and a run whose simulation fails with KLU is repeated once with the
sparse solver, whose true gmin stepping gets there.
