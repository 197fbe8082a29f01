Ring: floating drains of the open band switches
===============================================

An open band switch left its drain connected only through the band capacitor
and its own junction, so the operating point chose its voltage. At the fast
corner the drains of the open switches in bands 1, 2 and 6 came out near
2.4 V, which is 0.8 V above the drain-bulk limit of the HV model and which
would also change the off capacitance from one start to the next. The ring
bench showed it in its HV drain-bulk check.

Each switch drain now has about 50 kohm of rppd to vss. An open drain then
sits at vss and moves by less than 0.3 V with the ring, and the resistor costs
nothing in the closed state. At 1.4 GHz the resistor is more than 20 times the
reactance of any bank, so a bank whose switch is open adds no noticeable loss
to the stage. The drain junction at zero bias adds some capacitance, and band 7
moved down by about 2% at every corner.
