# Ring

The ring is a four-stage, fully differential HBT CML oscillator. Each ring_stage has a main pair (Q1, Q2) driven by the previous stage and a cross-coupled pair (Q3, Q4), both on the same rppd loads of about 215 ohm. The tail of a stage is 28 units of 50 uA mirrored from ib. Twenty-three units (M4) always flow in the main pair. The other five (M3) are split between the main pair and the cross-coupled pair by the LV NMOS steering pair M1 and M2, whose gates are vctl_p and vctl_n. Current taken from the cross-coupled pair weakens the latch and speeds the stage, so the frequency rises with vctl_p - vctl_n. The swing stays at about 0.3 V per side whatever the split, because the whole tail always flows through the loads.

The fixed share keeps the main pair stronger than the latch at either end of the control range, so the ring keeps running with the control driven far past ±0.4 V, as it is when the reference stops. R6 (about 35 kohm) keeps about 45 uA in the cross-coupled pair, so its emitters do not float up when M2 is off.

Stage 3 drives stage 0 with its outputs crossed, which is the one inversion of the ring. Each stage lags the one before by T/8, so the rising edges in time order are ph0_p, ph1_p, ph2_p, ph3_p, ph0_n, ph1_n, ph2_n and ph3_n.

## Bands

Each stage output carries a fixed cmim of about 270 fF and three binary-weighted cmim banks (one, two and four units of 52 fF) to vss through HV NMOS switches. The switches are 8 um a unit, so that the switch resistance stays small against the load and the bank acts as a capacitor up to well above the ring frequency. Every switch drain has about 50 kohm of rppd to vss, which holds it at vss while the switch is open. ring_band_inv inverts each band bit on avdd, so a set bit removes its capacitance and band 7 is the fastest. Because the frequency goes with the inverse of the capacitance, the band step grows from about 7% at band 0 to about 11% at band 7.

## Buffers

The four phase buffers and four tap buffers are the same cell (ring_buffer), a pair on 500 ohm loads with a 0.6 mA tail, so that every ring node sees the same two base loads. ph0 to ph3 come from the phase buffers. tap0 is the tap buffer on stage 0 and is in phase with ph0. With its three inputs it lags ph0 by about 8 ps at 1.3 GHz in the ring bench. The taps on stages 1 to 3 drive ring_tap_dummy, which stands for the three inputs on tap0.

## Bias and headroom

ring_bias is the diode-connected reference of the mirror. Every tail unit, including the reference, is an LV NMOS of 2 um by 1 um over a 50 mV rppd degeneration, so the mirror ratio holds across the corners. The fixed tails and the buffer tails sit below a series rppd that drops about 0.5 V, which keeps them under 1.32 V at 2.625 V. The steered tail has no series resistor because its drain is the steering source, about 0.45 V above vss. The steering gates draw no DC current.

The band inverters are HV devices whose drains swing the whole avdd, up to 2.63 V from the bulk at the fast corner. This is above the 1.6 V VDB_MAX of the HV model and is accepted for static logic on devices rated for 3.3 V. No other HV device in the ring sees more than 0.3 V from drain to bulk.

Every ring node and every buffer output carries 30 fF of estimated wire (cap_cpara). When the ring is drawn, the fixed cmim is the value to trim if the extracted ring runs slow.

## Ports

`.subckt ring avdd vss ib vctl_p vctl_n band0 band1 band2 ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n tap0_p tap0_n`

| Port | Direction | Level | Function |
|---|---|---|---|
| avdd, vss | supply | 2.5 V, 0 | the block has no dvdd pin |
| ib | in | 50 uA into the block | terminated in ring_bias, about 0.7 V |
| vctl_p, vctl_n | in | 1.2 V common mode | frequency rises with vctl_p - vctl_n |
| band0, band1, band2 | in | avdd CMOS | band number, 7 the fastest |
| ph0 to ph3 (_p, _n) | out | CML | stage outputs through the phase buffers, T/8 apart |
| tap0_p, tap0_n | out | CML | stage 0 through its tap buffer, for the divider, out_driver and div16 |

## Leaves

