# Tail current above the PMOS sources at fast corners

With the tail diode fed from a plain PMOS mirror finger, the ratio of tail current to PMOS source current
moved from 0.81 (ss, -40 C) to 1.07 (ff, 105 C). The feeding finger sat at 0.8 V drain-source while the
OTA's sources sit near 0.2 V, and the 0.5 um tail had a strong drain dependence, so at the fast hot
corner the tail exceeded the sources and a slewing branch would starve.

The feeding finger now has a cascode finger driven by VCP, so it works at the fold node's drain voltage
like the OTA's sources, and the tail uses L = 1 um. The ratio is now 0.86 to 1.005 (ff, 105 C) and the
tail is 0.57 mA at tt and ss_hot. The remaining spread comes from the tail's own drain voltage, which
follows VCMI.
