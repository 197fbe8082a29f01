# serfrac

serfrac is a fractional-N transmit clock PLL IP on IHP SG13G2. From a 312.5 MHz
reference it makes the 1.25 to 1.5625 GHz half-rate clock of a 2.5 to
3.125 Gb/s serializer, in steps of f_ref/8 (39.0625 MHz). The output is
(N + k/8) times the reference, set by the word W = 8N + k from 32 to 40. The
fraction comes from direct digital period synthesis: a four-stage HBT CML ring
gives eight phases 45 degrees apart, a CML divide-by-4/5 and a window chain of
eight flip-flops retime the terminal count on every phase, and an 8:1 selector
whose pointer advances by k each feedback cycle passes one window to the PFD.
The ring is band-switched and tuned differentially by a charge pump and RC
filter with common-mode feedback. HBT blocks run at 2.5 V and logic at 1.2 V.
The logic (SystemVerilog, on ref/4) brings the PLL up by itself: it biases
the ring, finds the band nearest the word by a binary search, acquires in fast
mode, flags lock and loss of lock from a count of the ring over 512 cycles,
recalibrates on a loss of lock, and takes the word and control through an APB
register block.

```
ref_in -> refbuf -> pfd -> pump, cmfb, loop_filter == vctl_p/vctl_n ==> ring (8 bands)
                     ^                                                   | ph0..ph3 (eight phases)
                     fb <- 8:1 mux <- window chain <- TC <- divider /4,/5 <- tap0
                              ^ P[2:0] <- accumulator P <= P + k (carry sets M = 5)
tap0 -> out_driver -> clk_p/clk_n      tap0 -> div16 -> cml2cmos -> ring_div16
bias (bandgap, V/R current, vcm) -> every block     ref_in -> refdiv4 -> clk_logic
logic (clk_logic): sequencer, band search, lock detector and watchdog, APB registers
      -> band[2:0], k[2:0], n5, load, hold, fast, run, bias_en;  <- ring_div16
```

## Results

Every transistor figure below is from the schematic (transistors with
estimated wire loads, no layout), every loop figure of the phase-domain model
says model, and each names its run. The specification's limits are in
signoff/serfrac.limits.toml, and everything not met or not built yet is
listed in signoff/pending.

