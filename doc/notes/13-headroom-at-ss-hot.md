# Output headroom at ss, 105 C

The headroom budget was set at ss, -40 C, where the OTA meets it. At ss, 105 C the stacked devices need about
50 mV more: the PSP saturation voltage does not fall below about 0.15 V at 105 C even in weak inversion, so
the two devices of each stack needed 0.37 V against the 0.32 V left at 1.14 V with the outputs at VCM +- 0.25 V.
With the incremental gain read at +-0.5 V (dcgain bench, fits of a few mV), sample 5 at ss_hot gave 69.6 dB
against the 72 dB row. Its cascodes lost 50 to 78 mV of margin at the swing, while the sources and sinks sat
about 10 mV above Vdsat.

## Fix

The sinks were widened from 90 to 150 um (gm/Id near 14), which lowers their Vdsat, and the triode device that
sets the sink Vds in the bias cell was widened from 0.42 to 0.65 um, so that the sink Vds fell from about 0.20
to 0.15 V and the cascodes kept the difference. The cascodes were widened (PMOS 240 to 360 um, NMOS 105 to
160 um, replicas in the bias cell to the same density) for a lower Vdsat in weak inversion, and the PMOS
source Vds was moved down by the same means (triode 0.5 to 0.6 um).

`signoff sim --corner C signoff/laboost.toml dcgain` with ten samples then gave a worst gain at +-0.5 V of
73.4 dB at ss_hot (sample 5), 80.7 dB at ss_cold, 82.9 dB at tt and 86.6 dB at ff_cold, with the gain at zero
at least 85.4 dB and the output common mode within 7.4 mV of VCM. The margin at ss_hot is 1.4 dB, short of the
3 dB aimed at. The remaining loss is in the cascodes (about -40 mV at the swing) and in the sample-to-sample
spread of the sink margin (-3 to +26 mV at zero). The noise cost of the wider sinks was offset by the wider
cascodes, whose gate capacitance filters the boosters' noise (note 02).
