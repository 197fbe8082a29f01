Ring: band capacitors behind resistive switches
===============================================

The first ring stage switched each band capacitor unit (54 fF) with an HV NMOS
of 2 um, about 850 ohm at full gate drive. With every capacitor switched in,
the ring at the typical corner stayed at its balanced operating point for
vctl_p - vctl_n of 0 and +0.4 V and did not oscillate. The switch resistance
in series with the capacitor bank, about 120 ohm against a 215 ohm load, put a
zero into every stage load, so the load could no longer give 45 degrees of lag
where the stage still had enough gain.

Each unit switch is now 8 um (four fingers), about 210 ohm for a 52 fF unit and
about 30 ohm for the whole bank, and the ring oscillates in every band and at
every control voltage of the ring bench.
