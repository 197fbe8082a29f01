Static phase offset under mismatch at the slow corner
=====================================================

Cause
-----

The static phase offset of the PFD and pump is set by how far a device
offset moves a switching instant, which is the offset divided by the slope
of the signal at that switch. The kit draws the emitter area of every npn13G2
instance with a 10% sigma whatever its Nx (about 3.4 mV of VBE at 125 C), the
MOS threshold with 3.9 mV (NMOS) and 2.2 mV (PMOS) over the square root of
the area in square micrometres, and rppd with about 1.5% over the square
root of its area in square micrometres. Only parallel instances or a larger
area average an offset out.

On the circuit of commit 72f8d12 the 40 samples at slow of the sign-off run
all held 25 ps (21.79 ps at worst), but the signed offset had a standard
deviation of 8.8 to 9.1 ps at the three controls, so the mean plus and minus
three standard deviations reached -32.04 ps at -0.4 V and 29.31 ps at
+0.4 V (signoff sim of bench pump, schematic). A set of 40 samples drawn
apart from the bench's own seeds held two samples over 25 ps.

Each group of devices was then given a 3 mV offset at its base or gate in
a copy of the nominal circuit at slow, and the pump bench found the shift
of the zero of charge at the control's centre. With the group's own sigma
this splits the spread as follows.

.. list-table:: Static phase spread by device group, circuit of 72f8d12, slow (pump bench on hand-edited copies, schematic)
   :header-rows: 1

   * - Group, each side of each flop or pump input
     - ps per mV
     - Sigma of the group (mV)
     - Share of the spread (ps rms)
   * - PFD clock level sinks QT, four
     - 1.21
     - 1.7
     - 4.1
   * - pump input followers QE, four
     - 1.20
     - 1.7
     - 4.1
   * - pump sink pair QO or QD, two
     - 0.72
     - 2.4
     - 3.5
   * - pump sink followers MNB, 8 um
     - 0.62
     - 2.3
     - 2.9
   * - PFD clock followers QF, four
     - 0.62
     - 1.7
     - 2.1
   * - PFD slave clock pair half, four
     - 0.56
     - 1.7
     - 1.9
   * - pump output switch MPO or MPD
     - 0.62
     - 1.5
     - 1.9
   * - PFD slave reset device QS7
     - 0.33
     - 3.4
     - 1.6
   * - pump unit sink MNT
     - 0.96
     - 1.0
     - 1.3

The PFD's master devices and the pump's unit sources add less than 0.4 ps,
and the resistors of the clock level shift (RT and RF) about 1.4 and 1.2 ps.
Together these give about 9 ps rms, as the mismatch samples did.

The pump's terms are large because its switch pairs switch on a slow edge.
At slow the PFD output crosses at 4.8 mV/ps, but the output switch pair
switches 36 ps later at 3.1 mV/ps, since its dump gate sits 50 mV lower, and
the sink pair 53 ps later at 2.3 mV/ps behind the NMOS followers. An offset
of an input follower moves both pairs. The PFD's terms are set by the clock
edge at the slave clock pair (4.4 mV/ps), which starts each pulse, and by the
reset crossing the flop's clock high level (2.4 mV/ps), which ends it. A
sink offset moves the clock level by the current error times RF and so moves
both ends of the pulse.

Fix
---

* The pump's sink pair is driven by a gain stage. Eight HBTs a side at
  400 uA switch at the crossing of the input followers and drive 0.35 V
  into loads from the drain rail. The sink followers MNB follow its outputs
  at 200 uA and 16 um, so the sink pair now switches on a fast edge.
* Each pump input node has eight followers in place of four. The output
  switch pair keeps its drive from the followers and the 50 mV lower dump
  gate.
* The unit sources and sinks of the pump are 7% narrower (MPT and MPF
  22.3 um, MNT and MNF 7.63 um). With the sink pair switched faster the
  charge per picosecond of offset rose, and the model bench's pump gain
  sets both the bandwidth at slow and the peaking at fast, which sit close
  to their limits. The trim holds the gain of the model bench's deck within
  0.3% at slow and 1.8% at fast of the circuit before (hand runs of its
  normal-mode deck, schematic).
* Each PFD flop has eight clock level sinks with RT 4 um wide, so the sinks
  carry 0.12 V of degeneration, and RF is 4 um wide at the same 1.2 kohm.
* The earlier part of the repair stays: the reset buffer at 400 uA, four
  clock followers and four devices in each slave clock half, the 150 uA
  pump followers, CR on cf and CA on the AND outputs.

The gain stages add 0.8 mA and the sink followers 0.4 mA to the pump. The
eight followers and the gain stage load the PFD outputs more, so their
crossing at the pump slowed from 4.96 to 3.74 mV/ps at slow.

Result
------

