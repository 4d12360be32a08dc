# Output headroom at ss, 105 C

The headroom budget was set at ss, -40 C, where the OTA meets it: with the outputs at VCM +- 0.25 V every
stacked device keeps Vds above the model's Vdsat (smallest margin +4 mV on the sink, +18 mV on the PMOS
source). At ss, 105 C the same devices need about 50 mV more. The PSP saturation voltage does not fall
below about 0.15 V at 105 C even in weak inversion, and the sources and sinks run near gm/Id 10 at that
corner to keep the noise factor below 3, so the two devices of each stack need 0.37 V against the 0.32 V
available at 1.14 V.

At ss, 105 C and 0.5 V differential output the cascodes lose 52 mV (PMOS) and 68 mV (NMOS) of margin and
the unboosted gain drops from 43.9 dB to 34.6 dB. At ff, 105 C the loss is 3 mV and 26 mV. This is not
fixed. Raising the sources and sinks to gm/Id 13 recovers about 25 mV each but puts the noise factor near
3.5. The gain at swing at ss, 105 C must be read from the boosted dcgain bench before the trade is chosen.
