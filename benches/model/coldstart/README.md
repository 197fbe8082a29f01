# Cold-start bench

The cold-start bench brings the bias block, the cmfb, the pump and the loop filter up from 0 V on transistors, and starts the ring from the settled bias. It gives the phase-domain model its start-up time (the `startup` section of the parameter set) and sets the length of the logic's BIAS state. The model bench calls `coldstart::measure` (benches/model/coldstart.tcl) at each corner. The decks are run on Debian's ngspice 44.2, one after the other.

`coldstart::measure folder header netlist corner` writes the decks into folder, runs them and returns a dict:

| Key | Contents |
|---|---|
| startup | the parameter set's section, `time_s` alone |
| figures | every figure below, by name, in the units that the name gives |
| source | the decks, corner and simulator that made the section |
| over | the lines of the supply deck's log that name a device over its limit |

Run by hand, `tclsh benches/sim.tcl benches/model/coldstart.tcl CORNER` prints the figures as `name = value` in runs/coldstart-CORNER/command.log.

## Decks

| Deck | Circuit | Stimulus | Run |
|---|---|---|---|
| coldstart_supply | bias (bandgap, 14 mirror units, vcm buffer), pump, cmfb and filter; the ring's bias diode on ib_ring, the other outputs into 0.8 V; 100 fF of ring steering gates on each control line | avdd, bias_en and hold rise from 0 in 100 ns; hold falls at 3.0696 us; the PFD outputs sit low (0.29 V on 1.5 kohm) and fast is low | 4.5 us, 2 ns step at most |
| coldstart_ring | bias and ring with its phase and tap buffers, loaded as in the ring block testbench (two follower inputs on every phase, three on tap0, each with 20 fF of wire), band 4; each control line tied to vcm through 6 kohm | avdd and bias_en steady; a charge of 0.5 fC into xring.r0_p at 0.2 ns | 30 ns, 5 ps step at most |
| coldstart_ring_shifted | as coldstart_ring, with the control common mode offset by the error left at the end of the bias state | as coldstart_ring | 16 ns |

The supply deck holds hold high from the start, as the logic does in RESET, BIAS and SEARCH, and releases it where the earliest ACQUIRE begins: the ramp, 16 cycles of BIAS and three search counts of 72 cycles of clk_logic (12.8 ns). The reference is not running, so the PFD stays in reset, and its outputs are bench sources that follow the supply. A ring that oscillates forces a step of 1/100 of its period, so the ring is not in the supply deck. Its own start is taken from the ring deck, which begins at the bias operating point with the ring at its balanced point, and is added to the bias settling time of the supply deck. The kick stands in for noise, and a larger one would shorten the ring's own start, which is 1.4 to 2.8 ns against a bias settling time of 0.2 to 0.4 us.

## Figures

Every time is counted from the start of the avdd ramp. A settling time is the last time that the waveform lies outside its tolerance. The final value is the mean over the last 0.4 us before the release (supply deck) or the last 8 ns (ring decks), and a waveform that spans more than one tolerance there, or leaves a given target by more than one tolerance, fails the bench.

