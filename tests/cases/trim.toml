# ----------------------------------------------------------------------
# trim.toml               Cases for the trim bench's step figures
# ----------------------------------------------------------------------
# Each waveform is built at test time on the bench's own time axis.

# 1 V step at the flip, first order plus a slow tail that lingers near
# the band, and a procedure phase that creeps by a known amount
[step]
before_v    = -0.5
after_v     = 0.5
tau_s       = 3.5e-9
slow_v      = 80e-6
slow_tau_s  = 40e-9
creep_v     = 120e-6
creep_tau_s = 25e-9
points      = 68001
