Design review
=============

The plan was reviewed before design by reviewers who had no part in it and
read only the specification, the locked limits and the plan. A second review
of the plan added cases 13 to 16. The changes made while the blocks were built
as transistors (the window chain, the ring's fixed main-pair share, hold tied
to vcm, the loop bench's word) were reviewed the same way and added cases 17
to 19. Each finding below is a failing case worked by hand, with its fix and
the test or run that covers it. A test marked pending is listed in the pending
list (signoff/pending) until its part is built. The first transistor build
was then reviewed as a whole, which added findings B1 to B17 in the second
table, and the second build added B18 to B27 in the third. Faults that the
project's own runs found after that are F1 to F6 in the fourth, the
review of the model build added R1 to R6 in the fifth, the review of the
logic added L1 to L8 in the sixth, and the review of the static phase
repair added P1 to P6 in the seventh.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Bands of 1.06 to 1.9 GHz at typical with ±18% over corners miss
       1.5625 GHz at slow and 1.25 GHz at fast, and a search that keeps the
       centre below the target sends W = 37 to 40 at slow to FAIL.
     - fatal
     - Band centres from 1.07 GHz or lower to 1.84 GHz or higher in steps
       of about 8%, nearest-band search, FAIL judged on the fine reach, band
       0 counted once more.
     - Ring bench rows range_low, range_high and band_overlap at three
       corners. Model bench coldstart at every word through the logic
       (coldstart_us, model, with the logic in Icarus), and logic bench cold
       starts at every word and corner set, which end on band 0 at fast and
       on band 7 at slow.
   * - 2
     - W = 39 to 33 at slow: the slowest pole of about 170 ns gives 1.1 us
       and the PFD slips cycles.
     - fatal
     - Fast mode (4 Icp, R/2) after every word write and in ACQUIRE.
     - Model bench relock_us (pending, model not built).
   * - 3
     - The -3 dB bandwidth is 1.44 times the crossover, and 62 degrees of
       margin allows 2.2 dB of peaking.
     - serious
     - Crossover held within 3.1 to 5.1 MHz with at least 63.5 degrees of
       margin at every corner, word and band.
     - Model bench bandwidth and peaking (pending, model not built).
   * - 4
     - The search left under 1% of fine span for temperature drift.
     - serious
     - Nearest-band search leaves at least 4% each way, beyond which lol is
       set.
     - Model run calibrated at one temperature extreme and run at the other
       (pending, model not built).
   * - 5
     - A large in-band word change sets lol during the slew.
     - serious
     - The detector's first window starts 128 cycles after ACQUIRE or a
       word write.
     - Logic bench case of the widest in-band change with auto_recal (no
       lol, no search), and model bench lol_pass at every word and corner.
   * - 6
     - Single-level CML gates put 1.4 to 1.85 V across an LV tail.
     - serious
     - Every tail carries rppd degeneration or is an HBT source with
       emitter degeneration.
     - Each block bench prints its worst LV MOS terminal voltage and worst
       HBT collector-emitter voltage.
   * - 7
     - A stopped reference freezes the logic with locked high.
     - serious
     - Watchdog in the ring_div16 domain.
     - Logic bench case of a stopped reference while locked at every corner
       set: locked falls and lol rises within 20 ring_div16 cycles while
       clk_logic is stopped (review finding L1 changed the watchdog).
   * - 8
     - Continuous differential currents were left out of the static phase
       budget; the worst of 10 seeds is about 29 ps.
     - serious
     - Idle branches steer fully to a replica-biased dump, and continuous
       terms stay under 0.3% of Icp.
     - Pump bench spe_ps with 10 mismatch seeds at each corner.
   * - 9
     - The closed loop on transistors does not fit 30 minutes at slow and
       fast.
     - serious
     - CPU time measured at typical first, and a two-run form where a corner
       exceeds 30 minutes.
     - Loop bench rows lock_typical, lock, lock_count and lock_sign, with
       the CPU time of each run in the datasheet.
   * - 10
     - A carry flip-flop would lag the modulus by a cycle at W = 33.
     - minor
     - The carry of P + k is combinational.
     - Ten-cycle transistor runs check each feedback period against the
       word. The spur bench is pending.
   * - 11
     - A word written during SEARCH leaves a wrong band and no cal_fail.
     - minor
     - A word written during BIAS or SEARCH restarts the search.
     - Logic bench cases of word writes in BIAS and SEARCH, each ending on
       the new word's band.
   * - 12
     - The power count left out emitter followers (45 mA, 113 mW).
     - minor
     - Design target 105 mW, and each block bench prints its current.
     - Loop bench power_mw at typical.
   * - 13
     - At cold start nothing charges the control common mode before the
       band search counts, so the first counts read a starved ring.
     - serious
     - hold also ties both control nodes to the buffered common-mode
       reference vcm of the bias block.
     - Start-up bench of bias, cmfb, filter and ring from 0 V (pending, not
       built yet).
   * - 14
     - The transistor loop can pass every row at W = 40, where the pointer
       never moves.
     - serious
     - The loop bench runs its settling and ten-cycle runs at W = 39, where
       all eight pointer values and both moduli occur, and measures power
       in a separate short run at W = 40.
     - Loop bench rows lock_typical, lock_count and lock_sign.
   * - 15
     - A stopped reference drives the control far beyond its range, the
       cross-coupled pairs take the whole tail, the ring stops and the
       watchdog with it.
     - serious
     - The main pair of every stage keeps a fixed share of the tail.
     - Ring bench figure oscillates_steered at both fully steered points on
       bands 0 and 7 at every corner, held by the project's own row
       ring_steered.
   * - 16
     - The plan does not say that locked drops when a new word is written,
       so the serializer can start on a stale locked.
     - serious
     - An accepted word write clears locked before the new word reaches the
       divider, and only a good detector window for that word sets it again.
     - Logic bench cases of word writes in ACQUIRE and LOCKED: locked falls
       on the edge that takes the write, before k, n5 and load move.
   * - 17
     - The accumulator clears its k and n5 synchronisers with run, so the
       first feedback period after the divider is released is 4T at every
       word (at W = 39 the second feedback edge comes 574 ps early, worked
       by hand from the accumulator's schematic and its bench).
     - serious
     - run clears only P and the load synchroniser, and the word register
       follows k and n5 while run is low (B13).
     - Accumulator bench figure acc_first_period_eighths, 39 at W = 39 at
       typical, slow and fast (schematic). The loop bench places its
       reference from the first period that its pre-run measures.
   * - 18
     - With band steps growing from 7% to 11%, the nearest-band search at
       slow and W = 38 can end on band 6 with 3.4% of fine span left, under
       the 4% that drift needs.
     - serious
     - A threshold for each trial band from the measured step below it, at
       the midpoint of the two centres (review finding L2).
     - Model bench search_span_left_pct at every corner and logic bench
       cold starts at every word and corner set, each checking at least 4%
       of span left.
   * - 19
     - During SEARCH the divider is held, so the PFD holds UP and the pump
       drives 24 uA through the hold switches: 23 mV of differential control
       at typical (a dc run of the loop filter schematic with 24 uA forced
       through it), which offsets every band count by about 0.7%, and by
       about 1.1% at slow (estimated from that run, not simulated).
     - serious
     - Not fixed yet. Hold the PFD in reset, or steer the pump fully to its
       dumps, while hold is high.
     - Bench of refbuf, PFD, pump, filter and ring with hold high and the
       reference running (pending, not built).

Review of the first transistor build
------------------------------------

The first build (every block as first-cut transistors, the behavioural loop,
the ring and pump benches) was reviewed by reviewers who had no part in it,
who read the schematics and benches and ran short simulations of their own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - With run low and tap0 static or balanced, the divider's holding
       latches and the sixteen window latches have no defined dc state, so
       the whole IP has no operating point.
     - fatal
     - run clears every window latch, every divider latch and the
       accumulator's pointer, each through a third HBT input that steers the
       latch's own tail (B20, B21), and the PFD is held in reset.
     - The divider clear deck holds every divider latch at least 0.33 V in
       its cleared direction with tap0 balanced, high or low (typical,
       schematic). A dc sweep of avdd reaches the whole IP's dc state with
       every feedback output cleared (loop bench, cleared_swing_v). ngspice
       still finds no operating point of the whole IP from its own guess,
       so every loop run holds all nodes at that dc state by .ic while the
       operating point is solved; the review's start, with initial
       conditions on the filter and one ring node alone, is pending (row
       loop_start).
   * - B2
     - lock_ppm compared the feedback with the reference, which a locked
       loop equalises whatever the divide ratio.
     - serious
     - lock_ppm is the output (tap0) frequency over windows of 16 reference
       cycles against W/8 times f_ref.
     - Loop bench figure lock_ppm, measured by output_lock_ppm with its
       unit tests. The loop bench on a copy with k0 and k1 swapped
       (tests/faults/swapped_k_run.tcl, settling at W = 33 for 66 cycles,
       ten-cycle runs at W = 33 and 34, typical, schematic, by hand on
       commit 56b6f3c) gave lock_ppm = 33473 and count_errors = 40, ten
       in each ten-cycle run, so both figures fail as they must.
   * - B3
     - The sign test read the rippled control, which cannot tell a correct
       pump from a reversed one.
     - serious
     - The correction of each cycle is the change of the differential
       filter charge C1 v(c1) + C2 v(vctl) between reference edges, judged
       against that cycle's measured edge offset; the ten-cycle runs start
       in lock at W = 32, 33, 34, 36 and 39.
     - Loop bench figures sign_errors and count_errors (cycle_steps,
       edge_offsets and sign_errors with their unit tests). By hand on
       commit 56b6f3c (typical, schematic) every one of the ten runs gave
       no sign or count error; the charge steps follow the offsets' sign,
       for example 5.8 fC falling to 0.7 fC in the lead run at W = 32 and
       -2.8 to -1.6 fC in its lag run.
   * - B4
     - k and n5 cross in four channels and are sampled separately, so a word
       change can be captured half old and half new.
     - serious
     - One word register of four never-cleared latches, loaded by the load
       strobe through a two-stage synchroniser on the fall of W7.
     - Accumulator bench (project row word_register): every period across
       39 to 40 and 40 to 33 is the old or the new word's at typical, slow
       and fast (schematic, Debian's ngspice 44.2), and a copy with the
       strobe taken from the synchroniser's master reads a mixed period of
       41 eighths and exits 1.
   * - B5
     - Device offsets in the PFD flops and pump followers move switching
       instants (37.1 ps at slow).
     - serious
     - Faster reset edge, a fast clock level shift with eight sinks, eight
       pump followers and a gain stage driving the pump's sink pair.
     - Rows static_phase_controls and static_phase_3sigma of make
       static-phase (40 samples at slow, 10 at fast); static_phase (10
       samples a corner, sign-off run); lock_sign.
   * - B6
     - The pump's dumps return to vcm rather than to a replica of the
       control, which moves charge when the control sits off centre.
     - serious
     - Not fixed yet. Each dump follows its own side's control.
     - Pump bench spe_ps at -0.4, 0 and +0.4 V (pending row pump_dump).
   * - B7
     - The ring's steering drains sit up to 1.76 V above their bulk at fast.
     - serious
     - Not fixed yet.
     - Block benches' LV figure with the bulk pairs (pending row
       ring_steering_bulk).
   * - B8, B16
     - Icp R of 0.16 V puts the fast corner's -3 dB bandwidth at 7.6 MHz.
     - serious
     - Not fixed. The model bench measures Icp R of 0.165, 0.179 and
       0.152 V (typical, slow, fast), which the model finds already
       centred on each corner's crossover window, but the ring's S-shaped
       tuning curve spreads the local slope by 1.7 to 2.6:1 within every
       band, so the bandwidth spans 3.67 to 9.23 MHz and a current code
       from the band cannot narrow it (F3). A filter scaled by 0.76 met
       the row and was not taken (Loop bandwidth centred on the measured
       tuning slopes).
     - Model bench bandwidth and peaking at every word, usable band and
       control point (rows bandwidth, pending with its figures, and
       peaking, met).
   * - B9
     - The ring's range margin will not survive extraction.
     - serious
     - Not fixed yet. Wire loads from the planned placement and a second
       trim.
     - Ring bench range rows on the extracted ring (pending, ring not
       drawn).
   * - B10
     - The behavioural loop does not follow the circuit's chain, modulus
       latch, word register and clears.
     - minor
     - Not fixed yet.
     - Behavioural runs across a word change and the release of run
       (pending row behavioural_circuit).
   * - B11
     - The image's ngspice 45, built with the predictor, stops decks of
       several CML blocks with a time step that is too small.
     - fatal, tool
     - The loop bench calls Debian's ngspice 44.2 at /usr/bin/ngspice,
       which .ci/run installs; the bench fails if that simulator is
       missing. A whole-IP power-up from 0 V ran 40 ns on it (schematic,
       typical, 158 s of CPU).
     - Loop bench runs on that simulator.
   * - B12
     - In the first closed loop the control common mode sat near 0.2 V
       while vcm was 1.2 to 1.6 V.
     - serious, to be confirmed
     - In a power-up from 0 V the bias needs over 30 ns to deliver current,
       and the filter's preset charge is lost through junctions while the
       supplies ramp, so that start cannot hold a preset. From a dc
       operating point with the preset forced, bias, pump, cmfb and filter
       alone hold vcm at 1.201 V and the control within 0.1 mV over 200 ns
       (schematic, typical, hand-run deck).
     - The loop bench prints the control common mode and vcm at the end of
       each run. By hand on commit 56b6f3c (typical, schematic) the common
       mode ended between 1.195 and 1.197 V in every run, with vcm at
       1.201 V.
   * - B13
     - The word register cannot be loaded while run is low.
     - fatal
     - The word register is transparent while run is low, because run
       clears the strobe's synchroniser into its asserted state and never
       the register.
     - Accumulator bench: the word written before the release gives its own
       first period (39 eighths) at typical, slow and fast. Logic bench
       cases of words written in BIAS and SEARCH, with the analog word
       register transparent while run is low and no load until run rises.
   * - B14
     - The PFD pumps before run is released.
     - serious
     - The PFD is held in reset while hold is high or run is low, by a
       second follower on rst that keeps every tail running.
     - PFD tristate bench: no UP or DN pulse while held, normal first pulses
       after the release of run and of hold, worst HBT Vce 1.455 V at
       typical and 1.532 V at fast (schematic). The loop bench gave
       preset_drift_mv = -0.16 by hand on commit 56b6f3c (typical,
       schematic).
   * - B15
     - The ring's free-running phase, not the bench, set the starting phase
       error.
     - serious
     - A pre-run at the corrected preset finds the first feedback edges,
       and the reference is placed with one lead-in edge on the first and
       the train on the second, because the first period is 4T.
     - Loop bench figures initial_offset_ps. By hand on commit 56b6f3c
       (typical, schematic) every run started within 0.2 ps of its 80 ps
       lead or lag. The PFD then missed the first feedback edge in the
       runs with a lead at W = 33, 36 and 40 (pending row
       pfd_reset_level).
   * - B17
     - The search no longer leaves 4% for drift.
     - serious
     - The threshold of each trial band comes from the step below it, at the
       midpoint of the two centres (review finding L2).
     - Model bench search_span_left_pct at every corner, and the logic
       bench's cold starts at every word and corner set.

Review of the second build
--------------------------

The second build (run and hold clearing the divider, the window latches and
the PFD, the loop bench on Debian's ngspice 44.2) was reviewed by a reviewer
who had no part in it, and the changed plan once more after that. A settling
run of 320 reference cycles on transistors at typical, made for that review,
found B27. Figures below are from the schematic on Debian's ngspice 44.2
unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B18
     - The released PFD reset sat at the flip-flop's clock crossing, so the
       feedback flip-flop lost the first edge after run was released (fast,
       tristate bench) and in the lead runs at W = 33, 36 and 40 (typical,
       loop bench).
     - fatal
     - The reset swings 0.7 V about the clock crossing. QD1 and QD2 are
       driven through followers with cascodes, RD4 is removed, the clocks
       sit 0.24 V lower and every tail has 0.1 V of degeneration.
     - PFD tristate bench: released rst 170.9, 209.5, 128.7 and 190.9 mV
       below the clock low level and held rst 167.3, 159.6, 159.3 and
       192.8 mV above the clock high level (typical, slow, fast, ss at
       2.375 V and -40 C), first DN edge taken after the release at every
       point, reset pulse 233.5, 328.2, 174.3 and 244.3 ps. Pump bench:
       every one of the ten samples ran at every corner before the new cmfb
       came in. Loop bench by hand on commit f1fa8d6 (typical, before the
       capacitor across the clock shift): every judged cycle of every run
       had one UP and one DN pulse, and the lead runs moved 4.5 to 4.6 fC in
       their first cycle against 3.6 fC expected.
   * - B19
     - The sign test took a missed feedback edge for a large correction of
       the right sign.
     - serious
     - A cycle counts when its charge step has the wrong sign, lies outside
       a factor of two of the charge that the pump gain measured in the
       same bench gives for its offset (offsets beyond 20 ps), or comes
       with other than one UP and one DN pulse. A run whose last offset is
       not smaller than its first counts too.
     - measure::sign_errors with its unit tests (a third and three times
       the expected charge, a missed edge, a swapped sign). On the design
       before the B18 repair (typical, commit 63058b8) the lead runs at
       W = 33, 36 and 40 gave 3, 3 and 4 sign errors, with 100.7, 91.9 and
       81.7 fC in their first cycle against about 3.7 fC expected and no DN
       pulse. After the repair (hand run on commit f1fa8d6, typical) the lead
       runs at W = 32, 33, 34, 36 and 40, the 40-cycle lead run and the lag
       run at W = 39 gave no sign or count error. Lead cycles move about
       1.27 times and lag cycles 0.71 times the expected charge, which fits a
       point of zero charge about 22 ps from the measured zero of offset
       (pending row lead_lag_offset).
   * - B20
     - The window latch clear was a resistive path whose current varied
       2:1 over the corners, lifting the tail to 1.35 V at fast and leaving
       a held latch without one state at slow.
     - serious
     - A third HBT on each latch's own tail with a cascode to q_p, driven
       from the new leaf selector_clear, which makes the clear and cascode
       levels from run.
     - Selector operating points at typical, slow, fast and ss at 2.375 V
       and -40 C: least cleared swing 0.313, 0.308, 0.319 and 0.303 V,
       highest tail node 0.911, 0.961, 0.917 and 0.649 V, worst reverse
       VBE 0.367 V, clear at least 0.167 V above the clock high level and
       0.201 V below the clock low level.
   * - B21
     - The divider's clears cut the tail off and dipped vbn by 56 mV, and
       its follower sinks relied on their own drop to stay under 1.32 V.
     - serious
     - The same tail-steering clear from the leaf cml_clear_level, clocks
       0.2 V lower from cml_clock_follower, an HBT cascode under every
       follower sink, and cml_standby_bias, which keeps every mirror at
       about 10% while the bias is off.
     - divider_tran through the supply ramp and bias_en toggles: worst LV
       terminal voltage, bulk included, 1.109, 1.311, 1.176 and 1.164 V
       (typical, slow, fast, ss at 2.375 V and -40 C), no count or release
       error. vbn still steps 18 to 25 mV at the release (pending row
       divider_release_step).
   * - B22
     - lock_typical would have been met by the behavioural settling run.
     - serious
     - lock_typical reads transistor_lock_ppm, which only the settling run
       on transistors prints, and lock_ppm is printed with a line that
       names its run.
     - make loop-long on commit e5b80b6 (320 reference cycles, typical,
       schematic): transistor_lock_ppm 0.77 ppm, windows of 1170, 119.7,
       34.9 and 31.1 ppm in the first four and every window from the third
       on within 100 ppm, no count or sign error, 10449 s of CPU (record
       doc/records/loop_long_typical.txt, plot doc/lock_transistor.png).
       The run is left out of the sign-off run, so lock_typical stands
       pending with that figure. The sign-off run of 2ece6d6 took 80
       minutes without it; a 96-cycle run would add about 50 minutes of
       one core at typical in a fourth lane, and no sign-off run with it has
       been made, so whether CI would stay within 90 minutes is not known.
       The bench's lock_ppm comes from the settling run with behavioural
       ring and dividers, and the line lock_run names it.
   * - B23
     - The loop bench could not finish in 25 minutes at slow and fast.
     - serious
     - One pre-run a word, one supply sweep a word and band, three decks at
       once at typical and two at slow and fast, and every run prints its
       CPU and wall time. The held start leaves the HBTs' substrate nodes
       and the resistors' thermal nodes free, because ngspice's cost per
       held node made the operating point at slow take over 15 minutes of
       CPU a deck.
     - Inside the sign-off run of commit 2ece6d6 the bench took 62.6
       minutes of wall time at typical, 42.7 at slow and 39.8 at fast, and
       the whole CI run 80 minutes on eight cores, with every run of the
       bench at every corner (Closed loop: run time of the loop testbench).
       With five decks at once at typical, the sign-off run of 5f5728a
       took 43.7, 40.6 and 38.5 minutes, and the whole run 66 minutes with
       the model and spur benches added. The bench now runs each word's
       decks as a chain, six at once at typical and three at slow and fast
       (Sign-off run: past the two-hour limit of landing).
   * - B24
     - The selector's 60 ps bound was left over from the old window chain.
     - serious
     - Clock-to-output plus setup within T/4 at each corner's highest ring
       frequency.
     - selector_setup: chain_margin_ps 68.8, 86.4, 53.5 and 36.7 ps at
       typical, slow, fast and ss at 2.375 V and -40 C.
   * - B25
     - The reset and clear levels take the latch tails' headroom at
       2.375 V and -40 C.
     - serious
     - Clocks lowered by 0.15 to 0.24 V, tails at 0.1 V of degeneration,
       RD4 removed, and the PFD, selector and divider benches run at ss,
       2.375 V and -40 C.
     - Selector least tail VCE 0.539 V and divider 0.666 V there. The PFD
       flip-flop tails keep 0.325 V settled but dip to 0.138 V while the
       clock pair crosses, and its rst follower source reaches 0.28 V
       (pending row pfd_cold_headroom).
   * - B26
     - Cold start would be judged before a start-up bench exists.
     - serious
     - Cold-start decks of bias, cmfb, pump, filter and ring from 0 V run
       inside the model bench, and the model takes its start-up time from
       them.
     - Model bench, startup_us 0.51, 0.78 and 0.24 us at typical, slow and
       fast, set by the control common mode into C1 at typical and slow
       (Cold start: start-up longer than the BIAS state). coldstart_us
       waits for the RTL (pending row coldstart).
   * - B27
     - The control common mode fell at 14.6 mV a microsecond in lock.
     - serious
     - The cmfb trimmed only the pump's source reference, which reaches the
       control only during the pulses (about 1.15 uS a side and a time
       constant near 28 us). The cmfb now drives class AB sources and sinks
       on both C1 nodes at all times.
     - cmfb bench (rows control_common_mode and control_common_drift):
       common-mode error over the last microsecond 2.37, 0.24, 3.38 and
       2.35 mV, drift 0.010, 0.008, 0.006 and 0.007 mV a microsecond, time
       constant 58, 88, 45 and 79 ns (typical, slow, fast, ss at 2.375 V
       and -40 C). In the loop bench's runs (hand run on commit f1fa8d6,
       typical) the control common mode ended 3.8 to 4.5 mV below vcm,
       moving towards it; no run there lasts a microsecond.

Found by the project's own runs
-------------------------------

These faults were found by the project's own runs after the second review,
not by a reviewer, F1 and F2 while closing the loop and F3 to F6 while the
model and its benches were built. Figures are from the schematic on Debian's ngspice 44.2.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The first feedback edge after the release of run was lost at
       typical. run_hv rises over about 2 ns, the divider starts counting
       near 1 V of it, but the selector's clear, held by an 80 um HV PMOS
       on run_hv, only began to fall near 2 V and settled near 8 ns. Windows
       0, 2, 4 and 6 missed the first terminal count, fb stayed low and P
       stepped to 7 (feedback path of the whole IP on commit 100a7da,
       runs/first-window).
     - serious
     - selector_clear buffers run_hv with a local pair of HV inverters that
       trip near 1 V, a 24 um PMOS holds cascode, and clear is a diode from
       a node of its own that falls ahead of cascode. run_hv now reaches
       2 V 0.62 ns after run against 1.91 ns.
     - Release deck (benches/selector/release.sp, run by hand at typical,
       slow, fast and ss at 2.375 V and -40 C): clear settled 426, 751,
       689 and 185 ps before the first phase edge after the first terminal
       count, against 1361, 1703, 786 and 1022 ps after it before the fix.
       That deck opened every window before the fix too, so the whole-IP
       feedback path is the run that shows the fault: on commit ec06fd0 at
       typical its first feedback edge after the release came at P = 0 and
       the edges ran 0, 7, 6, ... 0 (runs/loop-beh2-typical). Selector
       figures at the four points after the change are in Selector: first
       window after the release of run.
   * - F2
     - The delay fit of the behavioural settling run counted pointer values
       from the first feedback edge after the release, so with F1 it gave
       window delays of 623 ps at typical and the run did not lock.
     - serious
     - The fit reads P from the pointer register at each feedback edge and
       stops on a delay outside 0 to a quarter of the ring period; it runs
       at 1/100 of the ring period.
     - Unit tests of the fit (start at P = 7, labels an eighth off, a late
       delay). Hand run on commit 100a7da at typical: delays 41.4 to 41.9 ps,
       lock_ppm 47.26 ppm (runs/loop-beh-typical).
   * - F3
     - The bandwidth reaches 8.57 MHz at typical and 9.23 MHz at fast
       against 7.5 MHz. The steering pair's S-shaped tuning curve is
       flattest at ±0.4 V, where its slope is 0.5 to 0.6 of its centre
       value, and a 4% drift moves the lock point there, so Kvco/N varies by
       1.7 to 2.6:1 within one band (model bench hand runs, model).
     - serious
     - Not fixed. Scaling R by 0.76 and C1 and C2 by 1/0.76² meets
       bandwidth and peaking, but the slower loop puts the behavioural lock
       at fast at 123.1 ppm in 128 cycles and needs a 384-cycle fast mode at
       slow. A flatter tuning curve, or a settling run one window longer with
       the longer fast mode, are the next attempts.
     - Model bench (row bandwidth, pending with its figures). Loop bandwidth
       centred on the measured tuning slopes records both attempts.
   * - F4
     - The model started locked misses the 40-cycle step run at W = 39 by
       20.25% of the step at typical (19.73% at slow, 15.24% at fast),
       against 20%. Once run is released the ring in the whole IP runs
       slower than its preset, which the loop meets with 1.3 to 1.6 mV more
       on C1, and the model has no such shift.
     - serious
     - Not fixed. Starting the model from the shift read off C1 gave about
       7% at every corner, but that shift holds part of the step's own
       charge (R1), so it is printed and not used. Half the difference of
       40-cycle lead and lag runs cancels the release error and is the next
       attempt.
     - Loop bench (row model_agreement, pending with its figures). The
       figures above are hand runs of the loop bench's step runs on commit
       363f463 (schematic against model); runs/loop-agree-fast (commit
       80c0cd0) gave 18.0% and, with the shift, 7.58%.
   * - F5
     - During the supply ramp LV devices of the cmfb, pump and vcm buffer
       reach 2.3 to 3.4 V and HBTs of the bandgap and vcm buffer 2.4 V
       collector to emitter, at every corner (cold-start decks).
     - serious
     - Not fixed. The cmfb's node w1 rising above avdd is not traced.
     - Cold-start decks print each device over its limit (pending row
       coldstart_ramp_stress).
   * - F6
     - The ring is ready 21 clk_logic cycles after the ramp at slow, and the
       BIAS state lasts 16.
     - minor
     - BIAS lasts 24 cycles, and 64 with a forced band, which skips the
       search (review finding L5).
     - Logic bench cold starts at every word and corner set, with the ring
       started at the cold-start decks' ring time after bias_en and hold
       released no earlier than their settled time.

Review of the model build
-------------------------

The model, its bench, the spur bench, the cold-start decks and the loop
bench's comparison with the model were reviewed by a reviewer who had no part
in them and read the specification, the plan and the code. Each finding was
worked on the committed parameter sets with the committed model.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The release shift read off C1 over a 40-cycle run holds part of the
       step's own charge, since R·C1 is about 50 cycles. With the model
       standing in for the transistors exactly in lock the shift reads
       -0.67 mV, and a model with 1.5 times the pump gain scored 15.5%.
     - serious
     - The shift is no longer passed to the model (F4). Half the difference
       of 40-cycle lead and lag runs, compared with the model in lock,
       scored 0.1% for the right model and 32 to 36% for a factor of 2
       on the stand-in.
     - Loop bench (row model_agreement, pending).
   * - R2
     - At slow the relock drives the control to 0.55 V, beyond the measured
       ±0.4 V. With a flat curve there no fast-mode length up to 512 cycles
       settles, and with half the end slope the slow-like set takes 0.618
       against 0.550 us.
     - serious
     - Not fixed. The ring must be measured to the control's real reach,
       and the model must stop when a transient leaves the measured range.
     - Pending row relock_control_range.
   * - R3
     - Relock is timed on the widest in-band change only. Band 3 from 37 to
       32 takes 0.499 us at typical against the 0.480 us reported.
     - minor
     - Not fixed. Time every ordered pair within a band.
     - Pending row relock_pairs.
   * - R4
     - Drift points beyond ±0.4 V are clipped to the limit and kept, so the
       least bandwidth printed can come from a point the loop cannot reach
       (2.81 against 3.37 MHz on the retuned fast set).
     - minor
     - Not fixed. It makes only the low side pessimistic.
     - Model bench, row bandwidth.
   * - R5
     - Jitter is estimated at the drift-free lock point on the band nearest
       the centre. At the worst reachable point of the retuned slow set it
       is 3.43 ps against 2.94 ps, and the output driver is not a source.
     - minor
     - Not fixed. The margin to 8 ps is large.
     - Model bench, row jitter.
   * - R6
     - The loop benches run 5 + 2 + 2 decks on eight cores against the
       plan's 3 + 2 + 2, and the model and spur benches and the second fault
       add about 3700 s of CPU, so 90 minutes was not shown.
     - serious
     - One timed sign-off run, recorded below.
     - The sign-off run of commit 5f5728a (clean clone, eight cores) took
       66 minutes, the spec check 57 and the faults check 8. The loop bench
       took 43.7, 40.6 and 38.5 minutes at typical, slow and fast, the model
       bench 6.1 to 6.8 and each spur sample at most 74 s of CPU. signoff
       starts the loop benches 13 minutes in, after the ring, model, spur
       and pump jobs.

Review of the logic
-------------------

The logic (rtl/) was reviewed once it was built by a reviewer who had no part
in it and read the specification, the plan's logic, the RTL and the
datasheet's Logic section. It worked the user's sequences, the clock-domain
crossings and the band search cycle by cycle, and showed each fault below in
short Icarus runs of its own on commit 89b3090. Commit 71a795c carries the
fixes. Each has a case in the logic bench since commit 855d31e, and the
bench run on a copy with the logic of 89b3090 failed every one of them (40
failed checks), while on the fixed logic all 102 cases pass.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - At W = 32 the locked ring_div16 runs at the clk_logic frequency with a
       fixed phase. With its edges within a picosecond of the watchdog's flag,
       which toggled every clk_logic cycle, two samples can read the same
       level, and 16 in a row flag a running clock as stopped: a stall within
       40 cycles with edges alternating 1 ps either side, and 9 in 10^6 cycles
       with random ±1 ps.
     - serious
     - The flag toggles every fourth clk_logic cycle, so a late sample only
       delays a change by one ring_div16 cycle.
     - Logic bench case of the watchdog at W = 32 with aligned edges.
   * - L2
     - Slow, W = 37: the band 7 trial counts 78.64, and the threshold
       2W + W·s = 78.05 keeps band 7 on a reading of 78, which leaves 3.83%
       of span against the 4% that drift needs (21 of 96 start phases).
     - serious
     - The threshold is the midpoint of the two centres, 4W(1 + s)/(2 + s),
       which leaves at least 4.12% over every word, reading and corner set.
     - Logic bench case of the search at slow, W = 37, over several ring
       phases, and search_span_left_pct of the model bench.
   * - L3
     - A stop of clk_logic just past the watchdog's limit raised the stall
       for one ring_div16 period after the clock had resumed, which gave
       runt pulses on locked and lol (19 of 100 stop lengths) and in 3 cases
       never reached STATUS.
     - minor
     - The stall is held until the clk_logic side has seen it and the flag
       moves again.
     - Logic bench case of stops from 150 to 260 ns.
   * - L4
     - A 150 ns stop of the reference during the first trial's count, too
       short for the watchdog, made the search drop band 4 at W = 40 and end
       in FAIL with no record of the gap.
     - minor
     - A stall restarts the bias wait or the search, and with auto_recal a
       band beyond its reach counts as one more search before FAIL.
     - Logic bench cases of a reference gap during the search and of the
       four searches before FAIL.
   * - L5
     - With band_force, hold fell 24 cycles after bias_en, before the
       control common mode has settled (61 cycles at slow).
     - minor
     - With a forced band BIAS lasts 64 cycles.
     - Logic bench band_force cold start at every corner set, with the
       start-up check.
   * - L6
     - With band_force, a word written on the last BIAS cycle changed k and
       raised run on the same edge, when the analog word register closes.
     - minor
     - BIAS never ends on a cycle that carries a word write.
     - Logic bench case of that write.
   * - L7
     - A write whose access phase ends in the two cycles after reset_n rises
       was dropped with pslverr low.
     - minor
     - Such an access is refused with pslverr.
     - Logic bench case of writes right after reset.
   * - L8
     - The datasheet gave the restart as working in BIAS, and the search's
       wait as 8 cycles, while the synchronised count starts the counted
       interval 6 cycles after the band switch.
     - minor
     - Datasheet corrected.
     - None needed.

Review of the static phase repair
---------------------------------

The gain stage on the pump's sink pair, the eight input followers and the
eight PFD clock level sinks were reviewed by a reviewer who had no part in
them, from the diff, the netlists, the failure note and two dc sweeps of the
pump at ss and 2.375 V from -40 to 125 C (schematic).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - At ss, 2.375 V and -40 C the sink pair's tail sits 5 mV above ground
       while UP crosses (19 mV before the change), so its unit sink carries
       1.6 uA there.
     - serious
     - Not fixed. The sink drive is referenced to avdd through three
       junctions; a ground-referenced replica is the repair.
     - Pending (pump_cold_sink_headroom); no bench runs the pump cold.
   * - P2
     - The first result left out sample 10, whose zero lies near +20 ps;
       with it the mean plus three deviations at +0.4 V is about 24.3 ps.
     - serious
     - The refine point steps aside from the bracket's points, and every
       sample gives a figure.
     - Rows static_phase_3sigma of make static-phase, over all 40 samples at
       slow.
   * - P3
     - The trim holds the pump gain at 80 ps of offset, while the gain
       within 20 ps of the zero rose about 4% at slow.
     - serious
     - Not fixed. The model takes its gain at 80 ps.
     - Pending (pump_gain_near_lock); model_agreement compares the model
       with the transistor step runs.
   * - P4
     - The PFD output crossing at the pump slowed from 4.96 to 3.74 mV/ps at
       slow, since the same 150 uA drives eight followers and the gain
       stage.
     - minor
     - Not changed; the result over 40 samples includes it.
     - Rows static_phase_3sigma of make static-phase.
   * - P5
     - The 1 Tohm shunt alone let the gain deck start at fast on one netlist
       and not on the other.
     - minor
     - Nodesets on the bias diodes as well; the gain decks of both netlists
       start at every corner.
     - Model bench and loop bench at fast.
   * - P6
     - At 125 C the gain stage's on side has 0.18 V of VCE.
     - minor
     - Not changed. Driving it from the lower follower tap raised the pump
       gain 4% at slow, past the bandwidth's margin.
     - Model bench bandwidth at slow.

Changes found sound
-------------------

The window chain was changed while it was built: flip-flops 0 and 1 both
sample TC, and flip-flop i from 2 on samples W[i-2] on phase i, which gives
every stage a quarter ring period for clock-to-output and setup instead of an
eighth. Each W[i] is still TC delayed by i/8 of a ring period. Worked at
2.72 GHz (fast, fully steered) and 1.72 GHz (slow), the setup left is at least
75 ps and 113 ps against 25 ps needed, and flip-flops 0 and 1 catch the same
TC pulse while the divider's delay from the fall of tap0 stays under half a
period less the setup (about 77 ps to spare at fast). The plan's remark that a
slow flip-flop catches TC a period late but never loses it no longer holds for
the interleaved chain, since W4 or W6 could then still be open when W7 falls.
The margins make that case unreachable. The selector bench drives TC 30 ps
after phase 0 falls, while the divider gives 80 to 150 ps, so the stage 0 and
1 margin is not yet printed by a bench.

The ring's fixed main-pair share and hold tied to vcm keep the common mode and
the oscillation at both fully steered points. The loop bench's choice of
W = 39 was found sound.
