# Booster mirror ratios drift with drain voltage

With plain mirrors the fold-source current came out 15% high and the sinks low, so the
common-mode loop ran into the end of its range and left the outputs 130 mV below VREF.

The lv devices have an early voltage of only 1.5 to 4 V at these lengths, so a reference diode at
0.35 V and a copy at 0.7 V differ by 10 to 20%. The common-mode loop only controls 0.5 IB a side.

Each reference now has a cascode that gives it the same drain voltage as its copies (MB1, MP1).
The outputs now sit within 60 mV of VREF at every corner run. The tail source of booster_p is
still a plain device, because its drain has no room for a cascode at ss_hot, and it runs about 40%
above its nominal 2.5 IB at code 0.
