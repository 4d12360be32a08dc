# Output noise above the limit

The noise bench gave 242 to 248 uV rms at 105 C over the four corners, against 200 uV. The sampled kT/C part
was 102 uV, close to its budget of 108 uV, and the amplify phase gave 219 uV at tt against its budget of
139 uV. The integrated contributions at tt, 105 C put about 46 % of the amplify-phase noise power in the
OTA's own devices, 44 % in booster_p and 9 % in booster_n. Each booster's input noise is impressed on its
cascode's source node, and above the booster's unity-gain frequency the fold node's capacitance turns that
voltage into output current. booster_p ran its input pair of 0.9/0.5 um at a few uA, so its input noise
density was high.

## Fix

The boosters got larger input pairs (booster_p 3.6/0.5 um, booster_n 12/0.5 um at one pin current) and
long-channel fold devices (L = 3 um), and then run at six (booster_p) and two (booster_n) times their pin
current with every device widened by the same factor, which also places the trim range around the main loop's
crossover (note 04) and lets booster_p slew at 50 V/us or more (note 22). The wider OTA cascodes of note 13 load the boosters with more gate capacitance, which
narrows the band in which the booster noise reaches the output.

The noise bench now runs all eight codes and includes the OTA input and wire capacitance in the kT/C term.
`signoff sim --schematic --corner C signoff/laboost.toml noise` gave, at 105 C, 193.5 uV at tt, 190.5 uV at
ss and 198.7 uV at ff, each at its worst code. At ff, 105 C about half of the output noise power is the OTA's
own, 30 % is the sampled kT/C and the rest the boosters, and the OTA's PMOS sources are the largest single
contributor. The margin at ff is under 1 %. On the drawn core the same bench gave 192.0 uV at tt, 105 C (note 17),
where cutting the fold nodes' wiring capacitance by half moved the figure by less than 1 uV.

## Attempts on the drawn core

On the drawn core, with the parallel fingers merged (`signoff sim --corner C signoff/laboost.toml noise`), the
worst code moves to code 0 and the figure at ff, 105 C is 201.0 uV (tt 195.5 uV, ss 192.2 uV): booster_p
carries 12.5 % and booster_n 6.9 % of the output noise power at code 0 against 6.2 and 4.4 % at code 7. Three
attempts are recorded for the row: the larger booster input pairs of the first landing (242 to 248 uV), the
boosters and cascodes of this note and note 18 (201.0 uV on the drawn core), and a fixed DAC part of five LSBs
instead of two, which gave 197.9 uV at ff, 105 C but cut the gain at zero output at ss_hot from 84.1 to
74.9 dB, because the boosters' own gain falls at the higher current. The last was not kept, and the row stays
in signoff/pending with 201.0 uV.

## Met with the bias levels of note 23

The bias cell of note 23 puts the sinks 13 to 25 mV above their saturation voltage and holds the fold node
below a ceiling at fast, hot corners, so the boosters' cascodes no longer sit near triode. With it the noise
bench gives 195.7 uV at ff, 105 C (worst code), 187.0 uV at ss_hot and ss_cold and 189.9 uV at
tt (`signoff sim --corner C signoff/laboost.toml noise`, drawn core). The row is met and has left the
pending list. The margin at ff is 2 %.
