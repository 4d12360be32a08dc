# Laboost residue stage datasheet

Laboost is the first residue stage of a 12-bit pipelined ADC on IHP SG13G2, offered as open analog IP. It is a
fully differential 1.5-bit flip-around MDAC with a gain of two, clocked at 10 MS/s from 1.2 V. The OTA is an
NMOS-input folded cascode whose four cascodes are gain-boosted by two fully differential folded-cascode
amplifiers, and a 3-bit trim of the boosting amplifiers' bias current sets their bandwidth near the optimum for
settling. A short tester procedure chooses the trim code.

Of this stage only the OTA core (the OTA with both boosting amplifiers) is drawn. The bias cell, CMFB, switches
and capacitors are simulated as schematics with estimated wire loads, and ctrl as its synthesised netlist.

The boosting amplifiers and their bias were rebuilt in this revision. Sections 2, 3.4, 7 and 9 give figures of
the clean-clone CI run of commit 4268a8c (`.ci/run`, which runs `make check`: the tests, then `signoff run` on
signoff/laboost.toml and signoff/ota_core.toml), called "CI of 4268a8c" below. The tables of sections 3.3, 3.5, 4,
5, 6 and 8 still give the CI run of commit 3e4be7c, on the earlier boosting amplifiers at four corners, and are
marked so. Where the two differ, the README's results table of the CI of 4268a8c holds.

## 1 Description

### 1.1 Block diagram

The stage is drawn below.

```
 VINP/VINN ──bootswitch──┬─ Cs 2 pF ─┬─────────────┐             ┌─────── VOUTP/VOUTN
 VREFP/VCM/VREFN ─bootswitch─┘       │ top plates  │  ota_core   │  (next stage 2 pF a side)
                         ┌─ Cf 2 pF ─┤ bootswitch  ├─ ota ───────┤
 VOUTP/N ──bootswitch────┘           │ to VCMI     │ booster_n   ├── tgate reset (phi1)
                                                   │ booster_p   ├── cmfb (switched capacitor)
 IBIAS 10 uA ── bias (wide-swing cascode, booster DAC, VCMI) ◄── TRIM2..0
 CLK, RST_N, DEC_HI, DEC_LO ── ctrl (phi1, phi1e, phi2, decision decode, drivers)
```

### 1.2 Operation

While CLK is high (phi1), Cs and Cf sample the input on their bottom plates. Their top plates are held at VCMI
by a switch that opens first (phi1e), and the OTA outputs are shorted, so every amplify phase starts from zero
differential output. While CLK is low (phi2), Cf is flipped onto the output and Cs is switched to VREFP, VCM or
VREFN by the decision pins, which gives

Vout = 2 Vin - D (VREFP - VREFN), with D = -1, 0 or +1.

Every switch in the signal and feedback paths is bootstrapped, because a plain transmission gate is off near
mid-supply at the slow, cold corner. Plain transmission gates remain only in the output reset and the CMFB.

### 1.3 Blocks

The blocks of the macro are listed below.

| block | function |
|---|---|
| ota | NMOS-input folded cascode |
| booster_p | NMOS-input boosting amplifier of the PMOS cascodes, with its own common-mode loop |
| booster_n | PMOS-input boosting amplifier of the NMOS cascodes, with its own common-mode loop |
| cmfb | switched-capacitor common-mode feedback of the OTA |
| bias | wide-swing cascode bias, 3-bit booster current DAC and VCMI |
| bootswitch, tgate | bootstrapped and plain transmission gates |
| ctrl | phase generator, decision decode and switch drivers, synthesised to kit cells |

The OTA with both boosting amplifiers (ota_core) is drawn in Magic. ctrl is placed and routed by the kit's
OpenROAD flow for its timing (section 6.2). The other blocks are simulated as schematics with estimated wire
loads.

## 2 Pins

The pins of the macro are listed below in the order of the subcircuit laboost.

| pin | direction | function |
|---|---|---|
| VINP, VINN | in | differential input, common mode VCM, full scale +-0.5 V differential |
| VREFP, VREFN | in | references, VREFP - VREFN = 0.5 V centred on VCM |
| VCM | in | common-mode reference, VDD/2 |
| VOUTP, VOUTN | out | residue, loaded by the next stage's 2 pF a side |
| IBIAS | in | bias current, 10 uA into the pin |
| CLK | in | 10 MHz, 50 % duty, high for sampling (phi1) |
| RST_N | in | low holds phi1 with every reference switch off |
| DEC_HI, DEC_LO | in | thermometer-coded decision (section 6.3) |
| TRIM0, TRIM1, TRIM2 | in | booster current code k = 0 to 7, TRIM2 the most significant bit |
| VDD, VSS | supply | 1.14 to 1.26 V |

