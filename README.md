# Laboost

Laboost is the first residue stage of a 12-bit pipelined ADC on IHP SG13G2, offered as open analog IP. It is a
fully differential 1.5-bit flip-around MDAC with a gain of two, clocked at 10 MS/s from 1.2 V. Its OTA is an
NMOS-input folded cascode whose four cascodes are gain-boosted by two fully differential folded-cascode
amplifiers. A 3-bit trim of the boosting amplifiers' bias current sets their bandwidth, and a tester procedure
chooses the code.

This revision rebuilds both boosting amplifiers and the bias that feeds them, so that each mirror runs at the
ratio its fingers give, and judges every row at five corners, ff_hot (ff, 1.14 V, 105 C) among them, on the drawn
and extracted OTA core. Rows still missed are listed in section 6 with their figures. The datasheet is
doc/datasheet.md.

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

All figures below come from the clean-clone CI run of `make check` (`.ci/run`) of commit 4268a8c, unless a row
names another run. The OTA core (ota with both boosters) is simulated as drawn: Magic's extraction of the layout
with its wiring capacitance, its parallel fingers merged into one device each (`laboost/merge.py`). The bias
cell, CMFB, switches and ctrl are schematics with estimated wire loads and the kit's junction areas. Corners are
tt (1.20 V, 27 C), ss_hot (1.14 V, 105 C), ss_cold (1.14 V, -40 C), ff_cold (1.26 V, -40 C) and ff_hot (1.14 V,
105 C), with the kit's slow or fast capacitor and resistor corners beside the slow and fast transistors. The
model's rows come from the Python model whose parameters the model bench takes, at each corner, from block
simulations of the same extracted core.

The rows are listed below with the worst figure over the corners or mismatch samples at which each is judged.

| row | limit | worst figure | bench, corner | view | status |
|---|---|---|---|---|---|
| DC gain at zero output, worst of the eight codes | >= 80 dB | 81.0 dB | dcgain, ff_hot, 10 samples a corner | drawn core | met |
| DC gain at +-0.5 V output (incremental), worst of the eight codes | >= 72 dB | 70.2 dB | dcgain, ff_hot (71.0 dB at ss_hot, 80.7 dB at tt), 10 samples a corner | drawn core | missed, open |
| DC gain of the OTA core at zero output | >= 80 dB | 85.3 dB | dcgain in ota_core.toml, ss_hot | drawn core | met |
| settling of the 1 V step to 0.01 % at the trimmed code | <= 45 ns | 29.4 ns | trim, ss_hot (22.0 ns at tt) | drawn core | met |
| settling within 35 ns (stretch) | <= 35 ns | 29.4 ns | trim, ss_hot | drawn core | met |
| trimmed code against the fastest code | <= 3 ns | 6.23 ns | trim, ff_hot (0.84 ns at tt) | drawn core | missed, open |
| residue error at the trimmed code, 10 MS/s | <= 488 uV | 89.7 uV | trim, ff_hot | drawn core | met |
| residue error at typical, code 4, 10 MS/s | <= 244 uV | 41.2 uV | residue, tt | drawn core | met |
| power at 10 MS/s | <= 2.5 mW | 1.95 mW | residue, tt | drawn core | met |
| phase margin of the gain-of-two loop, every code | >= 60 deg | 86.0 deg | loop, ff_hot | drawn core | met |
| phase margin of the boosting loops, every code | >= 45 deg | 77.5 deg | loop, ff_cold | drawn core | met |
| phase margin of the boosters' common-mode loops | >= 45 deg | 56.4 deg | loop, ff_cold | drawn core | met |
| phase margin of the OTA's common-mode loop | >= 45 deg | 87.3 deg | loop, ss_cold | drawn core | met |
| P_X over the loop's GBW, lowest over the codes | >= 2.6 | 29.0 | model, ff_hot | drawn core | met |
| boosters' second pole over the loop's GBW, lowest | >= 5 | 4.04 | model, ff_hot (5.55 at ss_cold) | drawn core | missed, open |
| booster rail margin after a supply ramp | >= 100 mV | 392 mV | startup, 4 samples a corner | drawn core | met |
| output noise at 105 C across the next stage's capacitors, .noise plus kT/C (estimate), worst code | <= 200 uV | 202.8 uV | noise, ff_hot (193.1 uV at tt) | drawn core | missed, open |
| SFDR at 1 Vpp differential output, near-Nyquist input | >= 72 dBc | 95.5 dBc | model, ff_hot and ss_hot (stretch 78 dBc met) | model | met |
| model's 0.01 % settling against the transistors' at codes 0, 4 and 7 | <= 10 % | 11.7 % | agreement, ff_hot (10.7 % at tt) | model and drawn core | missed, open |
| logic bench failures and unknowns after reset | 0 | 0 and 0 | logic (Icarus, typical delays) | RTL | met |
| setup and hold slack of ctrl, slow and fast corners, 5 % derate | >= 0 ns | 0.838 and 0.373 ns | flow | routed ctrl | met |
| route violations of ctrl | 0 | 0 | flow | routed ctrl | met |
| bootswitch R_on (own row) | <= 100 ohm | 34.9 ohm | switch_ron, ss_hot | schematic | met |
| output common mode of the static bench (own row) | <= 10 mV | 7.7 mV | dcgain, ff_hot, 10 samples a corner | drawn core | met |
| PMOS source current over the tail (own row) | >= 0 uA | 10.4 uA | dcgain, ff_hot, 10 samples a corner | drawn core | met |
| area of the OTA core (reported) | none | 42,004 um2 | ota_core.toml, bounding box | layout | reported |

