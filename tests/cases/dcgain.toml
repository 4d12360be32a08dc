# ----------------------------------------------------------------------
# dcgain.toml             Cases for the incremental DC gain fit
# ----------------------------------------------------------------------
# Each transfer is written as a raw file at test time. The input difference
# is a cubic of the output, so the incremental gain at 0 and +-0.5 V is
# exact, and each saturation margin and drain current is linear in the
# output.

# the +0.5 V side is the lower, a source is the least stack
[[transfer]]
name        = "high_side_lower"
offset_v    = 1.5e-3
gain_zero   = 3.0e4
gain_high   = 6.0e3
gain_low    = 8.0e3
common_v    = -4.0e-3
boost_p_v   = 1.2e-3
boost_n_v   = -0.7e-3
least_zero  = "xm4"
least_swing = ["xm4", "low"]
least_source = "xm4"

# margin at zero output and slope against the output, V and V/V
[transfer.margins]
xm1  = [0.070, 0.0]
xm2  = [0.650, 0.004]
xm3  = [0.650, -0.004]
xm4  = [0.020, 0.020]
xm5  = [0.030, 0.0]
xm6  = [0.280, -0.480]
xm7  = [0.290, 0.480]
xm8  = [0.300, 0.500]
xm9  = [0.310, -0.500]
xm10 = [0.040, 0.010]
xm11 = [0.050, -0.010]

# drain current of the tail and each PMOS source at zero output and slope
# against the output, A and A/V
[transfer.currents]
xm1 = [0.600e-3, 0.0]
xm4 = [0.615e-3, 0.020e-3]
xm5 = [0.640e-3, -0.020e-3]

# the -0.5 V side is the lower, a sink is the least stack
[[transfer]]
name        = "low_side_lower"
offset_v    = -2.0e-3
gain_zero   = 1.2e4
gain_high   = 9.0e3
gain_low    = 4.5e3
common_v    = 6.0e-3
boost_p_v   = -0.3e-3
boost_n_v   = 2.5e-3
least_zero  = "xm11"
least_swing = ["xm11", "high"]
least_source = "xm5"

[transfer.margins]
xm1  = [0.005, 0.0]
xm2  = [0.650, 0.004]
xm3  = [0.650, -0.004]
xm4  = [0.060, 0.0]
xm5  = [0.050, 0.0]
xm6  = [0.280, -0.400]
xm7  = [0.290, 0.400]
xm8  = [0.300, 0.520]
xm9  = [0.310, -0.520]
xm10 = [0.040, 0.010]
xm11 = [0.015, -0.010]

[transfer.currents]
xm1 = [0.600e-3, 0.0]
xm4 = [0.650e-3, 0.0]
xm5 = [0.630e-3, 0.010e-3]

# a turning point above +0.5 V leaves the gain there negative, its magnitude
# above the -0.5 V side
[[transfer]]
name        = "negative_high_side"
offset_v    = 0.4e-3
gain_zero   = 2.5e4
gain_high   = -5.5e4
gain_low    = 1.1e4
common_v    = 0.0
boost_p_v   = 0.0
boost_n_v   = 0.0
least_zero  = "xm10"
least_swing = ["xm10", "low"]
least_source = "xm4"

[transfer.margins]
xm1  = [0.070, 0.0]
xm2  = [0.650, 0.004]
xm3  = [0.650, -0.004]
xm4  = [0.060, 0.0]
xm5  = [0.050, 0.0]
xm6  = [0.280, -0.400]
xm7  = [0.290, 0.400]
xm8  = [0.300, 0.520]
xm9  = [0.310, -0.520]
xm10 = [0.030, 0.020]
xm11 = [0.035, -0.010]

# the tail carries more than either source
[transfer.currents]
xm1 = [0.620e-3, 0.001e-3]
xm4 = [0.605e-3, 0.0]
xm5 = [0.610e-3, 0.0]
