# Laboost

Laboost is the first residue stage of a 12-bit pipelined ADC on IHP SG13G2, offered as open analog IP. It is a
fully differential 1.5-bit flip-around MDAC with a gain of two, clocked at 10 MS/s from 1.2 V. Its OTA is an
NMOS-input folded cascode whose four cascodes are gain-boosted by two fully differential folded-cascode
amplifiers. A 3-bit trim of the boosting amplifiers' bias current sets their bandwidth, and a tester procedure
chooses the code.

This revision runs every bench of the stage on the drawn and extracted OTA core at every corner. Most rows of
the specification are met at every trim code. The gain at +-0.5 V at ss, 105 C misses by 1.1 dB in one mismatch
sample of ten, and the Python model and the flow of ctrl are not built yet (section 6).

## 1 Design

```
 VINP/VINN ──bootswitch──┬─ Cs 2 pF ─┬─────────────┐             ┌─────── VOUTP/VOUTN
 VREFP/VCM/VREFN ─bootswitch─┘       │ top plates  │  ota_core   │  (next stage 2 pF a side)
                         ┌─ Cf 2 pF ─┤ bootswitch  ├─ ota ───────┤
 VOUTP/N ──bootswitch────┘           │ to VCMI     │ booster_n   ├── tgate reset (phi1)
                                                   │ booster_p   ├── cmfb (switched capacitor)
 IBIAS 10 uA ── bias (wide-swing cascode, booster DAC, VCMI) ◄── TRIM2..0
 CLK, RST_N, DEC_HI, DEC_LO ── ctrl (phi1, phi1e, phi2, decision decode, drivers)
```

In phi1 (CLK high) Cs and Cf sample the input on their bottom plates, and the top plates are held at VCMI by a
switch that opens first (phi1e). The OTA outputs are shorted, so each amplify phase starts from zero. In phi2
Cf is flipped onto the output and Cs is switched to VREFP, VCM or VREFN by the decision, so that
Vout = 2 Vin - D (VREFP - VREFN) with D in {-1, 0, +1}. Every switch in the signal and feedback paths is
bootstrapped, because a plain transmission gate is off near mid-supply at the slow, cold corner.

The blocks are listed below. Leaf cells are xschem schematics, typed out by `cells/draw.py` from the tables
`cells/*.cir`, which carry the reason for each device size. The two levels above them are hand-written SPICE.

| block | kind | file |
|---|---|---|
| ota | NMOS-input folded cascode | cells/ota.cir |
| booster_p, booster_n | folded-cascode boosting amplifiers with their own CMFB | cells/booster_p.cir, cells/booster_n.cir |
| cmfb | switched-capacitor CMFB of the OTA | cells/cmfb.cir |
| bias | wide-swing cascode bias, booster DAC, VCMI | cells/bias.cir |
| bootswitch, tgate | bootstrapped and plain transmission gates | cells/bootswitch.cir, cells/tgate.cir |
| ctrl | phases, decision decode and drivers, synthesised to kit cells | rtl/ctrl.sv |
| ota_core | ota with both boosters | spice/ota_core.spice |
| laboost | top level | spice/laboost.spice |

## 2 Results

All figures below come from the clean-clone CI run of `make check` (`.ci/run`) of commit 382f4d7 (the run of
257d809 gave the same figures), unless a row names another run. The OTA core (ota with both boosters) is simulated as drawn: Magic's extraction of the layout
with its wiring capacitance, its parallel fingers merged into one device each (`laboost/merge.py`). The bias
cell, CMFB, switches and ctrl are schematics with estimated wire loads and the kit's junction areas. Corners are
tt (1.20 V, 27 C), ss_hot (1.14 V, 105 C), ss_cold (1.14 V, -40 C) and ff_cold (1.26 V, -40 C), with the kit's
slow or fast capacitor and resistor corners beside the slow and fast transistors.

The rows of the specification are listed below with the worst figure over the corners or mismatch samples at
which each row is judged.