| Figure | Limit | Typical | Slow | Fast | Run, source |
|---|---|---|---|---|---|
| lowest frequency, band 0 at -0.4 V (GHz) | 1.25 max | 0.911 | 0.750 | 1.116 | ring bench, CI of b801bca, schematic |
| highest frequency, band 7 at +0.4 V (GHz) | 1.5625 min | 2.136 | 1.682 | 2.692 | ring bench, CI of b801bca, schematic |
| least band overlap (%) | 10 min | 55.7 | 50.0 | 60.5 | ring bench, CI of b801bca, schematic |
| static phase error at the control's centre, worst of 10 mismatch samples (ps) | 25 max | 13.61 | 20.10 | 11.62 | pump bench, CI of b801bca, schematic |
| static phase error, worst of -0.4, 0 and +0.4 V of control (ps) | 25 max | 18.87 | 24.21 | 18.84 | slow: pump bench, CI of b801bca (10 samples), and make static-phase on 88adb3c (40 samples, not in CI); fast: make static-phase on 88adb3c (10 samples, not in CI); typical: pump bench in the CI of ffd7231 (10 samples); schematic |
| static phase error, mean plus and minus three standard deviations, worst control (ps) | -25 to 25 | | -22.23 to 24.39 | -25.91 to 32.24 (not met) | make static-phase on 88adb3c (40 samples at slow, 10 at fast), schematic, not in CI |
| word register periods wrong across word changes | 0 max | 0 | 0 | 0 | accumulator bench, CI of b801bca, schematic |
| control common mode from vcm in lock (mV) | 10 max | 2.39 | 0.27 | 3.26 | cmfb bench, CI of b801bca, schematic |
| control common-mode drift in lock (mV/us) | 1 max | 0.010 | 0.008 | 0.007 | cmfb bench, CI of b801bca, schematic |
| lock, settling run with behavioural ring and dividers (ppm) | 100 max | 43.35 | 9.24 | 71.09 | loop bench, CI of b801bca, behavioural ring and dividers around the transistor refbuf, PFD, pump, cmfb, filter and bias |
| lock, settling run on transistors, 320 cycles (ppm) | 100 max | 0.77 | | | make loop-long on e5b80b6, schematic, not in CI |
| count and sign errors of the transistor runs | 0 max | 0 and 0 | 0 and 0 | 0 and 0 | loop bench, CI of b801bca, schematic |
| power at W = 40, locked (mW) | 120 max | 97.50 | | | loop bench, CI of b801bca, schematic |
| closed-loop bandwidth, least to largest over every word, band and drift (MHz) | 2.5 to 7.5 | 4.06 to 8.86 | 4.17 to 7.36 | 3.80 to 9.62 | model bench, CI of b801bca, model on schematic blocks (not met) |
| closed-loop peaking (dB) | 2 max | 1.56 | 1.31 | 1.94 | model bench, CI of b801bca, model |
| relock after the largest in-band word change (us) | 1 max | 0.496 | 0.685 | 0.374 | model bench, CI of b801bca, model |
| random jitter, 100 kHz to 100 MHz (ps) | 8 max at slow | 1.85 | 2.57 | 1.41 | model bench, CI of b801bca, estimate from simulated sensitivities and device noise |
| fractional spur, worst of 10 mismatch samples (dBc) | -35 max | -52.2 | -52.3 | -52.9 | spur bench, CI of b801bca, schematic offsets through the model's loop |
| model against the 40-cycle transistor step run (%) | 20 max | 17.68 | 19.03 | 13.74 | loop bench, CI of b801bca, transistor step runs against the model started locked |
| cold start with band search, worst word (us) | 5 max | 3.47 | 3.59 | 4.28 | model bench, CI of b801bca, model with the logic in Icarus |
| 0.5% frequency errors missed, and locked loops flagged, every word | 0 max | 0 and 0 | 0 and 0 | 0 and 0 | model bench, CI of b801bca, model with the logic in Icarus |
| least span left for drift after the search (%) | 4 min | 6.92 | 5.43 | 9.72 | model bench, CI of b801bca, model with the logic in Icarus |
| failed checks of the logic bench, over three corner sets | 0 max | 0 | | | logic bench, CI of b801bca, logic in Icarus around the model |
| calibrations that cannot succeed flagged with cal_fail | 1 min | 9 of 9 | | | logic bench, CI of b801bca, logic in Icarus around the model |
| outputs unknown after reset | 0 max | 0 | | | logic bench, CI of b801bca, logic in Icarus |

