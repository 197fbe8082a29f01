Ring: LV MOS voltages at the fully steered control
==================================================

With vctl_p - vctl_n at +1.2 V, the steering device M2 of the ring stage
carried no current, so the emitters of the cross-coupled pair floated up to a
small VBE below avdd. M2 then saw 1.54 V from gate to drain at the typical
corner, above the 1.32 V rule. R6, about 35 kohm from the cross-pair emitters
to vss, now keeps about 45 uA in the cross-coupled pair. It holds that node
near avdd - 0.8 V, and the gate-drain voltage stays under 1.25 V at every
corner of the ring bench.

The same bench showed 1.25 V across the buffer tail at the typical corner,
which would pass 1.32 V at 2.625 V. The series resistor above that tail was
raised from about 0.32 V to about 0.51 V of drop.
