Divider bias settling after bias_en
===================================

The first divider_tran run with the new clears (typical, schematic, Debian's
ngspice 44.2, runs/clears-divider-divider_tran-typical-first) raised ib again
at 9.5 ns and released run at 14 ns. It counted /4, /5 and the toggled
modulus correctly at 2.3 and 1.25 GHz, with the first tc on the second tap0
falling edge after the release, but the least cleared swing between 11 and
14 ns was only 0.144 V.

A shorter copy of the deck with one divider (runs/clears-divider-debug, not
kept) showed the cause. After ib returns, 50 uA has to charge the gates of
every tail and sink on the bias line, which takes about 5 ns, and every
cleared output was still 0.16 V low at 11 ns and 0.26 V at 13.9 ns. While the
sinks run below their current, the 2 kohm shift of cml_clock_follower drops
less than 0.2 V, so the clock high level rose to within 0.04 V of the
asserted clear level at 9.5 to 10 ns. Every latch stayed cleared, but with
little margin.

The bench now raises ib at 9.5 ns and releases run at 20 ns, and the cleared
swing and the clear margins are judged in the last 3 ns before the release.
Because the IP keeps run low for much longer than that after bias_en, the
divider is not changed.
