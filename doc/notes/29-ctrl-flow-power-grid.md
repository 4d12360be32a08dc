# Power grid of the ctrl flow

The first run of the ctrl flow, with CORE_UTILIZATION, stopped in the power
grid with PDN-0185. The stock grid of the platform puts TopMetal1 stripes
2.2 um wide at a pitch of 75.6 um, 13.6 um in from the core edge, which did
not fit a core of 38.4 um. The block now has a fixed die of 125 um and a core
of 90 um.

The same run warned ODB-0383 for every cell, because `global_connect` skips
dont_touch instances, and the cells would have been left without supply. The
freeze is now lifted before the power grid step (PRE_PDN_TCL) and set again
after it (POST_PDN_TCL). The routed netlist holds the same cells, names and
types, as build/ctrl/ctrl.v, which laboost/flow.py checks on every run.
