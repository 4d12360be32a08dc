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
       switch_ron_spread). The model that takes R_on is not built yet.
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
     - Bench trim prints the settling time of every code. The model bench
       with its +-5 % f_u run is not built yet.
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
     - Block bench booster_slew prints the slew of both boosters. Modelling
       it waits for the model bench.
   * - DR9
     - The noise budget had no margin at ff, 105 C.
     - medium
     - Sources and sinks at lower gm/Id than the input pair.
     - Bench noise at every corner at 105 C.
   * - DR10
     - CI time did not add up.
     - medium
     - One transient per code plus one full-rate run, two workers a
       command, short decks.
     - CI wall time, recorded in the README.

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
     - Not built yet: the core has no layout. Listed in signoff/pending.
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
     - Not built yet: the flow of ctrl is open. Listed in signoff/pending.
