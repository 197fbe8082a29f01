Feedback path fit: loads on tap0
================================

The first reduced deck of the feedback path fit left out the output driver
and div16 and loaded tap0 with the ring bench's model of their inputs, one
npn13G2 follower with 5 kohm and 20 fF of wire a side for each. At typical,
W = 39 and the same preset control (-0.068 V, tap0 at 1.510 GHz in both),
that deck measured a delay from tap0 to fb of 27.5 ps at every pointer value,
against 40.0 ps with the circuit's own output driver and div16 on tap0. The
tap0 edge was 70.3 ps from 20 to 80% with the follower loads and 57.6 ps with
the circuit's own. tap0 is the edge that the delay is taken from, so the
lighter real load makes it earlier against the phase buffers, which carry the
same two window flip-flops in both decks. Both runs are schematic, on
Debian's ngspice 44.2 (run folders runs/loop-behavioural-fit-typical and
runs/loop-behavioural-settle-typical).

The fit deck now holds every instance of the top level but the pump and
filter and the reference divider, so tap0, the phases and fb carry the
circuit's own loads. Note that the ring bench's follower loads make tap0
about 13 ps slower from 20 to 80% than the circuit does. The ring's frequency
was the same within 0.1% in both decks.
