# ----------------------------------------------------------------------
# cases.toml              Drawn cases of the latch-up and spacing rules
# ----------------------------------------------------------------------
# Coordinates in um. Layer numbers as in the PDK's KLayout layer table.

[layers]
"Activ.drawing"     = [1, 0]
"pSD.drawing"       = [14, 0]
"NWell.drawing"     = [31, 0]
"Metal1.drawing"    = [8, 0]
"Metal2.drawing"    = [10, 0]
"Metal3.drawing"    = [30, 0]
"Metal4.drawing"    = [50, 0]
"Metal5.drawing"    = [67, 0]
"TopMetal2.drawing" = [134, 0]

# ---------------------------------------------------------------- LU.b
# A 1 x 1 um N+ area sits at the origin and a 1 x 1 um tie at (x, y), so the
# farthest N+ point lies at the given distance from the tie.

[[tie]]
name     = "tie_axis_19"
tie      = [19.0, 0.0]
farthest = 19.0
fails    = false

[[tie]]
name     = "tie_axis_21"
tie      = [21.0, 0.0]
farthest = 21.0
fails    = true

[[tie]]
name     = "tie_diagonal_19"
tie      = [13.435, 13.435]
farthest = 18.9999
fails    = false

[[tie]]
name     = "tie_diagonal_21"
tie      = [14.85, 14.85]
farthest = 21.0011
fails    = true

# The second N+ area is inside an n-well, so only the first one counts.
[[tie]]
name     = "tie_well"
tie      = [19.0, 0.0]
well     = [60.0, 0.0]
farthest = 19.0
fails    = false

# ---------------------------------------------------------------- wide metal
# A wide line of the given width and a 0.2 um neighbour (2 um on TopMetal2)
# run side by side over the given length at the given space. Rule names the
# line of the report that must show the violation.

[[pair]]
layer  = "Metal1"
width  = [0.31, 0.31, 0.30, 0.31, 10.01, 10.01]
length = [1.5, 1.5, 1.5, 1.0, 10.5, 10.5]
space  = [0.21, 0.23, 0.21, 0.21, 0.59, 0.61]
rule   = ["0.22", "", "", "", "0.60", ""]

[[pair]]
layer  = "Metal2"
width  = [0.40, 0.40, 0.39, 0.40, 10.01, 10.01]
length = [1.5, 1.5, 1.5, 1.0, 10.5, 10.5]
space  = [0.23, 0.25, 0.23, 0.23, 0.59, 0.61]
rule   = ["0.24", "", "", "", "0.60", ""]

[[pair]]
layer  = "Metal3"
width  = [0.40, 0.40, 10.01, 10.01]
length = [1.5, 1.5, 10.5, 10.5]
space  = [0.23, 0.25, 0.59, 0.61]
rule   = ["0.24", "", "0.60", ""]

[[pair]]
layer  = "Metal4"
width  = [0.40, 0.40, 10.01, 10.01]
length = [1.5, 1.5, 10.5, 10.5]
space  = [0.23, 0.25, 0.59, 0.61]
rule   = ["0.24", "", "0.60", ""]

[[pair]]
layer  = "Metal5"
width  = [0.40, 0.40, 10.01, 10.01]
length = [1.5, 1.5, 10.5, 10.5]
space  = [0.23, 0.25, 0.59, 0.61]
rule   = ["0.24", "", "0.60", ""]

[[pair]]
layer  = "TopMetal2"
width  = [5.01, 5.01, 5.00, 5.01]
length = [50.5, 50.5, 50.5, 50.0]
space  = [4.99, 5.01, 4.99, 4.99]
rule   = ["5.00", "", "", ""]
