serfrac fractional-N transmit clock PLL
=======================================

serfrac is a fractional-N clock synthesizer on IHP SG13G2 for the serializer
of a 2.5 to 3.125 Gb/s backplane transmitter. From a 312.5 MHz reference it
makes the 1.25 to 1.5625 GHz half-rate clock. The output frequency is
(N + k/8) times the reference, set by the word W = 8N + k from 32 (N = 4,
k = 0) to 40 (N = 5, k = 0), in steps of f_ref/8 (39.0625 MHz).

The fraction is made by direct digital period synthesis. A four-stage, fully
differential HBT CML ring gives eight phases 45 degrees apart. A CML
divide-by-4/5 counts tap0 and raises a terminal count (TC) every M ring
periods. TC runs down a window chain of eight CML flip-flops, flip-flop i
clocked by phase i, and an 8:1 mux passes window W[P] to the PFD as the
feedback edge. The 3-bit pointer P advances by k on the falling edge of W[7],
when every window is closed, and the carry of P + k sets M = 5 for the next
count. Each feedback period is then M·T + (P' - P)·T/8 = (N + k/8)·T, and the
pointer never moves while the mux output is high, so no edge is lost or
shortened.

The ring is band-switched with 3-bit binary capacitor banks (band 7 is the
fastest) and tuned by steering part of every stage tail between the main pair
and the cross-coupled pair. A CML tristate PFD drives a differential charge
pump whose sources never turn off, with common-mode feedback, and an RC filter
on each side. The differential control vctl_p - vctl_n goes straight to the
steering pairs, with no conversion to single-ended. A fast mode runs the pump
at 4 Icp with the filter resistor halved, and a hold switch ties both control
nodes to the common-mode reference vcm during band search. A Brokaw bandgap
sets every tail current as Vbg/R in rppd, so the pump's Icp·R follows Vbg
alone. The HBT and CML blocks run from avdd (2.5 V), the logic interface from
dvdd (1.2 V).

The logic runs on clk_logic (ref/4) and holds the start-up sequencer, the
binary band search, the lock and loss-of-lock detector with its watchdog, the
register block and the word load sequence. It is a SystemVerilog top level of
its own (serfrac_logic), synthesised onto the kit's standard cells. The analog
top level (spice/serfrac.spice) still brings the controls that the logic
drives out as dvdd ports, and no netlist joins the two yet. Every analog
figure in this datasheet comes from the analog blocks, the behavioural loop or
the phase-domain model fitted to the blocks, and the only figures of the logic
are those of its synthesis.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Process
     - avdd, dvdd (V)
     - Temperature (C)
   * - typical
     - tt
     - 2.5, 1.2
     - 27
   * - slow
     - ss, res, cap and hbt wcs
     - 2.375, 1.14
     - 125
   * - fast
     - ff, res, cap and hbt bcs
     - 2.625, 1.26
     - -40

Both supplies may vary by 5% either way, and the IP must work from -40 to
125 C. The three corners are those of the sign-off configuration.

Ports
-----

The analog top level is the subcircuit ``serfrac``. Its ports are listed
below. The control inputs in the second half of the table are the ones that
the logic drives (Logic), but in every run of this datasheet the testbench
drives them.

.. list-table::
   :header-rows: 1
   :widths: 22 10 20 48

   * - Port
     - Direction
     - Level
     - Function
   * - avdd, dvdd, vss
     - supply
     - 2.5 V, 1.2 V, 0
     - HBT and CML supply, logic supply, ground
   * - ref_in
     - in
     - dvdd CMOS
     - 312.5 MHz reference
   * - reset_n
     - in
     - dvdd
     - asynchronous reset, at present of the ref/4 divider alone
   * - clk_p, clk_n
     - out
     - CML, 300 mV per side minimum
     - output clock
   * - clk_logic
     - out
     - dvdd
     - ref/4 (78.125 MHz) for the logic
   * - ring_div16
     - out
     - dvdd
     - tap0 divided by 16, counted by the band search and the lock detector
   * - band0, band1, band2
     - in
     - dvdd
     - ring band, band 7 the fastest
   * - k0, k1, k2, n5
     - in
     - dvdd
     - word bits, W = 8·(4 + n5) + k
   * - load
     - in
     - dvdd
     - loads k and n5 into the word register while run is high; the register
       follows them while run is low
   * - hold
     - in
     - dvdd
     - shorts vctl_p to vctl_n and ties both to vcm
   * - fast
     - in
     - dvdd
     - pump at 4 Icp and filter resistor at R/2
   * - run
     - in
     - dvdd
     - releases the divider and the pointer register
   * - bias_en
     - in
     - dvdd
     - enables the bias block and with it every tail

While run is high a new word is taken only on load. load is synchronised on
the fall of W[7] by two stages, so it must stay high for at least two
reference cycles, and k and n5 must hold until load has been low for four.
Every feedback period is then that of the old word or of the new one, and run
clears only the pointer and the load synchroniser, so the first period after
the release is already the word's own.

The logic is a separate top level, serfrac_logic, with its own ports and
registers (Logic). It drives band0 to band2, k0 to k2, n5, load, hold, fast,
run and bias_en of the analog top level and is clocked by its clk_logic and
ring_div16, and its register bus and its locked, lol and cal_fail outputs are
the IP's interface to the serializer. No mixed-signal top level that joins
serfrac and serfrac_logic in one netlist is built yet, so these connections
exist in no netlist and no run, and each top level has its own reset_n.

Frequency plan
--------------

.. list-table::
   :header-rows: 1

   * - W
     - N, k
     - f_out (MHz)
     - Divider M
     - Detector count 16W
     - Search count 2W
   * - 32
     - 4, 0
     - 1250.000
     - 4
     - 512
     - 64
   * - 33 to 39
     - 4, 1 to 7
     - 1289.063 to 1523.438
     - 4 or 5
     - 528 to 624
     - 66 to 78
   * - 40
     - 5, 0
     - 1562.500
     - 5
     - 640
     - 80

Any other word is refused with pslverr, and the old one is kept (Logic).
At W = 39 all eight pointer values and both moduli occur, which is why the
loop benches run at that word.

Logic
-----

The logic (rtl/, top level serfrac_logic) contains the register block, the
sequencer with the band search, the lock detector with its watchdog and the
word load sequence. Every flip-flop runs on clk_logic except those of the
detector's Gray counter and of the watchdog's ring side, which run on
ring_div16. reset_n is asserted at once and released through a two-flop
synchroniser in each of the two clock domains. Times are given in clk_logic
cycles of 12.8 ns, four reference cycles each.

rtl/synth.tcl (``make rtl-synth``) maps serfrac_logic with Yosys 0.69 onto the
kit's sg13g2 standard cells at the typical Liberty (1.20 V, 25 C). On commit
510c5aa it gives 1308 cells, 159 of them flip-flops, and 19076.9 um² of cell
area, with no latch and no unmapped cell. The logic has not been placed,
routed or timed.

Logic ports
~~~~~~~~~~~

Every port is at dvdd CMOS level. The reset column gives each output while
reset_n is low.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 46

   * - Port
     - Direction
     - Reset
     - Function
   * - clk_logic
     - in
     -
     - ref/4 from the analog top level
   * - ring_div16
     - in
     -
     - tap0 divided by 16 from the analog top level, for the Gray counter
       and the watchdog
   * - reset_n
     - in
     -
     - asynchronous reset, active low
   * - psel, penable, pwrite, paddr[2:0], pwdata[7:0]
     - in
     -
     - register bus (APB), synchronous to clk_logic
   * - prdata[7:0]
     - out
     - 0
     - read data, 0 unless a read is selected
   * - pready
     - out
     - 1
     - tied high, no wait states
   * - pslverr
     - out
     - 0
     - asserted in the access phase of a refused access
   * - locked
     - out
     - 0
     - sequencer in LOCKED, cleared by the watchdog without clk_logic
   * - lol
     - out
     - 0
     - sticky loss of lock (STATUS.lol), set by the watchdog without
       clk_logic
   * - cal_fail
     - out
     - 0
     - sequencer in FAIL
   * - band[2:0]
     - out
     - 0
     - ring band, to band0 to band2
   * - k[2:0], n5
     - out
     - 0, 1
     - W[2:0] and W[3] of the word, to k0 to k2 and n5
   * - load
     - out
     - 0
     - word load strobe
   * - hold, fast, run, bias_en
     - out
     - 1, 0, 0, 0
     - to the analog inputs of the same names

Registers
~~~~~~~~~

The registers are eight bits wide. A write takes effect at the clk_logic edge
that ends its access phase, and since pready is always high every access
takes two cycles. Bits not listed read 0 and are ignored when CTRL or BAND is
written.

.. list-table:: Register map
   :header-rows: 1
   :widths: 9 12 16 9 7 47

   * - Address
     - Name
     - Bits
     - Access
     - Reset
     - Function
   * - 0
     - CTRL
     - 0 enable
     - RW
     - 0
     - Runs the sequencer. Cleared, it returns the sequencer to RESET from
       any state.
   * - 0
     - CTRL
     - 1 restart
     - W
     - 0
     - Writing 1 starts a new search, or ACQUIRE while band_force is set,
       from any state but RESET and BIAS. Reads 0.
   * - 0
     - CTRL
     - 2 auto_recal
     - RW
     - 1
     - A loss of lock, or a band found beyond its reach, starts a new
       search, up to three without a lock in between.
   * - 0
     - CTRL
     - 3 band_force
     - RW
     - 0
     - The sequencer skips the search and acquires on the band in BAND.
   * - 1
     - WORD
     - 5:0 word
     - RW
     - 40
     - The word W. A byte outside 32 to 40 is refused and the old word is
       kept. Reads the last word accepted, also while it waits for its load
       sequence.
   * - 2
     - BAND
     - 2:0 band
     - RW
     - 0
     - Written, the band used while band_force is set. Read, the band on
       the band outputs.
   * - 3
     - STATUS
     - 0 locked
     - R
     - 0
     - Sequencer in LOCKED.
   * - 3
     - STATUS
     - 1 lol
     - R, write 1 to clear
     - 0
     - Sticky loss of lock. A write of 1 clears it unless a loss of lock
       comes in the same cycle.
   * - 3
     - STATUS
     - 2 cal_fail
     - R
     - 0
     - Sequencer in FAIL.
   * - 3
     - STATUS
     - 3 busy
     - R
     - 0
     - Sequencer in BIAS, SEARCH or ACQUIRE.
   * - 3
     - STATUS
     - 6:4 state
     - R
     - 0
     - State code (Sequencer states).
   * - 4
     - COUNT_LO
     - 7:0 count[7:0]
     - R
     - 0
     - ring_div16 cycles in the last completed search trial or detector
       window.
   * - 5
     - COUNT_HI
     - 1:0 count[9:8]
     - R
     - 0
     - The two high bits of the same count.
   * - 6, 7
     -
     -
     - none
     -
     - Refused.

pslverr is asserted, and a write changes nothing, for these accesses:

* a write to WORD of a byte outside 32 to 40,
* a write to STATUS with any bit set other than lol (bit 1),
* a write to COUNT_LO or COUNT_HI,
* a read or a write at address 6 or 7, which reads 0,
* any access whose access phase ends in the two clk_logic cycles after
  reset_n rises, while the reset synchroniser still holds the logic.

A search trial counts ring_div16 over 64 cycles and a detector window over
512, so COUNT reads near 2W during the search and near 16W once the detector
runs. Its two bytes are not latched together, and a window that ends between
their reads gives bytes of two windows. STATUS.locked and STATUS.lol read the
sequencer's flag and the sticky flag, while the locked and lol outputs also
follow the watchdog and so hold while clk_logic is stopped.

Programming
~~~~~~~~~~~

With clk_logic running and reset_n released, the PLL is brought up as
follows.

#. Write WORD with W. While run is low, k and n5 follow it at once.
#. Write CTRL with 0x05 (enable and auto_recal). The sequencer runs BIAS,
   the band search and ACQUIRE.
#. Wait for the locked output, or poll STATUS until bit 0 (locked) is set.
   locked rises 880 cycles (11.3 us) after the CTRL write at the earliest,
   and 952 cycles (12.2 us) when the search ends on band 0. cal_fail means
   that no band reaches the word, or that auto_recal has used its three
   searches.
#. Write STATUS with 0x02 to clear any lol that a missed window set during
   the start.

A word written while locked keeps the band. locked falls at the edge of the
write, a cycle before load rises, and the sequencer
enters ACQUIRE with fast mode and the detector's blanking, so locked rises
again 640 cycles (8.2 us) later at the earliest. A word that the band cannot
reach makes the first window miss, which sets lol and, with auto_recal,
starts a search. Writing CTRL with 0x07 (enable, restart and auto_recal)
right after WORD searches at once instead and avoids that lol.

lol stays set until STATUS is written with 0x02, also after the loop has
locked again, so that a short loss of lock is still seen by a slow poll.

CTRL is written whole, so a restart is written as 0x07, or as 0x03 without
auto_recal. It clears the count of recalibration searches and starts a new
search, or ACQUIRE with band_force, from any state but RESET and BIAS. A
restart during BIAS is dropped, because the ring may not run yet, and BIAS
leads to the search as usual.

To run on a fixed band, write BAND with the band and CTRL with 0x09 (enable
and band_force). BIAS then lasts 64 cycles, so that the control common mode
has settled before hold falls, and it and every restart lead straight to
ACQUIRE on that band, with no search and no reach check. In ACQUIRE and LOCKED a write of
BAND or of band_force changes the band output at once without a new
acquisition, so such a write is followed by a restart (0x0B). A word write in
SEARCH or FAIL, and a loss of lock with auto_recal, still run a search, whose
band is not used but whose reach check can end in FAIL.

Sequencer states
~~~~~~~~~~~~~~~~

The sequencer's outputs are registered and change at the edge that enters a
state.

.. list-table:: Sequencer states
   :header-rows: 1
   :widths: 6 10 7 6 6 9 7 8 41

   * - Code
     - State
     - bias_en
     - hold
     - run
     - fast
     - locked
     - cal_fail
     - Next state
   * - 0
     - RESET
     - 0
     - 1
     - 0
     - 0
     - 0
     - 0
     - To BIAS when enable is set.
   * - 1
     - BIAS
     - 1
     - 1
     - 0
     - 0
     - 0
     - 0
     - To SEARCH after 24 cycles, or to ACQUIRE after 64 with band_force,
       never on a cycle that takes a word write. A stall starts the wait
       again.
   * - 2
     - SEARCH
     - 1
     - 1
     - 0
     - 0
     - 0
     - 0
     - To ACQUIRE when the search ends, or to FAIL when the band found
       cannot reach the word (with auto_recal, after three more searches).
       To SEARCH from the MSB on a word write or a stall.
   * - 3
     - ACQUIRE
     - 1
     - 0
     - 1
     - 1 for 64 cycles, then 0
     - 0
     - 0
     - To LOCKED on a window within one count. On a missed window or a
       stall with auto_recal, to SEARCH, or to FAIL after three searches.
       To ACQUIRE again on a word write.
   * - 4
     - LOCKED
     - 1
     - 0
     - 1
     - 0
     - 1
     - 0
     - On a missed window or a stall, to SEARCH with auto_recal (FAIL after
       three searches) and to ACQUIRE without. To ACQUIRE on a word write.
   * - 5
     - FAIL
     - 1
     - 1
     - 0
     - 0
     - 0
     - 1
     - To SEARCH on a word write.

From every state but RESET and BIAS a restart leads to SEARCH, or to ACQUIRE
with band_force, and from every state a clear enable leads to RESET. A word write
in BIAS is taken but leaves BIAS to run its course. Without auto_recal a
missed window in ACQUIRE sets lol while the detector goes on with its next
window. The searches that auto_recal starts, after a loss of lock or after a
band found beyond its reach, are counted, and a lock, a
restart, a word write in FAIL and a clear enable set the count back to zero.
A loss of lock or a far band after three such searches enters FAIL. The band output is 0
in RESET and BIAS, the trial band in SEARCH, the band found (or BAND with
band_force) in ACQUIRE and LOCKED, and the last band found in FAIL. Codes 6
and 7 are not used.

BIAS holds bias_en and hold high for 24 cycles (307 ns) before the first
search trial, which waits 8 cycles more before it counts. With band_force it
lasts 64 cycles (819 ns), because hold then falls at its end, and the control
common mode settles 61 cycles after the supply ramp at slow. The cold-start
bench's ring starts 21 cycles after the supply ramp at slow, and 13 and 12
at typical and fast (Phase-domain loop model).

Band search
~~~~~~~~~~~

In SEARCH hold is high, so the control sits at vcm with no differential and
the PFD is held in reset, and each count measures a band's centre. The search
sets the band bits from the MSB down. Each trial sets its bit, waits 8 cycles
for the ring to settle and counts ring_div16 over the next 64, which gives 2W
at the word's frequency (Frequency plan). The count's synchroniser delays
both samples by two cycles, so the counted interval begins 6 cycles (77 ns)
after the band switch. The bit is kept when the count is below
4W(1 + s_b)/(2 + s_b), where s_b is the step from band b - 1 to the trial
band b. That threshold is the midpoint of the two band centres, so the search
ends on the band whose centre is nearest the target, or on its neighbour
when the target lies within one count of the midpoint. s_b is held as STEP_Q8
in 1/256, from the band centres of the ring bench at typical (Ring tuning).

.. list-table:: Band steps of the search
   :header-rows: 1

   * - Trial band b
     - Step from b - 1, ring bench, typical (%)
     - STEP_Q8 (1/256)
     - s_b (%)
   * - 1
     - 7.2
     - 18
     - 7.0
   * - 2
     - 8.1
     - 21
     - 8.2
   * - 3
     - 8.2
     - 21
     - 8.2
   * - 4
     - 9.9
     - 25
     - 9.8
   * - 5
     - 9.6
     - 24
     - 9.4
   * - 6
     - 11.0
     - 28
     - 10.9
   * - 7
     - 11.0
     - 28
     - 10.9

Three trials take 216 cycles (2.76 us). When none keeps its bit the search
ends on band 0, which no trial has counted, so band 0 is counted once more
(288 cycles, 3.69 us in all). The count of the band found is then compared
with 2W. When they differ by more than 9.4% of 2W (24/256, just under the
least fine span of any band at slow, ±9.5%), the band cannot reach the word.
With auto_recal that counts as one more search, and the sequencer enters FAIL
when three such searches have been made without a lock; without auto_recal it
enters FAIL at once. Otherwise it enters ACQUIRE on that band. A stall of
clk_logic during the search starts it again from the MSB.

Lock detector
~~~~~~~~~~~~~

A 10-bit counter on ring_div16 keeps a Gray-coded copy of its value in
flip-flops of their own, and a two-flop synchroniser brings it into the
clk_logic domain, where it is converted back to binary. A locked loop
therefore reads 16W or one count off over a window of 512 cycles (6.55 us). A
window within one count of 16W is a lock, and a miss of 2 counts or more
(0.39% at W = 32, 0.31% at W = 40) is a loss of lock, so a frequency error of
0.5% always reads as a miss. The detector starts on every entry to ACQUIRE,
which includes every word write while run is high. It waits 128 cycles
(1.64 us), so that the slips of a relock are not counted, and then runs
windows back to back until run falls. The first window decides between LOCKED
and a loss of lock, and every window in LOCKED checks the lock again.

A loss of lock sets lol. With auto_recal the sequencer starts a new search,
and after three searches without a lock in between the next loss of lock
enters FAIL. Without auto_recal it stays in ACQUIRE, or returns to it from
LOCKED with fast mode and blanking.

Watchdog
~~~~~~~~

A stopped reference stops clk_logic, and with it the sequencer and the
detector, while the ring runs on (Ring tuning). clk_logic toggles a flag
every fourth cycle, which the ring_div16 domain samples through two
flip-flops. A flag that toggled every cycle would, at W = 32, where the locked
ring_div16 runs at the clk_logic frequency, be sampled at a fixed phase and
could read the same level 16 times in a row. When
the flag has not changed for 16 ring_div16 cycles, the watchdog raises a
stall, which clears the locked output and sets the lol
output directly, without clk_logic. When clk_logic returns, the stall reaches
the sequencer through a two-flop synchroniser and counts as a missed window in
ACQUIRE and LOCKED, which sets STATUS.lol. In BIAS it starts the wait again
and in SEARCH the search. The stall is held until the clk_logic side has seen
it and the flag moves again, so a stop just past the limit gives no runt
pulse on locked or lol. Since the flag last changed up to four clk_logic
cycles before the clock stopped, a stop is flagged 15 or 16 ring_div16
cycles after the last clk_logic edge in the logic bench, and at W = 32 a stop
of 160 ns already raised lol there.

Word load
~~~~~~~~~

While run is low the accumulator's word register follows k and n5, so a new
word goes to k and n5 at the edge of its write and no load is given. While
run is high the logic gives each word with this sequence, which meets the
register's timing (Ports):

#. k and n5 change at a clk_logic edge, one cycle (four reference cycles)
   before load rises.
#. load is high for one cycle, four reference cycles.
#. k and n5 hold while load is low for at least one more cycle, four
   reference cycles.

A word written during the sequence is kept pending and starts its own
sequence as soon as the first ends, and a later write replaces a pending
word. WORD reads back the pending word, while the search and the detector use
the word on k and n5.

Fast mode
~~~~~~~~~

fast rises on every entry to ACQUIRE, with run at its release and again on
every word write while run is high, and stays high for FAST_CYCLES = 64
cycles (256 reference cycles, 819 ns), during which the pump runs at 4 Icp
with the filter resistor at R/2. That is the longest fast mode that the model
bench chose over the three corners (fast_cycles of 192, 256 and 128 reference
cycles at typical, slow and fast, model bench runs of ``signoff sim`` at each
corner on commit ba30e21, model). FAST_CYCLES is a parameter of
serfrac_logic.

Figures of the logic
~~~~~~~~~~~~~~~~~~~~

The logic is judged by two benches that run it in Icarus (cocotb 2.1.0)
around the phase-domain model. The logic bench (benches/logic.tcl) takes the
model's parameter sets of the three corners in tests/cases/logic, which
benches/logic/parameter_sets.py wrote from the model bench's runs on commit
ba30e21, and runs 102 cases: cold start at every word and corner set, nine
calibrations that cannot succeed (the ring at 0.6 and 1.7 times its
frequency and a dead ring), word writes in every state, the widest in-band
change with auto_recal, a stopped reference, stops just past the watchdog's
limit, reference gaps during the search, the watchdog at W = 32 with aligned
edges, the search at slow over sixteen ring phases, band_force cold starts,
bad bus accesses, reset, and loss of lock at every word at typical, where
every detector window under a 0.5% error must flag it. The model bench runs
the logic around its own parameter set at its corner: cold start at every
word, then at each word two locked windows and a +0.5% and a -0.5% error.
The figures below come from ``signoff sim`` of both benches on commit
855d31e (model with the logic in Icarus, on the schematic's blocks).

.. list-table:: Rows of the logic
   :header-rows: 1
   :widths: 14 40 10 12 12 12

   * - Row
     - Definition
     - Limit
     - Typical
     - Slow
     - Fast
   * - logic_bench
     - failed checks of the logic bench, over the three corner sets
     - 0 max
     - 0
     -
     -
   * - cal_fail
     - calibrations that cannot succeed and end with cal_fail, over the
       three corner sets
     - 1 min
     - 9 of 9
     -
     -
   * - reset
     - output bits unknown while reset is held and after it (Icarus)
     - 0 max
     - 0
     -
     -
   * - coldstart
     - cold start through bias, band search and acquisition until the
       output stays within 100 ppm, worst word (model bench)
     - 5 us max
     - 3.47 (W = 35)
     - 3.59 (W = 34)
     - 4.28 (W = 32)
   * - lol_flag
     - frequency errors of +0.5% and -0.5% not flagged in the first full
       detector window, every word (model bench)
     - 0 max
     - 0
     - 0
     - 0
   * - lol_pass
     - locked loops flagged, every word (model bench)
     - 0 max
     - 0
     - 0
     - 0
   * - search_span_left_pct
     - least fine span left for drift on the band that the search chose,
       every word (model bench; the project's own row search_span)
     - 4 min
     - 6.92
     - 5.43
     - 9.72

The cold start is longest at fast, where the search ends on band 0 for W = 32
and counts it once more. The planted fault of a loss-of-lock threshold of 3
counts was applied to a copy of commit 510c5aa and made the logic bench
report 14 failures, every one a detector window under a 0.5% error at W = 32
to 36 that did not set lol. The logic bench took 98 s of one core, and the
logic part of the model bench 49 to 51 s a corner.

Blocks
------

Every leaf cell is an xschem schematic, and the blocks above them are
hand-written SPICE in spice/. The currents below are avdd and dvdd currents at
the typical corner from each block's own testbench, with estimated wire loads
and no layout (schematic). The bias row includes the eleven 50 uA outputs that
feed the other blocks through their ib pins. The planned column is the current of the architecture's block budget.

.. list-table::
   :header-rows: 1
   :widths: 16 34 10 10 10 20

   * - Block
     - Contents
     - avdd (mA)
     - dvdd (mA)
     - Planned (mA)
     - Testbench (schematic, typical)
   * - bias
     - Brokaw bandgap with start-up, 14 mirror units of Vbg/R, vcm buffer
     - 1.071 (0.521 own)
     - 0
     - 1.0
     - bias_op
   * - ring
     - four stages with steering pairs and band banks
     - 5.95
     - 0
     - 6.0
     - ring bench
   * - ring buffers
     - four phase and four tap buffers, three dummy tap loads
     - 5.31
     - 0
     - 6.0
     - ring bench
   * - selector
     - window chain of eight flip-flops cleared by run through a third
       input on each tail, clear levels, decoder, one-hot 8:1 mux
     - 8.23
     - 0
     - 8.0
     - selector_tran
   * - divider
     - CML /4,/5 with its modulus flip-flop, every latch cleared by run
       through a third input on its tail, clear level, standby bias
     - 3.28
     - 0
     - 3.5
     - divider_tran
   * - accumulator
     - 3-bit pointer register and adder, word register with its load
       synchroniser, clear level
     - 3.63
     - 0
     - 3.0
     - accumulator bench
   * - pfd
     - two CML flip-flops, AND, reset delay, held in reset while hold is
       high or run is low
     - 2.00
     - 0
     - 1.2
     - pump bench at typical, CI of b801bca, mean of 10 samples
   * - pump_filter
     - charge pump, cmfb with class AB sources and sinks on C1, loop
       filter, fast and hold switches
     - 2.62
     - 0
     - 0.7
     - pump bench at typical, CI of b801bca, mean of 10 samples
   * - out_driver
     - two CML stages into 150 fF per side
     - 4.30
     - 0
     - 5.0
     - out_driver_tran at 1.5625 GHz
   * - div16
     - CML /16 of tap0
     - 1.72
     - 0
     - 2.5 with cml2cmos
     - div16_tran
   * - cml2cmos
     - CML to dvdd CMOS converter for ring_div16
     - 0.165
     - 0.105
     - (with div16)
     - cml2cmos_tran at 97.66 MHz
   * - refbuf, refdiv4
     - dvdd CMOS reference to CML, ref/4 for clk_logic
     - 0.392
     - 0.017, 0.027
     - 0.8
     - refbuf_tran
   * - level shifters
     - hv_shift for band, hold, fast, run, bias_en, cml_shift for k, n5
       and load
     - 0.219
     - 0.016
     - 0.2
     - shift_tran

The divider draws 3.28 mA when clocked at 1.25 GHz as at 2.3 GHz. With run
low every divider latch is cleared, and the divider_clear_op deck finds each
of them at least 0.30 V in its cleared direction at typical, slow, fast and
ss at 2.375 V and -40 C (schematic). The accumulator figure comes from its
command bench (benches/accumulator/accumulator.tcl) with the ring at
2.136 GHz. Each testbench is a deck of benches/<block>/ and each
figure is read from that deck's log in runs/<deck>-typical/, except for the
ring and the pump, whose command benches (benches/ring.tcl and
benches/pump.tcl) write runs/ring-typical/ and runs/pump-typical/. Together
the blocks draw about 35 mA from avdd and 0.14 mA from dvdd (88 mW). This is a
sum of block testbenches, not a closed-loop figure, and power is judged only on
the closed loop.

The output driver delivers 453 mV per side with 34.6 ps rise and 33.0 ps fall
times and a duty-cycle error of 0.07% at 1.5625 GHz into 150 fF per side
(out_driver_tran, typical, schematic).

Ring tuning
-----------

The ring testbench (benches/ring.tcl) runs every band at vctl_p - vctl_n of
-0.4, 0 and +0.4 V with the control common mode at 1.2 V, and bands 0 and 7
fully steered at -1.2 and +1.2 V. Each phase is loaded by two follower inputs
and tap0 by three, as in the IP. The figures below come from the schematic
with estimated wire loads (no layout), one run of the ring bench at each
corner, as printed in runs/ring-<corner>/command.log.

.. figure:: tuning.png
   :width: 100%

   Ring frequency against differential control for the eight bands at the
   typical, slow and fast corners, with 1.25 and 1.5625 GHz dashed. Ring
   bench, schematic. Drawn by ``make plots`` (doc/plots/tuning.py).

.. list-table:: Band centres and gain (ring bench, schematic)
   :header-rows: 1

   * - Band
     - Centre, typical (GHz)
     - Centre, slow (GHz)
     - Centre, fast (GHz)
     - Slope, typical (MHz/V)
     - Fine span, typical (±%)
   * - 0
     - 1.0320
     - 0.8352
     - 1.2821
     - 308.7
     - 11.96
   * - 1
     - 1.1064
     - 0.8950
     - 1.3756
     - 330.1
     - 11.93
   * - 2
     - 1.1962
     - 0.9671
     - 1.4871
     - 355.8
     - 11.90
   * - 3
     - 1.2947
     - 1.0462
     - 1.6078
     - 382.9
     - 11.83
   * - 4
     - 1.4234
     - 1.1483
     - 1.7687
     - 418.3
     - 11.76
   * - 5
     - 1.5597
     - 1.2560
     - 1.9383
     - 452.6
     - 11.61
   * - 6
     - 1.7311
     - 1.3893
     - 2.1557
     - 493.1
     - 11.39
   * - 7
     - 1.9218
     - 1.5353
     - 2.3940
     - 531.5
     - 11.06

.. list-table:: Range figures (ring bench, schematic)
   :header-rows: 1

   * - Figure
     - Limit
     - Typical
     - Slow
     - Fast
   * - fmin_ghz, band 0 at -0.4 V
     - 1.25 max
     - 0.911
     - 0.750
     - 1.116
   * - fmax_ghz, band 7 at +0.4 V
     - 1.5625 min
     - 2.136
     - 1.682
     - 2.692
   * - overlap_pct, least of adjacent bands
     - 10 min
     - 55.7
     - 50.0
     - 60.5
   * - fine span over ±0.4 V (%)
     -
     - ±11.1 to ±12.0
     - ±9.5 to ±10.4
     - ±12.3 to ±13.3
   * - largest slope ratio within a band
     -
     - 1.036
     - 1.044
     - 1.054
   * - band 0 at -1.2 and +1.2 V (GHz)
     -
     - 0.888, 1.176
     - 0.723, 0.949
     - 1.093, 1.473
   * - band 7 at -1.2 and +1.2 V (GHz)
     -
     - 1.671, 2.167
     - 1.345, 1.722
     - 2.062, 2.718
   * - oscillates_steered
     - 1 min
     - 1
     - 1
     - 1

The limits are the specification's, except oscillates_steered, which is the
project's own row. The frequency rises with vctl_p - vctl_n, and the step
between bands grows from about 7% at band 0 to about 11% at band 7 because the
frequency goes with the inverse of the capacitance. At the slow corner the
fine span of bands 6 and 7 falls below ±10%, and at the fast corner band 7
runs above the 2.3 GHz that the counting blocks are designed for. Both are
described in the Results section of the ring's cell notes
(cells/ring/README.md). The ring keeps running when the control is driven far
past its range, as it is when the reference stops, because the main pair of
every stage keeps a fixed share of the tail.

Behavioural lock transient
--------------------------

The behavioural loop is a testbench in which every block is a behavioural
stand-in and the divider, window chain, mux and pointer register follow the
IP's signal path. It shows that the feedback arithmetic closes the loop at
integer and fractional words. It uses the nominal loop values (Kvco
360 MHz/V, Icp 25 uA, R 6.4 kohm, C1 31 pF and C2 1.2 pF per side), not values
fitted to the block testbenches. Each run starts with the ring 2% off its
target and the first reference edge 80 ps ahead of the first feedback edge.

.. figure:: lock_transient.png
   :width: 80%

   Frequency error of each feedback cycle against the reference (top, ±100 ppm
   dashed) and differential control (bottom) at W = 39, ring started 2% fast.
   Behavioural model, not transistors, behavioural bench at the typical
   corner (runs/behavioural-typical/behavioural_w39.txt). Drawn by
   ``make plots`` (doc/plots/lock.py).

.. list-table:: Lock of the behavioural loop (behavioural bench, typical, model)
   :header-rows: 1

   * - W
     - lock_ppm
     - period_errors
     - Pointers
     - Moduli
     - Settle (us)
   * - 32
     - 0.004
     - 0
     - 1
     - 1
     - 0.710
   * - 36
     - 0.002
     - 0
     - 2
     - 2
     - 0.713
   * - 39
     - 0.002
     - 0
     - 8
     - 2
     - 0.717
   * - 40
     - 0.001
     - 0
     - 1
     - 1
     - 0.711

The figures and their definitions are those of the Results section of
Behavioural loop. The slow and fast runs give the same figures, because no
fitted parameters are passed in yet. These are not relock or cold-start
figures. Relock comes from the phase-domain model with fast mode, and the cold
start with the band search needs the model bench's runs around the RTL, which
have not been made.

Closed loop on transistors
--------------------------

The loop testbench (benches/loop.tcl, bench loop) runs the whole IP on
Debian's ngspice 44.2, which .ci/run installs, because the image's ngspice 45
stops decks of several CML blocks. Every run starts from the dc state with run
low. A dc sweep of avdd from 0.5 V with hold high reaches that state, one
sweep for every word and band, and while ngspice solves the run's operating
point every node outside the pump and filter is held there by .ic, with the
preset control on the filter capacitors and a 20 mV offset on one ring node.
The run itself starts with hold low, 9 ns before run is released. The reasons
are given in Closed loop: no operating point for the whole IP and Closed
loop: supply sweeps at slow and fast, among the failure notes in doc/failures/.

The presets come from ring-alone decks at the corner (the ring with its phase
and tap buffers and their loads), every band at 0 V and the preset band at
-0.4, -0.2, 0, +0.2 and +0.4 V of control. One pre-run a word on the whole IP
measures the ring's frequency before the release and the first feedback edges
after it. The control is then corrected once along the band's slope, because
the ring inside the IP runs 0.5 to 1.0% slower than alone (pending row
ring_in_ip_offset), and the release and the first edges are scaled to the
corrected period. The reference is placed from the first period that the
pre-run measures, with a lead or a lag of 80 ps. A short deck of PFD, pump,
cmfb and filter measures the pump gain that the sign test uses.

At every corner the bench makes a 40-cycle run at W = 39 with a lead and a
ten-cycle run with a lag. At typical it adds ten-cycle lead runs at W = 32,
33, 34 and 36 and the power run at W = 40. lock_ppm comes from the settling
run of 128 reference cycles with behavioural ring and dividers fitted at the
corner, around the transistor refbuf, PFD, pump, cmfb, filter and bias, and
the line lock_run names that run (Behavioural loop, Settling run at a
corner). Each word's supply sweep, pre-run and runs go as a chain, whose
runs start once their own pre-run has been read, the chain of W = 39 first,
with six decks at once at typical and three at slow and fast. The
settling run on transistors at typical, which alone prints
transistor_lock_ppm, is left out of a whole run. A sign-off run with it
has not been made, so whether CI would stay within its 90 minutes with it
is not known. ``make loop-long`` makes it for 320 reference cycles
outside CI and writes its windows, every cycle's offset and control, and its
CPU time to doc/records/loop_long_typical.txt, from which doc/plots/settle.py
draws doc/lock_transistor.png.

.. list-table:: Figures of the loop bench
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Definition
   * - transistor_lock_ppm
     - Worst frequency error of tap0 over the final four windows of 16
       reference cycles, against W/8 times f_ref (settling run on
       transistors)
   * - lock_ppm
     - The same figure from the settling run with behavioural ring and
       dividers
   * - count_errors
     - Feedback periods of the transistor runs that differ from W/8 ring
       periods by 0.4 of an eighth or more
   * - sign_errors
     - Judged cycles (the first ten of each transistor run) whose change of
       differential filter charge, C1 v(c1) + C2 v(vctl) on each side, has
       the wrong sign, lies outside a factor of two of twice the measured
       pump gain times the cycle's offset (offsets beyond 20 ps), or comes
       with other than one UP and one DN pulse, and runs whose last offset
       is not smaller than their first
   * - power_mw
     - Mean power from avdd and dvdd over the last eight reference cycles of
       the run at W = 40
   * - pump_gain_ua
     - Net charge over a cycle divided by twice the offset, with the feedback
       edge late and early, averaged

The runs use gear integration with a maximum step of 1/100 of the ring
period, because at 1/50 half of the pre-runs stopped a few nanoseconds after
the release of run with NaN in an npn13G2 model.

Each run holds the IP at the last point of its supply sweep by .ic while
ngspice solves its operating point. ngspice clears the row of every held
node on every Newton iteration with a search over all nodes of the circuit,
so the operating point's time grows with the number of held nodes. The
HBTs' substrate nodes and the resistors' thermal nodes are therefore left
free, and the HBTs' temperature nodes are held, the pump's too. That cut the
slow pre-run at W = 39 from 1839 s to 360 s of CPU with the same printed
figures, and the typical one from 520 s to 402 s (hand runs of the same
decks, schematic, Debian's ngspice 44.2, run folders runs/loop-op-slow and
runs/loop-op-typical, Closed loop: run time of the loop testbench), which lets
the step and lag runs at slow into the sign-off run.
A deck that ngspice stops with a time step too small, which the npn13G2
model now and then does with NaN in its self-heating, runs once more at 0.7
of its maximum step, or in one step more for a supply sweep, and the bench
prints a line step_retry_<run> for it.

Settling run on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make loop-long`` on commit e5b80b6 (typical, W = 39, 320 reference cycles,
schematic, record doc/records/loop_long_typical.txt) gave transistor_lock_ppm
of 0.77 ppm over its last four windows of 16 reference cycles. The offset fell
from 78.2 ps to -0.9 ps, every cycle had one UP and one DN pulse, and no
count or sign error was found. The windows were 1170, 119.7, 34.9, 31.1 and
25.5 ppm in the first five, and every window from the third on stayed within
100 ppm, so the run that the limit needs is six windows, 96 cycles. That is
about an hour of one core, so the run stays out of CI and lock_typical
stands pending with this figure. The run took 10449 s of CPU (10989 s of
wall time) on one core, with the other designers' runs sharing the machine.

.. figure:: lock_transistor.png

   Settling run on transistors at typical (``make loop-long``, commit e5b80b6,
   schematic): offset of the feedback edge from the reference edge, the
   differential control at each reference edge and the tap0 frequency error
   over windows of 16 reference cycles. Drawn by doc/plots/settle.py from the
   record.

The offset falls from 78.2 ps to 9.7 ps within 25 cycles and then settles
with a slow tail (6.8 ps at cycle 50, 3.2 ps at 100, 0.8 ps at 150), which
holds the windows between 35 and 10 ppm for the next 120 cycles.

Runs on the repaired blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from a hand run of the loop bench on commit f1fa8d6
(typical, schematic, every transistor run but the settling run, without the
behavioural run). That commit holds the repaired PFD reset level, the
tail-steering clears, the word register and the cmfb, and not yet the
capacitor across the PFD's clock shift of commit afefdbe. The run took
58 minutes of wall time on three lanes.

.. list-table:: Transistor runs (hand run on commit f1fa8d6, typical, schematic)
   :header-rows: 1

   * - Run
     - Initial offset (ps)
     - Last offset (ps)
     - First cycle charge (fC)
     - Sign errors
     - Count errors
     - CPU (s)
   * - W = 32, lead
     - 79.3
     - 21.3
     - 4.58
     - 0
     - 0
     - 616
   * - W = 33, lead
     - 76.8
     - 17.2
     - 4.48
     - 0
     - 0
     - 746
   * - W = 34, lead
     - 78.4
     - 19.8
     - 4.58
     - 0
     - 0
     - 683
   * - W = 36, lead
     - 76.9
     - 16.3
     - 4.53
     - 0
     - 0
     - 739
   * - W = 39, lead, 40 cycles
     - 77.8
     - -6.9
     - 4.58
     - 0
     - 0
     - 1648
   * - W = 39, lag
     - -82.1
     - -21.4
     - -2.69
     - 0
     - 0
     - 738
   * - W = 40, lead, power
     - 76.5
     - 16.7
     - 4.58
     - 0
     - 0
     - 775

Every judged cycle of every run had one UP and one DN pulse. The first
feedback period after the release is now the word's own (4.09, 4.22, 4.47,
4.85 and 4.98 ring periods at W = 33, 34, 36, 39 and 40 in the pre-runs, read
against the ring period while DN is held). power_mw is 89.9 mW at W = 40,
and the pump gain deck gives 23.08 uA. Lead cycles move about 1.27 times and
lag cycles about 0.71 times the charge that the measured gain gives for their
offset, which both fit a point of zero charge about 22 ps from the measured
zero of offset (pending row lead_lag_offset). The control common mode ends
3.8 to 4.5 mV below vcm and moves towards it with the cmfb's time constant.

Before the PFD repair the lead runs at W = 33, 36 and 40 took no DN pulse on
the first feedback edge, moved 100.7, 91.9 and 81.7 fC in their first cycle
against about 3.7 fC expected, and gave 3, 3 and 4 sign errors (hand run on
commit 63058b8, Closed loop: sign test of the lead runs before the PFD reset repair). The 128-cycle
settling run on transistors of that commit gave transistor_lock_ppm of
45.6 ppm, with windows of 2557, -1183, -186, -65.5, -45.6, -33.3, -25.3 and
-19.3 ppm. Its control common mode fell at 13.3 mV a microsecond, before the
cmfb repair.

The settling run with behavioural ring and dividers was run on its own
before the blocks were repaired (W = 39, schematic, Behavioural loop, Settling run at a corner): lock_ppm
0.070 ppm at typical and 2.288 ppm at slow over 320 reference cycles, and
6.098 ppm at fast over 128, with no period error.

``make loop-slow`` on commit 100a7da (slow, W = 39, schematic, Debian's
ngspice 44.2, record doc/records/loop_slow.txt), made with the earlier start
that held every node, ran the step and lag runs alone. The 40-cycle step run
went from 79.6 ps to 3.4 ps and the lag run from -80.5 ps to -31.6 ps, with
no count or sign error. The pre-run took 1839 s of CPU, the step run 1585 s
and the lag run 686 s.

Phase-domain loop model
-----------------------

The loop's bandwidth, peaking, relock, jitter and spur are judged on a
phase-domain model (model/, NumPy and SciPy) whose parameters come from
block testbenches run at the same corner in the same sign-off run. The model
bench (benches/model.tcl, bench model) runs the block decks, writes the
parameter set into its own run folder (params.json) and runs the model on
it. Every loop figure below is therefore a model figure on schematic block
parameters.

In the s-domain each side of the filter is R in series with C1, with C2
across the pair. The pump moves both sides, so a phase error θe at the PFD
gives a differential control of 2·Icp·Z(s)·θe/(2π). The ring's frequency
follows a monotone spline through the five measured points of its band, and
its local slope sets Kvco at the lock point. The feedback divides by W/8 and
carries the selector's fixed delay. The event-driven model adds the
tristate PFD with its reset pulse and cycle slips, the pump and filter in
normal and fast mode, and hold, and integrates the ring's phase through the
tuning curve between edges.

Bandwidth and peaking are taken at every word, on every band that reaches
the word within ±0.4 V, at the lock point and at the points that a ±4%
frequency drift moves it to, clipped to ±0.4 V. Relock is the largest word
change that stays within one band, in both directions, with fast mode for a
count of reference cycles that the model chooses (the smallest of 16 to 512
after which the return to normal mode stays within 100 ppm), timed until the
output stays within 100 ppm of the new word.

.. list-table:: Parameters measured by the model bench in the sign-off run of cfac477 (schematic, Debian's ngspice 44.2)
   :header-rows: 1

   * - Parameter
     - Typical
     - Slow
     - Fast
     - Deck
   * - Pump gain, normal (uA)
     - 26.39
     - 25.18
     - 27.19
     - model_pump_normal
   * - Pump gain, fast mode (uA)
     - 95.20
     - 86.45
     - 99.69
     - model_pump_fast
   * - PFD reset pulse (ps)
     - 184.8
     - 273.1
     - 135.4
     - model_pump_normal
   * - R a side (kohm)
     - 6.360
     - 7.109
     - 5.693
     - model_filter
   * - R in fast mode (kohm)
     - 3.259
     - 3.893
     - 2.818
     - model_filter
   * - C1 a side (pF)
     - 31.20
     - 34.33
     - 28.08
     - model_filter
   * - C2 a side (pF)
     - 1.218
     - 1.339
     - 1.097
     - model_filter
   * - Feedback path delay (ps)
     - 42.1
     - 57.8
     - 31.7
     - model_feedback
   * - Band 4 at 0 V (GHz)
     - 1.4245
     - 1.1490
     - 1.7697
     - model_ring_b4
   * - Start-up from 0 V (us)
     - 0.521
     - 0.787
     - 0.245
     - coldstart_supply, coldstart_ring

.. list-table:: Model figures on the parameters above (model, sign-off run of cfac477)
   :header-rows: 1

   * - Figure
     - Limit
     - Typical
     - Slow
     - Fast
   * - bandwidth_min_mhz
     - 2.5 MHz min
     - 4.00
     - 4.15
     - 3.74
   * - bandwidth_max_mhz
     - 7.5 MHz max
     - 8.72
     - 7.32
     - 9.43
   * - peaking_db
     - 2 dB max
     - 1.57
     - 1.32
     - 1.97
   * - phase_margin_deg
     -
     - 66.6
     - 66.6
     - 63.7
   * - slope_spread
     -
     - 2.16
     - 1.73
     - 2.62
   * - icp_r_v
     -
     - 0.168
     - 0.179
     - 0.155
   * - relock_us
     - 1 us max
     - 0.496
     - 0.662
     - 0.378
   * - fast_cycles
     -
     - 192
     - 256
     - 128
   * - jitter_ps
     - 8 ps max at slow
     - 1.86
     - 2.57
     - 1.42
   * - jitter_share_ring_pct
     -
     - 82.5
     - 85.7
     - 81.3
   * - jitter_share_bias_pct
     -
     - 11.1
     - 10.4
     - 9.3
   * - jitter_share_filter_pct
     -
     - 5.0
     - 2.8
     - 7.6
   * - jitter_share_pump_pct
     -
     - 1.1
     - 0.8
     - 1.5
   * - jitter_share_reference_pct
     -
     - 0.28
     - 0.25
     - 0.32
   * - cpu_s
     -
     - 190
     - 202
     - 211
   * - wall_s
     -
     - 183
     - 186
     - 189

The bandwidth misses its limit at typical and fast. Icp·R is 0.168, 0.179 and
0.155 V, which centres the crossover on each corner's slopes, but the
steering pair's tuning curve is S-shaped. Its slope at ±0.4 V is 0.5 to 0.6 of
its value at the centre, and a 4% drift moves the lock point that far, so
Kvco/N varies by 1.7 to 2.6:1 within one band and a pump current code from
the band cannot narrow it. The model therefore prints current_code_needed = 1
at every corner. A filter scaled by 0.76 (R by 0.76, C1 and C2 by 1/0.76²) put
the bandwidth at 2.81 to 7.08 MHz over the corners with the same peaking, but
it slowed the settling run at fast past its lock limit and needs a fast mode
of 384 cycles at slow, so it was not taken (Loop bandwidth centred on the
measured tuning slopes, among the design failure notes).

The relock at slow drives the control to 0.52 V, beyond the measured ±0.4 V,
where the model extends the tuning curve along its end slope, so the slow
relock figure rests on that extension. The widest in-band change is timed,
which is not always the slowest pair. Both are listed as open.

Random jitter is an estimate, as ngspice has no periodic noise analysis and
its devices are silent in transient. The ring's impulse sensitivity comes
from 32 charge kicks of 3 fC in one transient at band 4 and 0 V, the device
noise from .noise with a ring stage held at 16 points of its cycle, the pump
and filter with their branches off, on and in reset, the bias into the ring's
tails and one CML gate at its crossing. The model turns these into phase noise
by source through the loop's transfer functions and integrates it from
100 kHz to 100 MHz. The method and what it leaves out are given in Random
jitter estimate, among the design documents. The estimate is taken at each
word's drift-free lock point on the band nearest its centre, and leaves out
the output driver.

.. figure:: phase_noise.png
   :width: 80%

   Output phase noise by source at the slow corner, worst word (model, on
   the parameters of the model bench at slow in the sign-off run of
   5f5728a). Drawn by ``make plots`` (doc/plots/phase_noise.py).

The cold-start decks run bias, cmfb, pump and filter from 0 V through a
100 ns supply ramp with hold high, and the ring from the settled bias. The
start-up is set by the control common mode charging C1 through the hold
switches at typical and slow. The ring itself is ready 13, 21 and 12 clk_logic
cycles after the ramp, within the logic's BIAS state of 24 cycles. During the
ramp several LV devices of the cmfb, pump and vcm buffer and HBTs of the
bandgap exceed their limits, which is listed as open.

The loop bench compares the model with its 40-cycle step run at W = 39 at
every corner. It builds a parameter set from its own decks (the ring-alone
tuning points of the preset band, the pump gain in both modes, the filter
fitted from an .ac of its cell, the selector's delay, and the PFD reset from
the step run's UP and DN), starts the model locked with the run's measured
first offset, and prints the largest difference per reference cycle as a
share of that offset (step_error_pct).

.. list-table:: Model against the 40-cycle step runs of the sign-off run of cfac477
   :header-rows: 1

   * - Corner
     - First offset (ps)
     - Last offset, transistors (ps)
     - step_error_pct, model locked
     - Release shift on C1 (mV)
   * - typical
     - 78.0
     - 5.6
     - 20.25
     - -1.64
   * - slow
     - 79.3
     - 5.5
     - 19.73
     - -1.62
   * - fast
     - 78.1
     - 2.1
     - 15.24
     - -1.29

The model falls faster over the first 15 cycles and then settles through
zero to about -8 ps, while the transistor run keeps a slow positive tail. Once run is released the ring in the whole IP runs slower than the
preset made before the release, which the loop meets with about 1.3 to
1.6 mV more on C1, and the model has no such shift. An earlier sign-off run
(commit 5f5728a) started the model from the shift and printed 7.37, 7.08
and 7.58%, but the shift read off C1 holds part of the step's own charge and
let a model with 1.5 times the pump gain pass, so the bench no longer uses
it. The limit is 20%, so the row stands unmet at typical.

.. figure:: step_response.png
   :width: 70%

   Feedback minus reference edge of the 40-cycle step run at W = 39 at
   typical (schematic, loop bench in the sign-off run of 5f5728a) and the
   model's response from the same first offset, started locked (model on
   the parameter set that the run built). Drawn by doc/plots/step.py.

The spur bench (benches/spur.tcl, bench spur) runs once for each of ten
mismatch samples a corner. The ring alone at two controls gives the lock
point and slope of a mid word, operating points give the pump current and the
filter, a deck of ring, divider and selector times each window's edge from
tap0, and a deck of the decoder and mux times each pointer value, so that
each sample gives the feedback edge offset of every pointer value less its
eighth of a ring period. The model turns the eight offsets into the periodic
phase error of every fractional word and its sidebands through the loop.

.. list-table:: Fractional spur in the sign-off run of cfac477 (schematic offsets, model loop)
   :header-rows: 1

   * - Corner
     - Offset spread, rms over P (ps)
     - Worst spur_dbc, 10 samples
     - Limit
   * - typical
     - 2.59 to 6.37
     - -51.8
     - -35 dBc max
   * - slow
     - 3.92 to 9.08
     - -51.9
     - -35 dBc max
   * - fast
     - 1.89 to 4.75
     - -52.6
     - -35 dBc max

The spread is over the 3 ps per phase that the noise budget allows at every
corner, and the spur row still holds with about 17 dB to spare, because the
first fractional tone at f_ref/8 sits well above the loop bandwidth.

Sign-off results
----------------

The figures below come from the ``signoff run`` made by .ci/run on a clean
clone of commit b801bca, which took 95 minutes on eight cores and ended in
SIGNOFF OPEN. Its spec check met 25 of 31 items after 83 minutes, and every
failed item stands in the pending list. The rows over the control range on
more samples come from make static-phase, outside CI. The faults check
ended open, because the bandwidth row that the filter-resistor fault
is to move fails without the fault too. Figures of tables elsewhere in this
document that name cfac477 are that earlier run's. Every transistor figure is
from the schematic with estimated wire loads, lock comes from the settling
run with behavioural ring and dividers around the transistor refbuf, PFD,
pump, cmfb, filter and bias, and the loop rows of the model come from the
model on block parameters measured in the same run. A row with no bench yet
has no figure, and every row not met stands in the pending list.

.. list-table:: Sign-off results
   :header-rows: 1
   :widths: 20 14 11 11 11 33

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
     - Bench, run, source
   * - range_low
     - 1.25 GHz max
     - 0.911
     - 0.750
     - 1.116
     - ring, schematic
   * - range_high
     - 1.5625 GHz min
     - 2.136
     - 1.682
     - 2.692
     - ring, schematic
   * - band_overlap
     - 10% min
     - 55.7
     - 50.0
     - 60.5
     - ring, schematic
   * - ring_steered
     - 1 min
     - 1
     - 1
     - 1
     - ring, schematic (the project's own row)
   * - static_phase, worst sample
     - 25 ps max
     - 13.61
     - 20.10
     - 11.62
     - pump, 10 samples a corner, schematic
   * - static_phase_controls, worst sample and control
     - 25 ps max
     -
     - 24.21
     -
     - pump, the worst of -0.4, 0 and +0.4 V over 10 samples at slow, schematic (the project's own row)
   * - static_phase_controls_sweep, worst sample and control
     - 25 ps max
     - 18.87
     - 24.21
     - 18.84
     - make static-phase on 88adb3c, outside CI: pump, the worst of -0.4, 0 and +0.4 V over 40 samples at slow and 10 at fast, schematic (the project's own row, named static_phase_controls in that run); typical from the pump bench of the sign-off run of ffd7231, 10 samples
   * - static_phase_3sigma_low
     - -25 to 25 ps
     -
     - -22.23 to 16.73
     - -25.91 to 17.52 (missed)
     - make static-phase on 88adb3c, outside CI: pump, mean plus and minus three standard deviations over 40 samples at slow and 10 at fast, schematic (the project's own row)
   * - static_phase_3sigma_centre
     - -25 to 25 ps
     -
     - -18.53 to 20.00
     - -17.27 to 20.10
     - make static-phase on 88adb3c, outside CI, as above
   * - static_phase_3sigma_high
     - -25 to 25 ps
     -
     - -15.44 to 24.39
     - -18.41 to 32.24 (missed)
     - make static-phase on 88adb3c, outside CI, as above
   * - word_register
     - 0 max
     - 0
     - 0
     - 0
     - accumulator, schematic (the project's own row)
   * - control_common_mode
     - 10 mV max
     - 2.39
     - 0.27
     - 3.26
     - cmfb, schematic (the project's own row)
   * - control_common_drift
     - 1 mV/us max
     - 0.010
     - 0.008
     - 0.007
     - cmfb, schematic (the project's own row)
   * - lock
     - 100 ppm max
     - 43.35
     - 9.24
     - 71.09
     - loop, settling run with behavioural ring and dividers, 128 cycles
   * - lock_count
     - 0 max
     - 0
     - 0
     - 0
     - loop, transistor runs, schematic
   * - lock_sign
     - 0 max
     - 0
     - 0
     - 0
     - loop, transistor runs, schematic
   * - power
     - 120 mW max
     - 97.50
     -
     -
     - loop, power run at W = 40, schematic
   * - lock_typical
     - 100 ppm max
     - 0.77 (make loop-long, not in CI)
     -
     -
     - loop, settling run on transistors, commit e5b80b6, schematic
   * - bandwidth, least to largest
     - 2.5 to 7.5 MHz
     - 4.06 to 8.86
     - 4.17 to 7.36
     - 3.80 to 9.62
     - model, not met at typical and fast
   * - peaking
     - 2 dB max
     - 1.56
     - 1.31
     - 1.94
     - model
   * - relock
     - 1 us max
     - 0.496
     - 0.685
     - 0.374
     - model, fast mode of 192, 256 and 128 cycles
   * - jitter
     - 8 ps max at slow
     - 1.85
     - 2.57
     - 1.41
     - model, estimate from simulated sensitivities and device noise
   * - spur, worst sample
     - -35 dBc max
     - -52.2
     - -52.3
     - -52.9
     - spur, 10 mismatch samples, schematic offsets, model loop
   * - model_agreement
     - 20% max
     - 17.68
     - 19.03
     - 13.74
     - loop step runs against the model started locked
   * - coldstart
     - 5 us max
     - 3.47
     - 3.59
     - 4.28
     - model with the logic in Icarus, worst word
   * - lol_flag and lol_pass
     - 0 max
     - 0 and 0
     - 0 and 0
     - 0 and 0
     - model with the logic in Icarus, every word
   * - search_span
     - 4% min
     - 6.92
     - 5.43
     - 9.72
     - model with the logic in Icarus (the project's own row)
   * - logic_bench, cal_fail, reset
     - 0 max, 1 min, 0 max
     - 0, 9 and 0
     -
     -
     - logic in Icarus around the model
   * - route_drc, antenna, setup_slack, hold_slack
     - as specified
     - no bench
     - no bench
     - no bench
     - flow (not built)

Every pump bench sample starts from a transient power-up of its own
mismatch sample, and every sample gives a figure, the thirty of the sign-off
run of b801bca and the fifty of make static-phase on 88adb3c (Pump bench:
static phase error, among the failure notes). The static phase rows over the
control range on more samples are those of sweeps/static_phase.toml, which
make static-phase judges with signoff sim and records in
doc/records/static_phase.txt. Its run was made on 88adb3c, and the record
names 8ad874b, the head when the run ended, which changed the loop bench
alone. Those rows left the sign-off run for its length (Sign-off run: past
the two-hour limit of landing, among the failure notes).

In the sign-off run of b801bca the loop bench took 59.2 minutes of wall time
at typical (six decks at once), 61.5 at slow and 60.0 at fast (three each),
with the three corners side by side and the other benches sharing the cores.

In the earlier sign-off run of cfac477 the loop bench took 32.6 minutes of
wall time at typical (five decks at once), 31.9 at slow and 31.3 at fast
(two each).

.. list-table:: Loop bench runs in the sign-off run of cfac477 (schematic)
   :header-rows: 1

   * - Corner and run
     - Initial offset (ps)
     - Last offset (ps)
     - CPU (s)
   * - typical, W = 39, lead, 40 cycles
     - 78.0
     - 5.6
     - 891
   * - typical, W = 39, lag
     - -82.0
     - -4.5
     - 375
   * - typical, W = 32, lead
     - 79.6
     - 26.6
     - 338
   * - typical, W = 33, lead
     - 77.0
     - 20.9
     - 335
   * - typical, W = 34, lead
     - 78.3
     - 24.6
     - 346
   * - typical, W = 36, lead
     - 77.2
     - 21.4
     - 354
   * - typical, W = 40, lead, power
     - 77.3
     - 21.5
     - 396
   * - slow, W = 39, lead, 40 cycles
     - 79.3
     - 5.5
     - 819
   * - slow, W = 39, lag
     - -80.9
     - -24.3
     - 340
   * - fast, W = 39, lead, 40 cycles
     - 78.1
     - 2.1
     - 869
   * - fast, W = 39, lag
     - -82.1
     - 2.8
     - 310

No run had a count or a sign error, and every judged cycle had one UP and
one DN pulse. The behavioural settling runs fitted window delays of 42.9 to
43.3, 58.7 to 59.5 and 31.7 to 32.2 ps (typical, slow, fast), and their
windows of 16 reference cycles were 980, 286, 87.5, 59.2, 44.6, 35.4, 22.3
and 18.3 ppm at typical, 1214, 382, 34.9, -8.4, -9.2, -7.0, -5.9 and -4.9
ppm at slow, and 2164, -105, -169, -113, -77.1, -57.3, -35.3 and -22.3 ppm
at fast, where the run is still settling at its end and its lock figure is
the closest to the limit.

The stretch rows (relock within 0.5 us, jitter within 6 ps) are printed by
the run and gate nothing.

Not built and not met
---------------------

Every item below stands in the pending list (signoff/pending), and no release
is made while one does.

* The logic's OpenROAD flow (route_drc, antenna, setup_slack and
  hold_slack). The logic is built, synthesised with Yosys and run in its
  benches (Logic).
* A top level that joins the logic to the analog top level. The loop benches
  drive band, word, load, hold, fast and run from the testbench.
* The closed-loop bandwidth, 3.67 to 9.23 MHz over the corners against 2.5 to
  7.5 MHz, set by the spread of the tuning slope within each band. A filter
  scaled to centre it was tried and not taken.
* The model's agreement with the 40-cycle step runs on transistors, which
  misses at typical because the model has no slowing of the ring once run is
  released.
* The ring and phase buffers drawn in Magic Tcl, their configuration of kind
  analog and the extracted ring in the loop. Every ring figure above is
  therefore schematic.
* The settling run on transistors in CI. The loop runs' start holds every
  node at the dc state of a sweep by .ic, which the design review does not
  yet accept.
* The planted fault of the ring contact, which comes with the drawn ring.
  The faults of the reversed band bits, of the filter resistor entered ten
  times too long and of the loss-of-lock threshold of 3 counts are in place
  and move band_overlap, bandwidth and logic_bench.
* Each block's shortest bench run once slow and cold, fast and hot at
  2.375 V, and with passives against transistors.

Design faults known and not fixed yet stand in the pending list as cases of
the design review. The main ones are these.

* Releasing the divider's clears still steps its bias line by 18 to 25 mV.
* At ss, 2.375 V and -40 C the PFD's tails dip to 0.195 V of VCE while the
  clock pair crosses, and the PFD's reset pulse runs from 138 ps at fast to
  278 ps at slow (PFD tristate bench, hand runs on 363f463, schematic).
* The PFD and pump draw 2.00 and 2.62 mA at typical, above the 1.2 and
  0.7 mA planned, for the static phase repair: the pump's gain stage and
  sink followers take 1.2 mA of it (Static phase offset under mismatch at
  the slow corner; PFD clock level shift and the feedback duty cycle).
* The static phase error at slow holds 25 ps with 0.6 ps to spare, both in
  its worst sample (24.21 ps) and in the mean plus three standard
  deviations at +0.4 V of control (24.39 ps; make static-phase, schematic).
  At fast the ten samples spread wider, with a standard deviation of 8.4 ps
  at +0.4 V, which puts the mean plus and minus three deviations at 32.24
  and -25.91 ps at the two ends of the control, although the worst of them
  is 18.8 ps. At ss, 2.375 V and -40 C the tail of the pump's sink pair nearly
  loses its headroom while UP crosses (dc sweep, schematic).
* LV devices of the charge pump exceed 1.32 V to their bulk at fast, and
  during the supply ramp LV devices of the cmfb, pump and vcm buffer and
  HBTs of the bandgap and vcm buffer exceed their limits.
* In the closed loop the charge of each cycle fitted a point of zero charge
  about 22 ps from the measured zero of offset on an earlier circuit, for a
  cause not traced. On 363f463 the lead and lag runs at W = 39 fit it at
  -1.9, -4.4 and +2.0 ps at typical, slow and fast (hand runs of the loop
  bench, schematic).
* The relock at slow drives the control beyond the measured ±0.4 V, so its
  figure rests on the model's extension of the tuning curve, and relock is
  timed on the widest in-band change rather than on every pair.
* The feedback edge offsets spread by up to 9.1 ps rms under mismatch,
  against 3 ps per phase in the noise budget.
* About 2 ns after the release of run an npn13G2 in div16 or in the
  cml2cmos follower stops some runs with NaN in its self-heating. Such a run
  is made once more at a shorter step, and the delay fit of the settling
  run starts once more from another sweep, but the cause is not traced.
* The idle leak of the pump reaches 0.555% of Icp in a fast sample, above
  the 0.3% of Icp that the plan allows.

Plots
-----

``make plots`` redraws every figure from runs already made and simulates
nothing. The logs default to runs/ring-typical/, runs/ring-slow/,
runs/ring-fast/, runs/behavioural-typical/, runs/loop-typical/ and
runs/model-slow/, and each can be overridden (RING_TYPICAL, RING_SLOW,
RING_FAST, BEHAVIOURAL_W39, STEP_LOG, STEP_PARAMS, NOISE_PARAMS). The scripts
run on the project's Python (.venv). Each stops with an error on a missing
file or a log that lacks a point.
