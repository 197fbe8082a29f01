Fast mode current short at the slow corner
==========================================

In fast mode the three extra source units reached their tail node through a 4 um HV PMOS switch. At the
slow corner (2.375 V, 125 C) the tail node sits near 2.1 V, and the switch drop pushed the extra units into
triode, so the pump delivered 75 uA instead of 100 uA in the operating point check. Switching the gates of
the extra units instead of their drains removed the drop, but 1 pF of gate had to be discharged through the
shared source reference, and fast mode took over 20 ns to settle.

The series switches were kept and widened to 16 um, and the source units were widened to 24 um so that they
stay in saturation with 0.3 V across them. The sink side got the same treatment with 8 um units.