Code k sets (6 + k) x 0.5 uA into the pin reference of each boosting amplifier. A quarter of it is the unit in
which every branch of that amplifier is drawn as a count of identical fingers.

## 3 Electrical characteristics

### 3.1 Conditions

The figures are given at the five corners below. Reference levels follow the supply, so that the swing stays
centred.

| corner | transistors | resistors, capacitors | VDD | temperature | VCM | VREFP | VREFN |
|---|---|---|---|---|---|---|---|
| tt | typical | typical | 1.20 V | 27 C | 0.600 V | 0.850 V | 0.350 V |
| ss_hot | slow | wcs | 1.14 V | 105 C | 0.570 V | 0.820 V | 0.320 V |
| ss_cold | slow | wcs | 1.14 V | -40 C | 0.570 V | 0.820 V | 0.320 V |
| ff_cold | fast | bcs | 1.26 V | -40 C | 0.630 V | 0.880 V | 0.380 V |
| ff_hot | fast | bcs | 1.14 V | 105 C | 0.570 V | 0.820 V | 0.320 V |

IBIAS is 10 uA at every corner. The stage drives the next stage's 2 pF a side through its sampling switch, and
every input is fed through 50 ohm with 100 ps edges.

### 3.2 Views

In the view "extracted core", ota_core is simulated as Magic extracts it from the layout (capacitance only,
1778 fF of wiring), with the parallel fingers of each device merged into one. Bias, CMFB, switches and ctrl are
schematics with the kit's junction areas and estimated wire loads, and ctrl is its synthesised netlist of kit
cells with no wire load. The view "model" is the Python model of section 8, whose parameters come from block
simulations of the extracted core at the same corner. The view "schematic" is the bootswitch alone. "RTL" is
ctrl's SystemVerilog in Icarus with the kit cells' typical delays, and "routed ctrl" is ctrl after the kit's
OpenROAD flow, timed with its routed parasitics. The sign-off's own table labels the rows of the first three
views "on the schematic", the name it gives to every row of a configuration of kind models, while its notes list
every block except ota_core as simulated with no layout extracted.

### 3.3 Characteristics

This section gives the CI of 3e4be7c on the earlier boosting amplifiers.

The rows of the specification are listed below. Each corner's cell gives the figure and, in parentheses, its
margin to the limit (positive when met). Where a row runs mismatch samples, the cell holds the worst sample of
that corner (10 samples for the gain rows and the static common mode, 4 for start-up). A dash marks a corner at
which the row is not judged. Rows that judge "every trim code" give the worst of the eight codes. The logic and
flow rows are judged once, and the flow times the kit's slow and fast Liberty corners itself (section 6.2), so
their figures stand in the tt column.

| row | limit | tt | ss_hot | ss_cold | ff_cold | view |
|---|---|---|---|---|---|---|
| DC gain at zero output, every code (dB) | >= 80 | 83.6 (+3.6) | 83.8 (+3.8) | 93.0 (+13.0) | 82.2 (+2.2) | extracted core |
| DC gain at +-0.5 V output, incremental, every code (dB) | >= 72 | 79.5 (+7.5) | 70.8 (-1.2) | 84.3 (+12.3) | 78.7 (+6.7) | extracted core |
| settling of the 1 V step to 0.01 % at the trimmed code (ns) | <= 45 | 21.0 (+24.0) | 27.0 (+18.0) | 24.9 (+20.1) | 17.3 (+27.7) | extracted core |
| trimmed code's settling less the fastest code's (ns) | <= 3 | 0.01 (+2.99) | 0.29 (+2.71) | 0.25 (+2.75) | 0.40 (+2.60) | extracted core |
| residue error at 10 MS/s, trimmed code, offset removed (uV) | <= 488 | 51.5 (+437) | 62.2 (+426) | 37.2 (+451) | 9.5 (+478) | extracted core |
| residue error at 10 MS/s, code 4, offset removed (uV) | <= 244 | 30.2 (+214) | - | - | - | extracted core |
| power at 10 MS/s (mW) | <= 2.5 | 2.15 (+0.35) | - | - | - | extracted core |
| output noise at 105 C, .noise plus kT/C estimate, every code (uV rms) | <= 200 | 189.9 (+10.1) | 187.0 (+13.0) | 187.0 (+13.0) | 195.8 (+4.2) | extracted core |
| phase margin of the gain-of-two loop, every code (deg) | >= 60 | 87.2 (+27.2) | 86.9 (+26.9) | 88.8 (+28.8) | 87.3 (+27.3) | extracted core |
| phase margin of each boosting loop, every code (deg) | >= 45 | 54.9 (+9.9) | 58.6 (+13.6) | 51.3 (+6.3) | 51.0 (+6.0) | extracted core |
| phase margin of the boosters' common-mode loops, every code (deg) | >= 45 | 56.5 (+11.5) | 63.2 (+18.2) | 54.4 (+9.4) | 50.7 (+5.7) | extracted core |
| phase margin of the OTA's common-mode loop (deg) | >= 45 | 91.7 (+46.7) | 90.9 (+45.9) | 84.8 (+39.8) | 92.0 (+47.0) | extracted core |
| booster output distance from a rail after a supply ramp (mV) | >= 100 | 466 (+366) | 460 (+360) | 451 (+351) | 430 (+330) | extracted core |
| SFDR at 1 Vpp differential output, near-Nyquist input (dBc) | >= 72 | 96.5 (+24.5) | 95.5 (+23.5) | 97.6 (+25.6) | 97.6 (+25.6) | model |
| model's 0.01 % settling time against the transistors' (%) | <= 10 | 0.72 (+9.28) | 4.08 (+5.92) | 4.74 (+5.26) | 0.05 (+9.95) | model, extracted core |
| failures of the self-checking logic testbench | 0 | 0 (met) | - | - | - | RTL |
| outputs unknown after reset | 0 | 0 (met) | - | - | - | RTL |
| worst setup slack of ctrl, slow and fast corners (ns) | >= 0 | 0.838 (+0.838) | - | - | - | routed ctrl |
| worst hold slack of ctrl, slow and fast corners (ns) | >= 0 | 0.373 (+0.373) | - | - | - | routed ctrl |
| detailed-route violations of ctrl | 0 | 0 (met) | - | - | - | routed ctrl |

