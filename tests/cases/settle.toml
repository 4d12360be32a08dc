# ----------------------------------------------------------------------
# settle.toml             Cases for the settling-time extractor
# ----------------------------------------------------------------------
# Each step is written as a raw file at test time; no waveform is kept.

# critically damped second order: 1 - (1 + w t) exp(-w t), w = 2 pi 50 MHz
[[step]]
name       = "critical"
zeta       = 1.0
freq_hz    = 50e6
amplitude  = 1.0
start_s    = 10e-9
end_s      = 110e-9
points     = 20001

# underdamped second order, ringing through the band several times
[[step]]
name       = "ringing"
zeta       = 0.3
freq_hz    = 80e6
amplitude  = -1.0
start_s    = 5e-9
end_s      = 105e-9
points     = 40001

# first order, settles at tau ln(1e4)
[[step]]
name       = "single_pole"
zeta       = 0.0
tau_s      = 3e-9
amplitude  = 0.5
start_s    = 2e-9
end_s      = 82e-9
points     = 16001

# worst-case picking: unequal values, given in both orders
[picking]
settle_ns  = {code0 = 31.5, code1 = 29.25, code2 = 40.75}

# first order with a slow tail of 60 uV, tau 3 ns and 50 ns: the tail sits
# near the 100 uV band, so an early final value moves the settling time
[tail]
amplitude  = 1.0
tau_s      = 3e-9
slow_v     = 60e-6
slow_tau_s = 50e-9
start_s    = 20e-9
early_s    = 60e-9
end_s      = 420e-9
final_s    = [340e-9, 420e-9]
points     = 80001
