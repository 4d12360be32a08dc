# Stage at ff, 1.14 V, 105 C

At the crossing of fast transistors with the low supply and the hot end (`make crossings`, doc/crossings.md),
the drawn core gives 64.3 dB of gain at zero output and 53.8 dB at +-0.5 V, the residue at code 4 reads
962 uV against 488 uV, and the noise 200.8 uV against 200 uV. At the locked fast corner (1.26 V, -40 C) the
dcgain bench gives at least 87.0 dB and 83.6 dB over its ten samples, and the trim bench a residue of 8.7 uV at
its trimmed code.

The cause has not been traced in this revision. The bench prints the stacks' saturation margins, which are the
first place to read. The case stays listed in signoff/pending under the key crossings and is not mended.

## Mended

The cause was traced in note 23: at this crossing both boosters had their output cascodes in triode, because
the cascode gate references VCP and VCN sat high where the MOS drops are small. The bias cell now holds the
fold node below a ceiling that acts only at fast, hot corners, and the sinks a step further above their
saturation voltage. The dcgain bench at this crossing gives 81.6 dB at zero output, the noise bench 195.0 uV
and the residue at code 4 274.9 uV. The gain at +-0.5 V stays short (57.2 dB), as each stack has about 0.32 V
at 1.14 V. The crossings table (doc/crossings.md) holds the figures of the last `make crossings`.

Since the dcgain bench runs all eight trim codes (note 25), `make crossings` reads the gain at zero output at
this crossing as 89.9 dB at code 0 falling to 84.4 dB at code 4 and 74.4 dB at code 7, so codes 6 and 7 miss
the row there. The trim procedure picks code 4 at this crossing. The gain at +-0.5 V reads 70.1 dB at code 0
and 53.5 dB at code 7. Both stay listed under the key crossings.

## Noise with slow transistors and fast passives

At the crossing ss, 1.14 V, 105 C with the bcs capacitor and resistor corners (ss_fast_rc), the noise bench
reads 200.8 uV against 200 uV (`make crossings`). The MIM capacitors are about 10 % smaller there (Cs and Cf
1.80 pF against 2.0 pF), which raises the sampled kT/C (110.5 uV) and widens the amplify phase's noise bandwidth
(167.7 uV). The capacitors are fixed at 2 pF by the specification, so the case is listed under the key
crossings and is not mended.
