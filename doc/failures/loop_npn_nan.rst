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

Fix
---

The delay fit now runs at 1/100 of the ring period, the step that the
other runs of the whole IP use (notes on the kit: the step limit is
numerical, in the substrate network of the HBT model). It reads each
feedback edge's pointer value from the pointer register (p0 to p2, an eighth
of a ring period before the edge) in place of counting from the first edge
after the release, and stops when a delay falls outside 0 to a quarter of
the ring period. In a hand run of the loop bench's behavioural settling run
on commit 100a7da (typical, schematic, Debian's ngspice 44.2, folder
runs/loop-beh-typical) the first start, with dvdd held, ran through in 470 s
of CPU. The eight window delays were 41.4 to 41.9 ps (spread 0.46 ps), the
settling run locked with windows of 925, 299, 102, 66.2, 47.3, 35.9, 28.7
and 19.7 ppm, and lock_ppm was 47.26 ppm.

The pointer values of that run's feedback edges were 7, 6, 5, ..., 0: the
first feedback edge after the release came at P = 7, not 0. A copy of the
deck cut to 9.5 ns with the window chain written out (runs/first-window)
shows why. run_hv rises from the HV shifter over about 2 ns (1.0 V at
4.9 ns, 2.0 V at 5.9 ns), the divider's first terminal count comes at
5.85 ns, but the selector's clear level only starts to fall near 5.5 ns and
reaches its released level near 8 ns. In the first window windows 1, 3, 5
and 7 open and windows 0, 2, 4 and 6 do not, so fb (window 0 at P = 0) stays
low while w7 still steps P to 7. The first feedback edge after the release
is lost at typical. With the old count from the first edge this gave the
623 ps delays of the second start. The release order of the selector and the
divider is a design fault of its own (Selector: first window after the
release of run).

The div16 stop at 1/50 of the ring period was not traced further. It is
the numerical failure that the other whole-IP runs meet at 1/50.
