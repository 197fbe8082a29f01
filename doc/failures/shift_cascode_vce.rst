Level shifters: cml_shift collector-emitter voltage above 1.6 V
===============================================================

The first cml_shift channel drove the switch pair from the input and one
inverter. When the input fell both bases were low for about 50 ps, the tail fell
to ground, and the idle cascode emitter, which floats up towards vcas, put
1.7 V across the switch transistor. Lowering vcas to 0.68 of avdd removed that
case, but then the cascode that turns on saw its emitter pulled down while its
collector was still at avdd (1.64 V at the fast corner).

The bases are now driven by two cross-coupled NAND gates, which keep one base
high at every instant, so the tail never falls. vcas sits at 0.75 of avdd. The
worst HBT collector-emitter voltage is now under 1.6 V at all three corners.
