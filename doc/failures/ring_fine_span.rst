Ring: fine tuning span far too wide
===================================

The first ring stage steered 12 of its 30 tail units (40%) between the main
and the cross-coupled pair, with 4 um steering devices. Its fine span with
every band capacitor in was -30% to +35% over ±0.4 V of control, about
1300 MHz/V at 1.57 GHz, which is several times the loop's planned gain and
leaves almost no linear range.

The steered share is now 5 units of 28, with 2 um steering devices of twice
the minimum length. The fixed share on the main pair then holds the ring in
oscillation at either fully steered end, and each band tunes by ±11 to ±12%
over ±0.4 V at the typical corner, with a nearly straight curve.