The stretch rows and the reported figures are listed below in the same form.

| row | limit | tt | ss_hot | ss_cold | ff_cold | view |
|---|---|---|---|---|---|---|
| settling within 35 ns (stretch) (ns) | <= 35 | 21.0 (+14.0) | 27.0 (+8.0) | 24.9 (+10.1) | 17.3 (+17.7) | extracted core |
| model SFDR (stretch) (dBc) | >= 78 | 96.5 (+18.5) | 95.5 (+17.5) | 97.6 (+19.6) | 97.6 (+19.6) | model |
| untrimmed input-referred offset, one sigma (mV) | reported | 1.48 | - | - | - | extracted core |
| area of ota_core, bounding box (um2) | reported | 55,514 | - | - | - | layout |

The project adds the rows below, which guard the budgets and the operating point that the rows above assume.

| row | limit | tt | ss_hot | ss_cold | ff_cold | view |
|---|---|---|---|---|---|---|
| bootswitch R_on from VREFN - 0.05 to VREFP + 0.05 V (ohm) | <= 100 | 26.5 (+73.5) | 34.9 (+65.1) | 31.4 (+68.6) | 22.0 (+78.0) | schematic |
| bootswitch R_on variation over the same range (ohm) | <= 7 | 1.87 (+5.13) | 2.82 (+4.18) | 4.39 (+2.61) | 1.19 (+5.81) | schematic |
| output common mode of the DC gain bench, from VCM (mV) | <= 10 | 3.67 (+6.33) | 3.22 (+6.78) | 2.81 (+7.19) | 4.70 (+5.30) | extracted core |
| output common mode of the noise bench, from VCM (mV) | <= 10 | 1.29 (+8.71) | 0.43 (+9.57) | 0.45 (+9.55) | 1.91 (+8.09) | extracted core |
| output common mode of the loop bench, from VCM (mV) | <= 10 | 1.29 (+8.71) | 0.43 (+9.57) | 0.45 (+9.55) | 1.91 (+8.09) | extracted core |
| PMOS source current less tail current, lowest code (uA) | >= 0 | 47.0 (+47.0) | 36.0 (+36.0) | 81.9 (+81.9) | 57.0 (+57.0) | extracted core |

The gain at +-0.5 V misses its limit at ss_hot in one sample of ten (sample 7, 70.8 dB at code 7 and 72.1 dB at
code 4, the code that the procedure picks at ss_hot). At 1.14 V and 105 C each output stack has about 0.32 V for
about 0.37 V of saturation voltage. The row stands as unmet after four recorded attempts (design note *Output
headroom at ss, 105 C*).

The noise row is an estimate, because ngspice has no periodic noise analysis. It adds the .noise of the static
amplify phase, taken across the next stage's sampling capacitors and integrated from 10 kHz to 10 GHz, to the
kT/C that the top-plate switch leaves on Cs, Cf and the top-plate parasitics. The row is judged at 105 C at each
corner's process and supply, so ss_hot and ss_cold give the same figure.

The SFDR rows are read from the model alone, and the model is held to the transistors by its settling time
(section 8). The settling agreement is taken at the code that the model's own procedure picks, which is not
always the code that the trim bench picks on the transistors.

### 3.4 Other figures