The model (laboost/model.py) holds the normalised closed-loop model H_n(s) of the reference paper ("A New
Modeling and Optimization of Gain-Boosted Cascode Amplifier for High-Speed and Low-Voltage Applications",
section II), carried to the gain-of-two loop through the feedback factor, with the slewing of the OTA and of the
boosting amplifier, the kick of the sampling capacitor's charge through Cf, the gain against output swing, the
switches' on-resistance against input, and kT/C noise. The model bench (laboost/model_bench.py) takes its
parameters at each corner from block simulations of the extracted core: GBW and P_X fitted to the main loop gain
and each booster's unity-gain frequency and second pole at every code (loop bench), the DC transfer, the OTA and
booster slew rates, the bootswitch R_on over the input range, the loads that the stage's switches add, and the
delay from the decision pins to the sampling capacitors. It prints every parameter, P_X and each booster's second pole over the GBW at every code (rows px_gbw and
pf2_gbw), and runs the tester's procedure on the model. The agreement bench (laboost/agreement.py) runs the same
block simulations and compares the model's 1 V step with the transistors' steps at codes 0, 4 and 7 (row
model_settle). Its SFDR records are 4096 samples of a sine at about 4.98 MHz (2039 cycles), 1 Vpp at the output,
with the decision held at zero and with the decisions following the input as the back end reads them. The
measurement (laboost/spectrum.py) has its own tests. The settling agreement is worked through in
doc/notes/27-model-settling.md.

ctrl goes through the kit's stock ORFS flow (laboost/flow.py, flow/ctrl/) at the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners with a 5 % derate. The script reads the routed timing and fails where a phase
non-overlap, the phi1e lead or the decode's break-before-make falls below 0.3 ns. The least of them is 0.417 ns,
the non-overlap from P2's fall to P1's rise at the fast corner. The flow first found the break-before-make at
0.14 and 0.06 ns, so the selects and the phase taps were lengthened (doc/notes/26-ctrl-select-break-before-make.md).
The stage with the routed ctrl and its wire capacitance (`make routed-residue`, outside CI) gives a residue error
of 30.42 uV at tt and 62.30 uV at ss_hot, against 30.21 and 62.17 uV with the synthesised netlist
(doc/routed-ctrl.md).

Four planted faults, each a patch in tests/faults/ that `signoff run` applies to a copy, must be caught: a
replica sink finger too narrow in the bias cell (row loop_cm), a bootstrap capacitor drawn 1.8 um square in place
of 18 um (row sfdr), a decision decode that follows the pins without break-before-make (row logic_bench), and body
taps without their via in the OTA core's layout (LVS, in ota_core.toml). In the CI of 4268a8c all four were caught,
the layout fault by LVS (37 PMOS devices in the layout against 35).

