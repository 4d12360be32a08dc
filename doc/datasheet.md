# Laboost residue stage datasheet (draft)

Laboost is the first residue stage of a 12-bit pipelined ADC on IHP SG13G2, delivered as a hard macro. It is a
fully differential 1.5-bit flip-around MDAC with a gain of two, clocked at 10 MS/s from 1.2 V. The OTA is an
NMOS-input folded cascode whose four cascodes are gain-boosted by two fully differential folded-cascode
amplifiers, and a 3-bit trim of the boosting amplifiers' bias current sets their bandwidth near the optimum for
settling. A short tester procedure chooses the trim code.

Unless a figure names another run, every figure in this datasheet comes from the clean-clone CI run of commit
7336c19 (`signoff run` on signoff/laboost.toml and signoff/ota_core.toml), called "CI of 7336c19" below. This
draft lacks the rows of the Python model and of the logic flow, which are marked "not yet measured".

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

The OTA with both boosting amplifiers (ota_core) is drawn in Magic. The other blocks are simulated as
schematics with estimated wire loads.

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
| DEC_HI, DEC_LO | in | thermometer-coded decision (section 6.2) |
| TRIM0, TRIM1, TRIM2 | in | booster current code k = 0 to 7, TRIM2 the most significant bit |
| VDD, VSS | supply | 1.14 to 1.26 V |

Code k sets (2 + k) x 0.6 uA into the reference of booster_n, which mirrors it twice, and 1.2 + 0.4 k uA into
the reference of booster_p, which mirrors it six times.

## 3 Electrical characteristics

### 3.1 Conditions

The figures are given at the four corners below. Reference levels follow the supply, so that the swing stays
centred.

| corner | transistors | resistors, capacitors | VDD | temperature | VCM | VREFP | VREFN |
|---|---|---|---|---|---|---|---|
| tt | typical | typical | 1.20 V | 27 C | 0.600 V | 0.850 V | 0.350 V |
| ss_hot | slow | wcs | 1.14 V | 105 C | 0.570 V | 0.820 V | 0.320 V |
| ss_cold | slow | wcs | 1.14 V | -40 C | 0.570 V | 0.820 V | 0.320 V |
| ff_cold | fast | bcs | 1.26 V | -40 C | 0.630 V | 0.880 V | 0.380 V |

IBIAS is 10 uA at every corner. The stage drives the next stage's 2 pF a side through its sampling switch, and
every input is fed through 50 ohm with 100 ps edges.

### 3.2 Views

In the view "extracted core", ota_core is simulated as Magic extracts it from the layout (capacitance only,
1889 fF of wiring), with the parallel fingers of each device merged into one. Bias, CMFB, switches and ctrl are
schematics with the kit's junction areas and estimated wire loads. The sign-off's own table labels these rows
"on the schematic", the name it gives to every row of a configuration of kind models, while its notes list
every block except ota_core as simulated with no layout extracted. The view "schematic" is the bootswitch alone,
and "RTL" is ctrl's SystemVerilog in Icarus with the kit cells' typical delays.

### 3.3 Characteristics

The rows of the specification are listed below. Each corner's cell gives the figure and, in parentheses, its
margin to the limit (positive when met). Where a row runs mismatch samples, the cell holds the worst sample of
that corner (10 samples for the gain rows and the static common mode, 4 for start-up). A dash marks a corner at
which the row is not judged. Rows that judge "every trim code" give the worst of the eight codes.

