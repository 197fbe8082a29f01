Logic: watchdog flags a running clock at W = 32
================================================

The watchdog's flag first toggled on every clk_logic edge, and the ring_div16
domain took a stall when two synchronised samples had read the same level for
16 cycles. At W = 32 the locked ring_div16 runs at exactly the clk_logic
frequency, with a fixed phase set by the dividers and their delays. With the
ring_div16 edge within a picosecond of the flag's transition, a late sample
followed by an early one reads the same level twice, and a run of such
samples raised a stall while the clock ran. An Icarus run with the edges 1 ps
either side of the transition stalled within 40 cycles, and one with random
±1 ps gave 9 stalls in 10^6 cycles (logic of commit 89b3090). Every other
word moves the phase on each sample.

The flag now toggles on every fourth clk_logic edge. A late sample then only
delays a change by one ring_div16 cycle, and the longest run of equal samples
with the clock running is about 10 cycles at the fastest ring, under the 16
of the limit. A stop is flagged 15 or 16 ring_div16 cycles after the last
clk_logic edge. The logic bench's case of aligned edges at W = 32 (2048
cycles alternating ±1 ps, 2048 with seeded random ±1 ps) passes on the fixed
logic and failed 17 cycles in on the old one.
