# Non-overlap window of the phase generator

The phase generator takes its non-overlap and its phi1e lead from kit delay
cells. The window asked of both is 0.5 to 1 ns at every corner, a ratio of
2.0. The delay cells and gates of the kit slow down by 1.9 to 2.0 times from
ff_cold (1.26 V, -40 C) to ss_hot (1.14 V, 105 C), so the window can be met
only with a few picoseconds of margin at both ends.

The first synthesised netlist (two cells a tap, dlygate4sd3 and dlygate4sd2)
missed at both ends. The falling-edge non-overlap reached 1.08 ns at ss_hot,
and the rising-edge non-overlap 0.45 to 0.49 ns and the phi1e lead 0.42 ns at
ff_cold. The P2 path has one stage more than the P1 path (nor2 and buf_8
against o21ai and inv_8), which adds about 50 ps to one edge and takes it
from the other.

Retuning the taps in a phase-only netlist did not close the window either,
because the phi1e lead and the rising-edge non-overlap share the first tap
and differ by about 40 ps. The window must widen (0.45 to 1.1 ns would hold
with margin), or the taps must be trimmed per corner, before the phases are
final.

The phase generator was later rebuilt so that phi2 ends one tap after CLK
rises (phi2 = NOR of the first and second taps, phi1 = AND of them, phi1e =
AND of the clock and the second tap). The same two-cell taps give a
non-overlap of 0.48 to 1.14 ns and a phi1e lead of 0.39 to 0.76 ns from
ff_cold to ss_hot, so the window of 0.5 to 1 ns is still missed by about
20 ps at ff_cold and 140 ps at ss_hot.
