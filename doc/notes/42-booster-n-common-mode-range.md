# booster_n's common-mode control out of range at ff, -40 C

The clean-clone CI run of fd50770 read 15.6 and 39.4 dB of gain at zero output at ff_cold in samples 8 and 2,
with the output common mode 550 and 508 mV above VCM, at code 0. A DC sweep of the static amplify phase from
-0.56 V of drive back to zero reproduced it on that sample: booster_n's outputs sat at 0.27 to 0.29 V against its
VREF of 0.519 V, the OTA's NMOS cascodes were nearly off, XNP and XNN sat at 4 mV and the outputs near VDD.

Reading the currents at that point: booster_n's fold sinks carried 21.5 units for 20 drawn (a single-finger NMOS
reference), the input pair 9.1 units, so its output cascodes needed 12.4 units, while its sources gave 9 and
its common-mode control could add at most 3.4 (the sense tails' two units, doubled). The control saturated
and the output common mode fell away from VREF, which the main loop then locked in place.

Fix: the NMOS reference is two fingers, the sources eight units, and the control three times its diode, so
that the control sits near 3 units in a range of 0 to 6 at every corner (3.10 to 3.27 units at ff_cold,
ss_cold, ff_hot and tt, operating point on the schematic). The same dcgain run at ff_cold with ten samples on
the drawn core then reads 87.4 dB at +-0.5 V and 90.7 dB at zero output at worst, with the common mode within
5.4 mV. The supply current of both amplifiers rises to 200.7 uA at tt, code 7.
