Selector: window stage too slow at the slow corner
==================================================

The first window flip-flops ran their latches at 0.25 mA with 1.2 kohm loads and
their clock followers at 0.25 mA. The setup bench (selector_setup.sp) found a
clock-to-output of 34.6 ps and a setup of 42.5 ps at the slow corner, 77 ps
against the 60 ps allowed at 1.72 GHz. More follower current moved neither
figure, while more latch current shortened both. At these currents the
transistors run far below their peak ft, so every node slews from its junction
capacitance and the stage is set by the latch current.

The latches now run at 0.35 mA with 860 ohm loads. The clock followers were cut
to 0.1 mA to pay for it, which delays the clock as much as the data and leaves
the sum unchanged. The slow corner now gives 32.2 ps plus 25.0 ps (57.2 ps), and
the selector takes about the same current as before.
