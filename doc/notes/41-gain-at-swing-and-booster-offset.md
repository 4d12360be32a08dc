# Gain at +-0.5 V with mismatch: the boosters' offsets

With the boosting amplifiers rebuilt, the gain at +-0.5 V meets 72 dB at every nominal corner (74.5 dB at
ff_hot and 75.7 dB at ss_hot, worst of the eight codes), but the ten mismatch samples spread it by 5 to 6 dB.
Each run below is `signoff sim --corner CORNER --samples 10 --schematic signoff/laboost.toml dcgain`.

The worst sample is the same draw at both corners (sample 10), where booster_p's input offset is 6.3 mV: it
moves one OTA fold node against the other, and that side's PMOS source is left 3.3 mV above vdss while the other
keeps 10 mV. The input pair of booster_p (16/0.2 um) dominates that offset, and booster_n's (4/0.2 um) reaches
11.7 mV in sample 7.

| attempt | change | ff_hot, worst of ten | ss_hot, worst of ten | cost |
|---|---|---|---|---|
| 0 | OTA tail 56 fingers, bias XM9 0.6 um | 69.40 dB, 6 below 72 | 70.03 dB, 4 below | |
| 1 | bias XM9 0.52 and 0.45 um (more Vds for the sources) | 69.13, 68.54 dB | not run | less for the cascodes |
| 2 | booster_p input pair 32/0.4 um, booster_n 8/0.4 um | 71.88 dB, 1 below | 72.24 dB, met | booster_p's input pair 8 mV below vdss at ff_hot, code 7 |
| 3 | booster_p input pair 16/0.8 um, booster_n 8/0.4 um | 72.22 dB, met | not run | pf2_over_gbw 4.88 at ff_hot, under 5 |
| kept | booster_p input pair 16/0.2 um, booster_n 8/0.4 um | 69.48 dB, 8 below | | |

A longer booster_p input pair takes the offset down by half, but its lower Vgs lifts the tail node, and its
capacitance on the fold node takes the second pole under 5 times the GBW (the model bench at ff_hot). The kept
version meets the locked second-pole row (5.94 at ff_hot) and leaves gain_swing at ff_hot in
signoff/pending with its figure.
