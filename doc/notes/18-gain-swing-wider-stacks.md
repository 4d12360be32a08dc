# Gain at swing: wider sinks and cascodes

Second attempt on the row gain_swing at ss, 105 C (note 13).

The sinks were widened from 90 to 150 um (gm/Id near 14), which lowers their Vdsat, and the triode device that
sets the sink Vds in the bias cell was widened from 0.42 to 0.65 um, so that the sink Vds fell from about 0.20
to 0.15 V and the cascodes kept the difference. The cascodes were widened (PMOS 240 to 360 um, NMOS 105 to
160 um, the bias cell's replicas to the same density) for a lower Vdsat in weak inversion.

`signoff sim --schematic --corner C signoff/laboost.toml dcgain` with ten samples gave a worst gain at
+-0.5 V of 73.4 dB at ss_hot (sample 5), 80.7 dB at ss_cold, 82.9 dB at tt and 86.6 dB at ff_cold, with the
gain at zero at least 85.4 dB and the output common mode within 7.4 mV of VCM. The same bench on the extracted
core gave 71.3 dB at ss_hot (sample 3) and 82.4 dB at tt. The nominal figure at ss_hot is 79.1 dB in both views,
so the loss is the spread of the mismatch samples, whose draws differ between the views because the extracted
core has one device a finger.

The spread comes from the sample-to-sample split of the stack. With the operating point of ss_hot, a 2 mV offset
at booster_p's input moves the gain at +0.5 and -0.5 V by -3 and +5 dB, a 1 % current step in one sink by +3
and -2 dB, and a 1 % step in one PMOS source by -2 and +2 dB. A current step in one half turns the CMFB's
correction of the common mode, which the squeezed stacks shift at the swing, into a differential current.
This change is kept. The row is met on the schematic, 1.4 dB above the limit, and missed by 0.7 dB on the
extracted core.
