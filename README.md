# Laboost

Laboost is the first residue stage of a 12-bit pipelined ADC on IHP SG13G2, offered as open analog IP. It is a
fully differential 1.5-bit flip-around MDAC with a gain of two, clocked at 10 MS/s from 1.2 V. Its OTA is an
NMOS-input folded cascode whose four cascodes are gain-boosted by two fully differential folded-cascode
amplifiers. A 3-bit trim of the boosting amplifiers' bias current sets their bandwidth, and a tester procedure
chooses the code.

This revision runs every bench of the stage on the drawn and extracted OTA core at every corner, with the
Python model of errors and noise fed by block simulations of that core, and ctrl routed through the kit's
OpenROAD flow. Every row of the specification is met except the gain at +-0.5 V at ss, 105 C, which misses by
1.2 dB in one mismatch sample of ten (section 6). The datasheet is doc/datasheet.md.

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

All figures below come from the clean-clone CI run of `make check` (`.ci/run`) of commit 3e4be7c, unless a row
names another run. The OTA core (ota with both boosters) is simulated as drawn: Magic's extraction of the layout
with its wiring capacitance, its parallel fingers merged into one device each (`laboost/merge.py`). The bias
cell, CMFB, switches and ctrl are schematics with estimated wire loads and the kit's junction areas. Corners are
tt (1.20 V, 27 C), ss_hot (1.14 V, 105 C), ss_cold (1.14 V, -40 C) and ff_cold (1.26 V, -40 C), with the kit's
slow or fast capacitor and resistor corners beside the slow and fast transistors. The model's rows come from
the Python model whose parameters the model bench takes, at each corner, from block simulations of the same
extracted core.

The rows of the specification are listed below with the worst figure over the corners or mismatch samples at
which each row is judged.

| row | limit | worst figure | bench, corner | view | status |
|---|---|---|---|---|---|
| DC gain at zero output, worst of the eight codes | >= 80 dB | 82.2 dB | dcgain, ff_cold sample 6, code 7, 10 samples a corner | drawn core | met |
| DC gain at +-0.5 V output (incremental), worst of the eight codes | >= 72 dB | 70.8 dB | dcgain, ss_hot sample 7, code 7 (79.5 dB at tt) | drawn core | missed, open |
| DC gain of the OTA core at zero output | >= 80 dB | 84.9 dB | dcgain in ota_core.toml, ss_hot | drawn core, Magic's netlist | met |
| settling of the 1 V step to 0.01 % at the trimmed code | <= 45 ns | 27.0 ns | trim, ss_hot (21.0 ns at tt, 17.3 ns at ff_cold) | drawn core | met |
| trimmed code against the fastest code | <= 3 ns | 0.40 ns | trim, ff_cold | drawn core | met |
| residue error at the trimmed code, 10 MS/s | <= 488 uV | 62.2 uV | trim, ss_hot (51.5 uV at tt) | drawn core | met |
| residue error at typical, code 4, 10 MS/s | <= 244 uV | 30.2 uV | residue, tt | drawn core | met |
| power at 10 MS/s | <= 2.5 mW | 2.15 mW | residue, tt | drawn core | met |
| phase margin of the gain-of-two loop, every code | >= 60 deg | 86.9 deg | loop, ss_hot | drawn core | met |
| phase margin of the boosting loops, every code | >= 45 deg | 51.0 deg | loop, ff_cold | drawn core, loops cut in the flat netlist | met |
| phase margin of the boosters' common-mode loops | >= 45 deg | 50.7 deg | loop, ff_cold | drawn core, loops cut in the flat netlist | met |
| phase margin of the OTA's common-mode loop | >= 45 deg | 84.8 deg | loop, ss_cold | drawn core | met |
| booster rail margin after a supply ramp | >= 100 mV | 430 mV | startup, ff_cold sample 2, 4 samples a corner | drawn core | met |
| output noise at 105 C, .noise plus kT/C (estimate), worst code | <= 200 uV | 195.8 uV | noise, ff_cold at 105 C, code 0 (189.9 uV at tt) | drawn core | met |
| SFDR at 1 Vpp differential output, near-Nyquist input | >= 72 dBc | 95.5 dBc | model, ss_hot (stretch 78 dBc met) | model | met |
| model's 0.01 % settling against the transistors' | <= 10 % | 4.7 % | model, ss_cold, code 7 (0.7 % at tt) | model and drawn core | met |
| logic bench failures and unknowns after reset | 0 | 0 and 0 | logic (Icarus, typical delays) | RTL | met |
| setup and hold slack of ctrl, slow and fast corners, 5 % derate | >= 0 ns | 0.838 and 0.373 ns | flow | routed ctrl | met |
| route violations of ctrl | 0 | 0 | flow | routed ctrl | met |
| bootswitch R_on and its spread (own rows) | <= 100, <= 7 ohm | 34.9, 4.4 ohm | switch_ron, ss_hot and ss_cold | schematic | met |
| output common mode of the static benches (own rows) | <= 10 mV | 4.7 mV | dcgain, loop, noise, ff_cold | drawn core | met |
| PMOS source current over the tail (own row) | >= 0 uA | 36.0 uA | trim, ss_hot | drawn core | met |
| settling within 35 ns (stretch) | <= 35 ns | 27.0 ns | trim, ss_hot | drawn core | met |
| offset, one sigma (reported) | none | 1.48 mV | dcgain, tt, 10 samples, code 4 | drawn core | reported |
| area of the OTA core (reported) | none | 55,514 um2 | ota_core.toml, bounding box | layout | reported |

