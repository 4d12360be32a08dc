# Booster DAC reference at ss, -40 C

The DAC's reference XM35 copies the 10 uA input diode with its drain held by a cascode at VCN, the OTA's NMOS
cascode gate. At ss, -40 C that put XM35 about 0.2 V below the input diode's Vds, so the DAC reference carried
3.58 uA for 4, and booster_n's slices, held by the same cascode, ran another 8 % low: the pins carried 2.52 and
2.74 uA at code 0 against 3.0 (operating point of the static amplify phase). At ff, 105 C they ran 5 to 7 %
high.

Fix: the DAC cascodes take their gate from VDG, a diode at the density of XM1 and XM45 under one at the
cascodes' density, fed from VBP. XM35 and the NMOS slices then sit at their reference's Vgs, and the reference
carries 4.05 to 4.10 uA at ss_cold, ss_hot, tt and ff_hot, with the pins within 3 to 8 % of (6 + code) times
0.5 uA. VDG is fed from VBP rather than from the DAC, which would give the DAC a state with no current.
