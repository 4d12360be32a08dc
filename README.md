# Laboost

Laboost is the first residue stage of a 12-bit pipelined ADC on IHP SG13G2, offered as open analog IP. It is a
fully differential 1.5-bit flip-around MDAC with a gain of two, clocked at 10 MS/s from 1.2 V. Its OTA is an
NMOS-input folded cascode whose four cascodes are gain-boosted by two fully differential folded-cascode
amplifiers. A 3-bit trim of the boosting amplifiers' bias current sets their bandwidth, and a tester procedure
chooses the code.

This revision is the first cut of the whole stage in transistors. It works at the typical corner. Several
rows of the specification are still open, and the OTA core is not drawn yet (section 6).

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

All figures come from transistor schematics with estimated wire loads (kit wire capacitors) and the kit's
junction areas, simulated in ngspice by the named bench of `signoff/laboost.toml`. No layout has been
extracted yet. The figures below come from the CI run of `make check` on a clean clone, and each names the
bench and corner that made it.

The rows of the specification are listed below with the worst figure over the corners or mismatch samples that
each row is judged at. Corners are tt (1.20 V, 27 C), ss_hot (1.14 V, 105 C), ss_cold (1.14 V, -40 C) and
ff_cold (1.26 V, -40 C), with the kit's slow or fast capacitor and resistor corners beside the slow and fast
transistors.

| row | limit | worst figure | run (bench, corner) | status |
|---|---|---|---|---|
| DC gain at zero output | >= 80 dB | 88.1 dB | dcgain, tt, 10 mismatch samples | met |
| DC gain at +-0.5 V output | >= 72 dB | 76.6 dB | dcgain, tt, 10 mismatch samples | met |
| DC gain of the OTA core at zero output | >= 80 dB | 84.6 dB (ss_hot) | dcgain in ota_core.toml, every corner | met on the schematic, not drawn |
| settling of the 1 V step to 0.01 % at the trimmed code | <= 45 ns | 29.8 ns | trim, ss_hot (25.0 ns at tt, 26.6 ns at ss_cold, 19.6 ns at ff_cold) | met |
| trimmed code against the best code | <= 3 ns | 2.5 ns | trim, tt (1.8 ns at ff_cold, 0 at ss_hot and ss_cold) | met |
| residue error at the trimmed code, 10 MS/s | <= 488 uV | 128 uV | trim, ss_hot (49 uV at tt, 57 uV at ss_cold, 21 uV at ff_cold) | met |
| residue error at typical, code 4, 10 MS/s | <= 244 uV | 52.3 uV | residue, tt | met |
| power at 10 MS/s | <= 2.5 mW | 1.68 mW | residue, tt | met |
| phase margin of the gain-of-two loop, every code | >= 60 deg | 91.3 deg | loop, ff_cold | met |
| phase margin of the boosting loops, every code | >= 45 deg | 82.3 deg | loop, ff_cold | met |
| phase margin of the boosters' common-mode loops | >= 45 deg | 62.0 deg | loop, ff_cold | met |
| phase margin of the OTA's common-mode loop | >= 45 deg | 100.5 deg | loop, ss_cold | met |
| booster rail margin after a supply ramp | >= 100 mV | 464 mV | startup, tt, 4 mismatch samples | met |
| output noise at 105 C, .noise plus kT/C (estimate) | <= 200 uV | 248 uV | noise, ff_cold at 105 C (242 uV at tt) | missed |
| SFDR (model) | >= 72 dBc | none | the model is not built | open |
| model settling against transistors | <= 10 % | none | the model is not built | open |
| logic bench failures and unknowns after reset | 0 | 0 and 0 | logic (Icarus, typical delays) | met |
| setup, hold and route of ctrl | >= 0 ns, 0 | none | the flow is not built | open |
| bootswitch R_on and its spread (own rows) | <= 100, <= 7 ohm | 34.9, 4.4 ohm | switch_ron, ss_hot and ss_cold | met |
| offset, one sigma (reported) | none | 1.66 mV | dcgain, tt, 10 mismatch samples | reported |
| settling within 35 ns (stretch) | <= 35 ns | 29.8 ns | trim, ss_hot | met |

The loop bench also gives the gain-of-two loop's unity-gain frequency, 67 MHz at ss_hot and 87 MHz at tt. The trim
procedure picks code 7 at every corner. At tt code 6 settles 2.5 ns faster, and code 4, the nominal code of
the residue row, settles the 1 V step in 34.9 ns. One whole-stage transient of the
residue bench (503 ns at reltol 1e-5) took about 5 minutes of CPU at ss_hot, and so did the same run at tt.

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
| TRIM2..TRIM0 | in | booster current code k, I = (2 + k) x 0.6 uA to each booster |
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

`.ci/run` installs what it uses, builds from source and runs `make check` with an empty HOME, then prints the
open items. A whole CI run on a clean clone took 41 minutes on 8 cores, most of it in the four corners of the
trim bench, which is over the 30 minutes that CI aims at.

## 5 Files

| folder | contents |
|---|---|
| cells/ | cell tables, their xschem schematics, and draw.py that types the schematics out |
| spice/ | the levels ota_core and laboost, and the ngspice start-up file |
| rtl/, flow/ | ctrl in SystemVerilog, its Yosys script and the converter to a SPICE netlist of kit cells |
| benches/ | ngspice benches |
| laboost/ | Python: raw-file reader, settling time, trim procedure, loop and trim commands |
| signoff/ | configurations, locked limits and the open items |
| tests/ | tests of the measurement code, with their cases |
| doc/ | design review and design notes |

## 6 Open items

`signoff/pending` lists every row that is not met and every part that is not built, with its reason and best
figure. The main ones are the output noise (section 2), the Python model with its SFDR row, the logic bench and
flow of ctrl, the layout of the OTA core with its extracted runs, and the planted faults.