| row | limit | tt | ss_hot | ss_cold | ff_cold | view |
|---|---|---|---|---|---|---|
| DC gain at zero output, every code (dB) | >= 80 | 83.6 (+3.6) | 83.8 (+3.8) | 93.0 (+13.0) | 82.2 (+2.2) | extracted core |
| DC gain at +-0.5 V output, incremental, every code (dB) | >= 72 | 79.5 (+7.5) | 70.9 (-1.1) | 84.3 (+12.3) | 78.7 (+6.7) | extracted core |
| settling of the 1 V step to 0.01 % at the trimmed code (ns) | <= 45 | 20.5 (+24.5) | 26.2 (+18.8) | 24.4 (+20.6) | 17.0 (+28.0) | extracted core |
| trimmed code's settling less the fastest code's (ns) | <= 3 | 0.01 (+2.99) | 0.29 (+2.71) | 0.25 (+2.75) | 0.40 (+2.60) | extracted core |
| residue error at 10 MS/s, trimmed code, offset removed (uV) | <= 488 | 51.4 (+437) | 62.4 (+426) | 37.1 (+451) | 9.9 (+478) | extracted core |
| residue error at 10 MS/s, code 4, offset removed (uV) | <= 244 | 30.0 (+214) | - | - | - | extracted core |
| power at 10 MS/s (mW) | <= 2.5 | 2.15 (+0.35) | - | - | - | extracted core |
| output noise at 105 C, .noise plus kT/C estimate, every code (uV rms) | <= 200 | 189.9 (+10.1) | 187.0 (+13.0) | 187.0 (+13.0) | 195.8 (+4.2) | extracted core |
| phase margin of the gain-of-two loop, every code (deg) | >= 60 | 87.2 (+27.2) | 86.9 (+26.9) | 88.8 (+28.8) | 87.3 (+27.3) | extracted core |
| phase margin of each boosting loop, every code (deg) | >= 45 | 54.9 (+9.9) | 58.6 (+13.6) | 51.3 (+6.3) | 51.0 (+6.0) | extracted core |
| phase margin of the boosters' common-mode loops, every code (deg) | >= 45 | 56.5 (+11.5) | 63.2 (+18.2) | 54.4 (+9.4) | 50.7 (+5.7) | extracted core |
| phase margin of the OTA's common-mode loop (deg) | >= 45 | 91.7 (+46.7) | 90.9 (+45.9) | 84.8 (+39.8) | 92.0 (+47.0) | extracted core |
| booster output distance from a rail after a supply ramp (mV) | >= 100 | 470 (+370) | 388 (+288) | 352 (+252) | 434 (+334) | extracted core |
| SFDR at 1 Vpp differential output, near-Nyquist input (dBc) | >= 72 | not yet measured | not yet measured | not yet measured | not yet measured | model |
| model's 0.01 % settling time against the transistors' (%) | <= 10 | not yet measured | not yet measured | not yet measured | not yet measured | model |
| failures of the self-checking logic testbench | 0 | 0 (met) | - | - | - | RTL |
| outputs unknown after reset | 0 | 0 (met) | - | - | - | RTL |
| worst setup slack of ctrl, slow and fast corners (ns) | >= 0 | not yet measured | - | - | - | routed ctrl |
| worst hold slack of ctrl, slow and fast corners (ns) | >= 0 | not yet measured | - | - | - | routed ctrl |
| detailed-route violations of ctrl | 0 | not yet measured | - | - | - | routed ctrl |

The stretch rows and the reported figures are listed below in the same form.

| row | limit | tt | ss_hot | ss_cold | ff_cold | view |
|---|---|---|---|---|---|---|
| settling within 35 ns (stretch) (ns) | <= 35 | 20.5 (+14.5) | 26.2 (+8.8) | 24.4 (+10.6) | 17.0 (+18.0) | extracted core |
| model SFDR (stretch) (dBc) | >= 78 | not yet measured | not yet measured | not yet measured | not yet measured | model |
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
| PMOS source current less tail current, lowest code (uA) | >= 0 | 47.0 (+47.0) | 36.1 (+36.1) | 81.9 (+81.9) | 57.0 (+57.0) | extracted core |

The gain at +-0.5 V misses its limit at ss_hot in one sample of ten (sample 7, 70.9 dB at code 7 and 72.1 dB at
code 4, the code that the procedure picks at ss_hot). At 1.14 V and 105 C each output stack has about 0.32 V for about
0.37 V of saturation voltage. The row stands as unmet after four recorded attempts (design note *Output
headroom at ss, 105 C*).

The noise row is an estimate, because ngspice has no periodic noise analysis. It adds the .noise of the static
amplify phase, integrated from 10 kHz to 10 GHz, to the kT/C that the top-plate switch leaves on Cs, Cf and the
top-plate parasitics. The row is judged at 105 C at each corner's process and supply, so ss_hot and ss_cold give
the same figure.

### 3.4 Other figures

The figures below were read from the logs of the same run. The loop's unity-gain frequency is the lowest over
the eight codes, and the booster crossovers are given relative to the main loop's over the eight codes.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| code picked by the trim procedure | 7 | 4 | 2 | 1 |
| fastest code for the 1 V step | 6 | 7 | 7 | 5 |
| unity-gain frequency of the gain-of-two loop (MHz) | 108 | 84 | 104 | 140 |
| booster_p crossover over the main loop's | 1.54 to 2.44 | 1.40 to 2.27 | 2.06 to 3.26 | 1.68 to 2.56 |
| booster_n crossover over the main loop's | 0.48 to 1.29 | 0.46 to 1.22 | 0.56 to 1.47 | 0.51 to 1.32 |
| output noise at the corner's own temperature, worst code (uV rms) | 170.8 | 187.0 | 147.7 | 157.4 |

