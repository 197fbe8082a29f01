Static phase offset under mismatch at the slow corner
=====================================================

Cause
-----

The static phase offset of the PFD and pump is set by how far a device
offset moves a switching instant, which is the offset divided by the slope
of the signal at that switch. The kit draws the emitter area of every npn13G2
instance with a 10% sigma whatever its Nx (about 3.4 mV of VBE at 125 C) and
the MOS threshold with 3.9 mV (NMOS) and 2.2 mV (PMOS) over the square root
of the area in square micrometres, so only parallel instances or a larger
MOS area average it out. The end of each PFD pulse is set where rst overtakes
the flop's own high clock on the shared tails. In the circuit of commit
2107106, rst crossed that clock level at 1.07 mV/ps, on the slow RC tail of
a 100 uA reset buffer. Every offset that moved a flop's clock high level
(clock followers, the level sink and its level shift resistor) therefore
moved the end of its pulse by about 1 ps a millivolt. In the pump the output
switches turn on at the falling edge of the input followers, which a 75 uA
follower source slew-limits. Over 40 mismatch samples at slow the offset at
the control's centre had an rms of 12.8 ps. Two samples exceeded 25 ps at
the worst of -0.4, 0 and +0.4 V of control: 37.117 ps (sample 14) and
32.905 ps (sample 37). These figures come from signoff sim of bench pump on
the circuit of 2107106 (schematic, Debian's ngspice 44.2), as do all the
figures below.

Fix
---

* The reset buffer's load is 0.7 V at 400 uA, a quarter of the resistance
  of the 100 uA load. rst now crosses the clock high level at 2.4 mV/ps at
  slow. That slope was read off a hand run of the refine deck of an
  intermediate circuit with the same reset buffer but without the
  capacitors on the AND outputs.
* Each flop's clock followers, clock level sinks and slave clock pairs are
  four parallel devices. This repair first ran the level shift at 50 uA
  through 4.8 kohm with CF 10 um square, which made the point of zero
  charge follow the feedback's duty cycle in the loop; it now runs at
  200 uA through 1.2 kohm with CF 7 um square (PFD clock level shift and
  the feedback duty cycle).
* The pump's input followers are four devices at 150 uA, with RD and RE
  halved in resistance so that the dump gates stay 50 mV lower. The sink
  followers MNB are 8 um wide at 100 uA.
* CR (8 um square) on cf keeps QR1 under 1.6 V. Without it, a fast fall of
  rst cut QR1 off and put avdd less the low rst across it: 1.597 V at ss,
  2.375 V and -40 C, then 1.463 V with CR (PFD tristate bench).
* CA_p and CA_n on the AND outputs lengthen the reset pulse again. The
  pump gain that the bench measures, the charge per picosecond of offset,
  rises as the reset pulse shortens. A reset pulse about 57 ps shorter at
  fast raised it by 2.2% and at slow by 3.4%. Lower gain raises the
  model's peaking at fast, and more gain raises the bandwidth at slow,
  both close to their limits, so CA holds the gain between them. It was
  2.4 um square in this repair and is 3.2 um square with the faster clock
  level shift (that note gives the trials).

Result
------

The figures are from the pump bench in the sign-off run of commit cfac477
(schematic), which holds this repair and the faster clock level shift, 40
samples at slow and 10 at typical and fast.

* At slow, all 40 samples stay within 25 ps. The worst of -0.4, 0 and +0.4 V
  is 21.787 ps (sample 2), and the worst at the centre is 17.536 ps. The rms
  at the centre is 8.8 ps, so the limit sits at about 2.5 sigma beyond the
  systematic 3 ps at the control's ends. With a Gaussian spread, a set of 40
  samples would then hold a sample over 25 ps about one time in three. The
  spread is smaller than before the repair but not yet wide of the limit.
* The worst at the centre is 11.082 ps at typical and 9.29 ps at fast. The
  worst of the three controls is 16.696 ps at typical and 16.916 ps at fast.
* The PFD draws 1.99 mA and the pump 1.26 mA at typical, above the 1.2 and
  0.7 mA planned.
* The idle leak of the mismatch samples reaches 0.555% of Icp at fast (from
  0.325% before the repair), for a reason not traced (pending
  pump_leak_budget).

On the circuit of commit 66c0a00, before the clock level shift was made
faster, the same bench gave a worst of 19.084 ps over the three controls at
slow with an rms of 8.2 ps at the centre (signoff sim of bench pump,
schematic).

Attempts
--------

Each attempt was judged by signoff sim of bench pump over 40 samples at
slow (schematic), with its nominal pump gain at fast and slow.

1. The reset buffer at 200 uA, four clock level sinks, the wider RF and RT,
   the 10 um CF, the pump followers at 150 uA, and the sink followers at
   twice the width and current. Worst 20.366 ps, rms 8.5 ps. The fast gain
   fell 1.2%, which puts the model's peaking at fast over 2 dB, and QR1
   reached 1.597 V at -40 C. Not kept.
2. Attempt 1 with the sink followers as before and CR on cf. Worst
   27.340 ps (sample 18), rms 7.8 ps.
3. Attempt 2 with the sink followers at four times the area and current.
   Worst 26.208 ps (sample 18), rms 6.8 ps. The fast gain fell 1.1%.
4. Attempt 3 with the reset buffer at 400 uA and the pump's unit sources
   3.6% wider. Worst 24.207 ps, rms 6.3 ps. The slow gain rose 2.6%, which
   would take the bandwidth at slow over 7.5 MHz. Not kept. The PFD
   tristate bench found no operating point at fast with these sink
   followers.
5. Attempt 2 with the reset buffer at 400 uA and the CA capacitors. Worst
   27.997 ps (sample 19), rms 8.9 ps.
6. Attempt 5 with four clock followers and four devices in each slave clock
   half, and the sink followers at 8 um and 100 uA. Worst 19.084 ps,
   rms 8.2 ps. With the faster clock level shift and CA at 3.2 um that
   followed, this is the circuit built now (Result).

Attempts add devices, and adding devices changes which mismatch draw each
device receives under a fixed seed. The rms of one set of 40 samples is
therefore known to about 11%, and the worst sample differs from set to set
by more than the attempts differ in their rms. A larger swing at the pump's
switching pairs, for example a gain stage in place of the input followers,
is the step that would put the limit well beyond the spread.

Every sample with the class AB cmfb
-----------------------------------

With the class AB cmfb, three pump bench samples of an earlier circuit gave
no figure until the bench started its decks from a transient power-up of
each sample. The note on the operating points of the pump bench's mismatch
samples gives the causes and the start.
