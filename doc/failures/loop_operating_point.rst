Closed loop: no operating point for the whole IP
================================================

The loop bench (benches/loop.tcl) starts every run from the dc operating
point of the whole IP with run low, with initial conditions only on the
filter capacitors (the preset control) and on one ring node. ngspice 44.2
does not find that operating point from its own first guess. The loop bench
therefore reaches it in two steps, described under Fix below.

Cause, as far as it is known
----------------------------

The first build had latches with no dc state (the divider's holding
latches, the sixteen window latches and the PFD's flip-flops while the
clocks are static). The window latches, the accumulator and now every
divider latch are cleared by run, and the PFD is held in reset while run is
low. The divider alone, with tap0 static or at the ring's balanced level,
then has one dc state in which every latch output sits at least 0.33 V in
its cleared direction (divider clear operating-point deck, typical,
schematic).

The whole IP still has no operating point from ngspice's first guess. Every
run below is a hand-run deck of the whole IP's schematic at typical, on
Debian's ngspice 44.2, with run low and the cleared divider of commit
77a80c8.

* Plain Newton iteration, dynamic, true and spice3 gmin stepping and source
  stepping fail with the KLU and the sparse solver, also with gmin raised
  to 1e-10, with 200 gmin or source steps, with rshunt of 1e7 to 1e9, and
  with the inputs at dvdd tied to a dvdd that source stepping does not
  scale. The first iterations put NaN on the temperature nodes of the
  npn13G2 models, and KLU reports singular rows on a tap buffer's tail and
  on internal nodes of HV PMOS models.
* Newton iteration fails even when every node is seeded by nodesets with
  the exact solution. The nodes inside the device models (the HBT's and the
  PSP and r3_cmc models' internal nodes) take no nodeset and start from
  ngspice's own junction guess.
* Removing blocks from a copy of the top level does not single one out.
  With the divider, selector and accumulator removed the operating point
  converges (sparse solver, 12 s of CPU), and adding any one of the three
  back makes it fail, although each of them converges on its own bench.
* A start from every node given by .ic under uic stops at its first time
  point, because the nodes inside the device models start at 0 V.

A dc sweep of avdd from 0 V to 2.5 V in steps of 10 mV, with run low and
dvdd at 1.2 V, does converge at every step (sparse solver, 31 to 39 s of
CPU). Its last point is the dc state of the IP: vcm 1.2011 V, the ring at
its balanced point (2.3413 V on both sides), and tc, fb, w7, m5 and the
pointer cleared, with 0.297 V as the smallest swing among them.

Fix
---

Each loop run is preceded by a sweep deck with the same inputs. While
ngspice solves the run's operating point, every node of the IP is held by
.ic at the sweep's last point, except the seven nodes that carry the preset
control and the ring's start. With every outer node held, only the nodes
inside the device models are free, and KLU's dynamic gmin stepping reaches
the operating point. The ring then starts from its offset within 1 ns, the
control holds its value and the cleared outputs stay low. A run that steps
the ring through its eight bands at the preset control, with hold low, ran
this way in 706 s of CPU for the operating point and 80 ns (typical,
schematic), with band centres from 1.024 to 1.900 GHz.

The pump's and the filter's nodes are left out of the held set. In the first
ring tuning runs every node of the IP but the seven preset nodes was held,
and the filter's control still came out at the sweep's value: the MIM
capacitors' own internal nodes were held at that value too, so vctl and c1
jumped from the preset to about 1.93 V at the first time step (typical,
schematic, run with hold low), and the ring's frequency moved only 0.2%
between -0.2 and +0.2 V of control. With the pump and filter left to the
operating point, the control keeps its preset (within 4 mV common mode over
3 ns) and the ring tunes by about 7% for 0.2 V.

This start still places .ic on every latch, at the cleared states of the dc
solution, and the design review's start allows initial conditions on the
filter and one ring node alone. Seeding the operating point with the same
values as .nodeset instead does converge for one set of inputs (hold high,
band 4: plain Newton fails in 130 s, dynamic gmin stepping fails, true gmin
stepping converges, 505 s of CPU with 2 ns), but not for the ring tuning run
(hold low, band 0), where true gmin and source stepping fail as well. The
review's start therefore stays in the pending list.

Transient after the release of run
----------------------------------

With this start, three of the six pre-runs (W = 32, 36 and 40) stopped 4 to
7 ns after the release of run with a time step too small and NaN in an
npn13G2 model, reported at the followers of the cml2cmos converter, under
trapezoidal integration with a maximum step of 1/50 of the ring period (KLU,
typical). Under gear integration at the same step three pre-runs stopped the
same way (W = 32, 34 and 39), while one pre-run at W = 34 from the earlier
tuning had run to its end (332 s of CPU). The converter's nodes are static
and in range up to the failure (W = 39, saved to 11 ns), so the NaN does not
start there. More Newton iterations a time point (itl4 = 100) did not help.
The failing W = 39 pre-run passes the failure point at 11 ns with the
maximum step halved to 1/100 of the ring period, and also with reltol at
1e-4, each run to 12 ns. The loop bench now takes the halved step under gear
integration, and with it all six pre-runs of a run of the bench by hand at
commit e522ea7 ran to their end (typical). No complete run of the bench has
been made yet.

Other starts that were tried
----------------------------

A start from every node of a settled 300 ns power-up, given as .ic without
uic, runs too (KLU, 376 s of CPU for the operating point and 10 ns), but it
places .ic on every latch, which the review's start does not allow. A
power-up from 0 V cannot stand in either. With the filter preset by .ic
under uic the preset charge drains through the pump's junctions while the
supplies ramp, and the bias delivers no pump current for the first 30 ns.
