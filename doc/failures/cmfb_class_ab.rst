Common-mode feedback output stage
=================================

Three forms of the continuous cmfb were tried before the one that was kept. All
used the degenerated pairs of the present cmfb and current mirrors into the C1
nodes (schematic, Debian's ngspice 44.2).

The first had only the mirrored PMOS sources, with a fixed sink of 0.3 uA on
each C1 node to give it a way down. A common-mode step of +29 mV with lock-like
pulses (runs/cmfb-v1, step.sp, typical) turned the sources off, and the common
mode then fell only as fast as the fixed sinks and the pump could pull it, from
20.6 mV at 150 ns to 16.4 mV at 290 ns (30 mV/us). A larger fixed sink would have
cost matching, because any standing current that differs between the two sides
is a continuous differential current.

The second derived a sink from twice the sense-side sum minus a fixed current of
four tail units. At a dc operating point with the control forced (runs/cmfb-v1,
dc.sp, typical) the sink carried only 0.12 uA at +30 mV of common-mode error,
because the fixed current and the mirror sat at different drain voltages. The
source side, with its mirror in HV PMOS, moved its zero to +6 mV. A subtraction
between unlike devices leaves a dead band or a large standing current.

The third is the present one with the gate of MPV tied to vcm. It passed at the
three corners (runs/cmfb-typical-first, cmfb-slow-first, cmfb-fast-first), but at
ss, 2.375 V and -40 C the common mode crept towards its final value at
-2.14 mV/us over the last microsecond (runs/cmfb-slow_cold-first), and the step
took 186 ns to fall to 1/e. At a dc operating point there (runs/cmfb-v1,
dcp_cold.sp) both the sources and the sinks carried under 0.1 uA from -1 mV to
+3 mV of error. The cold HV PMOS thresholds left a gap of cmg between MPD
turning off and MPV turning on, and the difference current crossed it slowly.

In the form that was kept, MPB brings the sense-side sum into cmg and the
reference-side drains take their sum out. When the reference side draws more,
the HV PMOS diode MPD supplies the difference and the filter sources follow it.
When the sense side draws more, cmg rises and MPV passes the excess to the HV
NMOS diode MND, which the filter sinks follow. The gate of MPV is held two HV
PMOS diodes below avdd (MPR1 and MPR2, twice MPD and MPV, at about 0.15 uA), so
that MPD and MPV each carry half that current when the two sums are equal, at
every corner. At a dc operating point (dcp_typ.sp and dcp_cold.sp) the output
changed by about 330 uS a side near its zero at typical and at ss, 2.375 V and
-40 C, with about 0.5 uA standing in the sources and in the sinks.
