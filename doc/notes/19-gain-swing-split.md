# Gain at swing: split and mismatch area

Third attempt on the row gain_swing at ss, 105 C (notes 13 and 18), run with
`signoff sim --schematic --corner ss_hot signoff/laboost.toml dcgain` and ten samples.

Moving the PMOS source Vds down by widening the triode device of the bias cell (0.6 to 0.75 and 0.9 um) raised
the worst sample from 73.4 to 74.1 and 74.1 dB, but left the sources 12 and 30 mV below Vdsat at zero output
and lowered the gain at zero to 84.5 and 83.2 dB. Moving the sink Vds down as well (0.65 to 0.72 um) gave
73.5 dB. Four times the area of booster_p's input pair (21.6/1 um) gave 73.1 dB, and twice the area of the sinks
(210/1.4 um, replica to match) gave 73.7 dB, each at the cost of more capacitance on a fold node.

None of these is kept: the gain is limited by the 0.32 V of each stack at 1.14 V, and the remaining gains are
smaller than the spread between the two views' mismatch draws. The row stays in signoff/pending with its best
figure on the extracted core.

## Correction

The closing paragraph above puts the limit in the 0.32 V of each stack. That was wrong: the boosted cascodes
keep their output resistance a little below vdss, and the boosting amplifiers' headroom and bias were what gave
way. Note 13 gives the corrected reading and the figures after the rebuild.
