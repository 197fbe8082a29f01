Pump gain deck: no operating point at the fast corner
=====================================================

Cause
-----

The pump gain deck of the loop and model benches (PFD, pump, cmfb and filter
fed by ideal 50 uA references) starts from ngspice's operating point. At
fast (ff, 2.625 V, -40 C) the Newton iterations drove the PFD's and pump's
reference diodes far from their bias, an HBT's thermal node received NaN,
and gmin and source stepping both failed. Whether it happened turned on
small changes: the circuit before the gain stage ran in CI and failed once
a 1 Tohm shunt was added, the repaired circuit ran with the shunt in the
model bench's deck and failed in the loop bench's deck, whose vcm differs
in the seventh digit (sign-off run of ffd7231). The pump noise deck of the
model bench failed the same way.

Fix
---

The gain deck keeps the 1 Tohm shunt on every node and sets nodesets on
the two reference diodes (0.9 and 0.75 V), on vcm and on both control lines
(1.2 V). The pump noise deck sets the nodeset on its reference diode. The
shunt carries picoamperes and the nodesets only guide the first iteration,
so neither moves a figure: the gain decks gave the same gain with and
without the shunt wherever both ran.

In 20 hand runs of the model bench's gain decks with these nodesets (the
repaired netlist at the three corners, in both modes and at three values of
vcm, and the earlier netlist at fast at two values of vcm) every deck found
its operating point. The loop bench at fast then ran
whole (signoff sim of bench loop on 5f0a1ae, schematic).