The reference paper's optimum lies near a booster bandwidth equal to the main amplifier's gain-bandwidth
product ("A New Modeling and Optimization of Gain-Boosted Cascode Amplifier for High-Speed and Low-Voltage
Applications", section III), which is a ratio of about 2.2 here, since the loop's feedback factor is about 0.45.

## 4 Typical curves

Every curve below is drawn by doc/plots/curves.py from the output folder of the CI of 7336c19, and each plot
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
+-0.5 V at tt and at ss_hot, at codes 0, 4 and 7. The bars mark the limits of 80 dB at zero and 72 dB at
+-0.5 V. Near full swing the input difference of some samples passes through a turning point, so the
incremental gain there rises steeply before it changes sign.

![Incremental gain against output swing](gain.png)

### 4.5 Trim table

The tester's difference and the settling time of the 1 V step are plotted below against the code at every
corner, with the picked code marked.

![Trim table](trim.png)

### 4.6 Model curves

The model's output spectrum and its 1 V step beside the transistors' are not yet measured, because the model
bench has not run. The script draws them (model_spectrum.png and model_step.png) once a run holds that bench's
output.

## 5 Trim procedure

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
| 0 | 2.51 uV | 23.10 ns | 21.04 uV | 31.22 ns | 3.46 uV | 25.80 ns | 1.19 uV | 18.00 ns |
| 1 | 0.47 uV | 21.16 ns | 9.70 uV | 27.85 ns | 1.23 uV | 24.67 ns | **0.19 uV** | **16.98 ns** |
| 2 | 0.51 uV | 20.83 ns | 4.27 uV | 26.94 ns | **0.06 uV** | **24.39 ns** | 0.20 uV | 16.77 ns |
| 3 | 0.81 uV | 20.65 ns | 0.96 uV | 26.49 ns | 0.44 uV | 24.27 ns | 0.19 uV | 16.66 ns |
| 4 | 0.75 uV | 20.56 ns | **0.86 uV** | **26.25 ns** | 0.57 uV | 24.21 ns | 0.48 uV | 16.60 ns |
| 5 | 0.55 uV | 20.51 ns | 1.84 uV | 26.11 ns | 0.55 uV | 24.17 ns | 0.61 uV | 16.58 ns |
| 6 | 0.32 uV | 20.49 ns | 2.09 uV | 26.03 ns | 0.45 uV | 24.15 ns | 0.57 uV | 16.58 ns |
| 7 | **0.12 uV** | **20.50 ns** | 1.79 uV | 25.96 ns | 0.34 uV | 24.14 ns | 0.44 uV | 16.61 ns |

The picked code is in bold. The bench reruns the two leading codes at ten times tighter tolerances and fails if
the pick moves. Every code from 2 to 7 settles within 1.0 ns of the fastest code at every corner, so a pick
anywhere in that range meets the 3 ns row. Note that neighbouring codes differ by less than 1 uV at tt, while
the noise bench estimates 171 uV rms of output noise at tt. The tester must therefore average many reads of
each code, and the number of reads has not been worked out.

## 6 Timing

### 6.1 Clock and phases

ctrl derives three phases from CLK through delay taps of two kit delay cells each, without a loop. phi2 (the
amplify phase) ends one tap after CLK rises, phi1 starts one tap after that, and phi1e (the top-plate switch)
leads the end of phi1 by one tap. RST_N low forces the clock high internally, so phi1 is held and no reference
switch is on. The edges below were measured by the logic testbench on the synthesised netlist with the kit
cells' typical delays.

| edge | typical |
|---|---|
| CLK rise to the end of phi2 | 0.91 ns |
| end of phi2 to the start of phi1 (non-overlap) | 0.57 ns |
| end of phi1 to the start of phi2 (non-overlap) | 0.75 ns |
| end of phi1e to the end of phi1 (phi1e lead) | 0.66 ns |
| a select's fall to the next select's rise (break before make) | 0.22 ns at least |

Across the corners, SPICE runs of the phase generator gave a non-overlap of 0.48 to 1.14 ns and a phi1e lead of
0.39 to 0.76 ns from ff_cold to ss_hot (design note *Non-overlap window of the phase generator*), and phi2
ends 0.8 to 1.5 ns after CLK rises (design note *Residue kicked before the next stage samples*). The window of
0.5 to 1 ns that the architecture plans for both is therefore missed by about 20 ps at ff_cold and 140 ps at
ss_hot. The stage's benches at every corner
run with this netlist. Setup, hold and route of ctrl are not yet measured, because the kit's OpenROAD flow of
ctrl is not built.

### 6.2 Decision pins

The decision pins are thermometer coded, as listed below.

| DEC_HI | DEC_LO | D | reference switched to Cs |
|---|---|---|---|
| 0 | 0 | -1 | VREFN |
| 0 | 1 | 0 | VCM |
| 1 | 0 | 0 | VCM |
| 1 | 1 | +1 | VREFP |

During phi2 the reference switches follow the pins. A select rises only after its decode has been stable for
one delay cell and falls at once, so a change of decision breaks before it makes and decode glitches never
reach a reference switch. The pins must be valid from the middle of phi1 to the end of phi2, and the sub-ADC
must hold them through phi2.

### 6.3 Next stage

A next stage clocked by the inverted CLK, as a second copy of this macro is, ends its sampling phase when this
stage's CLK rises. Because this stage's phi2 ends one tap later, the next stage opens its top-plate switches
while this stage's loop is still closed, and the residue it holds is the settled output. The next stage must
sample on its bottom plates. The residue benches load the stage in this way and read the residue at the instant
the next stage's top-plate switches open (design note *Residue kicked before the next stage samples*).

## 7 Layout

The OTA core is drawn by layout/ota_core.tcl through Magic's own device generators and is plotted below
(`make layout-plot`). The input pair is common-centroid with dummies, the sources, cascodes, sinks and booster
input pairs are interdigitated, every row has substrate and well ties, and every port is labelled on metal.

![OTA core layout](layout.png)

The layout checks of the ota_core sign-off of the same run are listed below.

| check | result |
|---|---|
| bounding box | 333.7 um x 166.4 um, 55,514 um2 |
| kit DRC | no violation (density rules and antenna rules not run) |
| LVS | 79 devices and 13 ports match |
| extraction | 1889 fF of wiring capacitance, no resistance |
| DC gain at zero output, extracted core alone | 84.9 dB at ss_hot, against 80 dB |
| LU.b, every N+ area outside a well within 20 um of a substrate tie | no violation, farthest 15.4 um (134 areas) |
| wide-metal spacing of the specification, Metal1 to TopMetal2 | no violation |

The last two rows were read from layout/rules.py run on the GDS of the same clean clone. The bias, CMFB,
switches and ctrl are not drawn yet.

## 8 Untrimmed offset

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
independent draws. The mean of ten samples is
about 2.6 standard errors from zero at tt. Whether part of it is systematic, for example from the extracted
wiring, has not been separated. At the output the offset appears about 2.1 times larger, (Cs + Cf + Cp)/Cf with
the capacitances that the noise bench reads. The residue error rows remove it.

## 9 Verification status

### 9.1 Verified

The following was verified in the CI of 7336c19:

- every row of section 3.3 that has a figure, in the view given there
- mismatch on the DC gain rows (10 samples a corner) and on start-up (4 samples a corner)
- the trim procedure and the 10 MS/s residue at the picked code, on the whole stage at every corner
- ctrl's self-checking testbench and reset test in Icarus
- DRC, LVS and the own layout rules of ota_core (section 7)
- the planted circuit fault of the stage, caught by the static common-mode row, and the planted layout fault of
  ota_core, caught by LVS.

The crossings of the ranges were run once outside CI (`make crossings`), and their results are in the crossings
table of the project (*Laboost crossings of the ranges*).

### 9.2 Not verified

The following has not been simulated or checked:

- the Python model, and with it the SFDR rows and the model's settling agreement
- the kit's OpenROAD flow of ctrl (setup, hold and route), and the stage with the routed ctrl and its wire
  parasitics
- the planted fault that moves a figure of the model, and the planted logic fault
- layouts of the bias, CMFB, switches and ctrl, which are simulated as schematics with estimated wire loads
- wire resistance, density rules and antenna rules of ota_core
- noise by a periodic analysis (the noise row is an estimate) and the number of reads that the trim procedure
  needs against the output noise
- mismatch on the settling, residue, loop and noise rows.

### 9.3 Open items

The open items listed by the project's list of pending rows are the following:

- the gain at +-0.5 V at ss_hot, 70.9 dB against 72 dB in sample 7 (section 3.3)
- the model, the flow of ctrl, the stage with the routed ctrl and their planted faults (section 9.2)
- the trim range against the technique's optimum: the fastest code is the last, code 7, at ss_hot and ss_cold
  (0.29 and 0.25 ns ahead of the pick), and inside the range at tt and ff_cold
- two crossings that miss rows. At ff, 1.14 V, 105 C the gain at zero output misses at codes 6 and 7 (74.4 dB
  at code 7, while the procedure picks code 4 at 84.4 dB) and the gain at +-0.5 V misses at every code. With
  slow transistors against fast passives at 105 C the noise is 200.8 uV rms against 200 uV.

The planned non-overlap window of section 6.1 is also missed at ff_cold and ss_hot. It is not a row of the
sign-off. The flow of ctrl, once built, is to fail where the non-overlap, the phi1e lead or the break before
make falls below 0.3 ns.
