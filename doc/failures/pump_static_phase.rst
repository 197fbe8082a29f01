Static phase offset under mismatch at the slow corner
=====================================================

The offset of the PFD and pump is set by how far a device offset moves a switching instant, which is the
offset divided by the slope of the signal at that switch. The kit draws the HBT emitter area of every
npn13G2 instance with a 10% sigma whatever its Nx, which is about 3.4 mV of VBE at 125 C, so a larger device
does not help and only parallel instances average it out. At the slow corner, with no mismatch, a 5 mV
offset moved the static phase offset by the following amounts (pump bench decks, schematic).

=====================================================  ==========
Offset of 5 mV at                                      Shift (ps)
=====================================================  ==========
one clock follower of the reference flip-flop          7.4
one slave clock transistor of the reference flip-flop  6.5
one of the two input followers of up_p in the pump     3.0
the source follower of up_p in the pump                3.2
one PMOS output switch gate                            2.8
one of the two sink switch halves                      1.9
=====================================================  ==========

The pump input followers and sink switches were split into two parallel devices each, and so were the
clock followers and slave clock transistors of the flip-flops. Doubling the clock follower current moved the
first figure only from 7.4 to 6.6 ps and was not kept.

This is not closed. With seeds 1 to 6 at the slow corner the magnitude was 6.5, 26.3, 43.3, 24.9, 19.9
and 13.6 ps, so two of six samples exceed the 25 ps of the specification. After the reset pulse was trimmed
back to 200 ps at typical, seeds 1 to 3 gave 6.6, 23.4 and 36.8 ps at the slow corner and seeds 1 and 2 gave
3.1 and 16.0 ps at typical. Faster clock edges inside the
flip-flops and a larger swing at the pump switches are the next steps.

Every sample with the class AB cmfb
-----------------------------------

With the class AB cmfb, three of the thirty samples gave no figure (fast 6 and
7, typical 6) until the pump bench started its decks from a transient power-up
of each sample. None of the three was a fault of the circuit. The note on the
operating points of the pump bench's mismatch samples gives the causes and the
start. The table gives every sample of the present design (`signoff sim` of
bench pump with two samples at a time, commit a44b03c, schematic, start runs
on Debian's ngspice 44.2 and decks on the image's ngspice 45, run folders
runs/static-phase-typical, runs/static-phase-slow and runs/static-phase-fast).

======== ====== ======== ======= ======= ========= ======== ============= ============
corner   sample spe (ps) up (uA) dn (uA) fast (uA) leak (%) worst vce (V) worst lv (V)
======== ====== ======== ======= ======= ========= ======== ============= ============
typical  1      12.456   25.319  25.200  104.960   0.0096   1.5521        1.2121
typical  2      0.797    25.081  25.134  105.163   0.0374   1.5256        1.2275
typical  3      5.394    25.243  25.005  106.601   0.0444   1.5428        1.2201
typical  4      1.428    25.032  24.462  102.983   0.2120   1.5228        1.2142
typical  5      1.034    25.156  25.059  105.031   0.1220   1.5316        1.2296
typical  6      2.713    24.948  24.646  104.027   0.0878   1.5193        1.2186
typical  7      3.353    24.957  24.982  105.337   0.1958   1.5391        1.2291
typical  8      4.419    25.291  24.865  104.947   0.0579   1.5061        1.2252
typical  9      12.342   24.950  25.382  105.430   0.0678   1.5301        1.2169
typical  10     13.126   24.941  24.816  104.542   0.1170   1.5471        1.2205
slow     1      19.639   24.822  24.895  93.866    0.0404   1.5541        1.1556
slow     2      4.746    24.566  24.889  94.205    0.0583   1.5236        1.1714
slow     3      11.956   24.939  24.826  95.958    0.0050   1.5499        1.1655
slow     4      0.703    24.617  24.239  92.208    0.1476   1.5265        1.1584
slow     5      0.562    24.745  24.845  94.106    0.1011   1.5381        1.1733
slow     6      1.796    24.501  24.431  93.063    0.0126   1.5211        1.1631
slow     7      4.203    24.625  24.866  94.667    0.0489   1.5362        1.1717
slow     8      10.639   24.912  24.699  94.422    0.0893   1.4974        1.1691
slow     9      16.347   24.556  25.197  94.743    0.0865   1.5344        1.1617
slow     10     18.633   24.563  24.688  93.740    0.0268   1.5371        1.1645
fast     1      8.973    25.761  25.557  110.409   0.0240   1.5429        1.3273
fast     2      1.503    25.509  25.422  110.471   0.0336   1.5463        1.3266
fast     3      2.847    25.560  25.248  111.153   0.0867   1.5231        1.3305
fast     4      2.983    25.480  24.706  108.028   0.3247   1.5521        1.3270
fast     5      3.195    25.516  25.383  110.148   0.1516   1.5428        1.3287
fast     6      3.289    25.321  24.876  109.190   0.1812   1.5416        1.3329
fast     7      1.998    25.265  25.120  110.234   0.3059   1.5214        1.3288
fast     8      2.204    25.628  25.093  109.702   0.1001   1.5622        1.3275
fast     9      9.650    25.326  25.613  110.292   0.1018   1.5289        1.3380
fast     10     10.567   25.268  25.091  109.605   0.2021   1.5272        1.3295
======== ====== ======== ======= ======= ========= ======== ============= ============

The worst sample gives 13.126 ps at typical (sample 10), 19.639 ps at slow
(sample 1) and 10.567 ps at fast (sample 10), within the 25 ps of the
specification at every corner on the schematic. The three samples that had
failed give 2.713 ps (typical 6), 3.289 ps (fast 6) and 1.998 ps (fast 7).
Where a sample also ran with the earlier start (typical 1 to 5 and 7 to 10,
fast 1 to 5 and 8 to 10, on commit c35a6c1 in runs/static-phase-typical0 and
runs/static-phase-fast0), its static phase error agrees within 0.011 ps.

The leak figure is taken with the control at 1.4 and 1.0 V, the end of its
range. It exceeds the 0.3% of Icp that the serfrac architecture, Budgets,
gives all continuous differential currents together in fast samples 4
(0.325%) and 7 (0.306%). Every fast sample puts an LV device at 1.327 to
1.338 V, above the 1.32 V rule. The highest is the drain to source voltage of
MN3 in the pump (fast sample 9, refine deck, runs/static-phase-dbg/fast9).
The worst HBT, at 1.562 V, is QV1 of the PFD reset (fast sample 8, bracket
deck, runs/static-phase-dbg/fast8). The runs
took 441 s at typical, 423 s at slow and 280 s at fast of wall time.
