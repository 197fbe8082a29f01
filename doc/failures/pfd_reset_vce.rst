PFD reset transistors above the HBT collector-emitter limit
===========================================================

The reset transistor of each latch shares the latch tail with the clock pair but had its collector on the
latch output. With the clock pair one VBE down, its emitter sits two VBE below avdd, so the transistor saw
1.83 V collector to emitter at typical in the pump bench, against the 1.6 V limit. The master set transistor and
the lower pair of the first AND gate had the same fault.

Each of these transistors now drives its output through a cascode whose base is tied to avdd, which holds
its collector one VBE below avdd. The AND gate was replaced by a single-level gate at collector level, and
the single-level tail sources carry a 3 kohm collector resistor, because at the fast corner their
collector-emitter voltage reached 1.65 V.