| Figure | Signal | Tolerance |
|---|---|---|
| startup_ib_us | ib_ring, the current into the ring's bias diode | 1% of its final value |
| startup_vcm_us | vcm | 5 mV |
| startup_bias_us | the later of the two above | |
| startup_cm_us | control common mode (vctl_p + vctl_n)/2 against vcm, with hold high | 5 mV of 0 |
| startup_c1_us | common mode of the two C1 nodes against vcm, with hold high | 5 mV of 0 |
| startup_cmn_us | gate line cmn of the cmfb sinks | 5 mV |
| ring_frequency_ns, ring_amplitude_ns | frequency and half the peak-to-peak swing of each tap0 cycle, ring deck | 1% and 2% of their final values |
| startup_ring_us | startup_bias_us plus the later of the ring's two times, or the later of startup_bias_us and startup_cm_us when the common-mode error at the end of BIAS moves the ring by more than 1% | |
| startup_settled_us, startup.time_s | the largest of startup_bias_us, startup_cm_us and startup_ring_us | |
| bias_cycles_needed, ring_cycles_needed | clk_logic cycles from the end of the ramp to startup_settled_us and to startup_ring_us | |
| bias_end_cm_error_mv | control common mode against vcm at the end of the 16 cycles of BIAS | |
| ring_bias_end_shift_ppm | frequency of the shifted ring deck against the ring deck, both over the last 8 ns of the shifted deck | |
| release_cm_error_mv, release_cm_settled_ns, release_cm_final_mv | control common mode against vcm after hold falls: largest, settled within 5 mV, mean over the last 0.4 us | |
| ramp_worst_lv_v, ramp_worst_vce_v, ramp_worst_hv_vdb_v | largest voltage over the supply deck on any terminal pair of an LV MOS (bulk included), collector to emitter of an HBT, drain to bulk of an HV MOS | printed, not judged |
| held_worst_lv_v, held_worst_vce_v, held_worst_hv_vdb_v | the same over the last 0.4 us before the release | printed, not judged |

## Results

Schematic, Debian's ngspice 44.2, band 4, one run a corner (runs/coldstart-typical, coldstart-slow, coldstart-fast and coldstart-slow_cold, each made by `tclsh benches/sim.tcl benches/model/coldstart.tcl CORNER`). The last is the headroom point ss, 2.375 V, -40 C, from a header made by hand from the slow one with its temperature changed.

| Figure | Typical | Slow | Fast | ss, -40 C |
|---|---|---|---|---|
| startup_settled_us | 0.512 | 0.783 | 0.245 | 0.760 |
| startup_ib_us | 0.240 | 0.322 | 0.195 | 0.229 |
| startup_vcm_us | 0.262 | 0.360 | 0.243 | 0.230 |
| startup_cm_us | 0.512 | 0.783 | 0.222 | 0.760 |
| startup_c1_us | 0.745 | 0.915 | 0.248 | 1.022 |
| startup_cmn_us | 1.122 | 1.546 | 0.559 | 1.472 |
| startup_ring_own_ns | 1.79 | 2.78 | 1.36 | 1.95 |
| startup_ring_us | 0.264 | 0.362 | 0.245 | 0.231 |
| bias_cycles_needed | 33 | 54 | 12 | 52 |
| ring_cycles_needed | 13 | 21 | 12 | 11 |
| settled ib_ring (uA) | 50.06 | 45.13 | 55.81 | 46.15 |
| settled_vcm_v | 1.2012 | 1.2025 | 1.1986 | 1.2063 |
| settled_cm_error_mv | -0.12 | +0.85 | -0.35 | -0.89 |
| settled_cmn_v | 0.575 | 0.485 | 0.607 | 0.689 |
| settled_ring_ghz (band 4, zero control) | 1.4263 | 1.1529 | 1.7710 | 1.2107 |
| settled_ring_amplitude_mv (tap0, differential) | 307 | 294 | 320 | 303 |
| bias_end_cm_error_mv | -19.5 | -73.6 | +0.1 | -60.2 |
| ring_bias_end_shift_ppm | +296 | +2417 | -2 | +1077 |
| release_cm_error_mv | 9.3 | 12.0 | 10.8 | 7.1 |
| release_cm_settled_ns | 4.7 | 0.1 | 11.0 | 9.0 |
| release_cm_final_mv | -0.36 | +1.79 | -1.54 | -2.03 |
| ramp_worst_lv_v | 3.20 | 3.44 | 2.97 | 2.74 |
| ramp_worst_vce_v | 2.28 | 2.21 | 2.42 | 2.16 |
| ramp_worst_hv_vdb_v | 2.51 | 2.38 | 2.63 | 2.38 |
| held_worst_lv_v | 1.90 | 1.77 | 2.06 | 1.73 |
| held_worst_vce_v | 1.30 | 1.17 | 1.43 | 1.33 |
| held_worst_hv_vdb_v | 2.50 | 2.38 | 2.63 | 2.38 |
| CPU time, supply, ring, shifted ring (s) | 15.3, 42.3, 21.2 | 11.0, 35.3, 15.8 | 8.4, 42.9, 26.7 | 13.9, 46.8, 21.1 |
| CPU time, total (s) | 78.8 | 62.1 | 78.0 | 81.8 |