The layout of the OTA core, drawn by `layout/ota_core.tcl` through Magic's own device generators, is shown
below (`make layout-plot`). It has a common-centroid input pair with dummies, interdigitated or common-centroid
rows for the sources, cascodes, sinks and both boosters' pairs and fold devices, each mirror's reference in or
beside the row of its branches with the same finger, substrate and well ties in every row, and every port
labelled on metal. The two rows that share a net start with the P and the N device in turn, so that both sides
carry the same wiring (OUTP and OUTN 88.6 and 89.0 fF, XPP and XPN 133.5 and 134.6 fF, read from the extraction
in the CI of 4268a8c). The core is 353.1 by 119.0 um (42,004 um2, 77 devices). The kit's DRC finds no error, LVS
matches, and the own rule script (`make rules`, LU.b and the wide-metal spacing) finds no violation (farthest N+
area 12.5 um from a tie).

![OTA core layout](doc/layout.png)

The typical curves of the datasheet (step responses, loop gain, noise by block, gain against swing, trim table,
the model's spectrum and step) are drawn by doc/plots/curves.py (`make plots`) from a sign-off output folder.
The loop bench prints each boosting amplifier's DC gain, unity-gain frequency and second pole at every code,
and its unity-gain frequency over the GBW of the gain-of-two loop. The model's GBW is already the loop's own
(beta g_m1 / C_L), so the reference paper's optimum (section III) is a booster unity-gain frequency near that
GBW, a ratio near 1, and the DAC places code 4 near it. Over the eight codes booster_p spans 0.82 to 1.33 of the
GBW at ss_hot and 0.65 to 1.06 at ff_hot, and booster_n 0.72 to 1.08 and 0.60 to 0.91 (CI of 4268a8c). The trim
procedure picks code 7 at tt, ss_hot and ff_hot, 2 at ss_cold and 3 at ff_cold, while the fastest code of the
1 V step is 0, 0, 3, 6 and 1 there: the procedure's differences fall steadily with the code, while the settling
has its minimum inside the range (doc/notes/04-trim-pick-gap.md).

The crossings of the ranges (`make crossings`, outside CI, table in doc/crossings.md) were last run on the earlier
boosting amplifiers and have not been run again on this revision.

The findings of the design reviews, with their failing cases, fixes and covering runs, are in
doc/design_review.rst (DR1 to DR10 on the plan, SR1 to SR3 from a second review, RV1 to RV12 on the first
landing, RV13 on the drawn core, RV14 to RV20 on the drawn stage). The design failures met on the way, each with its cause and fix, are in doc/notes/.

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
| TRIM2..TRIM0 | in | booster current code k, (6 + k) x 0.5 uA into each booster's pin reference, whose quarter is the unit that every branch of that booster counts in fingers |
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
builds from source and runs `make check` with an empty HOME, then prints the open items. The job and simulation
counts follow the cores of the affinity mask, and every ngspice runs on one thread. The clean-clone CI run of
4268a8c ran on six cores (taskset -c 2-7), beside a clean-clone run of fd50770 pinned to the other two
(taskset -c 0,1 bash .ci/run). The six-core run took 61 minutes (3679 s) and exited 0: the stage's
sign-off ended SIGNOFF OPEN, with every failed row on the open list and its three planted faults caught, and the
OTA core's ended SIGNOFF PASS. The two-core run of fd50770, which differs from 4268a8c in booster_n's common-mode
range and the open list only, was still in its dcgain and trim rows after 110 minutes, so CI on two cores is not
shown to stay inside 120 minutes, and an eight-core time was not measured on this revision. The CI run of a6cc556, on the earlier circuit at four corners, took 27
minutes on eight cores.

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
figure. On this revision they are the gain at +-0.5 V in mismatch samples at ss_hot and ff_hot, the boosters'
second pole over the GBW on the extracted core (met on the schematic, 5.94 at ff_hot), the noise at ff and 105 C,
the gap between the trimmed and the fastest code at ff_hot, the model's settling agreement, the architecture's
booster DC gain, slew and headroom budgets, the crossings (not run again) and the blocks not yet drawn. The
design notes 34 to 42 record what was tried on the boosting amplifiers and why.