The figures below were read from the logs of the CI of 4268a8c. The loop's unity-gain frequency is the lowest over
the eight codes, and each booster's unity-gain frequency is given over the GBW of the gain-of-two loop, from code 0
to code 7. The noise bench runs every corner's transistors and passives at 105 C.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| code picked by the trim procedure | 7 | 7 | 2 | 3 | 7 |
| fastest code for the 1 V step | 0 | 0 | 6 | 1 | 3 |
| unity-gain frequency of the gain-of-two loop (MHz) | 95.9 | 75.3 | 91.1 | 121.5 | 92.3 |
| booster_p unity-gain frequency over the loop's GBW | 0.78 to 1.27 | 0.82 to 1.33 | 1.01 to 1.54 | 0.73 to 1.18 | 0.65 to 1.06 |
| booster_n unity-gain frequency over the loop's GBW | 0.69 to 1.04 | 0.72 to 1.08 | 0.84 to 1.27 | 0.66 to 0.98 | 0.60 to 0.91 |
| lowest booster DC gain over both and the codes (dB) | 43.9 | 41.8 | 43.7 | 45.3 | 38.9 |
| P_X over the loop's GBW, lowest over the codes | 36.5 | 32.0 | 47.2 | 40.0 | 29.0 |
| booster second pole over the loop's GBW, lowest | 4.57 | 4.95 | 5.55 | 4.15 | 4.04 |
| output noise at 105 C, worst code (uV rms) | 193.1 | 187.0 | 187.0 | 200.3 | 202.8 |

The reference paper's optimum ("A New Modeling and Optimization of Gain-Boosted Cascode Amplifier for High-Speed
and Low-Voltage Applications", section III) lies near a booster unity-gain frequency equal to the GBW of the loop
as modelled. The model's GBW is already that of the gain-of-two loop (beta g_m1 / C_L, the paper's A taken to
beta A), so the optimum is a ratio near 1, and the DAC's (6 + k) LSB place code 4 near it. The earlier figure of
2.2 counted the feedback factor twice.

### 3.5 Untrimmed offset

This section gives the CI of 3e4be7c on the earlier boosting amplifiers.

The trim does not act on the offset, so it is reported untrimmed. The figure is the OTA core's input-referred
offset with both boosting amplifiers, read by the DC gain bench at code 4 in each of ten mismatch samples. Only
tt is a row of the sign-off. The other corners below were read from the same run's per-sample logs.

| corner | one sigma | mean | largest magnitude |
|---|---|---|---|
| tt | 1.48 mV | 1.24 mV | 3.55 mV |
| ss_hot | 1.58 mV | 1.32 mV | 3.70 mV |
| ss_cold | 1.62 mV | 1.16 mV | 3.85 mV |
| ff_cold | 1.41 mV | 1.16 mV | 3.45 mV |

Each sample gives a close figure at every corner (sample 3 gives 3.45 to 3.85 mV), so the corners are not
independent draws. The mean of ten samples is about 2.6 standard errors from zero at tt. Whether part of it is
systematic, for example from the extracted wiring, has not been separated. At the output the offset appears
about 2.1 times larger, (Cs + Cf + Cp)/Cf with the capacitances that the noise bench reads. The residue error
rows remove it.

## 4 Typical curves

This section gives the CI of 3e4be7c on the earlier boosting amplifiers.

Every curve below is drawn by doc/plots/curves.py from the output folder of the CI of 3e4be7c, and each plot
names its bench and corner in its footnote.

### 4.1 Step response

The 1 V step is made inside a long amplify phase by flipping the decision from +1 to -1 with the input at
zero. The upper plots show the differential output at codes 0, 4 and 7 and at the picked code. The lower plots
show its distance from the final value, read 310 to 330 ns after the flip, with the 0.01 % band shaded.

![1 V step at tt and ss_hot](step.png)

### 4.2 Loop gain

The gain-of-two loop in the amplify phase is plotted below at tt for codes 0, 4 and 7 (bench loop).

![Gain-of-two loop at tt](bode.png)

### 4.3 Noise by block

The noise bench prints each generator's noise integrated over the band and no density against frequency, so
the plot gives each block's share of the output noise power at the worst code, with the total beside each bar.
Every corner is shown at its own temperature and at 105 C.

![Output noise by block](noise.png)

### 4.4 Gain against output swing

The incremental DC gain against the differential output is plotted below for the sample with the lowest gain at
+-0.5 V at tt and at ss_hot, at codes 0, 4 and 7. The curves are central differences over the DC gain bench's
coarse sweep of 20 mV steps, less its first point as in the gain rows, and they agree with the rows' fitted
gains at zero and at +-0.5 V within 0.1 dB for the codes shown. The bars mark the limits of 80 dB at zero and
72 dB at +-0.5 V. Near full swing the input difference of some samples passes through a turning point, so the
incremental gain there rises steeply before it changes sign.

