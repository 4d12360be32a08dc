# Pin order of the kit's inverter

The first residue and startup benches placed sg13g2_inv_1 as A Y VDD VSS.
The kit's netlist orders its pins Y A VDD VSS, so the inverter drove the
stage's CLK pin against the bench's clock source, and the next stage was
clocked by the stage's own clock. The benches now follow the kit's order,
which the ctrl netlist converter reads from the kit's file.
