Output driver: tail currents set by density and beta
====================================================

The first out_driver drew 3.3 mA instead of 4.2 mA and gave 347 mV per side at
the typical corner. The tails had been sized from the resistor ratio alone.
The output tail ran at 15 times the current density of the reference diode,
which costs about 70 mV of VBE, and the tail base currents were taken from ib,
about 10% of it. After a trim at the typical corner the supply current still
ran from 3.3 mA (slow) to 5.0 mA (fast), because beta and the VBE difference
both follow temperature.

The reference is now buffered by an NMOS beta helper, so the tail base currents
no longer come out of ib, and the tails have Nx=2 and Nx=8 to stay closer to the
reference density. The helper drain is fed through 16 kOhm so it stays under
1.32 V, and the ib port sits near 1.6 V, inside the bias compliance. The supply
current is now 4.2 to 4.4 mA over the three corners.
