Closed loop: runs stopped with NaN after the release of run
============================================================

About 2 ns after run is released, an npn13G2 in div16 or in the cml2cmos
follower stops some whole-IP runs. ngspice reports that the model's
temperature limiting received NaN, and then a time step too small. Seen on
the schematic with Debian's ngspice 44.2:

- the loop pre-run at W = 40, typical, at 11.14 ns (release at 9 ns), in the
  cml2cmos follower Q2 (hand run on commit 80ebcd2). Run again at 0.7 of the
  maximum step, it ran through;
- the delay fit's run of the behavioural settling run, typical, at 6.18 ns
  (release at 4 ns). The deck started from a sweep with dvdd held, and
  stopped at both steps. In hand runs on commits 9c39e1b and 980d509 it
  stopped in the cml2cmos follower. With the cml2cmos left out of the deck,
  in the sign-off run of commit a231477, it stopped in div16
  (xdiv16.xslave4.xq6).

Cause: not found. The stop comes at the same time at both steps and moves
from the cml2cmos into div16 when the cml2cmos is taken out, so it follows
an event in div16 after its release, not the time step. A reverse
base-emitter voltage or a current spike in div16's clear or first toggle is
the first thing to check.

What is in place: a deck stopped by a time step too small runs once more at
0.7 of its step (measure::retry_deck). The delay fit starts once more from a
sweep with dvdd following avdd. In the sign-off run of a231477 that second
start ran through at typical, but its eight fitted window delays were all
623 ps, close to one ring period (about 656 ps at W = 39) off. The settling
run built on them counted 81 period errors and gave 1468.9 ppm.
settle::pointer_delays takes its reference from where the first feedback
edge falls after the preceding tap0 edge. The second start most likely moved
that edge across a tap0 edge; this was not checked.

Open, and the reason the loop bench is out of the sign-off configuration:
- a check of the fitted delays against the ring period;
- a reference for the fit that does not depend on the start;
- the div16 stop traced and fixed in the circuit.
