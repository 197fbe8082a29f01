PFD clock edge at the latch pairs
=================================

The values below are those of this repair. The clock followers and level
sinks are now four devices each, and the level shift runs at 200 uA through
1.2 kohm (PFD clock level shift and the feedback duty cycle).

Each flop of the PFD takes its clock from a pair of followers (QF1p and QF2p,
QF1n and QF2n) through a series resistor (RFp, RFn, rppd 0.5 by 9.07 um) that
drops 0.24 V at the 50 uA of the follower source. The drop keeps the clock
high level well below the asserted rst. A MIM capacitor of 7 um square
(CFp, CFn, 73.5 fF nominal) is placed across each resistor. It carries the
clock edge to the latch pairs, while the resistor still sets the dc level,
so the reset levels of the repair are kept.

The kit's cmim model holds no plate parasitic, which comes only with
extraction. The bottom plate (MINUS) is on ckl, where its parasitic adds to
the load of the latch pairs. On cke it would load the followers instead, so
the orientation is to be chosen from the extracted edge when the cell is
drawn.

Failure
-------

With the resistor alone, the static phase error of the pump bench rose at
slow to 31.27 ps in sample 1 and 30.29 ps in sample 3, against the
specification's 25 ps (runs/pump4-slow). The resistor and the load of the
latch pairs gave a slow RC at the clock node (ckl_p, ckl_n), and the kit's
HBT mismatch of 10% area sigma for every instance turns a slow edge into time.

The edge was measured in a probe deck, a copy of the zero-offset case of the
tristate bench that is not kept as a bench (runs/probe-<trial>-slow, slow
corner, schematic, Debian's ngspice 44.2). The table gives the 20 to 80%
times of the differential reference clock at the PFD input (ref), at the
follower output (cke) and at the latch pairs (ckl), and the delay of the
rising ckl crossing after the input crossing.

============================ ======= ======= ======= =======
Capacitor                    none    7 um    10 um   14 um
============================ ======= ======= ======= =======
ref rise (ps)                30.1    30.0    30.4    30.7
cke rise (ps)                38.6    52.6    58.3    61.3
ckl rise (ps)                211.8   82.9    67.2    63.6
ckl fall (ps)                194.1   80.6    65.6    62.5
ckl crossing delay (ps)      99.5    16.1    13.1    12.2
============================ ======= ======= ======= =======

The larger capacitors load the followers, so the edge at cke slows as the
edge at ckl speeds up. The pump bench at slow gave 21.30 ps at most with
10 um (runs/pump6-slow) against 20.12 ps with 7 um, so 7 um was kept. The
tristate bench at slow took every edge with 10 um as well (runs/pfd-c10-slow).

Two other shifts were considered and not simulated. A diode-connected HBT
drops a VBE of about 0.9 V where 0.24 V is needed. A resistor four times
lower at four times the follower current would add about 0.6 mA to a PFD
that draws 1.26 mA at typical, above the 1.2 mA given for it in the serfrac
architecture, Blocks.

Results
-------

Tristate bench (benches/pfd/pfd_tran.sp), schematic, Debian's ngspice 44.2,
run folders runs/pfd-c7-<corner>. The cold point is ss, 2.375 V, -40 C.

=================================== ======= ======= ======= =================
Figure                              typical slow    fast    ss, 2.375 V, -40 C
=================================== ======= ======= ======= =================
released rst below clock low (mV)   187.1   222.9   138.7   209.5
held rst above clock high (mV)      170.8   165.9   164.8   197.8
least master margin (mV)            148.7   149.4   142.9   169.7
first DN pulse after run (ps)       210.6   300.7   155.5   223.0
first UP pulse after run (ps)       325.1   420.9   265.4   336.3
reset pulse, zero offset (ps)       217.0   309.4   160.3   228.4
release of run (ps)                 429.6   587.6   340.0   432.7
worst HBT vce (V)                   1.461   1.458   1.570   1.473
least tail or source vce (V)        0.533   0.471   0.548   0.230
settled flop tail vce (V)           0.620   0.670   0.650   0.314
MH1, MH2 drain to bulk (V)          1.499   1.451   1.490   1.630
supply current, running (mA)        1.258   1.192   1.277   1.257
=================================== ======= ======= ======= =================

Every case took every edge, including the first feedback edge after the
release of run and of hold. The reset pulse is 14 to 19 ps shorter than with
the resistor alone. At fast it is 160 ps, further below the reset delay of
about 200 ps in the serfrac architecture, Blocks, than the 174 ps before.

At ss, 2.375 V, -40 C the same figures miss their limits as before. The
least tail or source VCE is 0.230 V, against 0.138 V with the resistor alone,
when the flop tails set it while the clock pair crossed. Which device sets
the new figure was not identified. The flop tails keep 0.314 V with the
clocks settled (0.325 V before). MH1 and MH2 see 1.630 V drain to bulk, above
VDB_MAX, and stay listed in pfd_reset.

Pump bench (benches/pump.tcl), ten mismatch samples a corner, `signoff sim`
with two samples at a time, schematic, the image's ngspice 45. The gains are
the ranges over the ten samples, and the rows without capacitors are those of
the failure.

======== ========= ======== ========= ============= ============= ============== ================
corner   capacitor spe (ps) sample    up (uA)       dn (uA)       fast (uA)      run folder
======== ========= ======== ========= ============= ============= ============== ================
typical  none      20.070   3         23.63..24.41  23.72..24.40  99.53..101.44  runs/pump4-typical
typical  7 um      13.040   9         24.99..25.60  24.78..25.73  103.90..107.70 runs/pump5-typical
slow     none      31.274   1         23.48..24.20  23.75..24.32  89.19..90.74   runs/pump4-slow
slow     7 um      20.123   1         24.92..25.43  24.72..25.71  93.22..97.09   runs/pump5-slow
slow     10 um     21.297   1         24.33..24.89  24.10..25.02  90.77..94.66   runs/pump6-slow
fast     none      14.236   3         24.03..24.96  24.09..24.77  104.22..106.69 runs/pump4-fast
fast     7 um      10.623   9         25.12..25.95  24.96..25.91  108.72..112.10 runs/pump5-fast
======== ========= ======== ========= ============= ============= ============== ================

The static phase error of every sample with 7 um:

====== ======= ======= =======
sample typical slow    fast
====== ======= ======= =======
1      12.926  20.123  9.410
2      2.300   5.992   0.236
3      4.840   11.538  2.084
4      0.335   1.611   0.303
5      2.859   2.587   2.790
6      2.521   1.905   2.383
7      4.212   4.280   3.197
8      4.604   10.822  2.409
9      13.040  16.847  10.623
10     11.966  17.699  8.942
====== ======= ======= =======

Every sample now meets 25 ps at all three corners. The measured pump gains
rose by 4 to 7% in both modes. The cause was not examined, and the loop model
is to take the new gains.

The worst HBT VCE over the samples fell from 1.644 to 1.625 V at typical and
is 1.566 V at slow and fast. The worst LV MOS voltage at fast is 1.325 V
against 1.324 V before, above the 1.32 V limit in both. The PFD holds no LV
device and its own HBTs stay at 1.461 V at typical in the tristate bench, so
the typical VCE figure and the LV figure lie in the pump, cmfb or filter, as
before.
