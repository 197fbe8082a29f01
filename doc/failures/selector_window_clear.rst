Selector: window latch clear
============================

Each window latch is cleared by an HV PMOS from q_p through 1.1 kohm into the
tail node, which takes the tail current away from the clock pair while run is
low, so q_p sits one swing below q_n. All figures below are from the schematic
on Debian's ngspice 44.2.

A 2 um PMOS was tried first. In the operating-point sweep of one flip-flop
(a hand-run deck, not kept, typical) its path carried only 150 to 200 uA of the
350 uA tail, because the HV PMOS sets most of the path resistance. With the
clock held in track and the data high, the master output was only 13 to
34 mV low. The PMOS is now 4 um wide, which carries 270 to 310 uA and leaves
that master 229 mV low. Its capacitance on q_p costs about 3 ps of setup at
typical and 4 ps at the slow corner (selector_setup.sp with 1 ps slip steps), so the
slow stage takes 57.1 ps against 60 ps.

The clear current follows the HV PMOS over corners by about 2:1. Once it
exceeds the tail mirror current, the clock pair no longer holds the tail
node, which rises to q_p less the drop across the path. At the fast corner
with an ideal 50 uA bias, the full selector operating point put the tail
nodes at 1.35 V, above the 1.32 V allowed
for the LV tail transistor, and with the bias block the operating point
converged with tc low but not with tc balanced or high.
At the slow corner the clear carries about 150 uA against a 350 uA tail, so
with the clock held in hold the latch is not guaranteed a single state
in the one-flip-flop sweep. This is open.

A clear that steers the tail through an extra HBT input of the clock pair
(base at 0.76 avdd from a switched divider, with a cascode HBT to q_p) took
95 to 100 percent of the tail at all three corners in the one-flip-flop
sweep with the tail under 1.12 V. In the full selector
its operating point converged with tc low but failed with tc high even at
typical, so it was not kept.
