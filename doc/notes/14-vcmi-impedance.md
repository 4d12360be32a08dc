# VCMI output impedance

VCMI comes from a 30 uA replica stack: an input-pair finger over a triode device that sets the tail's
drain voltage near 0.22 V. Its low-frequency output impedance is 3.5 to 5.5 kOhm over the corners, so with
the 1.9 pF decoupling capacitor a charge kick settles with a time constant of 7 to 11 ns, longer than the
few nanoseconds wanted at the end of the sampling phase. A flipped voltage follower does not fit, because
its gate would need about 1.16 V at ss, -40 C and 1.14 V. More current is not available within the bias
cell's 0.12 mA. This is open until the stage transient shows the size of the kick.
