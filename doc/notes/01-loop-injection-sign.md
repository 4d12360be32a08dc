# Loop bench: sign of the current injection

The first loop bench opened each loop with a series voltage source alone.
At the CMFB node and the booster outputs the driving side has the higher
impedance, so voltage injection alone never crossed 0 dB below 10 GHz.

Double injection was added, but the current ratio was taken as
-I(into the driver) / I(into the gate side). That sign belongs to currents
counted out of the driver. With it, the boosting loops showed a phase that
rose with frequency and margins near 10 degrees, while the main loop, whose
driver impedance is low, read correctly by accident.

The ratio is now +I(into the driver) / I(into the gate side), checked by
hand on a Thevenin driver into an impedance load. The boosting loops read
82 degrees at tt, close to the boosters' own open-loop margins.
