Closed loop: reference placed a whole period ahead of the second feedback edge
==============================================================================

The loop bench placed the reference train on the second feedback edge after
the release of run, with one reference edge a reference period ahead of it.
Because the first feedback period after the release is four ring periods at
every word (2.61 ns at W = 39) rather than W/8, that earlier reference edge
came about 0.57 ns before the first feedback edge and pumped UP for that
long. In a hand run of the bench at commit 1152807 with ten-cycle runs at
W = 39 (typical, schematic), the pulse moved the second feedback edge 77 ps
early, so the run meant to start with an 80 ps lead measured offsets from
-22 ps to -58 ps, all lags, and the lag run -177 ps to -87 ps. The same run
showed that the placement left out the 25 ps from the start of the source's
50 ps edge to its crossing.

The bench now places one lead-in reference edge on the first feedback edge
and the train on the second, both with the same lead or lag, and the shift
includes the path delay and the half edge. The first feedback edges come
from a pre-run at the corrected preset, so the run is the same deck as that
pre-run up to the lead-in edge. The pre-run holds DN from the first feedback
edge to its end, which slows the ring, so the second edge is placed from the
ring period before the release and the measured first period rounded to
eighths of a ring period. The offsets and charge steps are taken over the
reference edges after the release, so the early pulse that times the
reference path is no longer paired with the first feedback edge.

The 4T first period itself stands as a design fault in the pending list
(row first_period), and the word register of the design review removes it.
