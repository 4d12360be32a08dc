# Gain at the top trim codes

The dcgain bench ran at the nominal trim code 4 alone, while the trim procedure picks code 7 at tt. With the
mismatch draws of the clean-clone CI run of commit d8e8e68, the dcgain bench was run again at codes 0 and 4 to
7 (the sample's header with the code appended, `python3 -m laboost.dcgain`). The worst of ten samples is given
in dB, gain at zero output and at +-0.5 V.

| corner | code 0 | code 4 | code 5 | code 6 | code 7 |
|---|---|---|---|---|---|
| tt | 93.9, 84.8 | 88.1, 82.4 | 82.9, 79.1 | 79.1, 75.9 | 76.8, 73.7 |
| ss_hot | 89.3, 72.6 | 85.7, 71.5 | 84.4, 71.0 | 83.3, 70.5 | 82.2, 69.9 |
| ss_cold | 95.7, 86.7 | 93.7, 84.7 | 92.9, 84.2 | 92.2, 83.8 | 91.6, 83.5 |
| ff_cold | 97.2, 90.7 | 89.1, 84.4 | 82.3, 78.7 | 75.2, 72.3 | 70.8, 68.2 |

So the stage as trimmed at tt had 76.8 dB at zero output in its worst sample, against 80 dB.

## Cause

booster_p mirrors six times its pin current. At tt, sample 1, its output PMOS cascode went from 23 mV above its
saturation voltage at code 4 (gm/gds 15.8) to 44 mV below it at code 7 (gm/gds 4.4), and its NMOS input pair to
the edge of saturation. Its fold node must sit about 0.2 V above its output, which its common-mode loop holds
at VCP, and 0.15 V above the source of its input pair, which follows the OTA's PMOS fold node. At the higher
current both devices need more, and the fold node has no room left, most of all at tt and ff, where VCP is high.

## Fix

booster_p's DAC slices are 0.4 uA an LSB instead of 0.6 uA, with the fixed part of 1.2 uA kept, so its pin
current spans 1.2 to 4.0 uA (it reached 5.4 uA). booster_n keeps 0.6 uA an LSB, as its devices kept
their margins at code 7. The dcgain bench now runs all eight codes and reports the worst of
each gain with its code, the output common mode of the worst code, and the margins of the code with the lowest
gain at +-0.5 V (tests/test_dcgain.py). The offset stays the nominal code's.

With the new slices, `signoff sim --corner C signoff/laboost.toml dcgain` (ten samples) gives at code 7 83.6
and 79.5 dB at tt, 82.2 and 78.7 dB at ff_cold, and 83.8 and 70.9 dB at ss_hot. The loop bench at ss_cold gives
a booster_p phase margin of 51.3 degrees at code 7 (49.7 before), and booster_p's crossover over the main
loop's spans 2.06 to 3.26 over the codes. The trim bench picks code 7 at tt, 4 at ss_hot and 1 at ff_cold, and
the fastest code is code 6 at tt, 7 at ss_hot and 5 at ff_cold, with gaps of 0.01, 0.29 and 0.40 ns. The
residue at the pick at tt reads 51.4 uV, against 91.2 uV before.

The clean-clone CI run of commit 257d809 gives the gain at zero output as 83.6 dB at tt, 83.8 dB at ss_hot,
93.0 dB at ss_cold and 82.2 dB at ff_cold (worst of ten samples and eight codes, code 7 at each limiting
sample), and the gain at +-0.5 V as 70.9 dB at ss_hot, sample 7, code 7, where code 4 of the same sample reads
72.1 dB. That row stays open (note 13).
