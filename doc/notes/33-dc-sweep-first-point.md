# First point of a DC sweep at ss_cold

The clean-clone CI run of commit b11d9b5 failed the row gain_zero at ss_cold: 63.4 dB at sample 1, and five of
the ten samples under 80 dB, all at code 0, where the other codes gave 93 to 97 dB.

In those samples the operating point of the static amplify phase does not converge by gmin or source stepping,
and ngspice falls back to a transient. The first point of each DC sweep then holds that operating point: its
input difference lies about 75 uV off the swept curve. The drive of phi2_bench.spice had been given a PWL
waveform for the model's slew run, and with it ngspice wrote that point at a drive of 0 V, inside the fit window
at zero output, where it took the fitted gain from 97.8 to 63.4 dB. With the plain DC drive the same false point
lies at the start of the sweep, 12.5 mV of output from the window, which is why earlier runs did not see it.

Fix: the drive is a plain DC source again, and the model's slew run gives it its step by `alter` in its own
deck. laboost/dcgain.py leaves out the first point of every sweep, so the fits no longer depend on where the
fallback puts it (tests/test_dcgain.py holds a case with such a point). `signoff sim --corner ss_cold --samples 2
signoff/laboost.toml dcgain` then gives 97.77 dB at code 0 in sample 1. The operating point itself still
converges only by the fallback in those samples; the continuation points that the fits use do not depend on it.
