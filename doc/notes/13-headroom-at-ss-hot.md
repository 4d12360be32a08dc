# Output headroom at ss, 105 C

The headroom budget was set at ss, -40 C, where the OTA meets it. At ss, 105 C the stacked devices need about
50 mV more: the PSP saturation voltage does not fall below about 0.15 V at 105 C even in weak inversion, so
the two devices of each stack need about 0.37 V against the 0.32 V left at 1.14 V with the outputs at
VCM +- 0.25 V. At 0.5 V differential output the cascodes lose 50 to 78 mV of margin, while the sources and
sinks sit about 10 mV above Vdsat.

The row gain_swing (72 dB at +-0.5 V, ten mismatch samples at every corner) is judged by the incremental gain
from a fit of a few mV of output at +-0.5 V, the lower side. Four attempts are recorded, one a note.

| attempt | note | change | worst gain at +-0.5 V, ss_hot |
|---|---|---|---|
| 1 | this note | larger booster input pairs (offset), CMFB node reset only while RST_N is low | 69.6 dB (schematic) |
| 2 | 18 | wider sinks and cascodes, sink Vds lowered from 0.20 to 0.15 V | 73.4 dB (schematic), 71.3 dB (extracted) |
| 3 | 19 | the split moved further toward the cascodes, and more area against mismatch | 74.1 dB (schematic), sources below Vdsat at zero |
| 4 | 23 | sinks 13 to 25 mV above Vdsat, fold node ceiling at fast, hot corners | 71.5 dB (extracted, CI run of d8e8e68) |

Since note 25 the row is judged at every trim code. The CI run of commit 257d809 gives 70.9 dB at ss_hot,
sample 7, code 7, against 72.1 dB at code 4 of the same sample.

## Attempt 1

The booster input pairs were enlarged (booster_p 3.6/0.5 um, booster_n 12/0.5 um at one pin current), so
that the booster offsets, which move each cascode's source node, fell to within +-3.9 mV. The CMFB reset
switch now acts only while RST_N is low, so the output common mode of the static benches stays within 10 mV of
VCM. `signoff sim --corner ss_hot signoff/laboost.toml dcgain` (ten samples) then gave 69.6 dB at sample 5,
with the NMOS cascode of the low output 74 mV and the PMOS cascode of the high output 50 mV below Vdsat.

## Correction

The limit named above is not the stacks' own. A gain-boosted cascode keeps its output resistance a little
below vdss: at ss_hot, +0.5 V, code 7 the cascodes sat at 3.3 to 3.7 thermal voltages with gm/gds 5.5 and 6.0,
and a hand model of the boosted stack gave 85.3 dB at zero against 84.9 simulated. What gave way was the
boosting amplifiers' own headroom and bias (review items RV14 to RV17). With both amplifiers rebuilt (notes 34
to 39), `signoff sim --corner ss_hot --samples 0 --schematic signoff/laboost.toml dcgain` gives 75.7 dB at
+-0.5 V, worst of the eight codes, and with ten samples the row is met at ss_hot when the boosters' input pairs
are larger (note 41). The row is therefore within reach and is not called out of reach.
