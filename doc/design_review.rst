.. ----------------------------------------------------------------------
.. design_review.rst       Design review findings and their coverage
.. ----------------------------------------------------------------------

=====================
Laboost design review
=====================

1. Findings on the plan
=======================

The plan was reviewed against the specification before design, by
reviewers who had no part in it. Each finding below names the case that
fails, its severity, the fix taken into the architecture, and the bench or
run that covers it now. A finding whose run needs later work says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A plain transmission gate is off near VCM at ss_cold, since the two
       minimum-length thresholds add up to more than 1.14 V.
     - high
     - Every signal and feedback switch is a bootswitch. Plain tgates are
       left only for the output reset and the CMFB.
     - Bench switch_ron at every corner (rows switch_ron and
       switch_ron_spread). The model bench takes R_on over the input range from the same switch (row sfdr).
   * - DR2
     - The trim pick falls on a ringing zero, or below the simulator's
       resolution.
     - high
     - The procedure stays as specified. The boosters' poles damp the
       ringing, the trim bench runs at reltol 1e-5 and vntol 1 nV, and it
       reruns the two leading codes with vntol, abstol and chgtol ten times
       tighter and fails if the pick moves. reltol stays, because the
       operating point does not converge at 1e-6.
     - Bench trim at every corner prints all eight differences and settling
       times and the tight rerun (row trim_gap).
   * - DR3
     - 1 TOhm fixtures let picoampere leakage rail the outputs in DC runs.
     - high
     - Noiseless 100 MOhm fixtures in parallel with each capacitor of the
       static amplify phase, in series with the voltage the settled loop
       leaves there, read from the deck's own operating point.
     - benches/phi2_bench.spice in dcgain, loop and noise, at every corner
       and in 10 mismatch samples for dcgain.
   * - DR4
     - The settling budget kept half its margin at ss_hot.
     - medium
     - g_m1 of at least 3.9 mS, tail 0.6 mA with PMOS sources at least the
       tail, booster poles placed above the technique's floors.
     - Row settle from bench trim at ss_hot.
   * - DR5
     - 72 dB at full swing alone spends the typical residue budget.
     - medium
     - Design targets of 85 dB at zero and 76 dB at swing at tt.
     - Benches dcgain and residue at tt.
   * - DR6
     - Code 4 at the optimum sits on a settling cliff, so the model's
       settling time is fragile.
     - medium
     - Code 4 is placed near 0.85 of the optimum booster f_u.
     - Bench trim prints the settling time of every code. Bench model, row
       model_settle at every corner, prints the model's settling change for
       +-5 % of booster_p's f_u at code 4 (0.08 % at most over the corners
       in the CI run of commit a6cc556).
   * - DR7
     - Booster outputs had no headroom of their own.
     - medium
     - Both booster outputs keep 0.1 V to their own limits at ss_cold and
       ff_cold. The cascode lengths give lower thresholds.
     - Bench startup (rail margin) and the booster block runs.
   * - DR8
     - Booster slewing was neither budgeted nor modelled.
     - high
     - Booster slew of at least 40 V/us at code 0.
     - Block bench booster_slew prints booster_p's slew and booster_n's gate
       move (RV6). Met on the schematic. The model bench runs the same deck
       at each corner and the model slews the booster output at that rate.
   * - DR9
     - The noise budget had no margin at ff, 105 C.
     - medium
     - Sources and sinks at lower gm/Id than the input pair.
     - Bench noise at every corner at 105 C. Met on the drawn core (RV4).
   * - DR10
     - CI time did not add up.
     - medium
     - One transient per code plus one full-rate run, two workers a
       command, short decks.
     - CI wall time, recorded in the README: 25 and 29 minutes on a clean clone
       (note 24).

2. Cases from a second review
=============================

