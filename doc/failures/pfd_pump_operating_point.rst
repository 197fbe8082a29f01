Pump bench: operating points of the mismatch samples
====================================================

The pump bench (benches/pump.tcl) simulates the PFD, pump, cmfb and filter of
one mismatch sample in three decks. The bracket and refine decks start with
hold high, so the PFD is held in reset and each flop has one dc state. The leak
deck starts with hold low, the clocks at their time-zero levels and the filter
nodes at their initial conditions, where each PFD output latch has two stable
states and a balance point between them.

Starts tried before
-------------------

Before the reset level repair, fast samples 1, 4 and 5 found no operating
point. With the repaired PFD and nodesets on rst and hd alone, fast samples 4
and 10 and typical sample 4 still found none (runs/pump-fast, runs/pump-typical),
and with rshunt=1e10 added, fast samples 3, 5, 6 and 9 found none
(runs/pump2-fast). In each case ngspice's dynamic and true gmin stepping,
source stepping and its transient operating point all failed, in the held
decks as well as in the free one.

The bench then ramped every supply together in a dc sweep of 50 steps, with
the PFD held, the clocks at their time-zero levels and fast low, and gave the
node voltages of the last point as nodesets to all three decks. A ramp of the
free PFD was not used, because fast sample 10 stopped such a ramp at 1.84 V
(runs/pump3-fast). With the class AB cmfb, the ramp from 0 V stopped near
0.47 V in five fast samples, and from 0.5 V three samples of thirty still gave
no figure. Each was run again on the commit before the present start (c35a6c1,
schematic, image's ngspice 45, runs/static-phase-fast0 and
runs/static-phase-typical0), and each failed as before.

========= ========================================== ==========================================
Sample    Failure                                    Cause
========= ========================================== ==========================================
fast 6    ramp stops at its first point, 0.5 V       numerical, at a point of no physical meaning
fast 7    leak deck finds no operating point         numerical, and the state found on the other
                                                     build is a latch balance point
typical 6 bracket deck finds no operating point      numerical, in the release of the nodesets
========= ========================================== ==========================================

Fast sample 6. At 0.5 V the ideal 50 uA bias sources drive ib_pfd to about
0.9 V, above the supply, and every tail base on that line forward biases its
collector junction. Both builds (the image's ngspice 45 and Debian's 44.2)
stop there on xpfd.xbias.xq1 with NaN in the HBT temperature limiting
function. A transient power-up of the same sample, with supplies, bias
currents and vcm rising together in 200 ns and the PFD held, settled to the
state of the other samples. Every node of the PFD outputs, bias, cmfb and
filter was within 60 mV of fast sample 5, the largest difference being cmg
(1.912 V against 1.971 V), and the filter settled within 1 us. A dc ramp from
0 V with the bias currents scaled with the supply also converged and matched
the power-up to 0.1 mV at those nodes (runs/static-phase-dbg/fast6). There is
no start-up dead zone in the PFD bias, which is a diode fed by its current.

Fast sample 7. With the held state as nodesets, the image's ngspice fails in
every fallback. Debian's ngspice 44.2 converges by true gmin stepping, but to
the balance point of the PFD output latches: up and dn start 2.0 and 0.7 mV
apart, both outputs rise together 0.2 ns into the run, and the run gave
q2 = -1.728e-16 C and qleak = -6.504e-16 C. Started from a transient in which
hold fell and the filter nodes were pulled to their initial conditions, both
builds converged directly to the idle state (outputs 257 and 268 mV low) and
gave q2 = -2.068e-16 C and qleak = -7.398e-16 C (runs/static-phase-dbg/fast7).
The PFD holds its state with the clocks stopped by design, so the balance
point is a numerical hazard rather than a fault of the circuit. Samples that
ran with the old start also began in wrong states. The leak deck of fast sample 4
started on the balance point (up and dn 23 and 25 mV low, vctl_n at 0.972 V
against its initial condition of 1.0 V, and the cmfb sinks off with cmn at
0.196 V), and that of typical sample 5 started with dn asserted (291 mV high).
Their leak figures were 0.006% and 0.019% of Icp, against 0.325% and 0.122%
from the present start, while the static phase error, which the held decks
give, agrees within 0.003 ps (runs/static-phase-dbg/oldfast4, oldtyp5).

