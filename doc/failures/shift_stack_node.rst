Level shifters: NAND stack node below ground
============================================

With the cross-coupled NAND drive in cml_shift, the node between the two series
NMOS of each NAND fell to -0.22 V when the bottom device turned off, and the top
device saw 1.48 V from drain to source at the fast corner.

The input now drives the bottom device and the cross-coupled signal the top
one, and the NAND pull-ups are 2 um wide to hold the high base against the kick
from the tail. The worst LV MOS voltage at the fast corner fell to about 1.38 V,
which is still above the 1.32 V rule.
