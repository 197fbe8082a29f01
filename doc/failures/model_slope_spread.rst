Loop bandwidth above its limit at typical
=========================================

The phase-domain model, run on a typical parameter set made from the sign-off
run's schematic benches (tests/cases/model/typical.json, run folder
runs/model-typical, model), puts the closed-loop bandwidth at 3.90 to 8.52 MHz
over every word, usable band and control point used after calibration and a 4%
drift. The limit is 2.5 to 7.5 MHz. Peaking stays at or below 1.62 dB and the
phase margin at or above 66.4 degrees.

The cause is the shape of the ring's tuning curve, not the words. The steering
pair gives an S-shaped curve, steepest at the centre of the control range and
flattest at its ends. At ±0.4 V the local slope is 0.5 to 0.6 of its value at
the centre. Bands 3 to 5 were measured at five points (loop bench ring-alone
decks) and all three show it.

=====================================  ==============  ===============
Case                                   Kvco/N (MHz/V)  Bandwidth (MHz)
=====================================  ==============  ===============
W = 34, band 4, -0.083 V (4% drift)    118.1           8.52
W = 32, band 3, -0.100 V (lock point)  118.1           8.52
W = 37, band 3, +0.400 V (4% drift)    54.2            3.90
=====================================  ==============  ===============

The slope spread over the used cases is 2.18:1 against the 1.6:1 that the
crossover limits of 3.1 to 5.1 MHz allow. It is 1.58:1 to 2.18:1 within each
single band, so a pump current code chosen from the band alone cannot remove
it. Even on the band nearest each word, at its lock point with no drift, the
bandwidth runs from 7.62 to 8.52 MHz, because Icp·R is 0.162 V (25.75 uA of
measured gain and about 6.3 kohm) while the centre slopes call for less.

Sets made in the same way from the sign-off run's slow and fast benches
(tests/cases/model/slow_like.json and fast_like.json, run folders
runs/model-slow and runs/model-fast, model) keep the typical filter resistance,
since no bench measured it at those corners, so their figures are a guide only.

======  ===============  ==============  ============  ============
Corner  Bandwidth (MHz)  Kvco/N (MHz/V)  Slope spread  Peaking (dB)
======  ===============  ==============  ============  ============
slow    3.64 to 6.31     52.3 to 91.3    1.75          1.58
fast    4.03 to 10.19    54.0 to 137.0   2.54          1.71
======  ===============  ==============  ============  ============

Nothing was changed in the circuits. The ways out are a flatter tuning curve
over ±0.4 V (more degeneration in the steering pairs, or a narrower used
control range with a finer band step), or a pump current that follows the
control as well as the band, after which Icp·R is centred again.
