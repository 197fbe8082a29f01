Word shifter: base nodes kicked above dvdd
==========================================

With the bulk pairs included, the accumulator bench found the cml_shift
channels above the LV rule of 1.32 V after the start window: 1.418 V at
typical, 1.335 V at slow and 1.490 V at fast, on the gate of M5 and M9 against
bulk (runs/word-register-*-c, schematic, Debian's ngspice 44.2). At fast the
node comp rose to 1.428 V when its channel's input switched, 0.17 V above dvdd.
The input's edge couples through the gate-drain capacitance of M7 into comp
while M8 still holds it high, and the same happens to true through M3.

Capacitors of about 75 fF (cmim, 7 um square) on true and comp damp that kick.
The shifter's speed does not matter here, because every bit it carries is
static or synchronised after it. With them the worst shifter device at fast
was M1 and M6 at 1.322 V (runs/word-register-fast-d), set by in_n, which the
internal inverter's own input edge lifts about 60 mV above dvdd. A 6 fF cmim
on in_n was added for that, and the worst shifter device at fast is now 1.305 V
on the channel input, which the kit inverter of the bench drives
(runs/word-register-fast-e).

The capacitors slow the channel. In shift_tran at typical the delay to the
CML output rose from 318 ps rising and 271 ps falling
(runs/word-register-shift-typical-old, the earlier cells with five channels)
to 588 and 495 ps (runs/word-register-shift-typical). The same deck, which now
counts the bulk pairs, reads 1.245, 1.187 and 1.303 V as the worst LV voltage
and 1.534, 1.460 and 1.523 V as the worst collector-emitter voltage at
typical, slow and fast (runs/word-register-shift-*, schematic, Debian's
ngspice 44.2).