![Incremental gain against output swing](gain.png)

### 4.5 Trim table

The tester's difference and the settling time of the 1 V step are plotted below against the code at every
corner, with the picked code marked.

![Trim table](trim.png)

### 4.6 Model curves

The model's output spectrum at tt is plotted below for the record that section 8.5 calls the held record (4096
samples, 2039 cycles, about 4.98 MHz).

![Model output spectrum at tt](model_spectrum.png)

The model's 1 V step at tt is plotted below beside the transistors' at the code that the model picks (code 7),
both from the flip of the decision pins.

![Model and transistor step at tt](model_step.png)

## 5 Trim procedure

This section gives the CI of 3e4be7c on the earlier boosting amplifiers.

The procedure picks the code at which the output moves least late in a long amplify phase, which is where the
boosting loops have settled their slow doublet. It is run by the tester once per part, as follows:

1. Stretch the clock so that CLK is low, and the amplify phase lasts, 100 ns.
2. Apply +0.5 V differential input (+-0.25 V a side about VCM) in the sampling phase before it.
3. Hold DEC_HI and DEC_LO high (D = +1), so that the residue is +0.5 V.
4. Read the differential output 30 ns and 90 ns after CLK falls.
5. Repeat for codes 0 to 7, and keep the code with the smallest difference between the two reads.

The trim bench runs the procedure on the whole stage at each corner. Its differences, settling times and picks
are given below.

| code | tt difference | tt settling | ss_hot difference | ss_hot settling | ss_cold difference | ss_cold settling | ff_cold difference | ff_cold settling |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.96 uV | 23.62 ns | 23.61 uV | 31.94 ns | 3.73 uV | 26.35 ns | 1.29 uV | 18.37 ns |
| 1 | 0.76 uV | 21.68 ns | 11.52 uV | 28.58 ns | 1.43 uV | 25.22 ns | **0.18 uV** | **17.35 ns** |
| 2 | 0.36 uV | 21.34 ns | 5.77 uV | 27.67 ns | **0.19 uV** | **24.95 ns** | 0.21 uV | 17.15 ns |
| 3 | 0.76 uV | 21.17 ns | 2.16 uV | 27.22 ns | 0.37 uV | 24.82 ns | 0.20 uV | 17.03 ns |
| 4 | 0.75 uV | 21.08 ns | **0.05 uV** | **26.98 ns** | 0.53 uV | 24.76 ns | 0.54 uV | 16.97 ns |
| 5 | 0.56 uV | 21.03 ns | 1.20 uV | 26.84 ns | 0.52 uV | 24.73 ns | 0.71 uV | 16.95 ns |
| 6 | 0.32 uV | 21.01 ns | 1.66 uV | 26.76 ns | 0.42 uV | 24.71 ns | 0.70 uV | 16.96 ns |
| 7 | **0.09 uV** | **21.02 ns** | 1.51 uV | 26.69 ns | 0.29 uV | 24.69 ns | 0.59 uV | 16.98 ns |

The picked code is in bold. The bench reruns the two leading codes at ten times tighter tolerances and fails if
the pick moves. Every code from 2 to 7 settles within 1.0 ns of the fastest code at every corner, so a pick
anywhere in that range meets the 3 ns row. Note that from code 1 upwards neighbouring codes differ by less than
0.5 uV at tt, while the noise bench estimates 171 uV rms of output noise at tt. The tester must therefore
average many reads of each code, and the number of reads has not been worked out.

## 6 Timing

This section gives the CI of 3e4be7c on the earlier boosting amplifiers.

### 6.1 Clock and phases

ctrl derives three phases from CLK through two delay taps without a loop, each tap two dlygate4sd3 cells of the
kit. phi2 (the amplify phase) ends one tap after CLK rises, phi1 starts one tap after that, and phi1e (the
top-plate switch) leads the end of phi1 by one tap. RST_N low forces the clock high internally, so phi1 is held
and no reference switch is on. The edges below were measured by the logic testbench on ctrl's SystemVerilog
with the kit cells' typical delays.

| edge | typical |
|---|---|
| CLK rise to the end of phi2 | 1.09 ns |
| end of phi2 to the start of phi1 (non-overlap) | 0.75 ns |
| end of phi1 to the start of phi2 (non-overlap) | 0.93 ns |
| end of phi1e to the end of phi1 (phi1e lead) | 0.84 ns |
| a select's fall to the next select's rise (break before make) | 0.80 ns at least |

The stage's benches at every corner run with the synthesised netlist of these taps. SPICE runs of the phase
generator alone at the stage's corners were made with the earlier taps (design note *Non-overlap window of the
phase generator*) and have not been run with the present ones.