.. list-table:: Signed static phase error over 40 mismatch samples at slow (pump bench in the sign-off run of ffd7231, schematic)
   :header-rows: 1

   * - Control
     - Mean (ps)
     - Standard deviation (ps)
     - Mean less and plus three deviations (ps)
   * - -0.4 V
     - -2.75
     - 6.49
     - -22.23 to 16.73
   * - 0 V
     - 0.73
     - 6.42
     - -18.53 to 20.00
   * - +0.4 V
     - 4.47
     - 6.64
     - -15.44 to 24.39

The worst sample is sample 10, at 20.10 ps at the centre and 24.21 ps at
+0.4 V. Its zero lay within 0.1 ps of the bracket's +20 ps point, so the
refine point fell on that point and the bench stopped until the refine
point was made to step 0.5 ps aside. The mean of -2.8 and +4.5 ps at the
control's ends is mostly the dump's return to vcm (design review B6). The
limit is held with 0.6 ps to spare at +0.4 V.

At fast the ten samples of the same run give standard deviations of 6.2,
7.2 and 8.4 ps at 0, -0.4 and +0.4 V, against 4.2, 6.1 and 6.2 ps for the
same seeds before the repair (hand runs of the pump bench), and idle leaks
of up to 0.47% of Icp. Their worst is 18.84 ps. At typical the worst is
18.87 ps. The PFD draws 2.00 mA and the pump 2.62 mA at typical.

These rows have since left the sign-off run for its length, and make
static-phase judges them with signoff sim. Its run on 88adb3c gave the same
figures at slow and at fast, with the mean plus and minus three deviations at
fast at -25.91 ps at -0.4 V and 32.24 ps at +0.4 V, which miss 25 ps (record
doc/records/static_phase.txt, schematic).

Attempts
--------

Attempts 1 to 6 were judged by signoff sim of bench pump over 40 samples at
slow (schematic) on the circuit before the faster clock level shift.

1. The reset buffer at 200 uA, four clock level sinks, the wider RF and RT,
   the 10 um CF, the pump followers at 150 uA, and the sink followers at
   twice the width and current. Worst 20.366 ps, rms 8.5 ps. The fast gain
   fell 1.2%, which puts the model's peaking at fast over 2 dB, and QR1
   reached 1.597 V at -40 C. Not kept.
2. Attempt 1 with the sink followers as before and CR on cf. Worst
   27.340 ps, rms 7.8 ps.
3. Attempt 2 with the sink followers at four times the area and current.
   Worst 26.208 ps, rms 6.8 ps. The fast gain fell 1.1%.
4. Attempt 3 with the reset buffer at 400 uA and the pump's unit sources
   3.6% wider. Worst 24.207 ps, rms 6.3 ps. The slow gain rose 2.6%. Not
   kept.
5. Attempt 2 with the reset buffer at 400 uA and the CA capacitors. Worst
   27.997 ps, rms 8.9 ps.
6. Attempt 5 with four clock followers and four devices in each slave clock
   half, and the sink followers at 8 um and 100 uA. Worst 19.084 ps, rms
   8.2 ps, kept with the faster clock level shift that followed. Its
   spread gave the rows of the mean and three deviations their miss.
7. A gain stage ahead of the input followers, driven by the PFD outputs.
   Its input capacitance, multiplied by its gain, slowed the PFD output
   crossing from 4.8 to 2.3 mV/ps, and an input follower offset still
   moved the charge by 3.0 ps for 3 mV (pump bench, nominal slow). Not
   kept.
8. The reset buffer at 800 uA with half the load. The reset crossed the
   clock high level at 2.2 mV/ps, as at 400 uA, because the AND's CA
   sets its edge, and a sink offset moved the charge further (4.6 ps for
   3 mV). Not kept.
9. The gain stage behind the followers driving both switch pairs, with
   eight followers, eight level sinks and a 0.5 V swing. The pump bench's
   gain rose 23% at slow; at 0.35 V swing it rose 8%, and the model
   bench's gain at 80 ps of offset 13.7% with the unit currents 7% lower,
   which puts the bandwidth at slow at 8.39 MHz. The charge per picosecond
   grew at small offsets, so trimming the currents would not have held the
   loop's gain near lock. Over the first 15 samples the deviation was 6.4
   ps against 8.2 to 8.6 ps of the same seeds before, with a mean of
   +3.8 ps at the centre. Not kept.
10. The gain stage on the sink pair alone, which is the circuit built
    (Result).

Attempts change which mismatch draw each device receives under a fixed
seed, since they add devices. The rows judge the mean and the deviation of
40 samples, which move far less from draw to draw than the worst sample.

Every sample with the class AB cmfb
-----------------------------------

With the class AB cmfb, three pump bench samples of an earlier circuit gave
no figure until the bench started its decks from a transient power-up of
each sample. The note on the operating points of the pump bench's mismatch
samples gives the causes and the start.
