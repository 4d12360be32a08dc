# Break-before-make of the routed selects

The routed ctrl was timed by `python3 -m laboost.flow` (the kit's slow
1.08 V, 125 C and fast 1.32 V, -40 C Liberty, routed SPEF, 5 % derate, the
shared cells of two edges counted once). The reference selects broke before
they made by far less than the 0.3 ns that SR3 asks at each corner. The run
gave the figures below.

| figure                             | slow ns | fast ns |
|------------------------------------|---------|---------|
| P2 fall to P1 rise                 | 0.717   | 0.309   |
| P1 fall to P2 rise                 | 1.243   | 0.520   |
| P1E fall to P1 fall                | 0.814   | 0.341   |
| select fall to another select rise | 0.140   | 0.057   |

A select turns off through its direct decode (and2, xor2 or nor2, then the
and3 and buf_8) and on through the same decode plus one dlygate4sd2, so the
gap is about one dlygate4sd2 less the difference between the decode gates.
The routed reports give 0.13 to 0.14 ns for a dlygate4sd2 at the fast corner.
The typical figure of the logic bench (0.22 ns) was already under 0.3 ns.

Two dlygate4sd3 cells in series for each select, in place of the one
dlygate4sd2, were tried in a copy of the design (make ctrl, then the same
command). The gap rose to 0.972 ns slow and 0.418 ns fast, every other figure
stayed within 0.02 ns, and the logic bench gave 0 failures. One dlygate4sd3
alone gave 0.186 ns fast, which is not enough.

The rising-edge non-overlap at the fast corner (0.309 ns, and 0.301 to
0.304 ns in the copies) has almost no margin over 0.3 ns. A different
placement can take it under, so the second phase tap needs a look as well.

Fix: each select now waits for two dlygate4sd3 cells, and both phase taps
are two dlygate4sd3 cells (the second cell of each tap was a dlygate4sd2).
The flow bench (`signoff sim signoff/laboost.toml flow`) then gives the
figures below, with setup slack 0.838 ns, hold slack 0.373 ns and no route
violation. The logic bench gives 0 failures.

| figure                             | slow ns | fast ns |
|------------------------------------|---------|---------|
| P2 fall to P1 rise                 | 0.966   | 0.417   |
| P1 fall to P2 rise                 | 1.556   | 0.652   |
| P1E fall to P1 fall                | 1.089   | 0.455   |
| select fall to another select rise | 0.998   | 0.427   |

The longer taps move the end of phi2 about 0.1 ns later after CLK rises,
and the longer decode adds about 0.5 ns before the 1 V step of the trim
bench starts.
