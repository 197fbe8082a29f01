Selector: window latch clear through an HV PMOS
===============================================

Each window latch was first cleared by an HV PMOS from q_p through 1.1 kohm
into the tail node, which took the tail current away from the clock pair while
run was low, so q_p sat one swing below q_n. The clear has since been replaced
(see Selector: clear input of the window latches). All figures below are from
the schematic on Debian's ngspice 44.2.

A 2 um PMOS was tried first. In the operating-point sweep of one flip-flop
(a hand-run deck, not kept, typical) its path carried only 150 to 200 uA of the
350 uA tail, because the HV PMOS sets most of the path resistance. With the
clock held in track and the data high, the master output was only 13 to
34 mV low. A 4 um PMOS carried 270 to 310 uA and left that master 229 mV low.

The clear current follows the HV PMOS over corners by about 2:1. Once it
exceeds the tail mirror current, the clock pair no longer holds the tail
node, which rises to q_p less the drop across the path. At the fast corner
with an ideal 50 uA bias, the full selector operating point put the tail
nodes at 1.35 V, above the 1.32 V allowed for the LV tail transistor, and with
the bias block the operating point converged with tc low but not with tc
balanced or high. At the slow corner the clear carried about 150 uA against a
350 uA tail, so with the clock held in hold the latch had no single state in
the one-flip-flop sweep.

A clear that steered the tail through an extra HBT input of the clock pair
(base at 0.76 avdd from a switched divider, with a cascode HBT to q_p) took
95 to 100 percent of the tail at all three corners in the one-flip-flop
sweep with the tail under 1.12 V. Its base sat at 0 V once run was high, which
reversed its base-emitter junction by up to 0.95 V, and the full selector's
operating point with the bias block failed with tc high even at typical.

Stage timing with the 4 um PMOS
-------------------------------

The slow stage was first given as 57.1 ps against the 60 ps then allowed. The
setup deck as committed with the PMOS clear gives 62.4 ps. Both figures were
rerun on the PMOS design before it was replaced, at 1.72 GHz:

============  ==================  ===================  ===========  ========  ========================================
Corner        Data lead range     Lead step            Clock to     Setup     Run
                                                       output (ps)  (ps)
============  ==================  ===================  ===========  ========  ========================================
slow          90 to 2.5 ps        2.5 ps               32.4         30.0      runs/clears-selector-old-setup-slow
slow          50 to 15 ps         1 ps                 33.1         24        runs/clears-selector-old-setup1p-slow
typical       50 to 15 ps         1 ps                 22.8         24        runs/clears-selector-old-setup1p-typical
============  ==================  ===================  ===========  ========  ========================================

The 1 ps runs used a copy of the deck with the lead and step changed, which was
not kept. The deck takes setup as the lead at which clock to output has grown
by 10 percent over its value at the first lead. At a first lead of 50 ps that
reference is already pushed out by 0.7 ps at the slow corner, so setup comes
out 6 ps short and the stage sums to 57.1 ps. The slow stage of the PMOS design
is 62.4 ps, from the first lead of 90 ps.
