# ----------------------------------------------------------------------
# residue.toml            Cases for the residue table reader
# ----------------------------------------------------------------------
# The test writes these values as ngspice prints its measures and lets.

# four cycles of benches/residue.sp at a plausible operating point
[run]
in       = [0.0, 0.5, 0.12, -0.5]
dec      = [0.0, 1.0, 0.0, -1.0]
ref      = [0.49991, 0.49987, 0.49990, 0.49986]
held     = [0.000031, 0.500171, 0.240012, -0.500054]
power_mw = 2.1734
