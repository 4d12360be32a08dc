# Output common mode at the start of a transient

The first trim runs read procedure differences of hundreds of uV and
settling tails of tens of ns at every code. The operating point had left
VCMFB at an arbitrary level, because the switched-capacitor CMFB gives it
no DC path, and the output common mode sat near 1.1 V. The CMFB halves
its error each cycle, so the first cycles ran with the output stage out of
its headroom.

A first fix was a leak of about 5 Mohm from VBREF to VCMFB (two long NMOS
in triode). It was far stronger than the 100 Mohm capacitor fixtures of the
static benches, so there it pinned VCMFB to VBREF and the output common
mode of dcgain moved with mismatch, from 0.493 to 0.624 V over the ten
samples at tt (VCM 0.600 V). The CMFB cell now has a reset switch instead:
while RST_N is low it ties VCMFB to VBREF, and it is off in operation, so
nothing holds VCMFB against the CMFB. The static benches keep RST_N high,
and dcgain fails where the output common mode is more than 10 mV from VCM.
The
transient benches start from outputs at VCM with .ic, and the trim bench
opens with 20 ns of phi2 so that every bootstrap capacitor is charged
before its switch closes.
