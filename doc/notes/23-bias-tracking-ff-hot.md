# Fold node and sink levels at ff, 1.14 V, 105 C

The bias cell now holds the PMOS fold node below a ground-referenced ceiling and puts the NMOS sinks a step
further above their saturation voltage. This mends the gain at zero output at the crossing ff, 1.14 V, 105 C
(note 09), from 64.3 to 81.6 dB, and leaves the worst of ten samples at every locked corner at or above
its earlier figure.

## 1. Cause

The margins below were read from the operating point of the dcgain deck at zero drive, with the unchanged
cell, at ss_hot (extracted core) and at ff_hot_low (drawn core, crossings/crossings.toml). Each figure is
Vds - Vdsat in mV, with the intrinsic gain gm/gds in parentheses.

| device | ss_hot | ff_hot_low |
|---|---|---|
| OTA PMOS source (xm4) | +16.0 (14.3) | +7.9 (13.5) |
| OTA NMOS sink (xm10) | -14.1 (10.0) | -3.5 (12.2) |
| OTA PMOS cascode (xm6) | +198 (36.3) | +201 (37.9) |
| OTA NMOS cascode (xm8) | +246 (14.5) | +230 (14.8) |
| booster_p output cascode (XM5) | +38.8 (21.6) | -112.7 (1.4) |
| booster_p input pair (XM1, XM2) | +22.1 (11.4) | -80.2 (2.5) |
| booster_n output cascode (XM5) | +26.9 (15.3) | -66.5 (3.3) |

The OTA's own sources and sinks are not the cause, since ss_hot gives 85.7 dB with its sinks further below
Vdsat. At ff_hot_low both boosters have their output cascodes in triode, and booster_p its input pair as well,
so the cascodes of the OTA are hardly boosted.

Booster_p holds its output common mode at VCP. Its own fold node sits 0.43 to 0.45 V below VDD at 105 C and
its output cascode needs about 0.2 V, so VCP must stay below about 0.48 V at 1.14 V. The fold node of the OTA
sits at VCP plus the Vsg of the PMOS cascode, which is 0.46 V at ss_hot and 0.36 V at ff_hot_low. The source
reference (XM8, XM9) gave VCP = 0.466 V at ss_hot and 0.571 V at ff_hot_low. Booster_n holds its output at
VCN, the sink Vds plus the Vgs of the NMOS cascode, and at ff_hot_low the small Vgs leaves its output cascode
66 mV short.

A reference that tracks the source's Vdsat cannot remove this. Every MOS drop at a fixed current is about
0.1 V smaller at ff than at ss, whereas the VCP that booster_p needs at ff, 105 C is within 10 mV of the VCP
that the PMOS cascodes need for their swing at ss, 105 C. A uniform shift pays for the gain at ff with the
swing at ss, as the first rows of the table in section 2 show.

## 2. Variants

Each variant was netlisted on its own with cells/draw.py and xschem as in the Makefile, and simulated with a
copy of the configuration whose bias cell points at that netlist:
`signoff sim --samples 0 --corner C --out DIR COPY.toml dcgain`, with COPY the copy of
crossings/crossings.toml for ff_hot_low and of signoff/laboost.toml for ss_hot. The table below gives the
nominal figures in dB.

| variant | ff_hot_low gain at zero | ss_hot gain at zero | ss_hot gain at +-0.5 V |
|---|---|---|---|
| unchanged cell | 64.3 | 85.7 | 77.2 |
| XM9 0.6 to 0.45 um | 69.9 | 86.7 | 74.4 |
| XM9 0.6 to 0.35 um | 74.7 | 86.2 | 68.5 |
| XM9 0.6 to 0.28 um | 77.5 | 83.6 | 59.9 |
| XM12 0.65 to 0.5 um | 64.9 | 87.0 | 77.7 |
| XM12 0.65 to 0.4 um | 65.1 | 87.4 | 77.4 |
| XM9 0.28 um and XM12 0.4 um | 82.8 | 85.2 | 60.0 |
| XM9 0.4/0.2 um, XM12 0.5 um | 67.3 | 88.1 | 76.3 |
| booster_p current 17 % lower (XM37 halved) | 68.6 | | |
| source and sink replicas at their own gate voltage, near the edge of saturation, with a triode step | 64.8 to 80.5 | 86.1 to 87.7 | 63.6 to 77.0 |
| ceiling on VCP, one weak-inversion diode on one base diode (best) | 80.3 | 87.3 | 77.6 |
| ceiling on PCS, one weak-inversion diode on three base diodes, 11 and 64 um (kept) | 81.6 | 87.1 | 77.7 |

