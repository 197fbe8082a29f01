Divider bias line at the release of the clears
==============================================

With the clears injecting current into the tail degeneration, releasing the
ten clears at once dipped the shared bias line by 56 mV for about 7 ns. The
tail-steering clear keeps every tail current, but divider_tran still shows
the line moving at the release. Within 10 ns after run rises it departs from
its cleared value by 25.1 mV at ss, 2.375 V, -40 C, 21.2 mV at typical,
20.9 mV at fast and 17.8 mV at slow, against a ripple of 3.6 to 4.8 mV
while the divider counts (schematic, Debian's ngspice 44.2,
runs/clears-divider-divider_tran-<corner>).

The likely cause is coupling rather than current. On release every cleared
tail node falls by about 0.2 V, from the clear level less a VBE to the clock
high level less a VBE, and eleven tail drains pull on the gate line through
their gate-drain capacitance. This was not checked by a separate run, and the
time the line takes to recover was not measured. Decoupling the line with a
MIM capacitor in cml_bias, or a slower fall of the clear level, would reduce
the step. Neither was tried.
