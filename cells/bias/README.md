# Bias

The bias block makes the master current of serfrac and the common-mode reference of the loop filter. A Brokaw bandgap of npn13G2 devices (Q1 of one unit, Q2 of eight) sets vbg at about 1.04 V. Its loop drives the gate line pgate of a bank of identical PMOS mirror units. One unit feeds vbg itself, where R3 (rppd, 20.9 kohm) takes vbg/R3 = 50 uA. Every unit therefore carries Vbg/R in rppd, and the pump, which builds its own R from rppd, sees an Icp·R that follows vbg alone. The output current moves by about ±11% over the corners for this reason, and that change is intended.

Each mirror unit (bias_mirror) is an LV PMOS with an HV PMOS cascode. The cascode gate vcg sits one narrow HV diode below avdd, which leaves the LV device about 0.35 V and lets the HV device take the whole output swing. The LV device sees at most about 0.7 V, whatever the consumer does with its ib pin.

Q3 and Q4 cascode the bandgap core from vcas, a node at 1.5 vbg made by one mirror unit into R4. The core has no compensation capacitor. The gate capacitance of the 14 mirror units on pgate sets its dominant pole.

The start-up circuit (M6 to M9) pulls pgate down through a weak HV NMOS while vbg is low and lets go once vbg passes one HV threshold. The pull is kept weak so that pgate never comes more than 1.32 V below avdd.

vcm is made by vcm_buffer from its own mirror unit. A degenerated, cascoded npn pair with an HV PMOS mirror load drives an npn follower, and the feedback divider R3 and R4 gives a gain of 1.16 from vbg to 1.2 V. The follower sources up to 325 uA, and the class A sink M3 draws 200 uA, so vcm can source or sink 100 uA with about 100 uA to spare.

## Ports

`.subckt bias avdd vss en ib_ring ib_sel ib_div ib_acc ib_pfd ib_pump ib_out ib_div16 ib_c2c ib_ref ib_shift vcm`

| Port | Direction | Function |
|---|---|---|
| avdd, vss | supply | 2.5 V and ground. The block has no dvdd pin. |
| en | in | avdd CMOS, high to run |
| ib_ring to ib_shift | out | 50 uA from avdd into a diode-connected device to vss, compliance 0.4 V to avdd - 0.6 V |
| vcm | out | 1.2 V, sources and sinks 100 uA |

## Leaves

| Leaf | Contents |
|---|---|
| bandgap | core, cascodes, R3, vcas and vcg bias, start-up, enable logic, disabled-state holds |
| bias_mirror | one 50 uA unit, 14 of them in spice/bias.spice (11 outputs, the master into vbg, vcas, the vcm buffer) |
| vcm_buffer | common-mode reference amplifier and follower |

## Enable

With en low, M10 pulls pgate to avdd and M5 opens the vcg bias, so every unit is off and every output carries under 1 nA. The start-up is held off through en_b. Two switched dividers hold vcas at 0.76 avdd and the follower base at 0.77 avdd, so that vcm rests between 1.04 and 1.12 V and no HBT stack has to hold the whole supply at zero current. These dividers and the follower draw 57 to 81 uA from avdd while disabled. C2 and C3 on the cascode emitters of the core keep vbg, which rises by 1 V in a few nanoseconds at enable, from lifting those emitters through the collector-base capacitance of Q1 and Q2.

## Results

Every figure comes from the schematic (no layout), with each deck run once at each corner by `make sim DECK=benches/bias/<deck>.sp CORNER=<corner>`. No mismatch was simulated, so the outputs are identical and their spread is that of the load alone.

