# Trim bench at ss_cold starts far from steady state

At ss_cold the trim bench reads procedure differences of about 108 mV at
every code and settling times of 47 to 63 ns. The output common mode sits
at 0.68 to 0.74 V in the first phi1 against a VCM of 0.57 V, so in the
procedure phase one output runs out of headroom and the output creeps from
0.15 to 0.38 V instead of settling at 0.5 V. In the step cycle the common
mode is still 30 to 80 mV off.

The operating point holds VCMFB at VBREF through the CMFB's leak (now a
reset switch, note 05), and at
ss_cold VBREF misses the sinks' gate level by enough to move the output
common mode by over 100 mV, since nothing else fixes it at DC. The
switched-capacitor CMFB then halves the error each cycle, and the bench
gives it only one cycle before the procedure.

The trim bench now runs four cycles at the clock rate before the
procedure, as a tester does after power-up. At ss_cold code 4 then settles
the 1 V step in 36.0 ns and code 7 in 26.6 ns, with procedure differences
of 139 and 48 uV (runs of trim_step.sp at codes 4 and 7). The VBREF
replica still misses the sinks' gate level at ss_cold, which is left open
because operation after the first cycles does not depend on it.
