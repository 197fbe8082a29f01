Divider operating point
=======================

The first divider bench stopped before its transient because the operating
point did not converge. Newton iteration produced NaN in the npn13G2 model of
the run receiver's bias follower, whose base and collector were both tied to
avdd, and gmin and source stepping then failed in the clock follower as well.
Which instance failed changed with the state of run and with solver options,
so no option was a reliable fix.

Every base that sat on avdd (the receiver follower and the cascodes of
cml_gate and cmos_to_cml) now takes a 1 kohm rppd feed from avdd. The divider,
accumulator and div16 benches ramp avdd from zero over 1 ns and start the
transient with ``uic``, because an operating point of several latches with a
static clock can still fail. Stress figures are taken from 5 ns on, because
until then the 50 uA of ib is still charging the tail gate line and the
follower sinks run below their current, which showed up to 1.40 V on a sink
NMOS at 2 ns.
