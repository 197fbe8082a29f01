Static phase offset under mismatch at the slow corner
=====================================================

The offset of the PFD and pump is set by how far a device offset moves a switching instant, which is the
offset divided by the slope of the signal at that switch. The kit draws the HBT emitter area of every
npn13G2 instance with a 10% sigma whatever its Nx, which is about 3.4 mV of VBE at 125 C, so a larger device
does not help and only parallel instances average it out. At the slow corner, with no mismatch, a 5 mV
offset moved the static phase offset by the following amounts (pump bench decks, schematic).

=====================================================  ==========
Offset of 5 mV at                                      Shift (ps)
=====================================================  ==========
one clock follower of the reference flip-flop          7.4
one slave clock transistor of the reference flip-flop  6.5
one of the two input followers of up_p in the pump     3.0
the source follower of up_p in the pump                3.2
one PMOS output switch gate                            2.8
one of the two sink switch halves                      1.9
=====================================================  ==========

The pump input followers and sink switches were split into two parallel devices each, and so were the
clock followers and slave clock transistors of the flip-flops. Doubling the clock follower current moved the
first figure only from 7.4 to 6.6 ps and was not kept.

This is not closed. With seeds 1 to 6 at the slow corner the magnitude was 6.5, 26.3, 43.3, 24.9, 19.9
and 13.6 ps, so two of six samples exceed the 25 ps of the specification. After the reset pulse was trimmed
back to 200 ps at typical, seeds 1 to 3 gave 6.6, 23.4 and 36.8 ps at the slow corner and seeds 1 and 2 gave
3.1 and 16.0 ps at typical. Faster clock edges inside the
flip-flops and a larger swing at the pump switches are the next steps.