### 6.2 Routed ctrl

The flow bench takes ctrl through the kit's stock OpenROAD flow and times the routed block with its SPEF at the
kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate. It fails where a
non-overlap, the phi1e lead or the break before make falls below 0.3 ns at either corner (design review, item
SR3). The run gave the figures below.

| figure | slow | fast |
|---|---|---|
| end of phi2 to the start of phi1 (non-overlap) | 0.966 ns | 0.417 ns |
| end of phi1 to the start of phi2 (non-overlap) | 1.556 ns | 0.652 ns |
| end of phi1e to the end of phi1 (phi1e lead) | 1.089 ns | 0.455 ns |
| a select's fall to another select's rise (break before make) | 0.998 ns | 0.427 ns |
| worst setup slack | 0.838 ns | 3.234 ns |
| worst hold slack | 1.259 ns | 0.373 ns |

Every gap keeps at least 0.117 ns over the 0.3 ns rule, and the route has no violation. The architecture plans
a non-overlap and a phi1e lead of about 0.5 to 1 ns each. At these Liberty corners, which lie outside the
stage's supply and temperature range, the rising-edge non-overlap and the phi1e lead fall under 0.5 ns at the
fast corner, and the falling-edge non-overlap and the phi1e lead exceed 1 ns at the slow corner. This window is
not a row of the sign-off.

The stage with the routed ctrl was run outside CI (`make routed-residue` on commit 0707207, which holds the
present ctrl) at code 4, at tt and ss_hot. The routed wires moved the residue error by at most 0.21 uV and the
power by 0.6 uW (*Stage with the routed ctrl*).

### 6.3 Decision pins

The decision pins are thermometer coded, as listed below.

| DEC_HI | DEC_LO | D | reference switched to Cs |
|---|---|---|---|
| 0 | 0 | -1 | VREFN |
| 0 | 1 | 0 | VCM |
| 1 | 0 | 0 | VCM |
| 1 | 1 | +1 | VREFP |

During phi2 the reference switches follow the pins. A select rises only after its decode has been stable for
two delay cells and falls at once, so a change of decision breaks before it makes and decode glitches never
reach a reference switch. The pins must be valid from the middle of phi1 to the end of phi2, and the sub-ADC
must hold them through phi2. From the decision pins to the sampling capacitors' bottom plates the model bench
measures an equivalent step delay of 1.00 to 1.84 ns over the corners (section 8.3).

### 6.4 Next stage

A next stage clocked by the inverted CLK, as a second copy of this macro is, ends its sampling phase when this
stage's CLK rises. Because this stage's phi2 ends one tap later, the next stage opens its top-plate switches
while this stage's loop is still closed, and the residue it holds is the settled output. The next stage must
sample on its bottom plates. The residue benches load the stage in this way and read the residue at the instant
the next stage's top-plate switches open (design note *Residue kicked before the next stage samples*).

## 7 Layout

The OTA core is drawn by layout/ota_core.tcl through Magic's own device generators and is plotted below
(`make layout-plot`). The input pair is common-centroid with dummies, the sources, cascodes, sinks and the boosters' pairs and
fold devices are interdigitated or common-centroid, the two rows that share a net start with the P and the N
device in turn, every row has substrate and well ties, and every port is labelled on metal.

![OTA core layout](layout.png)

The layout checks of the ota_core sign-off of the CI of 4268a8c are listed below.

| check | result |
|---|---|
| bounding box | 353.1 um x 119.0 um, 42,004 um2 |
| kit DRC | no violation (density rules and antenna rules not run) |
| LVS | 77 devices and 13 ports match |
| extraction | 1778 fF of wiring capacitance, no resistance |
| DC gain at zero output, extracted core alone | 85.3 dB at ss_hot, against 80 dB |
| planted fault, body taps without their via | caught by LVS |
| LU.b, every N+ area outside a well within 20 um of a substrate tie | no violation, farthest 12.5 um (133 areas) |
| wide-metal spacing of the specification, Metal1 to TopMetal2 | no violation |

The wiring of the nets that the two sides share is listed below, summed from the extraction of the same run.

| net pair | P side (fF) | N side (fF) |
|---|---|---|
| OUTP, OUTN | 88.6 | 89.0 |
| XPP, XPN | 133.5 | 134.6 |
| XNP, XNN | 61.7 | 59.7 |
| GPP, GPN | 69.4 | 67.5 |
| GNP, GNN | 54.6 | 54.4 |
| booster_p FOLDP, FOLDN | 27.3 | 27.2 |
| booster_n FOLDP, FOLDN | 23.7 | 23.7 |

The LU.b and spacing rows were read from layout/rules.py run on the GDS of the same clean clone. The bias, CMFB
and switches are not drawn yet, and the routed ctrl of section 6.2 is not assembled with the core.

