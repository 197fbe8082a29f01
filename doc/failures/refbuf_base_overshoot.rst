Reference buffer: base drive above 1.32 V
=========================================

At the fast corner the true base drive of the switch pair rose to 1.33 V, above
the 1.32 V rule for LV MOS, each time the reference fell. The pass gate that
stands in for an inverter delay on the complement side was small, so the
complement rose late and the tail kicked the true base through the base-emitter
capacitance before it fell.

The pass gate is now twice as wide (2 um NMOS, 4 um PMOS). The worst LV MOS
voltage at the fast corner is 1.316 V, and the added delay is about 10 ps.
