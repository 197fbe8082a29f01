Pump bench: operating points of the mismatch samples
====================================================

The pump bench (benches/pump.tcl) simulates the PFD, pump, cmfb and filter of
one mismatch sample in three decks. Before the reset level repair, fast samples
1, 4 and 5 found no operating point. With the repaired PFD and nodesets on rst
and hd alone, fast samples 4 and 10 and typical sample 4 still found none
(runs/pump-fast, runs/pump-typical), and with rshunt=1e10 added, fast samples
3, 5, 6 and 9 found none (runs/pump2-fast). In each case ngspice's dynamic and
true gmin stepping, source stepping and its transient operating point all
failed, in the held decks as well as in the free one.

Fix
---

Each sample now first ramps every supply together from 0 V in a dc sweep of 50
steps, with the PFD held, the clocks at their time-zero levels and fast low.
The node voltages of the last point are given as nodesets to all three decks,
and the .ic on the filter of the leak deck still applies. The free PFD is not
ramped, because its output latches each have two states and fast sample 10
stopped such a ramp at 1.84 V (runs/pump3-fast). The held ramp leaves both
outputs low, as in the leak deck's own idle state. A ramp that does not reach
the supply, or a raw file that is short or holds nan, stops the bench. The
ramp takes about 2 s.

Results
-------

With the ramp, all ten samples ran at each corner (`signoff sim` of bench pump
with two samples at a time, schematic, the image's ngspice 45). The runs took
about 4 minutes at typical, 5.5 minutes at slow and 7 minutes at fast of wall
time. The pump gain is the slope of the net charge between 20 and 200 ps of
offset on each side.

======== ====== ======== ======= ======= ========= ======== ============= ============
corner   sample spe (ps) up (uA) dn (uA) fast (uA) leak (%) worst vce (V) worst lv (V)
======== ====== ======== ======= ======= ========= ======== ============= ============
typical  1      17.440   23.782  24.234  100.051   0.0108   1.5618        1.2240
typical  2      14.505   24.114  23.723  99.525    0.0044   1.6391        1.2316
typical  3      20.070   24.103  24.133  100.597   0.0198   1.6436        1.2198
typical  4      4.012    24.257  24.128  100.748   0.0056   1.6311        1.2186
typical  5      15.125   24.407  24.396  101.442   0.0103   1.5959        1.2246
typical  6      0.030    23.694  23.819  99.571    0.0004   1.6283        1.2192
typical  7      3.008    23.822  23.923  101.031   0.0102   1.5817        1.2242
typical  8      0.229    24.391  24.056  100.662   0.0004   1.6210        1.2255
typical  9      10.037   23.832  24.052  100.162   0.0040   1.5784        1.2322
typical  10     4.463    23.625  23.960  99.597    0.0800   1.6338        1.2199
slow     1      31.274   23.576  24.249  89.884    0.0417   1.4832        1.1706
slow     2      19.135   24.038  23.748  89.672    0.0393   1.5853        1.1746
slow     3      30.286   23.977  24.232  90.651    0.0592   1.5839        1.1635
slow     4      6.371    23.983  24.080  90.115    0.0204   1.5679        1.1631
slow     5      23.979   24.202  24.324  90.739    0.0550   1.5839        1.1685
slow     6      1.998    23.663  23.835  89.192    0.0086   1.4674        1.1644
slow     7      5.037    23.679  23.879  90.365    0.1504   1.5744        1.1689
slow     8      4.212    24.141  24.077  90.184    0.0065   1.5652        1.1700
slow     9      18.429   23.685  24.106  89.852    0.0076   1.4532        1.1767
slow     10     6.571    23.475  23.979  89.235    0.0092   1.4922        1.1641
fast     1      10.678   24.182  24.558  104.864   0.0050   1.5707        1.3129
fast     2      10.702   24.458  24.089  104.225   0.0005   1.5733        1.3237
fast     3      14.236   24.360  24.325  104.879   0.0072   1.5912        1.3109
fast     4      3.157    24.827  24.511  106.081   0.0017   1.5871        1.3090
fast     5      10.911   24.961  24.767  106.691   0.0037   1.5847        1.3161
fast     6      0.997    24.028  24.138  104.410   0.0013   1.5688        1.3100
fast     7      1.011    24.257  24.332  106.369   0.0029   1.5807        1.3149
fast     8      2.263    24.941  24.426  105.985   0.0002   1.5719        1.3166
fast     9      5.269    24.188  24.336  105.118   0.0564   1.5713        1.3233
fast     10     2.680    24.081  24.305  104.700   0.0011   1.5780        1.3109
======== ====== ======== ======= ======= ========= ======== ============= ============

The figures are from runs/pump4-typical, runs/pump4-slow and runs/pump4-fast.
The static phase error stays within 25 ps at typical (20.1 ps at most) and at
fast (14.2 ps), and misses it at slow in samples 1 and 3 (31.3 and 30.3 ps),
where the reset pulse is 328 ps long. The worst HBT vce reaches 1.644 V at
typical and the worst LV MOS voltage 1.324 V at fast. The PFD's own tristate
bench puts its HBTs at 1.481 V at typical, and the PFD has no LV devices, so
both are taken to lie in the pump, cmfb or filter. The device was not found.

These samples were run before CFp and CFn were placed across the clock
resistors of the flops. The note on the PFD clock edge at the latch pairs
gives the samples with the capacitors.

With the new cmfb
-----------------

The cmfb that holds the control common mode (class AB sources and sinks on
both C1 nodes) came in after the runs above. With it, the held ramp stops at
fast near 0.47 V on an HBT of the PFD bias (xpfd.xbias.xq1) in samples 1, 6,
7, 8 and 10, and typical sample 6 finds no operating point of its bracket
deck from the ramp's nodesets, so 6 of the 30 samples give no figure. The
samples that ran give 19.6 ps worst of ten at slow (`signoff sim` of bench
pump on commit e348fb2, three corners, six samples at a time, schematic, the
image's ngspice 45, build/signoff/pump-merged). A copy of the five failing
fast ramps started at 0.5 V in place of 0 V, run by hand, reached the full
supply in samples 1, 7, 8 and 10 and stopped at 0.5 V in sample 6. The bench
now starts its ramp at 0.5 V at every corner. With that ramp, fast sample 6 still
stops in it, fast sample 7 finds no operating point of its leak deck and
typical sample 6 still finds none for its bracket deck, and the other 27 give 13.1, 19.6 and 10.6 ps worst at
typical, slow and fast (`signoff sim` of bench pump, three corners, seven
samples at a time, schematic, the image's ngspice 45, build/signoff/pump-ramp
of that commit). static_phase stays in the pending list with these figures.
