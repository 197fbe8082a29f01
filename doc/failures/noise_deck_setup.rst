Noise decks: aborted noise analyses and a railed pump state
===========================================================

Three faults stopped the first runs of the noise decks (benches/model/noise.tcl)
at the slow corner, schematic, on Debian's ngspice 44.2, in the hand-run
folders runs/try_small-slow and runs/try_isf-slow. None is a fault of the
design.

.noise without an ac value
--------------------------

The edge deck's noise analysis stopped with "ac input not found" and the
bias deck's with "Too many iterations without convergence", although the
operating point before it had converged (45.1 uA into the ring's reference).
Both input sources had a dc value only. ngspice 44.2 needs an ac value on the
input source of a noise analysis even when only the output noise is used,
and the bias deck's convergence message was a consequence of the same
missing value. Every input source now carries ``ac 1``, and the decks ran.

Spectrum of a noise analysis
----------------------------

After ``noise`` the current plot is the integrated noise (noise2), so a
``wrdata`` of ``onoise_spectrum`` wrote nothing and reported no error. The
decks name the spectrum's plot (noise1, noise3 and so on, two plots to a
run), and the bench fails when a spectrum file is missing or short.

Pump with UP on
---------------

The pump deck shorts each control line to ground through 1 F and first held
its dc point with 1 Mohm to the common mode. With UP on, the branch's 25 uA
drove the lines to 2.04 V and 0.25 V, far from any state of the loop. The
ties are now 100 ohm, which moves the lines by 2.2 mV at slow, and their
noise is taken out of the measured current by name along with the bench's
common-mode source resistor.

The singular-matrix warning on a tap dummy's emitter node at the start of
the ring deck also appears in the ring block testbench's logs; gmin stepping
reaches the operating point, so the bench does not treat it as a failure.
