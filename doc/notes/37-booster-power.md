# Booster current at code 7

After the mirrors were brought to their finger ratios, the two boosting amplifiers drew 231 uA from the supply
at ff, 105 C, code 7, against the architecture's 0.20 mA at code 7 (read from the operating point of the
static amplify phase, summing the devices that take current from VDD). The signal branches were not cut,
because booster_p's second pole at code 0 rests on the 19 units of its fold cascodes.

Fix: the reference branches run at two units instead of four (both PMOS and NMOS references of booster_p, its
sense reference, booster_n's NMOS reference), each common-mode sense tail at one unit instead of two with the
control diodes halved so that the controls keep their ratios, booster_p's fold cascode gate at one unit, and
booster_n's sinks at 20 units and its sources at 9, with 11 units through its cascodes. The two amplifiers then
draw 199.0 uA at tt, code 7, 197.9 uA at ss_hot and 205.5 uA at ff_hot (same reading). booster_p's pin current,
6.5 uA at code 7, comes from the bias cell's DAC and is counted in the bias.