Typical sample 6. The exact last point of the dc ramp, given as nodesets, fails
in both builds in every fallback, and so does the state of a 1.5 us power-up.
An operating point alone on the image's build fails as well with the thermal
and substrate nodes left out of the nodesets. With every node held at the
ramp's point by .ic, the operating point converges by dynamic gmin stepping.
After 6 us of power-up (the present start) every node of this sample is within
6 uV of the dc ramp's point, but for the flop nodes named below. Why the
nodeset release diverges was not traced (runs/static-phase-dbg/typ6).

None of the three is a second state of the class AB cmfb. In every power-up
the cmfb settled to the values of its neighbours, and no circuit was changed.
Its sinks come up late, though. With the supplies up at 200 ns, cmn still
rises by up to 0.35 V between 1 and 2 us, and in some samples it moves by more
than 1 mV in the 0.5 us up to 2.5 us (power-up runs of all thirty samples).
The cause was not traced. A
cold-start bench of cmfb and filter from 0 V would
show whether that delays the control common mode at power-up.

Present start
-------------

Each sample first runs three short transients on Debian's ngspice 44.2, and
every deck then starts with all its nodes held by .ic at the state that the
transients reached, while ngspice solves the deck's own operating point
(device-internal nodes included). The holds are released at time zero.

============ ============================================== ============== =========
Run          Stimulus                                       Step           Read at
============ ============================================== ============== =========
power_up     supplies, 50 uA bias currents, vcm and the     5 ns at most   5.5, 6.0 us
             clock levels rise from 0 in 200 ns, hold
             follows the supply
release      from the held state, hold falls at 0.5 ns,     10 ps at most  3 ns
             the filter clamps come in over 1 to 2 ns
settle       from the released state, hold low, clamps on   5 ns at most   1.5, 2.0 us
============ ============================================== ============== =========

The held state (6 us) starts the bracket and refine decks, and the settled
idle state (2 us) starts the leak deck, whose filter nodes keep their own
initial conditions. The clamps are conductances of 0.1 S from each filter node
to its initial condition (vctl_p, mid_p and c1_p at 1.4 V, the n side at
1.0 V). The release has its own run because the power-up with a 5 ns step
stopped 53 ns into a hold release of 100 ns and 0.6 ns into one of 0.1 ns
(slow sample 1, also under gear, runs/static-phase-dbg/slow1). At a step of
10 ps, as in the decks, the same release ran.

The bench fails a sample when any start run or deck stops, when the power-up
does not reach the supply, when the filter, cmfb or PFD output nodes move by
more than 50 uV over the last 0.5 us of the power-up or of the settle run, or
when a deck starts with up or dn less than 0.1 V low. A power-up read at 3.5 us
failed the settling check in slow sample 2 (cmn moved by 57 uV), so it runs to
6 us. The three start runs add about 23 s to a sample.

The nodes held by .ic include the emitter and collector nodes of the PFD flops
that no current defines while a pair is off (hm, ds, rm and rs). At 6 us they
are still moving by about 2 mV in 0.5 us, and the dc solution puts them higher
(hm at 2.151 V against 2.103 V in typical sample 6). Their start level sets the
voltage that the first clock edge puts across the devices on them, so the
bench's worst vce now reads lower than with the dc start. In typical sample 1
it fell from 1.625 to 1.552 V in the leak deck and from 1.585 to 1.529 V in
the bracket deck. With the old start the worst devices were xpfd.xfb.xqm5 in
the leak deck and xpfd.xfb.xqm2 in the bracket deck
(runs/static-phase-dbg/old-typ1), devices of the PFD flops and not of the
pump, cmfb or filter. The stress in a long idle, where those nodes drift to
the level that leakage sets, is not judged by this bench. The static phase
figures do not depend on it (below).

Results
-------

Every sample ran at typical, slow and fast. Where a sample ran with both
starts, the static phase error agrees within 0.011 ps (typical samples 1 to 5
and 7 to 10, fast 1 to 5 and 8 to 10). The figures of every sample are given in
the note on the static phase offset under mismatch.
