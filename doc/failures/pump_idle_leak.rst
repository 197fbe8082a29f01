Idle leakage of the source switches at 125 C
============================================

The PMOS output switch of an idle source cell had its gate only 0.3 V above that of the conducting dump
switch. At 125 C this left about 0.2% of the cell current in the output, and its mismatch between the two
sides reached 0.25% of Icp as a continuous differential current in one mismatch sample at the slow corner,
against 0.3% for all continuous terms together.

The dump switch gates are now taken 50 mV below the output switch gates, from a 670 ohm tap in each input
follower. The idle output switch is then 0.35 V off, while the conducting switch still takes nearly all of
the current. The nominal leak at the slow corner fell from 0.012% to 0.006% of Icp.