The edge-of-saturation replicas are ill-conditioned, as a few per cent of current ratio moved the source Vds
by tens of mV between corners. A DC sweep of the VCP ceiling alone showed that its weak-inversion diode needs
about 0.22 V to go from 0.05 to 4 uA, which one base diode does not separate from ss to ff. It drew 0.16 uA at
ss_hot and moved the sources there by 3.7 mV. With three base diodes on PCS the kept ceiling draws 55 nA at
ss_hot and 5.5 uA at ff_hot_low.

## 3. Kept cell

XM12 is 0.5 um wide instead of 0.65 um, and XM44 to XM48 form the ceiling on PCS. At zero output the nominal
margins over Vdsat are as follows, in mV.

| corner | tt | ss_hot | ss_cold | ff_cold | ff_hot_low |
|---|---|---|---|---|---|
| sources (xm4) | 19.3 | 17.3 | 21.2 | 28.5 | 100.4 |
| sinks (xm10) | 22.0 | 19.7 | 13.1 | 24.5 | 22.2 |

The ceiling draws 0.1 uA at tt and 0.7 uA at ff_cold, which moves the sources there by 2 and 12 mV. The
stack's bias device XM44 is in triode at ss_cold, where the ceiling is off.

The locked corners were run with `signoff sim -j 2 --samples 10 --corner C --out DIR COPY.toml dcgain`. The table gives the worst sample of each row.

| corner | gain at zero, before | after | gain at +-0.5 V, before | after | common mode, before | after |
|---|---|---|---|---|---|---|
| tt | 87.86 dB | 88.07 dB | 80.90 dB | 82.38 dB | 5.81 mV | 3.36 mV |
| ss_hot | 84.06 dB | 85.73 dB | 71.42 dB | 71.49 dB | 5.18 mV | 2.46 mV |
| ss_cold | 91.86 dB | 93.73 dB | 80.92 dB | 84.67 dB | 4.40 mV | 2.69 mV |
| ff_cold | 87.00 dB | 89.07 dB | 83.59 dB | 84.43 dB | 6.75 mV | 4.15 mV |
| ff_hot_low, nominal | 64.26 dB | 81.56 dB | 53.78 dB | 57.18 dB | 1.98 mV | 1.95 mV |

The five added devices shift every later mismatch draw of the deck, so a sample of the new cell is not the
same draw as the sample of that number before. At ss_hot, 30 samples gave a gain at +-0.5 V of 74.41 dB mean
(1.81 dB standard deviation, lowest 70.94 dB, five samples under 72 dB) before and 74.69 dB mean (1.60 dB,
lowest 70.39 dB, two under 72 dB) after, and a gain at zero of 85.55 and 87.11 dB mean. The gain at
+-0.5 V at ss_hot stays on the pending list. At ff_hot_low it stays short, as each stack has about 0.32 V there.

The other benches gave the following figures with the kept cell.

| bench and corner | before | after |
|---|---|---|
| noise, ff_cold at 105 C | 201.0 uV | 195.7 uV |
| noise, ss_hot | 192.2 uV | 187.0 uV |
| noise, ff_hot_low, nominal | 200.8 uV (note 09) | 195.0 uV |
| residue at code 4, ff_hot_low, nominal | 962 uV (note 09) | 274.9 uV |
| loop, ss_cold, loop_pm | 89.27 deg | 88.96 deg |
| loop, ss_cold, boost_pm | 49.73 deg | 49.72 deg |
| loop, ss_cold, boost_cm_pm | 56.51 deg | 54.37 deg |
| loop, ss_cold, cm_pm | 85.56 deg | 85.03 deg |
| residue, tt, nominal, power | 2.204 mW | 2.221 mW |
| start-up, ff_hot_low and ss_cold, nominal, rail margin | | 406 and 451 mV |

The trim bench was not run with the new cell.

The trim bench was then run at every locked corner by the clean-clone CI run of commit d8e8e68 (settling at the
pick 26.15 ns at ss_hot, source margin 35.7 uA) and at the crossings by `make crossings` (doc/crossings.md),
where the source margin at ff, 1.14 V, 105 C is 11.9 uA.
