# Transient step limits of the stage benches

The clean-clone CI run of commit b13e167 took 47 minutes against 30. The trim bench took 27 minutes a corner:
each code's transient ran 276 to 429 s at a 20 ps step limit, and the step limit, not the truncation error,
set the step (34 501 time points over 680 ns). The residue transient (20 ps) took 231 s and each start-up run
(100 ps) about 130 s.

The step limits are now 100 ps for the trim step and the residue transient and 1 ns for the start-up ramp.
ngspice's truncation-error control still shortens the step at every edge. The figures move far less than a
tenth of their margins:

| bench, corner | figure | 20 ps (100 ps start-up) | 100 ps (1 ns start-up) | tenth of margin |
|---|---|---|---|---|
| trim, ss_hot, code 2 (pick) | settle | 27.417 ns | 27.411 ns | 1.76 ns |
| trim, ss_hot | gap to the fastest code | 1.0724 ns | 1.0748 ns | 0.19 ns |
| trim, ss_hot, codes 0 to 7 | settle | 26.344 to 32.373 ns | 26.337 to 32.370 ns, each within 7 ps | 1.76 ns |
| trim, ss_hot, codes 0 to 7 | procedure difference | 0.42 to 17.49 uV | 0.43 to 17.48 uV, each within 0.01 uV | |
| trim, ss_hot, code 2 | residue error | 62.72 uV | 63.04 uV | 42.5 uV |
| startup, ss_hot, sample 1 | rail margin | 447.03 mV | 446.95 mV | 34.7 mV |

The 20 ps figures are from the CI run of b13e167, the others from
`signoff sim --corner ss_hot signoff/laboost.toml trim` and from the start-up deck of that CI run with its step
limit changed. The procedure still picks code 2 at ss_hot, and its tight rerun agrees.

A longer step was tried on code 2 at ss_hot. At 200 ps the settling time reads 27.391 ns and the difference
0.46 uV, and at 400 ps 27.296 ns and 0.68 uV. The 0.26 uV shift at 400 ps is more than the 0.18 uV between the
two leading codes at ss_hot (codes 2 and 7), so it could move the pick, and neither is taken.

The tight rerun of the two leading codes now halves the step limit to 50 ps beside its ten times tighter
absolute tolerances, so that a pick which hangs on the step limit fails the bench. With two simulations at
once, the trim bench at ss_hot took 790 s (codes 109 to 136 s each, residue 122 s, tight reruns 164 and
187 s at 20 ps; the 50 ps rerun is shorter). The start-up run takes 61 s.

The clean-clone CI run of commit d8e8e68 took 1026 s on 8 cores, 893 s of it in signoff/laboost.toml.
The run of commit 257d809, whose dcgain bench runs all eight trim codes (note 25), took 1494 s: 1082 s in the
rows of signoff/laboost.toml and 269 s in its planted fault, which runs the dcgain bench at every corner.
The run of commit 382f4d7, with the same benches, took 1713 s (1229 s in the rows, 318 s in the fault), which
leaves little margin to 30 minutes. The dcgain bench starts one ngspice run for each code; running the eight
codes within one run would save the repeated start-up and operating point, and has not been tried.
