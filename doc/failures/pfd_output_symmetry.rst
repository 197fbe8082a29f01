Static phase offset from unequal PFD output loads
=================================================

The first AND gate took UP on its upper pair and DN through emitter followers on its lower pair. The two
flip-flop outputs then had different loads and edge shapes, and the pump turned that difference into
9.4 ps of static phase offset at zero input offset with no mismatch (typical, schematic). The pulse widths
at the zero crossing differed by only 0.4 ps, so the error came from the edge shape, not the width.

The reset is now the NOR of up_n and dn_n in one emitter-coupled gate against a mid-swing reference, so both
outputs see one base each. The nominal offset dropped below 0.1 ps at every corner.
