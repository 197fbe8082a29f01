# Divider cells

The divider, div16 and the accumulator are built from the CML leaves in this folder and from cml_latch_clear and cml_mux_lp in cells/accumulator. Every tail and sink is an LV NMOS unit (w=2u, l=0.5u) mirrored from cml_bias, with 0.1 V of rppd degeneration in the reference and in every mirror, so the ratios hold over the corners.

## Clears

While run is low, every latch of the divider is cleared by a third HBT beside its clock pair. Its emitter is on the latch's own tail node, and its collector reaches q_p through a cascode whose base sits at avdd. When the clear level is above the clock high level, this HBT takes the whole tail and q_p sits one swing below q_n whatever the clocks and data do. The tail current is the same in both states, so clearing and releasing move neither the tail drain nor the shared bias line.

The clear level comes from cml_clear_level. A follower from avdd gives the asserted level, about one VBE below avdd. While run_hv is high, an HV NMOS draws current through a divider below the follower and drops the level to about 0.46 of the follower output. Both levels track VBE through the follower.

The clocks of the cleared latches come from cml_clock_follower, which puts them 0.2 V below an ordinary follower output through a 2 kohm shift resistor bypassed by 200 fF. The asserted clear is therefore about 0.2 V above the clock high level, and the released clear is about 0.45 V below the clock low level.

| Level at typical, V | Cleared | Running |
|---|---|---|
| clear | 1.720 | 0.765 |
| clock high | 1.515 | 1.512 |
| clock low | 1.212 | 1.215 |

The cleared latches and the receiver use 10% larger loads than the other latches (2.2 kohm at 150 uA, 3.3 kohm at 100 uA), which gives about 0.33 V of swing, so that the cleared swing stays above 0.3 V at the fast corner.

The run receiver (cmos_to_cml) is a pair between the clear level and a reference 0.2 V below a follower output, so it switches from the same level as the latches.

## Follower sinks and the bias off

Every follower sink has an HBT cascode whose base sits at 0.58 avdd from a divider inside the follower cell. A 40 fF MIM capacitor from avdd lets that base follow a fast supply ramp. The sink drain is held near that base less a VBE with or without sink current, during the supply ramp and with bias_en low.

With ib off, the tail nodes would follow the bases above them, which float up to avdd less a small VBE. cml_standby_bias feeds about 9 uA from avdd into ib through a diode-connected NMOS whenever ib is off, which keeps every mirror at about a tenth of its current and the tails low. Once ib runs, one mirror unit of the cell takes the whole standby current and the diode turns off.

With the bias off, the 0.2 V clock shift is mostly gone and the clock high level can rise above the asserted clear (1.548 V against 1.537 V at ss, 2.375 V, -40 C), so the latches are not held cleared until ib returns. The divider draws 0.73 to 1.04 mA from avdd in that state.

## New leaves

| Leaf | Ports | Function |
|---|---|---|
| cml_clear_level | run level avdd vss | clear level from run_hv (0 V or avdd) |
| cml_clock_follower | in_p in_n out_p out_n vbn avdd vss | follower 0.2 V lower than cml_follower, for the clocks of cleared latches |
| cml_standby_bias | ib avdd vss | standby current into ib while the bias is off |

The port named run on cml_counter_latch, cml_latch_clear and cmos_to_cml now takes the output of cml_clear_level and not run_hv.

## Devices above a model limit

| Device | Voltage | Reason |
|---|---|---|
| cml_clear_level M1 (sg13_hv_nmos) | drain to bulk up to 1.79 V in the fast operating point and 1.97 V in the fast transient | its drain sits at the asserted level while run is low, above VDB_MAX of 1.6 V and within the 3.3 V rating |

## Results

All figures are from the schematic, with each deck run once at each corner on Debian's ngspice 44.2 in its own folder (runs/clears-divider-<deck>-<corner>). The point ss, 2.375 V, -40 C is the slow header at -40 C.

divider_clear_op reaches each case by a dc sweep of the supply, with tap0 balanced, high and low, run low and high, and the bias off.

| Figure | Typical | Slow | Fast | ss, -40 C |
|---|---|---|---|---|
| least cleared swing, V | 0.333 | 0.362 | 0.304 | 0.346 |
| clear above clock high, V | 0.205 | 0.205 | 0.190 | 0.215 |
| clock low above released clear, V | 0.451 | 0.401 | 0.510 | 0.337 |
| worst LV terminal pair, V | 1.038 | 1.146 | 1.012 | 0.905 |
| worst HBT VCE, V | 1.378 | 1.331 | 1.488 | 1.334 |
| worst reversed VBE, V | 0.300 | 0.370 | 0.300 | 0.300 |
| least tail HBT VCE, V | 0.633 | 0.525 | 0.707 | 0.695 |
| least tail NMOS VDS, V | 0.483 | 0.568 | 0.393 | 0.275 |
| avdd current, cleared, mA | 3.55 | 3.49 | 3.64 | 3.36 |

divider_tran ramps the supply with the bias off, raises ib at 2.5 ns, drops it from 5 to 9.5 ns with run low, releases run at 20 ns and drops ib again from 57 to 61.5 ns while the divider counts. The device figures cover the whole run of the two toggled copies.

| Figure | Typical | Slow | Fast | ss, -40 C |
|---|---|---|---|---|
| counts /4, /5 and toggled at 2.3 and 1.25 GHz, errors | 0 | 0 | 0 | 0 |
| tap0 falls from release to the first tc (2.3 GHz) | 2 | 2 | 2 | 2 |
| release errors | 0 | 0 | 0 | 0 |
| tc delay from tap0, ps | 103.5 | 136.5 | 79.8 | 110.9 |
| avdd current at 2.3 GHz, mA | 3.28 | 3.21 | 3.38 | 3.09 |
| worst LV terminal pair, V | 1.109 | 1.311 | 1.176 | 1.164 |
| worst HBT VCE, V | 1.387 | 1.428 | 1.447 | 1.413 |
| worst reversed VBE, V | 0.194 | 0.240 | 0.199 | 0.190 |
| worst HV drain to bulk, V | 1.913 | 1.867 | 1.965 | 1.720 |
| least tail HBT VCE, V | 0.605 | 0.499 | 0.679 | 0.666 |
| least tail NMOS VDS, V | 0.499 | 0.516 | 0.539 | 0.216 |
| least cleared swing, V | 0.314 | 0.335 | 0.291 | 0.329 |
| clear above clock high, V | 0.196 | 0.189 | 0.185 | 0.207 |
| clock low above released clear, V | 0.433 | 0.352 | 0.517 | 0.308 |
| bias line step after release, mV | 21.2 | 17.8 | 20.9 | 25.1 |
| bias line ripple while counting, mV | 4.2 | 3.6 | 4.8 | not printed |

The slow, fast and ss, -40 C runs of both decks were made before the 40 fF capacitors on vcas were added, and the ss, -40 C transient before the bench printed the ripple. Run times were 658 s (typical), 714 s (slow), 846 s (fast) and 792 s (ss, -40 C) of wall time, one run at a time.