The rows that name b801bca come from the `signoff run` that .ci/run made on
a clean clone of that commit in 95 minutes on eight cores, which ended in
SIGNOFF OPEN, beyond the 90 minutes that the plan aims at. Every row that
failed stands in signoff/pending with its reason (bandwidth, the transistor
settling run, the logic flow's rows and the planted filter-resistor fault).

The sign-off run judges the static phase error at the control's centre on
10 mismatch samples a corner, and the worst of -0.4, 0 and +0.4 V of control
on the same samples at slow. Over the control range on more samples it is
judged by `make static-phase`, outside CI for its length (about 20
minutes of eight cores at slow): signoff sim of the rows in
sweeps/static_phase.toml over 40 samples at slow and 10 at fast, by the worst
sample and by the mean plus and minus three standard deviations at each
control, recorded in doc/records/static_phase.txt. At slow both hold 25 ps
(24.21 and 24.39 ps at +0.4 V) since a gain stage drives the pump's sink
pair. At fast the ten samples spread wider, and their mean plus and minus
three deviations miss 25 ps at both ends of the control, which stands in the
pending list.

The loop bench (benches/loop.tcl) runs the whole IP on transistors at every
corner: a 40-cycle step run with a lead of 80 ps and a
ten-cycle run with a lag at W = 39, and at typical ten-cycle runs at W = 32,
33, 34 and 36 and the power run at W = 40. Its lock figure comes from a
settling run with a behavioural ring and dividers fitted at the corner, as
the specification allows. The settling run on transistors, which `make
loop-long` made outside CI, locked to 0.77 ppm; it stays out of CI for its
length, so lock_typical stands pending with that figure.

The loop's dynamics are judged on a phase-domain model (model/, NumPy and
SciPy) whose parameters the model bench (benches/model.tcl) measures at each
corner in the same run: ring tuning of every band, pump gain in both modes,
PFD reset, the filter, the feedback delay, the ring's impulse sensitivity and
device noise, and the start-up from 0 V. Bandwidth misses its limit at
typical and fast, because the ring's tuning slope varies by up to 2.6:1
within a band. The model met the transistor step runs at typical, slow and
fast with 17.68%, 19.03% and 13.74% of the step (loop bench, schematic against
model), within the 20% limit, because the ring slows once run is released and the model does
not.
The logic is judged in Icarus with cocotb around the same model: the logic
bench (benches/logic.tcl) runs 102 cases on the model's parameter sets of
the three corners (tests/cases/logic, written from the model bench by
benches/logic/parameter_sets.py), and the model bench runs the logic around
its own parameter set for the cold start and the loss-of-lock rows. The logic
is synthesised with Yosys onto the kit's standard cells; its OpenROAD flow is
not built yet, and no top level joins it to the analog top level. The
figures, the runs behind them and what is not met are in doc/datasheet.rst.

## Setting up and testing

From a fresh clone, as root on a machine of the project's kind:

```
bash .ci/run
```

installs the packages the project uses, builds every netlist from its
schematic and the logic's netlist from its RTL, and runs the test command,
which is

```
make test
```

It runs the project's own unit tests (`tclsh tests/all.tcl`, with the
logic's Verilator lint, Icarus compile and Yosys synthesis, and the model's
Python tests) and then `signoff run` on each configuration in signoff/. `make sim DECK=... CORNER=...`
runs one bench by hand at one corner. `make static-phase` (the static phase
error over the control range on 40 samples at slow and 10 at fast) and
`make loop-long` (the settling run on transistors at typical) run outside CI
for their length, and each writes its record, failures too, in doc/records.

## Required tools

Python 3 with NumPy, SciPy and Matplotlib at the versions pinned in
model/requirements.txt for the phase-domain model and cocotb at the version
pinned in benches/logic/requirements.txt for the logic bench, which `make
venv` installs into .venv from PyPI, Icarus Verilog (.ci/run installs
Debian's when the image has none), Verilator, Yosys with read_slang built in, ngspice 45, Debian's ngspice 44.2 at /usr/bin/ngspice (the loop, accumulator
and cmfb benches run their decks on it, because the image's ngspice 45 is
built with the predictor and stops decks of several CML blocks; .ci/run
installs it), xschem, Tcl 8.6
with tcllib, GNU make, and `signoff`, the project's sign-off command. `signoff run` ends with one verdict line. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on
the pending list, which is how this project stands until every row of the
specification is built and met.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells | xschem leaf schematics, one folder a block |
| spice | hand-written SPICE above the leaves, and the top level serfrac |
| rtl | the logic in SystemVerilog, top level serfrac_logic, and its Yosys script |
| benches | ngspice decks and the Tcl bench scripts |
| model | phase-domain loop model (NumPy and SciPy) and its unit tests |
| signoff | configuration, the locked limits and the pending list |
| sweeps | configurations of the sweeps that make targets run with signoff sim, outside CI |
| tests | unit tests, cases, fixtures and planted faults |
| doc | datasheet, design review, design failure notes |