The model (laboost/model.py) holds the normalised closed-loop model H_n(s) of the reference paper ("A New
Modeling and Optimization of Gain-Boosted Cascode Amplifier for High-Speed and Low-Voltage Applications",
section II), carried to the gain-of-two loop through the feedback factor, with the slewing of the OTA and of the
boosting amplifier, the kick of the sampling capacitor's charge through Cf, the gain against output swing, the
switches' on-resistance against input, and kT/C noise. The model bench (laboost/model_bench.py) takes its
parameters at each corner from block simulations of the extracted core: GBW and P_X fitted to the main loop gain
and each booster's unity-gain frequency and second pole at every code (loop bench), the DC transfer, the OTA and
booster slew rates, the bootswitch R_on over the input range, the loads that the stage's switches add, and the
delay from the decision pins to the sampling capacitors. It prints every parameter, runs the tester's procedure
on the model, and compares the model's 1 V step with one transistor step at the code that the model picks
(21.02 against 20.87 ns at tt, 24.69 against 23.52 ns at ss_cold). Its SFDR records are 4096 samples of a sine
at about 4.98 MHz (2039 cycles), 1 Vpp at the output, with the decision held at zero (95.5 to 97.6 dBc) and with the decisions
following the input as the back end reads them (92.1 to 98.1 dBc). At -40 C the largest spur of the first
record is a bin of the kT/C noise. The measurement (laboost/spectrum.py) has its own tests. The settling
agreement is worked through in doc/notes/27-model-settling.md.

ctrl goes through the kit's stock ORFS flow (laboost/flow.py, flow/ctrl/) at the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners with a 5 % derate. The script reads the routed timing and fails where a phase
non-overlap, the phi1e lead or the decode's break-before-make falls below 0.3 ns. The least of them is 0.417 ns,
the non-overlap from P2's fall to P1's rise at the fast corner. The flow first found the break-before-make at
0.14 and 0.06 ns, so the selects and the phase taps were lengthened (doc/notes/26-ctrl-select-break-before-make.md).
The stage with the routed ctrl and its wire capacitance (`make routed-residue`, outside CI) gives a residue error
of 30.42 uV at tt and 62.30 uV at ss_hot, against 30.21 and 62.17 uV with the synthesised netlist
(doc/routed-ctrl.md).

Four planted faults, each a patch in tests/faults/ that `signoff run` applies to a copy, must be caught: a
replica sink finger too narrow in the bias cell (row loop_cm), a bootstrap capacitor drawn 1.8 um square in place of 18 um
(row sfdr: 65.3 dBc at tt and 57.7 dBc at ss_hot), a decision decode that follows the pins without
break-before-make (row logic_bench), and body taps without their via in the OTA core's layout (LVS, in
ota_core.toml). In the CI run of 3e4be7c the bootstrap fault was not counted as caught, because at ss_cold the
model bench stopped where the faulty stage's step did not settle. Commit 486f530 gives that step its record's
span as a lower bound, and a run of the patched copy at ss_cold then read 47.7 dBc. The CI run of 486f530
gave the same figures as that of 3e4be7c and caught all three faults of the stage.

The layout of the OTA core, drawn by `layout/ota_core.tcl` through Magic's own device generators, is shown
below (`make layout-plot`). It has a common-centroid input pair with dummies, interdigitated source, cascode,
sink and booster input pairs, substrate and well ties in every row, and every port labelled on metal. The kit's
DRC finds no error, LVS matches, and the own rule script (`make rules`, LU.b and the wide-metal spacing) finds
no violation (farthest N+ area 15.4 um from a tie).

![OTA core layout](doc/layout.png)

