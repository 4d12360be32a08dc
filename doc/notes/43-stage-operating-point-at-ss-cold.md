# Operating point of the stage decks at ss, -40 C

With the rebuilt boosting amplifiers the whole-stage decks stopped at ss_cold: the trim bench's step at code 0
and then its residue deck ended with "Transient op failed, timestep too small". Dynamic and true gmin stepping
and source stepping failed with a singular matrix at the bootstrap nodes (LTOPP, the switches' gate and top
nodes), and ngspice's own fallback, a transient of 100 ns steps, could not follow the switches and ended in NaN.
Whether plain stepping converged changed with small circuit edits and with the linear solver, so no circuit
change was a fix.

Fix: benches/trim_step.sp and benches/residue.sp set `optran 1 1 1 10p 100n 0`. Where the plain operating point
converges nothing changes; where it fails, the fallback runs 100 ns in 10 ps steps. The trim bench then ran at
ss_cold on the schematic and in the clean-clone CI run of 4268a8c (pick code 2, 26.5 ns). The same two lines
stand in both decks because `optran` is a control command and stage_bench.spice, which both include, holds
netlist cards only.