| Leaf | Contents |
|---|---|
| ring_stage | main and cross-coupled pairs, loads, steering pair, fixed and steered tails, band capacitors and switches |
| ring_buffer | one phase or tap buffer |
| ring_tap_dummy | load of an unused tap: three follower bases and 60 fF per side |
| ring_bias | ib reference of every tail, with 0.6 pF on the gate line |
| ring_band_inv | HV inverter of one band bit |

## Testbench

benches/ring.tcl runs every band at vctl_p - vctl_n of -0.4, 0 and +0.4 V, and bands 0 and 7 at -1.2 and +1.2 V, with the control common mode at 1.2 V and each control pin driven through 6 kohm. ib comes from a bench source that follows 1.04 V over an rppd of about 20.8 kohm, so it moves over the corners as the bias block's output does (about 45 uA slow, 57 uA fast). Each phase side is loaded by two follower inputs and tap0 by three, each an npn13G2 base with 0.3 mA of emitter current and 20 fF. A run starts with stage 0 kicked 40 mV off balance and measures the last 20 periods of ph0 after 2 ns. The frequency, slope and overlap arithmetic is in benches/ring/measure.tcl with its tests in tests/ring.test.

The overlap of two adjacent bands is the common part of their spans from -0.4 to +0.4 V, as a share of the narrower span. Two bands out of order therefore give a negative overlap. The ring current is the current of the eight stage loads. The buffer current is the rest of the avdd current, which includes the three dummy tap loads.

## Results

The figures come from the schematic with estimated wire loads (no layout), from one run of benches/ring.tcl at each corner.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| fmin_ghz, band 0 at -0.4 V | 0.911 | 0.750 | 1.116 |
| fmax_ghz, band 7 at +0.4 V | 2.136 | 1.682 | 2.692 |
| overlap_pct | 55.7 | 50.0 | 60.5 |
| band 0 centre (GHz) | 1.032 | 0.835 | 1.282 |
| band 3 centre (GHz) | 1.295 | 1.046 | 1.608 |
| band 4 centre (GHz) | 1.423 | 1.148 | 1.769 |
| band 7 centre (GHz) | 1.922 | 1.535 | 2.394 |
| fine span over ±0.4 V (%) | ±11.1 to ±12.0 | ±9.5 to ±10.4 | ±12.3 to ±13.3 |
| slope, band 0 and band 7 (MHz/V) | 309, 532 | 218, 364 | 426, 737 |
| slope, band 4 (MHz/V) | 418 | 293 | 576 |
| largest slope ratio within a band | 1.036 | 1.044 | 1.054 |
| band 0 at -1.2 and +1.2 V (GHz) | 0.888, 1.176 | 0.723, 0.949 | 1.093, 1.473 |
| band 7 at -1.2 and +1.2 V (GHz) | 1.671, 2.167 | 1.345, 1.722 | 2.062, 2.718 |
| oscillates_steered | 1 | 1 | 1 |
| ring current (mA) | 5.95 | 5.25 | 6.83 |
| buffer current (mA) | 5.31 | 4.69 | 6.11 |
| worst LV MOS terminal voltage (V) | 1.218 | 1.211 | 1.255 |
| worst HBT collector-emitter voltage (V) | 1.050 | 0.926 | 1.141 |

The worst LV MOS voltage is the drain-source voltage of a steering device. The band centres move by -19 to -20% at the slow corner and by +24 to +25% at the fast corner, more than the ±18% of the range budget, but the binding range rows hold with margin. The top output frequency, 1.5625 GHz, lies 1.8% above the band 7 centre at the slow corner, and 1.25 GHz lies 2.5% below the band 0 centre at the fast corner. At the slow corner the fine span of bands 6 and 7 is below ±10% and the band step there is about 10.5%, so the drift left after the nearest-band search is under the planned 4%. At the fast corner the ring reaches 2.39 GHz at the centre of band 7 and 2.72 GHz fully steered, above the 2.3 GHz that the counting blocks are planned for.

The bench takes 5 to 8 minutes a corner. benches/ring/ring_tran.sp runs band 3 alone at the centre of the control range, for a look at the waveforms.
