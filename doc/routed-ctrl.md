# Stage with the routed ctrl

The stage's benches simulate ctrl as its synthesised netlist of kit cells with no wire load. `make
routed-residue` (outside CI) routes ctrl through the kit's stock OpenROAD flow (`python3 -m laboost.flow
route`), writes the routed block as the same kit cells with one capacitor a net from the flow's SPEF (0.2 to
8.6 fF, `flow/routed_spice.py`), and runs the residue bench (code 4, 10 MS/s, the drawn OTA core) at tt and
ss_hot with either netlist.

The run of `make routed-residue` on commit 0707207 with this target gave the figures below. The routed wires
move the residue error by at most 0.21 uV and the power by 0.6 uW.

| corner | ctrl netlist | residue error | power |
|---|---|---|---|
| tt | synthesised | 30.21 uV | 2.1545 mW |
| tt | routed | 30.42 uV | 2.1551 mW |
| ss_hot | synthesised | 62.17 uV | 1.9547 mW |
| ss_hot | routed | 62.30 uV | 1.9552 mW |

The limits are 244 uV for the residue error at tt and 2.5 mW for the power at tt (the residue bench at ss_hot is
held to no row, and is shown for the routed wires alone). Wire resistance (some tens of ohms a net in the SPEF) is
left out of the routed netlist, since against at most 8.6 fF it adds under a picosecond.
