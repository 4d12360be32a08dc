# Trim pick far from the fastest code

With 1 uA a trim step, the trim bench at tt gave the fastest 0.01 %
settling at code 3 (22.0 ns). Codes 4 to 7 overshot by 0.3 to 0.9 mV and
settled in about 25.5 ns. The procedure's difference between 30 and 90 ns
falls as the boosters get faster, so it picked code 7, 3.4 ns slower than
code 3, against the 3 ns limit.

The boosters were too fast for the main loop, so the optimum sat low in
the code range. The DAC step is now 0.6 uA, which moves the optimum to
codes 6 and 7. At tt the procedure picks code 7 (24.9 ns) and the fastest
is code 6 (22.3 ns), a gap of 2.6 ns. Code 4 now settles the 1 V step in
35 ns, still on the slow side of the optimum.