A second reading of the plan and the specification raised three more
cases. Each case that held for the plan is entered below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - Only the DC gain is run on the extracted OTA core. Wiring
       capacitance on a booster's folding node can pull its second pole
       below five times GBW and move the settling cliff and the best trim
       code, while the DC gain and every schematic row still pass.
     - high
     - Once the core is drawn, the trim, loop, noise and residue benches run
       with the extracted ota_core in the stage at every corner, under the
       same limits.
     - The core is drawn; dcgain, loop, noise, residue, startup and trim run
       the extracted core in signoff/laboost.toml at every corner (RV3).
   * - SR2
     - A next stage clocked by the inverted CLK opened its sampling switch
       after this stage's phi2 had ended, so the feedback switch kicked the
       residue before it was taken. The residue bench, built with such a
       next stage, showed 4.4 mV of error at tt where the output read 0.2 mV.
     - high
     - phi2 now ends one delay tap after CLK rises, and the pin timing is
       stated from CLK. The residue is read when the next stage's top-plate
       switches open.
     - Benches residue (row main_typical) and trim (row main), whose next
       stage is a second ctrl on the inverted clock.
   * - SR3
     - The routed ctrl can lose its non-overlap or its phi1e lead through
       the flow's buffers and wires, and no row would see it.
     - medium
     - The flow script must fail where non-overlap, the phi1e lead or
       break-before-make falls below 0.3 ns at the slow or fast corner, and
       the stage must be simulated with the routed ctrl and its parasitics.
     - Bench flow (laboost/flow.py), rows flow_setup, flow_hold and flow_route. It found the decode's
       break-before-make at 0.14 and 0.06 ns, so the selects and phase taps were lengthened (note 26).
       The stage with the routed ctrl is in doc/routed-ctrl.md (make routed-residue, outside CI).

3. Findings on the first landing
================================

The first landing of the whole stage was reviewed against the locked rows at every corner and against its
own benches. Each finding below names the case that was run or read on that landing, the fix, and the run or
test that covers it now. A finding that is not closed is marked open and stands in signoff/pending.
RV13 was found later, on the stage with the drawn core, and is entered in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 32 32 30

   * - Item
     - Failing case
     - Fix
     - Covered by
   * - RV1
     - The CMFB start-up leak (two 0.15/40 um triode devices) was far stronger than the 100 MOhm capacitor
       fixtures, so VCMFB was pinned to VBREF in the static benches. dcgain at tt gave an output common mode
       of 0.493 to 0.624 V over ten samples (VCM 0.600 V), and sample 5 fell to about 64 dB at +-0.5 V.
     - The CMFB node is tied to VBREF by a switch only while RST_N is low. In the static benches VCMFB gets
       0.5 MOhm to a source that senses the output common mode without loading the outputs. dcgain, noise
       and loop print the output common mode and fail beyond 10 mV from VCM.
     - Own rows static_cm (dcgain, ten samples at every corner), noise_cm and loop_cm. Planted fault
       replica_sink (tests/faults/circuit-replica-sink.patch) is caught by loop_cm, the shortest of them.
   * - RV2
     - The gain at +-0.5 V was a chord from zero: 82.4 dB at ss_hot where the slope at 0.5 V gave 75.8 dB.
     - laboost/dcgain.py fits the incremental gain over a few mV of output at 0 and at +-0.5 V and reports
       the lower side.
     - tests/test_dcgain.py: a known cubic transfer, both orders of the two sides, a truncated file.
   * - RV3
     - gain_swing read 70.05 dB at ss_hot, sample 5, while doc/notes/13 had left the headroom open.
     - dcgain prints every sample's margins (Vds - Vdsat of the four stacks) and both boosters' offsets.
       Wider sinks and cascodes, the sink Vds lowered to 0.15 V, then raised 13 to 25 mV above Vdsat with a
       ceiling on the fold node at fast, hot corners (notes 13, 18, 19, 23).
     - Open. Rows gain_zero and gain_swing, dcgain at every corner and code with ten samples. Best figure 70.9
       dB at ss_hot sample 7, code 7, on the drawn core (72.1 dB at code 4 of that sample, CI run of 257d809),
       after four recorded attempts; the 3 dB aimed at is not reached.
   * - RV4
     - The noise bench ran code 4 while the trim picks code 7, and read 242 to 248 uV.
     - The noise bench runs all eight codes, reports the worst, prints each block's share of the output
       noise power, and counts the OTA input and wire capacitance in the kT/C term. Larger booster input
       pairs, long-channel fold devices, and booster currents scaled up (note 02).
     - Closed. Row noise at every corner at 105 C; tests/test_noise.py. 195.8 uV at ff, 105 C on the drawn
       core (CI run of 257d809), met with the bias levels of note 23 (note 02).
   * - RV5
     - The trim range lay below the optimum booster bandwidth: the procedure picked code 7 at every corner,
       and at ss_hot codes 0 and 1 never settled.
     - booster_p mirrors six and booster_n two times the DAC current. The loop bench prints each booster's
       crossover over the main loop's for every code.
     - Open in part. Bench loop (ratio_p, ratio_n) and bench trim: every code settles within 45 ns and the
       pick is within 0.4 ns of the fastest code. The fastest code lies inside the range at tt (code 6) and
       ff_cold (code 5), but is still code 7 at ss_hot and ss_cold (note 04).
   * - RV6
     - The booster slew bench modelled a 1 uA step and 12 um2 loads from a fixed kit path.
     - benches/booster_slew.sp feeds the boosters from the bias cell's DAC, loads them with the drawn core,
       and takes the kit from the sign-off header.
     - Bench booster_slew. DR8 is met: booster_p slews at 60.9 V/us at tt and 50.2 V/us at ss_hot at code 0
       (schematic view, note 22). DR9 is met: the noise row reads 195.7 uV at ff, 105 C on the drawn
       core.
   * - RV7
     - The PMOS sources carry about the tail's current at ff and 105 C, so on the full step one cascode
       starves.
     - The trim bench prints the current of the PMOS sources less the tail's at zero output, the lowest over
       the eight codes, with the drawn core's fingers found by their nets.
     - Closed. Own row source_margin at every corner (36.1 uA at ss_hot, CI run of 257d809), and the same
       row at the crossings, where the trim bench now runs: 11.9 uA at ff, 1.14 V, 105 C (doc/crossings.md).
   * - RV8
     - The final value of the 1 V step was read 70 ns after the flip; at ss_hot, code 7 the settling time
       hinged on a few uV of it (29.8 against 42.7 ns).
     - The final value is read 310 to 330 ns after the flip, in a run no longer than before, started from a
       settled state; the bench prints the error at 35 and 45 ns (note 15).
     - Bench trim (rows settle, settle_stretch, trim_gap); tests/test_settle.py, tests/test_trim.py.
   * - RV9
     - The phase margin above 90 degrees tells nothing about the doublet.
     - The row stays; doc/bode.png shows the gain-of-two loop at tt for codes 0, 4 and 7, made by
       doc/plots/curves.py from the loop bench.
     - Bench loop.
   * - RV10
     - Stale words: 5 MOhm in cells/cmfb.cir, old slices and currents in note 12, the chord gain shown met
       at tt alone in the README.
     - Corrected in cells/cmfb.cir, note 12 and the README.
     - Read on this landing.
   * - RV11
     - `make` ended with one line of figures, not the residue table.
     - `make` prints a table of the four cycles (input, decision, ideal output, output held by the next
       stage, error) and the power, from laboost/residue.py.
     - `make main`; tests/test_residue.py.
   * - RV12
     - .ci/run stopped when a tool was missing.
     - .ci/run installs each missing tool with apt-get and fails plainly where the served version lacks
       what the project needs (ngspice with OSDI PSP, Yosys with read_slang, xschem that netlists, iverilog
       with -g2012).
     - .ci/run on a clean clone.
   * - RV13
     - The dcgain bench ran the nominal trim code 4 alone, while the procedure picks code 7 at tt. At code 7
       booster_p's output cascode left saturation, and the gain at zero output fell to 76.8 dB at tt and
       70.8 dB at ff_cold (worst of ten samples).
     - booster_p's DAC slices are 0.4 uA an LSB instead of 0.6 uA. The dcgain bench runs all eight codes and
       reports the worst of each gain with its code (note 25).
     - Rows gain_zero and gain_swing, dcgain at every corner with ten samples at every code;
       tests/test_dcgain.py. The gain at zero output is met at every code, worst 82.2 dB at ff_cold,
       code 7 (CI run of 257d809).

