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

```
ref_in -> refbuf -> pfd -> pump, cmfb, loop_filter == vctl_p/vctl_n ==> ring (8 bands)
                     ^                                                   | ph0..ph3 (eight phases)
                     fb <- 8:1 mux <- window chain <- TC <- divider /4,/5 <- tap0
                              ^ P[2:0] <- accumulator P <= P + k (carry sets M = 5)
tap0 -> out_driver -> clk_p/clk_n      tap0 -> div16 -> cml2cmos -> ring_div16
bias (bandgap, V/R current, vcm) -> every block     ref_in -> refdiv4 -> clk_logic
```

## Results

The figures below come from the `signoff run` of commit 773bf1f on a clean
clone (schematic: transistors with estimated wire loads, no layout), except
the last row, which comes from the behavioural loop bench (model). The
specification's limits are in signoff/serfrac.limits.toml, and everything not
met or not built yet is listed in signoff/pending.

| Figure | Limit | Typical | Slow | Fast | Run, source |
|---|---|---|---|---|---|
| lowest frequency, band 0 at -0.4 V (GHz) | 1.25 max | 0.911 | 0.750 | 1.116 | ring bench, schematic |
| highest frequency, band 7 at +0.4 V (GHz) | 1.5625 min | 2.136 | 1.682 | 2.692 | ring bench, schematic |
| least band overlap (%) | 10 min | 55.7 | 50.0 | 60.5 | ring bench, schematic |
| ring runs fully steered | 1 | 1 | 1 | 1 | ring bench, schematic |
| static phase error, worst of 10 mismatch seeds (ps) | 25 max | 11.9 | 19.0 | 9.3, 3 seeds did not run | pump bench, schematic |
| behavioural loop, worst lock at W = 32, 36, 39, 40 (ppm) | 100 max | 0.004 | | | behavioural bench, model |

The closed loop on transistors runs by hand at typical (bench loop, over two
hours of four cores), and it is not in the sign-off configuration for that
time. ngspice finds no dc operating
point of the whole IP from its own guess, so each run starts from the dc
state that a sweep of avdd reaches, held by .ic while the operating point is
solved (doc/failures/loop_operating_point.rst). doc/datasheet.rst describes
the bench and its figures.

## Setting up and testing

From a fresh clone, as root on a machine of the project's kind:

```
bash .ci/run
```

installs the packages the project uses, builds every netlist from its
schematic and runs the test command, which is

```
make test
```

It runs the project's own unit tests (`tclsh tests/all.tcl`) and then
`signoff run` on each configuration in signoff/. `make sim DECK=... CORNER=...`
runs one bench by hand at one corner.

## Required tools

ngspice 45, Debian's ngspice 44.2 at /usr/bin/ngspice (the loop bench runs
its decks of several CML blocks on it, because the image's ngspice 45 is
built with the predictor and stops them; .ci/run installs it), xschem, Tcl 8.6
with tcllib, GNU make, and `signoff`, the project's sign-off command. `signoff run` ends with one verdict line. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on
the pending list, which is how this project stands until every row of the
specification is built and met.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells | xschem leaf schematics, one folder a block |
| spice | hand-written SPICE above the leaves, and the top level serfrac |
| benches | ngspice decks and the Tcl bench scripts |
| signoff | configuration, the locked limits and the pending list |
| tests | unit tests, cases, fixtures and planted faults |
| doc | datasheet, design review, design failure notes |
