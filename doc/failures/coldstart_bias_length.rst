Cold start: start-up longer than the BIAS state
===============================================

The plan gives the logic's BIAS state 16 cycles of clk_logic (205 ns) and the
cold-start budget 0.3 us for bias and ring. The cold-start bench (schematic,
Debian's ngspice 44.2, band 4, runs/coldstart-typical, coldstart-slow and
coldstart-fast) measured the start-up from the start of a 100 ns avdd ramp
until bias, control common mode and ring had all settled at 0.512, 0.783 and
0.245 us (typical, slow, fast) and 0.760 us at ss, 2.375 V and -40 C
(coldstart-slow_cold). Counted from the end of the ramp, that is 33, 54, 12
and 52 cycles, so the 16 cycles cover it only at the fast corner.

The common mode sets the figure at typical and slow. With hold high the filter
is charged from vcm through the hold switches. The control lines follow vcm
quickly, but each C1 node charges through the zero resistor, and the current
that it still draws drops across the hold switch, so the control common mode
lags vcm until C1 has charged. At the end of BIAS the control common mode was
19.5 and 73.6 mV below vcm at typical and slow, and the C1 nodes 106 and
256 mV. The bias itself (ib_ring within 1%, vcm within 5 mV) settled at
0.262, 0.360 and 0.243 us.

The search does not need the common mode, only the ring. The ring at the
common mode left at the end of BIAS runs 296 and 2417 ppm faster than at vcm
(typical and slow, coldstart_ring_shifted), well inside a count step of
1.25 to 1.56%. The ring itself starts within 1.4 to 2.8 ns of a settled bias,
so it is ready 13, 21 and 12 cycles after the ramp (11 at ss, 2.375 V and
-40 C). The 16 cycles of BIAS are
short by 5 cycles at slow, but each trial band of the search waits 8 cycles
before it counts, so the first count begins 24 cycles after the ramp, after
the ring has settled at every corner. The common mode has settled 2.3 us or
more before the earliest release of hold, at the end of the third search count.

No circuit was changed. Either BIAS grows to 24 cycles, so that the ring is
settled when BIAS ends, or the model and the logic keep the 8-cycle wait of the
first trial band as part of the start-up. The model's startup.time_s is the
full figure, common mode included. These counts assume that BIAS begins as
avdd reaches its supply. If the logic can enter BIAS while avdd is still
ramping, the ring at slow needs 29 cycles from the start of the ramp.
