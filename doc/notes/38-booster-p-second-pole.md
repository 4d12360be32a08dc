# booster_p's second pole at code 0

With its PMOS fold sources as 2/3 um fingers, booster_p's second pole at code 0 fell to 4.35 times the loop's
GBW at ff, 105 C (398.8 MHz against 91.6 MHz, loop bench on the schematic), under the locked 5. The pole sits
at the fold node, and its capacitance is mostly the 60 fingers' worth of source drain and overlap, while its
gm is that of the fold cascode, which carries the least current at code 0.

Fix: the fold cascodes carry 19 units instead of 15 (fold sources 30 units, sinks 14), and every PMOS unit of
booster_p is a 1/1.5 um finger, with the same W/L and half the width on the fold node. The same bench then
gives 504.8 MHz, 5.47 times the GBW at code 0, and the model bench's pf2_over_gbw 5.92 at ff_hot. The shorter
PMOS units hold their ratio within 4 % (28.9 to 31.0 units for 30).
