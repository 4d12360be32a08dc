# Replica finger width in the OTA bias

The first OTA operating point had a tail current of 0.87 mA instead of 0.6 mA. The tail was drawn with
12 um fingers while its bias diode was a single 1.6 um finger at the same nominal current density, and
the narrow device's threshold differs enough to move the mirrored current by 45 %. The PMOS sources
showed the same effect in the other direction.

Every current-defining device of the OTA is now an array of unit fingers, and each replica in the bias
cell is one or two of those fingers (tail 4 um, source 4 um, sink 3 um, input 2.5 um). The mirror ratios
are then finger counts, and the tail, source and sink-reference currents follow the replicas at every
corner within the channel-length modulation left by their different drain voltages.