The typical curves of the datasheet (step responses, loop gain, noise by block, gain against swing, trim table,
the model's spectrum and step) are drawn by doc/plots/curves.py (`make plots`) from a sign-off output folder.
The loop bench prints each booster's crossover over the main loop's, the normalised bandwidth of the reference
paper (section III), where the optimum lies near a booster bandwidth equal to the main amplifier's
gain-bandwidth product, a ratio of about 2.2 here since the loop's feedback factor is about 0.45. booster_p spans
1.4 to 2.3 times the main loop's crossover over the eight codes at ss_hot (1.5 to 2.4 at tt) and booster_n 0.46
to 1.2 times. The trim procedure picks code 7 at tt, 4 at ss_hot, 2 at ss_cold and 1 at ff_cold, all on a plateau
of the settling time within 0.4 ns of the fastest code, which is code 6 at tt, 5 at ff_cold and 7 at ss_hot and
ss_cold (doc/notes/04-trim-pick-gap.md). The model's own procedure picks code 7 at tt, ss_hot and ss_cold and 6
at ff_cold.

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

The amplify phase ends one delay tap after CLK rises, 1.09 ns at typical in the logic bench. A next stage
clocked by the inverted CLK, as a second copy of this macro is, therefore opens its top-plate switches while this
stage's loop is still closed. The decision pins must be valid from the middle of phi1 to the end of phi2.

## 4 Building and checking

The project needs ngspice, xschem, Yosys (with read_slang), Icarus Verilog, Magic, OpenROAD with
OpenROAD-flow-scripts (FLOW_HOME, default /opt/orfs/flow), a Python with NumPy and KLayout's module, the IHP
SG13G2 kit under PDK_ROOT, and `signoff`, the sign-off command. Only a last line of SIGNOFF PASS from `signoff
run` is a sign-off. SIGNOFF OPEN means that everything that failed is on the list of open items,
`signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the netlists, the synthesised ctrl and the drawn OTA core from source, then runs the stage at typical and prints its residue table |
| `make check` | runs the tests of the measurement code and the own layout rules, then `signoff run` on each configuration in `signoff/` |

`.ci/run` installs the tools it uses where they are missing, checks that each can do what the project needs,
builds from source and runs `make check` with an empty HOME, then prints the open items. The CI run of a6cc556 on a clean clone took 27 minutes on 8 cores (1633 s): the
rows of signoff/laboost.toml took 20 minutes and its planted faults 6, while signoff/ota_core.toml ran beside
them. It gave the same value for every row as the runs of 3e4be7c and 486f530 (1619 s), ended SIGNOFF OPEN for
the stage with the gain at +-0.5 V as its only open row, caught every planted fault, and ended SIGNOFF PASS for
the OTA core. The step limits of the stage transients were chosen against runs at a five times shorter step
(doc/notes/24-transient-step-limits.md).

The targets below run outside CI and record their results in doc/.

| command | what it does |
|---|---|
| `make plots` | draws the typical curves of the datasheet from a sign-off output folder (PLOTS_RUN, PLOTS_LABEL) |
| `make routed-residue` | routes ctrl, writes it with its wire capacitance, and runs the residue bench at tt and ss_hot with the synthesised and the routed ctrl (doc/routed-ctrl.md) |
| `make crossings` | runs the stage at the crossings of the ranges (doc/crossings.md) |
| `make layout-plot` | draws doc/layout.png from the OTA core's GDS |

## 5 Files

| folder | contents |
|---|---|
| cells/ | cell tables, their xschem schematics, and draw.py that types the schematics out |
| spice/ | the levels ota_core and laboost, and the ngspice start-up file |
| rtl/ | ctrl in SystemVerilog |
| flow/ | ctrl's Yosys script, its converter to a SPICE netlist of kit cells, the ORFS settings, SDC and timing script of the routed ctrl (flow/ctrl/), and the writer of the routed netlist with its wire capacitance |
| layout/ | Magic script of the OTA core, LVS reference filter, layout plot and the own rule script (LU.b, wide metal) |
| crossings/ | configuration and script of `make crossings`, outside CI |
| benches/ | ngspice benches, and the Icarus testbench of ctrl |
| laboost/ | Python: the model (model.py) and its bench (model_bench.py), the spectrum measurement, the trim procedure, the flow and logic benches, raw-file reader, fits and measurements of the benches, finger merging |
| signoff/ | configurations, locked limits and the open items |
| tests/ | tests of the measurement code, with their cases, and the planted faults (tests/faults/) |
| doc/ | datasheet, design review, design notes, crossings table, stage with the routed ctrl, typical curves and the script that draws them (doc/plots/curves.py) |

## 6 Open items

`signoff/pending` lists every row that is not met and every part that is not finished, with its reason and best
figure. The row still missed is the gain at +-0.5 V at ss_hot (70.8 dB at code 7 and 72.1 dB at code 4 of the
same sample, doc/notes/13-headroom-at-ss-hot.md, 18, 19, 23 and 25), after four recorded attempts. Also open are
the trim range against the technique's optimum (RV5) and the two crossings that miss rows. The DC benches'
operating point converges only by ngspice's fallback in some samples at ss_cold, and the gain fits leave out
the one point that depends on it (doc/notes/33-dc-sweep-first-point.md).
