Bias: vcm buffer stress while disabled and at enable
====================================================

With en low, no current reached the vcm buffer, and its nodes were left to
leakage. The LV PMOS load mirror saw 1.37 V during the supply ramp because drive
stayed near vss. Later, the leakage of that mirror lifted drive, and the
follower multiplied it by its beta until vcm stood at 0.9 V in the disabled
operating point and overshot to 1.7 V when en rose, putting 1.7 V across the
LV sink M3. A first fix held drive at vss while disabled. vcm then started from
vss at enable, and the follower conducted with avdd - vcm above 1.6 V for about
0.2 us.

The load mirror is now HV, and a divider switched in while disabled (M6, R5, R6
and M7) holds drive at 0.77 avdd. vcm then rests between 1.04 and 1.12 V, so
the sink stays under 1.32 V, the follower stays under 1.6 V, and the amplifier
only has to correct vcm by tens of millivolts when en rises. The divider draws
25 uA while disabled.
