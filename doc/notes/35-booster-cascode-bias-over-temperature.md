# Cascode bias of booster_p over temperature

booster_p's NMOS sources (pin reference, sinks, tail, the reference branches) sit at one Vds a little above
the pin reference's Vgs, so that they run at their finger ratios: the kit's NMOS gains about 5 % of current
for every 0.1 V of Vds at these lengths. That Vds follows Vgs, while vdss follows the overdrive. At ss, -40 C
the sinks keep 230 to 290 mV above vdss and the output cascodes are short, and at ff, 105 C, code 0, where
Vgs is lowest (weak inversion, gm/Id 18), the sinks are short.

| attempt | VBNC generator | sinks, ff_hot code 0 | output cascode, ss_cold code 7, -0.5 V |
|---|---|---|---|
| 1 | unit diode under a diode at 0.6 of the cascode density | 31.6 mV | 25.8 mV |
| 2 | triode at VBNC under a cascode-density diode, reference cascoded | 32.5 mV, but 13.6 mV at ff_cold code 0 and the reference cascode in triode | 59 mV |
| 3 | diode at 8/3 of the unit's density under a wider one | 45.7 mV | 15.2 mV |
| 4 | diode at 0.8 of the unit's density under one at 0.44 of the cascode width | 28.0 mV | 26.0 mV |

Each row was read from the operating point of the static amplify phase at 0 and +-0.5 V output on the
schematic. The triode of attempt 2 gives a Vds in proportion to the code's current, so code 0 loses what
code 7 gains. The density split moves the two corners in opposite directions by about the same amount, so it
places the shortfall rather than removing it.

What removed most of it was the booster's own common-mode feedback: its control needed 2.9 to 3.9 units where
the sense pair balances at 4, so the output sat 20 to 22 mV below VREF at every corner. With the sinks at 14
units the control needs 4 to 5 units, the output sits within 15 mV of VREF, and the output cascodes at ss_cold,
code 7, and the sinks at ff_hot, code 0, keep 29.7 and 31.6 mV above vdss (all cascodes at VBNC 1 um long).
