Bias: wake-up run stopped at the slow corner
============================================

The en-after-supply run of bias_start at the slow corner stopped 40 ns after en
rose with a time step that was too small (trouble reported in Q1 of the
bandgap, while vbg rose by 0.1 V in a nanosecond). ngspice still returned
success, and the deck printed settling times and worst voltages taken from the
truncated run, with zero for the enabled window.

The deck now runs with reltol=1e-4, which passes at every corner, and each
analysis checks that it reached its stop time and otherwise ends ngspice with
exit status 1. A shunt of 1 Tohm on every node was tried first and passed until
the en waveform was shifted by 1 ps, so it was not kept.