The CPU times were taken with other runs sharing the machine, and earlier runs of the same decks took 62 to 97 s a corner. The ring's settled frequency agrees within 0.3% with the loop bench's ring-alone decks of an earlier sign-off run (ring_b4_p0mv, 1.4264, 1.1496 and 1.7710 GHz), which feed the ring an ideal Vbg/R current. The device voltages over their limits are listed in the design failure note Cold start: device voltages over their limits during the start-up.

## Start-up against the BIAS state

The start-up is set by the control common mode at typical and slow, and by vcm at fast. With hold high the filter is charged from vcm through the hold switches. The control lines reach vcm first, but each C1 node follows through the zero resistor, and the current that it still draws drops across the hold switch, so the control common mode lags vcm by a fraction of the C1 error until C1 has charged (time constant about R·C1, 0.2 us at typical). The bias itself settles within 0.24 to 0.36 us of the start of the ramp, after the mirror currents overshoot to 58 to 63 uA and vcm to 1.55 to 1.66 V, because the vcm buffer's drive node, tied to avdd by its capacitor, follows the ramp.

Taking BIAS to begin as avdd reaches its supply, the 16 cycles (205 ns) of the plan do not cover the whole start-up at typical, slow and ss, 2.375 V, -40 C, which needs 33, 54 and 52 cycles. The search, though, only needs the ring, and the common-mode error at the end of BIAS moves the ring by 0.24% at most (slow), against a count step of 1.25 to 1.56%. The ring is settled 13, 21 and 12 cycles after the ramp (11 at ss, 2.375 V, -40 C), so 16 cycles are enough at typical and fast but not at slow. Each trial band waits 8 cycles before it counts, so the first count starts 24 cycles after the ramp, after the ring has settled at every corner. The common mode must be settled before hold is released, and it is, by 0.78 us at the latest, long before the first ACQUIRE at 3.07 us. If BIAS can begin while avdd is still ramping, the counts from the start of the ramp apply instead (29 cycles for the ring at slow).

## Late cmfb sinks

The gate line of the cmfb sinks (cmn) rises last, and settles at 0.56, 1.12 and 1.55 us (fast, typical, slow) and 1.47 us at ss, 2.375 V, -40 C. The cmfb is class AB. While the control is below vcm, cmg is pulled low and the filter sources run, and MPV, whose gate vb sits two HV PMOS diodes below avdd (1.22 V at typical), stays off. MPV conducts only once cmg has come back to within about a threshold of vb, which happens as the C1 nodes finish charging (cmg 1.54 V at 0.3 us and 1.82 V at 1.0 us at typical). From then on, the standing current of about 0.1 uA through MPV charges the gates of MND and the twelve filter sinks. Between 0.5 and 1.2 us it delivers 37 fC net of the MND current while cmn rises by 0.43 V, about 90 fF, so the rise takes about half a microsecond (runs/coldstart-diag-typical, a copy of the supply deck that writes vb, r1, w1 and the currents of MPV, MNV and MND). With hold high the control common mode approaches vcm from below, where the sources act and the sinks are not needed, and once within 5 mV it stays there while cmn is still rising. The late sinks therefore do not delay the start-up, and they are settled long before hold is released. The pump bench's power-up, with ideal bias currents ramped over 200 ns, showed the rise later (settled near 2.5 us). It was not rerun here.

A copy of the supply deck with hold released at the end of BIAS (runs/coldstart-early-typical and coldstart-early-slow) shows what an early release would do. The control lines fall to the level of the C1 nodes, which are still charging, by up to 93 mV (typical) and 250 mV (slow) below vcm. The cmfb sources bring them back within 5 mV by 0.49 and 1.03 us, and at slow the common mode overshoots by 5.1 mV at 1.0 us while the sinks come up. The logic keeps hold high through SEARCH, so this case does not arise in the planned sequence.