## 8 Model

This section gives the CI of 3e4be7c on the earlier boosting amplifiers.

### 8.1 Contents

The Python model (laboost/model.py) follows section II of the reference paper: the boosting amplifier of its
eq. (5) and the closed loop of eq. (7), normalised to H_n(s) of eq. (9). The gain-of-two loop is mapped onto the
paper's unity-gain case through its feedback factor, so GBW is the loop's own. The model carries the fold node,
the booster's inner node and output, and the differential output of the amplify phase, and lays three
large-signal limits over them: the input pair's current saturates (slewing), the booster output slews, and the
static gain follows the core's DC transfer (gain against swing). It also holds the kick of the bottom plates'
step through Cf, the delay from the decision pins to the bottom plates, the sampling through the switch's R_on
against its input, and the kT/C noise of the sampled input, added to each sample as seeded Gaussian noise. The
model runs the tester's trim procedure of section 5 on itself and picks its own code.

### 8.2 Parameters from block simulations

The model bench (`python3 -m laboost.model_bench`, bench model) runs the block simulations below at the corner
that the sign-off hands over, on the same extracted core as the stage's benches.

| parameter | block simulation |
|---|---|
| GBW and P_X of the main amplifier | loop bench deck in the static amplify phase at every code, with the paper's loop gain fitted to the main loop from 0.1 to 4 times its unity-gain frequency and the median taken over the codes |
| booster unity-gain frequency and second pole | the same decks, each boosting loop's unity-gain frequency and phase margin, every code |
| g_m of the input pair and of the PMOS cascode, input capacitance | operating point of the same deck at code 4 |
| DC transfer | DC sweep of the same deck at code 4, 20 mV steps over +-0.56 V of drive |
| OTA slew rate | 1 V step of the static amplify phase at code 4 (benches/model_slew.sp) |
| booster slew rate | booster_p at codes 0 and 7 (benches/booster_slew.sp), interpolated over the codes |
| output and top-plate loads of the stage | the stage's switches and wire loads in their amplify-phase states (benches/model_load.sp) |
| decision delay | ctrl with the reference and sampling switches on the bottom plates (benches/model_decision.sp) |
| R_on against input | bootswitch ramp through the sign-off netlist (benches/model_ron.sp) |
| temperature and references | the corner's header |

The static bench lacks the stage's switches and wire loads, so the bench lowers the feedback factor by the top
plate's load, adds the output's load, and scales GBW and the slew rate by the change of load. Every block
simulation is one mismatch-free run.

### 8.3 Extracted parameters

The parameters that the bench printed at each corner are listed below, with the booster figures at the code that
the model picks.

| parameter | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| code picked by the model | 7 | 7 | 7 | 6 |
| GBW of the static bench (MHz) | 106.4 | 83.1 | 102.9 | 136.6 |
| GBW of the stage, with its loads (MHz) | 97.9 | 76.6 | 94.8 | 125.4 |
| P_X over the stage's GBW | 22.4 | 22.9 | 25.7 | 22.0 |
| feedback factor | 0.487 | 0.487 | 0.487 | 0.487 |
| load capacitance C_L (pF) | 4.42 | 4.83 | 4.61 | 4.03 |
| output load added by the stage, a side (fF) | 304 | 321 | 311 | 288 |
| top-plate load added by the stage, a side (fF) | 38.9 | 40.7 | 40.4 | 37.2 |
| OTA slew rate (V/us) | 149.5 | 134.5 | 114.3 | 171.2 |
| booster_p unity-gain frequency (MHz) | 309.7 | 222.3 | 412.3 | 429.0 |
| booster_p second pole (MHz) | 555 | 438 | 599 | 633 |
| booster_n unity-gain frequency (MHz) | 163.3 | 117.8 | 179.1 | 202.4 |
| booster_n second pole (MHz) | 285 | 240 | 304 | 330 |
| booster slew rate (V/us) | 125.2 | 112.3 | 140.9 | 135.4 |
| cascode g_m, code 4 (mS) | 6.22 | 5.17 | 7.14 | 7.55 |
| kick through Cf, output move per volt of ideal output move (V/V) | 0.221 | 0.202 | 0.211 | 0.242 |
| decision delay (ns) | 1.35 | 1.84 | 1.67 | 1.00 |
| largest R_on (ohm) | 26.5 | 34.9 | 31.4 | 22.0 |
| R_on variation (ohm) | 1.53 | 2.35 | 3.90 | 0.92 |
| DC transfer gain at zero output, code 4 (dB) | 92.8 | 88.3 | 95.1 | 95.4 |

