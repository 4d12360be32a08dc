# Booster DC gain against the second pole

The architecture asks each boosting amplifier for at least 45 dB of DC gain at every code at ss_hot and
ff_hot. The loop bench reads it at the operating point of the gain-of-two loop. At ff, 105 C the figures are
lowest, because the kit's short devices have the least intrinsic gain there, and the gain falls with the code,
because a higher current lowers gm/Id while gds follows the current.

| attempt | change | booster_p, codes 0 to 7 | booster_n, codes 0 to 7 | second pole over GBW, code 0 |
|---|---|---|---|---|
| 1 | booster_n fold cascodes 0.5 um, booster_p output cascodes 1 um, fold sources 30 units | 43.0 to 38.8 dB | 41.7 to 40.6 dB | 5.47 (p), 7.2 (n) |
| 2 | booster_p input pair 0.5 um, fold cascodes 0.3 um, VBNC cascodes 2 um; booster_n fold cascodes 1 um | 47.2 to 41.6 dB | 43.4 to 42.5 dB | 4.04 (p), 3.39 (n) |
| 3 | booster_p input pair 16/0.5 um; booster_n sinks 1/3 um fingers | 44.9 to 40.5 dB | 42.8 to 41.3 dB | 5.27 (p), 7.0 (n) |

Each attempt was run as `signoff sim --corner ff_hot --samples 0 --schematic signoff/laboost.toml loop`.
The gain is set at the fold node, where the input pair's output conductance (gm/gds 8 at 0.2 um) and the fold
cascode's intrinsic gain (16 to 33) decide it. Each way of raising either puts capacitance on the same node:
attempt 2 gains 4 dB at code 0 and loses the second-pole row, and at code 7 the longer input pair runs out of
room (17 mV below vdss). Attempt 3 keeps the row but leaves booster_p's crossover at code 4 at 0.72 of the
GBW, and its input pair 7.5 mV above vdss.

Attempt 1 is kept. The stage's gain rows are met with it at the nominal corners (75.2 dB at +-0.5 V at
ff_hot, 76.2 dB at ss_hot, worst of the eight codes), and the 45 dB stays unmet in signoff/pending with these
figures. The scheme in which the code sets only the input pair's current and the fold sources carry a fixed
part, which holds the second pole at every code, is not tried here.
