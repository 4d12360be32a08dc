# Output common mode at the start of a transient

The first trim runs read procedure differences of hundreds of uV and
settling tails of tens of ns at every code. The operating point had left
VCMFB at an arbitrary level, because the switched-capacitor CMFB gives it
no DC path, and the output common mode sat near 1.1 V. The CMFB halves
its error each cycle, so the first cycles ran with the output stage out of
its headroom.

The CMFB cell now has a leak of about 5 Mohm from VBREF to VCMFB (two long
NMOS in triode), which defines VCMFB at power-up and in an operating point
and is far weaker than the switched capacitors in operation. The
transient benches start from outputs at VCM with .ic, and the trim bench
opens with 20 ns of phi2 so that every bootstrap capacitor is charged
before its switch closes.