The model's R_on table starts 2 ns into the ramp, about 30 mV above VREFN - 0.05 V, where R_on is lowest, so its
variation is smaller than that of the bootswitch row in section 3.3. The DC transfer gain at zero output lies
inside the range of the ten mismatch samples' gain at code 4 at every corner.

### 8.4 Settling agreement

The bench times one transistor step of the trim bench at the code that the model picks and compares the two
0.01 % settling times of the 1 V step. The results are listed below, with the trim bench's own pick beside them.

| corner | model's code | model (ns) | transistors (ns) | difference (%) | trim bench's code |
|---|---|---|---|---|---|
| tt | 7 | 20.865 | 21.017 | 0.72 | 7 |
| ss_hot | 7 | 25.603 | 26.693 | 4.08 | 4 |
| ss_cold | 7 | 23.522 | 24.692 | 4.74 | 2 |
| ff_cold | 6 | 16.967 | 16.958 | 0.05 | 1 |

The transistor settling times equal the trim bench's figures at the same codes. At tt, ss_hot and ss_cold the
model's procedure differences (0.014 to 0.70 uV) fall with the code, so the model picks code 7 there, while the
transistors' differences have their least value at codes 7, 4 and 2. At ff_cold the model has settled to about
0.1 nV by the first read at every code, so its pick rests on differences far below what a tester reads. Most of
what is left of the settling difference is the transistors' decay below about 1 mV, which slows and which the
model does not show (design note *Model settling against the transistors*).

Code 4 lies on the flat part of the model's settling against booster bandwidth: moving booster_p's f_u by -5 and
+5 % changes the model's settling time at code 4 by +0.06 and -0.05 % at tt, and by 0.08 % at most at any
corner, in the model bench of the CI run of commit a6cc556.

### 8.5 SFDR

The model runs two coherent records of 4096 samples at 10 MS/s with 2039 cycles of the input (about 4.98 MHz)
at its picked code. The held record holds D at 0 with 1 Vpp differential output and gives the SFDR rows. In the
back-end record the decisions follow the input, whose amplitude keeps the residue 10 mV inside +-0.5 V, and the
output is read as the back end sees it, (residue + D (VREFP - VREFN)) / 2. The SFDR of both records is listed
below, with the largest harmonic of the held record as laboost/spectrum.py reads it from the written record.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| SFDR of the held record (dBc) | 96.5 | 95.5 | 97.6 | 97.6 |
| SFDR of the back-end record (dBc) | 96.0 | 92.1 | 93.4 | 98.1 |
| largest harmonic of the held record (dBc) | -99.4 (2nd) | -98.3 (3rd) | -100.5 (2nd) | -100.5 (2nd) |

At every corner the largest spur of the held record lies at bin 1286, which is no harmonic, so the held record's
SFDR is set by the largest bin of the seeded kT/C noise and the distortion lies below it. ss_cold and ff_cold
share the temperature and the seed, so their noise and their SFDR are the same.

## 9 Verification status

### 9.1 Verified

The laboost sign-off of the CI of 4268a8c ended SIGNOFF OPEN, with every row that failed on the list of open items
(section 9.3). The ota_core sign-off passed, with DRC, LVS, the extraction, the core's gain row and its planted
layout fault. The following was run in the CI of 4268a8c:

- every row of the README's results table, in the view given there, at tt, ss_hot, ss_cold, ff_cold and ff_hot
- mismatch on the DC gain rows, the static common mode and the source margin (10 samples a corner) and on
  start-up (4 samples a corner)
- the trim procedure and the 10 MS/s residue at the picked code, on the whole stage at every corner
- the model at every corner, with its parameters from block simulations of the extracted core at that corner,
  and its settling against the transistors' steps at codes 0, 4 and 7 (agreement bench)
- ctrl's self-checking testbench and reset test in Icarus, and ctrl through the kit's OpenROAD flow with its
  timing at the slow and fast Liberty corners
- the four planted faults (all caught, the layout fault by LVS)

### 9.2 Not verified

The following has not been simulated or checked:

- layouts of the bias, CMFB, switches and capacitors, which are simulated as schematics with estimated wire loads
- the stage with the routed ctrl in CI
- wire resistance, density rules and antenna rules of ota_core
- the SFDR on transistors, since the SFDR rows come from the model
- mismatch on the settling, residue, loop, noise and model rows
- the crossings of the ranges on this revision's boosting amplifiers

### 9.3 Open items

The project's list of pending rows, signoff/pending, holds the following on this revision: the gain at +-0.5 V
at ss_hot and ff_hot in mismatch samples, the boosters' second pole over the GBW on the extracted core, the noise
at ff and 105 C, the gap between the trimmed and the fastest code at ff_hot, the model's settling agreement, the
booster DC gain, slew and headroom budgets of the architecture, the crossings, and the blocks not yet drawn. Each
entry gives its figure.
