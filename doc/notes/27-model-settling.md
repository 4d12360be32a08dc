# Model settling against the transistors

The model bench (`python3 -m laboost.model_bench`, bench `model`) extracts the model's parameters from block
runs at its corner, runs the model's trim procedure, and times one transistor step of the trim step bench at
the code that the model picks. The row model_settle compares the two 0.01 % settling times of the 1 V step and
allows 10 %. Every run below is `signoff sim --out /tmp/run-J/NAME --corner C --samples 0 signoff/laboost.toml
model`, with the run's name given in each section.

## 1. Starting point

Run tt0 (tt) gave 16.68 ns for the model against 20.49 ns for the transistors at code 6, so 18.6 %. Its
parameters were GBW 106.4 MHz, P_X 20.6 times GBW and a slew rate of 160.9 V/us, and the model's procedure
differences were all below 0.005 uV. The two steps were compared point by point from the flip.

| Feature | Transistors | Model |
|---|---|---|
| Output starts to move | 0.5 ns after the flip | at the flip |
| Wrong-way move | to -0.686 V at 1 ns | none |
| Slope, -0.36 to +0.09 V | 157 to 143 V/us | 161 V/us |
| Decay, 50 to 1 mV | 1.63 to 1.66 ns | 1.52 ns |

## 2. Attempt 1: decision delay and feedforward through Cf

Cause. The model flipped its target at the pins' edge, while the ctrl cell and the reference switches take
most of a nanosecond to move the bottom plates. When they move, their charge reaches the output through Cf
before the OTA answers, which is the zero at g_m1 / Cf of the stage's input-to-output transfer. The loop gain
has no such zero, so the loop fit was not at fault.

Fix. benches/model_decision.sp runs the ctrl cell with the six reference switches and two sampling switches
on the bottom plates, each top plate behind Cf and a next-stage capacitor, and gives the equivalent ideal-step
delay from the decision pins to the bottom plates. The loop deck now prints g_m of the input pair and of the
PMOS cascode. The model moves its output at the flip by beta Cf / C_L of the move of the ideal output, with C_L
from GBW = beta g_m1 / C_L (4.11 pF, a move of 0.240 V at tt), and takes the cascode's g_m and C_L for the
booster's gate scale in place of typed values.

Runs tt1 (tt) and ss_hot1 (ss_hot) gave 18.98 against 20.49 ns (7.4 %) and 23.24 against 25.96 ns (10.5 %).
At ss_hot the first 5 ns then agreed within 25 mV, but the decay from 45 to 7 mV ran at 1.95 ns in the model
against 2.15 ns in the transistors.

## 3. Attempt 2: switch and wire loads of the stage

Cause. The static amplify-phase bench that gives GBW and the slew rate has the capacitors and the core, but
none of the stage's switches and no wire load on the outputs or on the feedback capacitors' bottom plates. The
stage has them, so its loop is slower than the bench's.

Fix. benches/model_load.sp places the feedback switch, the feedback capacitor's input switch, the next stage's
bottom-plate switch, the reset gate, the wire loads and the top-plate switch on driven outputs and top plates,
in their amplify-phase states, and reads their capacitance from a 0.1 V differential ramp. At tt they add
304 fF to each output and 39 fF to each top plate. The model bench lowers beta by the top plate's load, adds the
output's to C_L, and scales GBW and the slew rate by the change of C_L (model_bench.with_stage_loads).

Runs tt2 (tt) and ss_hot2 (ss_hot) gave 20.33 against 20.50 ns (0.8 %) and 24.86 against 25.96 ns (4.2 %). At
ss_hot the two steps then agree within 25 mV while slewing and within 0.5 mV from 12 ns after the flip. Run
ff_cold2 (ff_cold) printed a model settling time of 0 ns, and run ss_cold2 (ss_cold) failed in the decision deck,
which section 4 takes up.

## 4. Attempt 3: integration step and the decision deck's operating point

Cause. At ff_cold P_X is 2.76 GHz, and the 200 ps step that integrates the model after the first 150 ns of
the step lies beyond the Runge-Kutta method's stability bound there, so the output diverged to NaN. A NaN never
leaves the tolerance band in the settling-time routine, which then returns zero. At ss_cold the decision deck's
operating point did not converge, as the stage bench notes for the kit's logic cells.

