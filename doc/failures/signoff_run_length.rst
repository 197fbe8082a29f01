Sign-off run: past the two-hour limit of landing
================================================

The sign-off run made for commit 796db2a did not finish within the 7200 s
that CI gives a landing. On a clean clone of commit ffd7231, on eight cores,
the same configuration had taken 104 minutes, 89 of them in its spec check,
with the loop bench at fast stopped after 5 minutes by its pump gain deck.
That bench runs about 40 minutes when it runs whole (signoff sim of bench
loop at fast on 5f0a1ae), so a whole run would have come near two hours; no
such run was made.

Cause
-----

The spec check kept the eight cores busy from its start to its end, so its
length was set by the CPU time of its benches. In the run of ffd7231 the
loop bench took 11430 s of CPU at typical and 5192 s at slow (its own
cpu_s_total lines), and about as much at fast as at slow. The pump bench ran
60 samples, 40 of them at slow for the project's rows of the static phase
error over the control range, at about 210 s of CPU a sample, and more than
half of each sample went to the two ends of the control range: the idle
state at -0.4 V, and the bracket and refine decks at -0.4 and +0.4 V. The
gain stage and the eight followers a node that the static phase repair put
into the pump made every deck with the pump in it slower too.

The loop bench also ran in rounds: at typical its six pre-runs went five at a
time and all of them had to end before any run started, so the 40-cycle step
run, the longest deck of the bench, began about half an hour into the bench.

The operating point that ngspice solves at the start of each transistor run
of the loop bench takes 250 to 390 s of that run's CPU, because it clears the
row of each of the 1996 nodes held by .ic on every iteration. This was
measured by hand on copies of the run's deck ten_w36_lead at typical, cut to
10 ps of transient (Debian's ngspice 44.2, schematic of ffd7231). Sparse in
place of KLU, Newton iterations ahead of gmin stepping, source stepping,
gminsteps = 1, rshunt and nodesets in place of .ic were tried on those
copies; none was faster, and several found no operating point. Leaving the
HBTs' temperature nodes free halved it at typical (155 s), and on the same
cut of ten_w39_lag at fast it went from 185 to 139 s with the pump's
temperature nodes still held. It was not taken. At slow that deck had not
ended after 8 minutes when it was stopped, it starts the kicked ring stage up
to 3 K away from the run's held state, and it moves every loop figure, the
model agreement at slow among them, which stands within 1% of its limit.

Fix
---

The static phase error over the control range is a sweep longer than CI
allows, and the specification makes such sweeps make targets with recorded
results. make static-phase runs it with signoff sim on the configuration
sweeps/static_phase.toml, 40 samples at slow and 10 at fast, whose rows are
the project's rows of the worst control and of the mean plus and minus three
standard deviations at each control, and writes doc/records/static_phase.txt.
In the sign-off run the pump bench finds the zero charge at the centre of the
control at every corner, for the specification's static phase row of 10
samples a corner, and both ends at slow alone, where the project's row of
the worst control judges the same 10 samples. At typical and fast it still
settles the idle state at +0.4 V for its leak deck.

The loop bench now runs each word's sweep, pre-run and runs as a chain, whose
runs start as soon as their own pre-run has been read; the chain of W = 39
goes first, then the behavioural settling run, then the other words. It runs
six decks at once at typical and three at slow and fast. The decks
themselves are unchanged.

Result
------

The sign-off run that .ci/run made on a clean clone of commit b801bca took
95 minutes on eight cores and ended in SIGNOFF OPEN, with its spec check
over in 83 minutes and the faults check in 11. Every figure that it shares
with the run of ffd7231 came out the same, and the loop rows at fast match
the hand run on 5f0a1ae. The loop bench took 59.2, 61.5 and 60.0 minutes at
typical, slow and fast, 12474, 5170 and 5030 s of CPU. The run is still
beyond the 90 minutes that the plan aims at, and its length rests on the
loop bench's step runs, which start about 50 minutes into it.

