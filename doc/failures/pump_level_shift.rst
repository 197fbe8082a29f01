Slow level shift to the pump sink bases
=======================================

The sink pair bases were first taken from the pump input followers through an 11 kohm resistor with a 40 fF
speed-up capacitor. The follower falling edge was limited by its 50 uA source, and the capacitive divider
left the base pulse at about 60% of its swing, so the sink pair switched only around its zero crossing. A
2% change in one shift resistor then moved the static phase offset by 6.4 ps (typical, schematic), and
mismatch seeds 1 and 2 gave 14.6 and 21.6 ps.

The sink bases now come from NMOS source followers biased at 50 uA on a rail one VBE below avdd, the input
followers run at 75 uA, and the flip-flop slaves run at 200 uA on 1.5 kohm loads. Seeds 1 and 2 then gave
10.3 and 16.9 ps, on a different draw because the device count had changed. The remaining spread is still
set by the edge rate at the switches: a 5 mV offset at one input follower moves the offset by 4.2 ps.
