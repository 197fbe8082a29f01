Model bench: ring counting window at slow
=========================================

The model bench measures the ring tuning with one ring-alone deck a band, the
loop bench's deck with its control stepped through -0.4, -0.2, 0, 0.2 and
0.4 V in one transient. Each point settles for 1.5 ns after its step and is
counted over a window of its own, and the frequency of the window's first and
second half must agree within 1000 ppm. All figures are from the schematic on
Debian's ngspice 44.2.

Four edges in the window
------------------------

In the first form every point was counted over 5 ns. At slow, bands 0, 1 and
2 at -0.4 V ran at 0.751, 0.805 and 0.870 GHz and left four rising edges of
tap0 in the window, where the measurement needs five, so the bench failed
(slow, runs/model-slow-first). Typical and fast passed with the same form
(runs/model-typical-first, runs/model-fast-first).

The window is now five periods at 0.68 GHz · 1.09^band, which is 0.75 of the
lowest typical frequency of band 0 (0.912 GHz at -0.4 V) and follows the band
steps. That is 7.4 ns on band 0 and 3.9 ns on band 7.

Check against the ring-alone decks
----------------------------------

The stepped form was compared with the loop bench's ring-alone decks of one
control each, from an earlier sign-off run at typical. On bands 3, 4 and 5 the
stepped points at -0.4, -0.2, 0.2 and 0.4 V came out 0.02% to 0.06% lower, and
the centre points of every band 0.10% to 0.17% lower
(runs/model-typical-first). The period of a ring-alone deck drifts by about as
much over its 25 ns (band 4 at 0 V, 700.45 to 701.19 ps). The slope between
-0.2 and 0.2 V of band 4 was 492.4 MHz/V against 492.7 MHz/V, and the largest
drift within any window was 69 ppm at typical.

The band ends agree with the ring bench's sign-off figures. Band 0 at -0.4 V
ran at 0.912, 0.751 and 1.118 GHz against the ring bench's 0.911, 0.750 and
1.116 GHz, and band 7 at 0.4 V at 2.136, 1.682 and 2.690 GHz against 2.136,
1.682 and 2.692 GHz (typical, slow and fast; runs/model-typical-first,
runs/model-slow and runs/model-fast-first).
