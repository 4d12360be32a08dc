# Booster slew rate at code 0

The output slew rate of booster_p at code 0 was 21 V/us at tt and 18 V/us at ss_hot, against the 40 V/us of
the design review (DR8), read by the booster_slew bench, which feeds the boosters from the bias cell's DAC and
loads them with the drawn core's own cascodes. During the 1 V step the PMOS cascode gates move by about
0.14 V, so a slow booster adds several ns to the settling at the low codes.

A class-A booster slews at its tail current over its load, the cascode gates and their wires, while its
unity-gain frequency follows the input pair's gm. booster_p now mirrors six times its pin current into every
branch (every device six times as wide as at one pin current, so the current densities, gm/Id and Vdsat stay).
This moves the whole trim range up: the loop bench gives booster_p's crossover at 1.5 to 2.5 times the main
loop's at tt, and the trim bench settles the 1 V step within 21.2 to 23.2 ns at codes 1 to 7 and 27.4 ns at
code 0 at tt (schematic view).

`signoff sim --schematic --corner C signoff/laboost.toml booster_slew` gave 60.9 V/us at tt and 50.2 V/us at
ss_hot at code 0, and 121 V/us at tt at code 7. booster_n moves its NMOS cascode gates by less than 1 mV in
this step, so its slew does not enter the settling. The cost is power: the residue run at code 7 in the same
trim bench read 2.32 mW at tt against the 2.5 mW limit.