| row | limit | worst figure | bench, corner | view | status |
|---|---|---|---|---|---|
| DC gain at zero output, worst of the eight codes | >= 80 dB | 82.2 dB | dcgain, ff_cold sample 6, code 7, 10 samples a corner | drawn core | met |
| DC gain at +-0.5 V output (incremental), worst of the eight codes | >= 72 dB | 70.9 dB | dcgain, ss_hot sample 7, code 7 (79.5 dB at tt) | drawn core | missed, open |
| DC gain of the OTA core at zero output | >= 80 dB | 84.9 dB | dcgain in ota_core.toml, ss_hot | drawn core, Magic's netlist | met |
| settling of the 1 V step to 0.01 % at the trimmed code | <= 45 ns | 26.2 ns | trim, ss_hot (20.5 ns at tt, 17.0 ns at ff_cold) | drawn core | met |
| trimmed code against the fastest code | <= 3 ns | 0.40 ns | trim, ff_cold | drawn core | met |
| residue error at the trimmed code, 10 MS/s | <= 488 uV | 62.4 uV | trim, ss_hot (51.4 uV at tt) | drawn core | met |
| residue error at typical, code 4, 10 MS/s | <= 244 uV | 30.0 uV | residue, tt | drawn core | met |
| power at 10 MS/s | <= 2.5 mW | 2.15 mW | residue, tt | drawn core | met |
| phase margin of the gain-of-two loop, every code | >= 60 deg | 86.9 deg | loop, ss_hot | drawn core | met |
| phase margin of the boosting loops, every code | >= 45 deg | 51.0 deg | loop, ff_cold | drawn core, loops cut in the flat netlist | met |
| phase margin of the boosters' common-mode loops | >= 45 deg | 50.7 deg | loop, ff_cold | drawn core, loops cut in the flat netlist | met |
| phase margin of the OTA's common-mode loop | >= 45 deg | 84.8 deg | loop, ss_cold | drawn core | met |
| booster rail margin after a supply ramp | >= 100 mV | 352 mV | startup, ss_cold sample 1, 4 samples a corner | drawn core | met |
| output noise at 105 C, .noise plus kT/C (estimate), worst code | <= 200 uV | 195.8 uV | noise, ff_cold at 105 C, code 0 (189.9 uV at tt) | drawn core | met |
| SFDR (model) | >= 72 dBc | none | the model is not built | - | open |
| model settling against transistors | <= 10 % | none | the model is not built | - | open |
| logic bench failures and unknowns after reset | 0 | 0 and 0 | logic (Icarus, typical delays) | RTL | met |
| setup, hold and route of ctrl | >= 0 ns, 0 | none | the flow is not built | - | open |
| bootswitch R_on and its spread (own rows) | <= 100, <= 7 ohm | 34.9, 4.4 ohm | switch_ron, ss_hot and ss_cold | schematic | met |
| output common mode of the static benches (own rows) | <= 10 mV | 4.7 mV | dcgain, loop, noise, ff_cold | drawn core | met |
| PMOS source current over the tail (own row) | >= 0 uA | 36.1 uA | trim, ss_hot | drawn core | met |
| settling within 35 ns (stretch) | <= 35 ns | 26.2 ns | trim, ss_hot | drawn core | met |
| offset, one sigma (reported) | none | 1.48 mV | dcgain, tt, 10 samples, code 4 | drawn core | reported |
| area of the OTA core (reported) | none | 55,514 um2 | ota_core.toml, bounding box | layout | reported |

The layout of the OTA core, drawn by `layout/ota_core.tcl` through Magic's own device generators, is shown
below (`make layout-plot`). It has a common-centroid input pair with dummies, interdigitated source, cascode,
sink and booster input pairs, substrate and well ties in every row, and every port labelled on metal. The kit's
DRC finds no error, LVS matches, and the own rule script (`make rules`, LU.b and the wide-metal spacing) finds
no violation (farthest N+ area 15.4 um from a tie).

![OTA core layout](doc/layout.png)

The gain-of-two loop at tt for codes 0, 4 and 7 is plotted in doc/bode.png (doc/plots/bode.py, from the loop
bench). The loop bench prints each booster's crossover over the main loop's, the normalised bandwidth of the
reference paper (section III), where the optimum lies near a booster bandwidth equal to the main amplifier's
gain-bandwidth product, a ratio of about 2.2 here since the loop's feedback factor is about 0.45. booster_p spans
1.4 to 2.3 times the main loop's crossover over the eight codes at ss_hot (1.5 to 2.4 at tt) and booster_n 0.46
to 1.2 times. The trim procedure picks code 7 at tt, 4 at ss_hot, 2 at ss_cold and 1 at ff_cold, all on a plateau
of the settling time within 0.4 ns of the fastest code, which is code 6 at tt, 5 at ff_cold and 7 at ss_hot and
ss_cold (doc/notes/04-trim-pick-gap.md).