Fix. The model limits every step to one over the largest eigenvalue of its small-signal loop and raises
ModelError if a phase diverges. The decision deck gets the stage bench's 10 Gohm shunts.

Runs ss_cold3 (ss_cold) and ff_cold3 (ff_cold) gave 23.52 against 24.69 ns (4.7 %) and 16.97 against 16.96 ns
(0.1 %). Between runs ff_cold2 and ff_cold3 the working tree's ctrl netlist changed, and the decision delay
moved from 0.61 to 1.00 ns with the transistors' settling time from 16.58 to 16.96 ns.

## 5. Results

The following table gives the runs final-tt, final-ss_hot, final-ss_cold and final-ff_cold of the finished
bench, one corner at a time.

| Corner | Code | Decision delay (ns) | Kick (V) | GBW (MHz) | Model (ns) | Transistors (ns) | Error (%) |
|---|---|---|---|---|---|---|---|
| tt | 7 | 1.349 | 0.221 | 97.9 | 20.865 | 21.017 | 0.72 |
| ss_hot | 7 | 1.844 | 0.202 | 76.6 | 25.603 | 26.693 | 4.08 |
| ss_cold | 7 | 1.672 | 0.211 | 94.8 | 23.522 | 24.692 | 4.74 |
| ff_cold | 6 | 1.002 | 0.242 | 125.4 | 16.967 | 16.958 | 0.05 |

The bench took 164, 157, 193 and 165 s of CPU time at tt, ss_hot, ss_cold and ff_cold.

The transistors' decay still slows below about 1 mV (from 2.15 to 2.65 ns at ss_hot, run ss_hot2), which the
model does not show and which makes most of what is left. booster_n stays out of the settling.

## 6. Trim procedure

With the stage's loads the model's procedure differences no longer round to zero. They are the tail of the
model's own settling at 30 ns, which a faster booster shortens, and they stay the same to 0.01 pV when the
integration step is halved. The following table gives them for the runs of section 5.

| Corner | Code 0 | Code 4 | Code 7 | Pick |
|---|---|---|---|---|
| tt | 16.2 nV | 14.5 nV | 14.3 nV | 7 |
| ss_hot | 702 nV | 631 nV | 613 nV | 7 |
| ss_cold | 33.9 nV | 31.8 nV | 31.2 nV | 7 |
| ff_cold | 121 pV | 109 pV | 110 pV | 6 (108.55 pV, against 108.59 pV at code 5) |

At ff_cold the model has settled to about 0.1 nV by the first read at every code, so its pick rests on
differences far below what a tester reads. Equal differences go to the lowest code, since the pick keeps the
first of equal minima in code order.

## 7. Datasheet outputs

The bench writes model_sfdr.record (the held-decision record in the format of laboost/spectrum.py) and
model_step.txt (time from the decision pins' flip in s, the model's differential output in V, at the picked
code) to its run folder.

## The decision run under a broken switch

In the clean-clone CI run of commit b11d9b5 the planted fault with a bootstrap capacitor 100 times too small
(tests/faults/circuit-bootstrap-cap.patch) was not caught. The decision run refused its own result at tt,
ss_hot and ss_cold, because the bottom plates moved by only 0.48 to 0.97 V of the 1 V within its window, so the
row sfdr gave no value there, and at ff_cold the model still read 76.7 dBc. The decision run now counts the move
towards the full reference step, so a switch that does not reach its reference reads as a long delay, and the
bench goes on to the model. With the fault, `signoff sim --corner tt signoff/laboost.toml model` on a patched
copy then gives 65.3 dBc (R_on 285 ohm, spread 127 ohm), and the row catches it.

The clean-clone CI run of commit 3e4be7c then caught the fault at tt (65.3 dBc) and ss_hot (57.7 dBc), and
read 76.7 dBc at ff_cold. At ss_cold the transistor step at the model's pick did not settle within its record
with the broken switches, and the bench stopped there, so the row had no value at ss_cold and the fault counted
as missed. The bench now gives such a step the record's 330 ns after the flip as a lower bound of its settling
time, says so in its log, and goes on. On a patched copy at ss_cold it then reads 47.7 dBc and a settling error
of at least 92 %.