| Figure | Deck | Typical | Slow | Fast |
|---|---|---|---|---|
| output current, mean of 22 (uA) | bias_op | 50.00 | 44.91 | 55.77 |
| change from 50 uA (%) | bias_op | 0.0 | -10.2 | +11.5 |
| spread over 0.7 V and 1.9 V loads (%) | bias_op | 0.24 | 1.01 | 0.13 |
| vbg (V) | bias_op | 1.037 | 1.044 | 1.032 |
| vbg change from -40 to 125 C at the corner's process (mV) | bias_op | 1.4 | 2.5 | 2.8 |
| output current change from -40 to 125 C (%) | bias_op | 2.7 | 2.2 | 3.0 |
| vcm (V) | bias_op | 1.201 | 1.203 | 1.199 |
| avdd current, outputs included (mA) | bias_op | 1.071 | 0.972 | 1.193 |
| own current (mA) | bias_op | 0.521 | 0.475 | 0.580 |
| output excursion for 5 uA into vbg for 20 ns (%) | bias_op | 11.3 | 12.1 | 10.4 |
| settling within 0.1% after that kick (ns) | bias_op | 23 | 26 | 20 |
| settling within 1% after the 1 us supply ramp ends (us) | bias_start | -0.26 | -0.12 | -0.34 |
| settling within 1% after en rises (us) | bias_start | 0.042 | 0.066 | 0.034 |
| vcm settling within 1% after en rises (us) | bias_start | 0.055 | 0.089 | 0.037 |
| avdd current while disabled (mA) | bias_start | 0.068 | 0.057 | 0.081 |
| vcm change at 100 uA sunk, sourced (mV) | bias_vcm | +1.07, -1.14 | +4.07, -4.33 | +0.21, -0.24 |
| largest vcm excursion on 100 uA steps (mV) | bias_vcm | 24 | 32 | 17 |
| worst LV MOS terminal voltage, enabled (V) | all | 1.23 | 1.24 | 1.22 |
| worst HBT collector-emitter voltage, enabled (V) | all | 1.53 | 1.48 | 1.59 |
| worst LV MOS terminal voltage, disabled (V) | bias_start | 1.07 | 1.05 | 1.12 |
| worst HBT collector-emitter voltage, disabled (V) | bias_start | 1.54 | 1.50 | 1.60 |

A negative settling time means the outputs had settled before avdd finished its ramp. The spread at the slow corner is larger because 1.9 V lies above avdd - 0.6 V there. The vcm excursion is taken over a step from 100 uA sourced to 100 uA sunk into the filter load of the hold state (both C2, and both R with C1).

The enabled LV figure is set by the vcm sink M3, whose drain sits at vcm. In steady state the HBT figure is set by the vcm follower (avdd - vcm, 1.43 V at the fast corner). The larger enabled values occur for a few nanoseconds while the core wakes after en rises, and the disabled values while avdd ramps with en low.

## HV devices above the model's VDB_MAX

The HV model flags a drain-bulk voltage above 1.6 V. The devices below pass it at 2.625 V. They are rated 3.3 V, and each is a switch, an inverter device or a cascode that must stand off most of the supply.

| Device | State | Drain-bulk (V) | Reason |
|---|---|---|---|
| bias_mirror M2 | enabled | 1.9 at a 0.7 V load, 2.2 at 0.4 V | output cascode, its drain is the ib pin |
| bias_mirror M2 in the master unit | disabled | 2.6 | vbg falls to vss |
| bandgap M7 | both | 2.6 | start-up pull-up, start sits at vss |
| bandgap M9 | both | 2.0 to 2.6 | start-up kick, its drain is pgate |
| bandgap M11, M12 | enabled, disabled | 2.6 | enable inverter |
| bandgap M3, M5 | disabled | 1.9, 2.6 | open switches |
| vcm_buffer M7 | enabled | 2.1 | open switch of the hold divider |

## Simulation notes

bias_start runs with reltol=1e-4. At the default, the wake-up at the slow corner stops on a time step that is too small. Every deck checks that each analysis reached its stop time and ends ngspice with exit status 1 otherwise. The worst terminal voltages are computed in benches/bias/bias_stress.inc over the node pairs of every LV MOS and HBT of the block, and a node that cannot be read gives 1e6 V.
