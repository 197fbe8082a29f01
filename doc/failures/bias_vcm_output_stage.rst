Bias: common-source output stage for vcm
========================================

To keep the vcm output device free of the HBT limit at enable, the npn follower
was replaced for one trial by an HV PMOS common-source stage with Miller
compensation. It regulated well in DC (0.15 mV at 100 uA), but its output
impedance at high frequency is that of a current source. A step from 100 uA
sourced to 100 uA sunk into the hold-state filter load moved vcm by 157 mV at
the typical corner, and the LV sink saw 1.36 V. The follower was restored, with
its disabled state fixed as described in the note on the vcm buffer while
disabled. The same step now moves vcm by 24 mV.
