Follower cascodes during a fast supply ramp
===========================================

The div16 bench ramps avdd from zero in 1 ns with ib already at 50 uA and now
checks device stress from the start of the ramp. With the first cascoded
sinks it read 1.701 V collector to emitter at typical (schematic, Debian's
ngspice 44.2, runs/clears-divider-div16_tran-typical, before the change).
A copy of the deck that printed every HBT (runs/clears-divider-div16-debug,
not kept) put the worst on the sink cascodes of the followers, up to 1.695 V
in the first nanoseconds and 1.07 V from 5 ns on. The cascode base divider
(63 and 87 kohm) charges its base load about 1 ns behind the supply, while
the sinks already pull the emitters down.

A 40 fF MIM capacitor from avdd to vcas in every follower cell and in the
receiver makes vcas follow the ramp at once. The same bench then read
1.111 V at typical, with the ratio still 16 at 2.3 and 1.25 GHz.