4. Findings on the drawn stage
==============================

The stage with the drawn core was reviewed against its four corners and the crossing ff, 1.14 V, 105 C, which
is now the fifth corner, ff_hot. Each case below was run at one corner, nominal, on the schematic netlists of
c7c4eb4, reading vds - vdss from the operating point. The runs that cover each fix are named beside it.

.. list-table::
   :header-rows: 1
   :widths: 6 32 32 30

   * - Item
     - Failing case
     - Fix
     - Covered by
   * - RV14
     - booster_p's mirrors ran about 1.75 times their drawn ratios: its reference had 2 um fingers and its
       branches 12 um. At ss_hot, code 7, the pin carried 3.96 uA, the sink 69.4 uA (drawn 10.5 times), the
       tail 114.7 uA (15 times) and each fold source 147 uA (21 times), so the fold sources drew 294 uA at
       ss_hot against the 0.20 mA planned for both boosting amplifiers.
     - Every NMOS source of booster_p is a 4/2 um finger and every PMOS source a 1/1.5 um finger, booster_n's
       a 1/2 um and a 2/3 um finger, each mirror drawn as a count of them (notes 37, 38).
     - Operating point of the static amplify phase at every corner, codes 0 and 7: each branch within 4 % of
       its finger count (booster_p's fold sources 28.9 to 31.0 units for 30). The two amplifiers draw
       200.7 uA from the supply at tt, code 7 (notes 37 and 42) at tt, code 7.
   * - RV15
     - The boosting amplifiers ran out of room while their fold devices kept 83 to 120 mV spare: at ff_hot,
       code 7, booster_p's input pair was 30 mV and its output cascode 25 mV below vdss, and booster_n's output
       cascode 113 mV below (gm/gds 1.3), so their gains fell to 34 and 28 dB.
     - Both amplifiers rebuilt: booster_n's PMOS sources at a triode-set Vsd under cascodes at the source
       density, booster_p's NMOS sources at one Vds set from the pin reference's Vgs, its output common mode
       held at VREF by a control that balances its sense pair, and a start-up for booster_p (notes 34, 35).
     - Same readings: every device of both amplifiers at least 30 mV above vdss at +-0.5 V at ss_cold,
       ss_hot, tt and ff_hot, codes 0 and 7, apart from diodes, triodes, the start-up and booster_p's fold
       sources at ss_cold, code 0 (28.8 mV). Rows gain_zero and gain_swing
       (met at every nominal corner, 74.5 dB at +-0.5 V at ff_hot and 75.7 dB at ss_hot, worst of the eight codes; with ten samples on the drawn core 70.19 dB at ff_hot and 71.05 dB at ss_hot in the CI run of 4268a8c, in signoff/pending (note 41)). The 45 dB of each amplifier is not met (note 36, signoff/pending).
   * - RV16
     - The fold-node ceiling of the bias cell (XM44 to XM48) took the PMOS cascodes' room at ff_hot: the
       OTA's sources sat 101 to 106 mV above vdss and left XM6 0.04 V at +0.5 V.
     - The ceiling is removed. The sources' Vds is set by the triode of the PMOS cascode gate alone.
     - Rows gain_swing and source_margin at ff_hot (source_margin 13.7 uA and gain_zero 82.1 dB at ff_hot over ten samples, schematic).
   * - RV17
     - Inside both amplifiers the output branch was split the wrong way: booster_n's sources and reference sat
       20 to 51 mV below vdss and its cascode had 230 to 270 mV; booster_p's sink had -17 to +7 mV and its
       cascode 65 to 84 mV.
     - booster_n's source Vsd is set by a triode (XMC2) under the cascode density, with the sources' fingers
       twice as wide; booster_p's by the VBNC stack of note 35.
     - Same readings as RV15: booster_n's sources 61 to 118 mV and its cascodes 44 mV or more above vdss.
   * - RV18
     - The source-over-tail margin rested on single-finger replicas (bias XM4 and XM6), about 2.9 % or 17 to
       19 uA of tail against source, while source_margin was judged without samples.
     - The replicas have four fingers of the devices they copy, with the cascode finger at the OTA's density,
       and the OTA's tail has 56 fingers against 60 in each source, so each source carries 15 parts to the
       tail's 14. The dcgain bench reads the margin in every sample of the gain rows.
     - Own row source_margin with ten samples at the five corners (10.4 uA at ff_hot and 36.5 uA at ss_hot, lowest of ten samples on the drawn core, CI run of 4268a8c).
   * - RV19
     - The datasheet placed the optimum at 2.2 times the loop's crossover, while the model's GBW is already
       the loop's own, so the reference paper's optimum (section III) is a booster unity-gain frequency near
       that GBW. booster_n then spanned 0.53 to 1.54 of it.
     - The DAC spans (6 + code) LSB of 0.5 uA for both amplifiers, and the loop bench prints each amplifier's
       DC gain, unity-gain frequency and second pole at every code.
     - Bench loop: at ss_hot booster_p's crossover spans 0.69 to 1.14 of the GBW over the codes and booster_n's 0.87 to 1.39, with code 4 at 0.97 and 1.20. Bench trim for the fastest code (RV5).
   * - RV20
     - The drawn core's P side carried 6 to 10 fF more wiring than the N side on OUTP, XPP, XNP and the
       boosters' fold nodes, because every ABBA row started and ended with the P device.
     - layout/ota_core.tcl alternates the outer device between the two rows that share each net.
     - Extraction of the drawn core: OUTP against OUTN 88.6 and 89.0 fF, XPP against XPN 133.5 and 134.6 fF, XNP against XNN 59.1 and 57.7 fF, the fold nodes within 0.4 fF. DRC and LVS of signoff/ota_core.toml.
   * - RV20a
     - cells/cmfb.cir gave VBREF near 0.45 V; it is 0.353 V at ss_hot and 0.270 V at ff_hot.
     - The comment gives 0.27 to 0.37 V over the corners.
     - Read on this landing.
   * - RV21
     - Datasheet section 3.3 did not name the node at which the amplify-phase noise is read.
     - The estimate is taken across the next stage's sampling capacitors.
     - Datasheet section 3.3 and the README's noise row, read on this landing.