The stage was also run at the crossings of the ranges (`make crossings`, outside CI); the table is in
doc/crossings.md, and includes the trim bench. At ff, 1.14 V, 105 C the gain at +-0.5 V misses its row at every
code (53.5 dB at code 7) and the gain at zero output at codes 6 and 7 (74.4 dB), while the procedure picks code 4
there (84.4 dB). With slow transistors against fast passives at 105 C the noise misses (200.8 uV). These are
listed as open. The source current over the tail is 11.9 uA at ff, 1.14 V, 105 C, the lowest of the crossings.

The findings of the design reviews, with their failing cases, fixes and covering runs, are in
doc/design_review.rst (DR1 to DR10 on the plan, SR1 to SR3 from a second review, RV1 to RV12 on the first
landing, RV13 on the drawn core). The design failures met on the way, each with its cause and fix, are in doc/notes/.

## 3 Pins

The macro's pins are listed below.

| pin | direction | function |
|---|---|---|
| VINP, VINN | in | differential input, common mode VCM |
| VREFP, VREFN, VCM | in | references, VCM = VDD/2 and VREFP - VREFN = 0.5 V |
| VOUTP, VOUTN | out | residue, to the next stage's 2 pF a side |
| IBIAS | in | 10 uA into the pin |
| CLK | in | 10 MHz, 50 % duty, high for sampling (phi1) |
| RST_N | in | low holds phi1 with every reference switch off |
| DEC_HI, DEC_LO | in | thermometer decision: 00 is -1, 01 and 10 are 0, 11 is +1 |
| TRIM2..TRIM0 | in | booster current code k, (2 + k) x 0.6 uA into booster_n's reference, which it mirrors twice, and 1.2 + 0.4 k uA into booster_p's, which it mirrors six times |
| VDD, VSS | supply | 1.14 to 1.26 V |

The amplify phase ends about 1 ns after CLK rises (0.8 ns at ff_cold, 1.5 ns at ss_hot), one delay tap after
the edge. A next stage clocked by the inverted CLK, as a second copy of this macro is, therefore opens its
top-plate switches while this stage's loop is still closed. The decision pins must be valid from the middle of
phi1 to the end of phi2.

## 4 Building and checking

The project needs ngspice, xschem, Yosys (with read_slang) and the IHP SG13G2 kit under PDK_ROOT, and
`signoff`, the sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN
means that everything that failed is on the list of open items, `signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the netlists and the synthesised ctrl from source, then runs the stage at typical and prints its residue table |
| `make check` | runs the tests of the measurement code, then `signoff run` on each configuration in `signoff/` |

`.ci/run` installs the tools it uses where they are missing, checks that each can do what the project needs,
builds from source and runs `make check` with an empty HOME, then prints the open items. `make check` also
draws the OTA core, extracts it and runs the own rule script. The CI run of commit 382f4d7 on a clean clone took
29 minutes on 8 cores (1713 s), 20 of them in the rows of signoff/laboost.toml and 5 in its planted fault,
whose dcgain bench runs every code at every corner with ten samples. The run of 257d809, with the same benches,
took 25 minutes (1494 s), so the margin to the 30 minutes that CI aims at is small. The step limits of the stage transients were chosen against runs at a five times
shorter step (doc/notes/24-transient-step-limits.md).

## 5 Files

| folder | contents |
|---|---|
| cells/ | cell tables, their xschem schematics, and draw.py that types the schematics out |
| spice/ | the levels ota_core and laboost, and the ngspice start-up file |
| rtl/, flow/ | ctrl in SystemVerilog, its Yosys script and the converter to a SPICE netlist of kit cells |
| layout/ | Magic script of the OTA core, LVS reference filter, layout plot and the own rule script (LU.b, wide metal) |
| crossings/ | configuration and script of `make crossings`, outside CI |
| benches/ | ngspice benches |
| laboost/ | Python: raw-file reader, fits and measurements of the benches, trim procedure, finger merging |
| signoff/ | configurations, locked limits and the open items |
| tests/ | tests of the measurement code, with their cases |
| doc/ | design review, design notes, crossings table, layout and Bode plots |

## 6 Open items

`signoff/pending` lists every row that is not met and every part that is not built, with its reason and best
figure. The row still missed is the gain at +-0.5 V at ss_hot (70.9 dB at code 7 and 72.1 dB at code 4 of the
same sample, doc/notes/13-headroom-at-ss-hot.md, 18, 19, 23 and 25), after four recorded attempts. Not built yet
are the Python model with its SFDR row, the OpenROAD flow of ctrl and the stage with the routed ctrl, with their
planted faults. Also open are the trim range against the technique's optimum (RV5) and the two crossings that
miss rows.
