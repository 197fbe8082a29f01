Sign-off run: a bench near its time limit
=========================================

The sign-off run of commit 024873d failed its spec check after 5508 s, while
the same configuration had ended open, with every failure on the pending
list, in 80 minutes on commit 2ece6d6 (clean clone, eight cores). The commits
between the two change documents, comments and the text of one pending row,
and delete a runner that no bench used. The part of the output that was kept
names no failed row, so the cause was not read from the run itself.

Cause
-----

A bench that signoff stops at its time limit fails. In the run of 2ece6d6
the cmfb bench ran its lock and hold decks one after the other and took 1002
to 1018 s of its 1200 s (minutes = 20) at the three corners, the nearest of
any bench to its limit. The failed run took about 19% longer than that run in
its spec check (about 4950 s against 4151 s), which puts the cmfb bench at
typical near 1210 s, past its limit. No other bench came within a factor of
1.5 of its limit. This is the most likely cause, and it was not confirmed.

Fix
---

The cmfb bench now starts its lock and hold decks side by side, one ngspice
thread each, and waits for both. A hand run at typical on commit d6be5c8
(runs/cmfb-typical, schematic, Debian's ngspice 44.2) took 11 minutes of
wall time with the same figures as before. Its limit is now 30 minutes.

The loop bench at typical, the longest bench, now runs five decks at once
rather than three, because after the slow and fast loop benches end (43
minutes into the run of 2ece6d6) five of the eight cores were idle while
typical ran for another 20 minutes.

In the sign-off run of commit 5f5728a (clean clone, eight cores, with the
model and spur benches added) the cmfb bench took 577 to 656 s at the three
corners, the loop bench 43.7 minutes at typical, and the whole run 66
minutes.
