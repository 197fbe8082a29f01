Cold start: device voltages over their limits during the start-up
================= ============ ======= ==== ==== ========= ============
Device            Pair         Typical Slow Fast ss, -40 C Settled too
================= ============ ======= ==== ==== ========= ============
xcmfb MNV (LV)    drain-source 3.20    3.44 2.97 2.74      no
xpump MN3 (LV)    drain-bulk   2.46    2.34 2.39 2.35      1.73 to 2.06
xcmfb MPB (LV)    drain-bulk   1.93    1.96 1.84 1.90      no
xpump MNB (LV)    gate-bulk    1.77    1.82 1.79 1.57      1.51 to 1.79
xpump MNE (LV)    drain-source 1.63    1.80 1.36 1.51      no
xvcm M3 (LV)      drain-source 1.58    1.55 1.66 1.41      no
xpump MPO (LV)    drain-bulk   1.38    1.44 1.44 1.37      fast, 1.43
xpump MNG (LV)    drain-source         1.43                no
xpump MPD (LV)    drain-bulk                1.44           fast, 1.43
xcore Q3 (HBT)    c-e          2.28    2.21 2.42 2.13      no
xvcm Q3, Q4 (HBT) c-e          2.14    2.12 2.26 2.16      no
xcore Q4 (HBT)    c-e          1.81    1.95 1.96 1.62      no
================= ============ ======= ==== ==== ========= ============

An empty cell is within the limit. Over the settled window the worst LV figure
is 1.73 to 2.06 V (the pump's MN3 and MNB, already listed among the pump's
device limits) and the worst HBT figure 1.17 to 1.43 V.

Three of these were traced in time at typical. vcm follows the ramp to 1.58 V
at 100 ns (the drive node of the vcm buffer is tied to avdd by its capacitor)
and stays near it until about 0.22 us, which the buffer's class A sink M3,
whose drain is vcm, and the gate of the pump's MN3 see. While the filter is charged
at start-up, the cmfb pulls cmg to 0.57 V, which puts the drain of the LV PMOS
MPB 1.93 V below its bulk at avdd. The node w1 between the cmfb's HV cascode
MNW and its standing-current source MNV rises smoothly to 3.21 V, above avdd,
at 108 ns, while MNV carries 0.08 to 0.16 uA downwards and MNW is off
(runs/coldstart-w1-typical, a copy of the supply deck run to 300 ns at a step
of 0.1 ns at most, against 3.20 V at the 2 ns step). Which
current lifts w1 was not found, and whether it is a fault of the circuit or of
the device models is open. The HBT figures were not traced in time, and may
come from the ramp or from the bandgap's wake.

No circuit was changed, since none of these blocks belongs to the cold-start
bench. The bench prints ramp_worst_* and held_worst_* and echoes each device
over its limit, but judges none of them.
