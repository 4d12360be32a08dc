# Trim pick far from the fastest code

With 1 uA a trim step, the trim bench at tt gave the fastest 0.01 %
settling at code 3 (22.0 ns). Codes 4 to 7 overshot by 0.3 to 0.9 mV and
settled in about 25.5 ns. The procedure's difference between 30 and 90 ns
falls as the boosters get faster, so it picked code 7, 3.4 ns slower than
code 3, against the 3 ns limit.

The boosters were too fast for the main loop, so the optimum sat low in
the code range. The DAC step is now 0.6 uA, which moves the optimum to
codes 6 and 7. At tt the procedure picks code 7 (24.9 ns) and the fastest
is code 6 (22.3 ns), a gap of 2.6 ns. Code 4 now settles the 1 V step in
35 ns, still on the slow side of the optimum.

## Trim range on the plateau

At the first landing the procedure picked code 7 at every corner, and at ss_hot the stage stood on a cliff:
codes 0 and 1 never settled the 1 V step. The loop bench put the booster loops' crossover at about half of the
main loop's at code 7. booster_p now mirrors six and booster_n two times the DAC current, which puts their
crossovers at 1.5 to 2.5 (booster_p) and 0.6 to 1.5 (booster_n) times the main loop's over the eight codes at
tt (`signoff sim --schematic --corner tt signoff/laboost.toml loop`).

The trim bench (`signoff sim --schematic --corner C signoff/laboost.toml trim`, final value 310 to 330 ns
after the flip) then gives:

| code | settle, tt | settle, ss_hot | difference, tt | difference, ss_hot |
|---|---|---|---|---|
| 0 | 27.36 ns | 36.10 ns | 5.1 uV | 59.2 uV |
| 1 | 23.24 ns | 31.00 ns | 0.4 uV | 14.1 uV |
| 2 | 22.12 ns | 29.16 ns | 2.1 uV | 2.5 uV |
| 3 | 21.64 ns | 28.29 ns | 2.3 uV | 1.6 uV |
| 4 | 21.40 ns | 27.84 ns | 1.9 uV | 2.5 uV |
| 5 | 21.27 ns | 27.54 ns | 1.3 uV | 2.0 uV |
| 6 | 21.21 ns | 27.32 ns | 0.7 uV | 0.9 uV |
| 7 | 21.16 ns | 27.14 ns | 0.3 uV | 0.4 uV |

The procedure picks code 7 at both corners, which is also the fastest, so the gap is zero, and every code
settles within 45 ns. From code 3 up the settling time is within 0.7 ns of the fastest: the main loop sets it,
and the doublet no longer does. The fastest code is still the last one, by 0.05 ns at tt and 0.18 ns at
ss_hot, so the optimum of the technique lies above the range. Moving it inside codes 1 to 6 needs still more
booster current, which the power row (2.32 mW at tt, code 7) does not allow. This stays open.

On the drawn core, in the clean-clone CI run of `make check` (bench trim, signoff/laboost.toml), the procedure
picks code 7 at tt (20.85 ns), code 2 at ss_hot (27.42 ns), code 3 at ss_cold (24.65 ns) and code 1 at ff_cold
(17.32 ns), with gaps to the fastest code of 0, 1.07, 0.24 and 0.38 ns. The fastest code is code 4 at ff_cold,
inside the range, and code 7 at the other corners, within 0.5 ns of codes 4 to 6. Every code settles within
45 ns at every corner, the slowest being code 0 at ss_hot (32.37 ns).

With the bias levels of note 23, the clean-clone CI run of commit d8e8e68 gives the following picks. The
procedure picks code 7 at tt (20.57 ns), 4 at ss_hot (26.15 ns), 2 at ss_cold (24.39 ns) and 3 at ff_cold
(16.64 ns), with gaps to the fastest code of 0.03, 0.27, 0.25 and 0.03 ns. The fastest code is now inside the
range at tt (code 5) and ff_cold (code 4), and still code 7 at ss_hot and ss_cold, where codes 4 to 6 are within
0.27 ns of it. The slowest code at any corner is code 0 at ss_hot (31.22 ns).

With booster_p's DAC step narrowed to 0.4 uA (note 25), the clean-clone CI run of commit 257d809 picks code 7 at
tt (20.50 ns), 4 at ss_hot (26.25 ns), 2 at ss_cold (24.39 ns) and 1 at ff_cold (16.98 ns), with gaps of 0.01,
0.29, 0.25 and 0.40 ns. The fastest code is code 6 at tt and 5 at ff_cold, inside the range, and code 7 at
ss_hot and ss_cold.
