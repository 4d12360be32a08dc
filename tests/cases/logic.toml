# ----------------------------------------------------------------------
# logic.toml              Bench outputs for the logic runner tests
# ----------------------------------------------------------------------
# An output with an error expects the runner to stop with that text.

[[output]]
name    = "passed"
figures = {failures = 0, reset_unknown = 0}
text    = """
info: 12 of 12 outputs unknown at 0+, before reset acts

rule                  failures
decode                       0

ctrl_tb.sv:537: $finish called at 37500000 (1ps)
failures = 0
reset_unknown = 0
"""

[[output]]
name    = "failed"
figures = {failures = 2, reset_unknown = 3}
text    = """
     455.003 ns  decode               CLK 0 DEC 11 selects 001, 100 expected
     555.003 ns  decode               CLK 0 DEC 00 selects 100, 001 expected

ctrl_tb.sv:537: $finish called at 37500000 (1ps)
failures = 2
reset_unknown = 3
"""

[[output]]
name    = "no_reset_line"
error   = "no 'reset_unknown = N' line"
text    = """
ctrl_tb.sv:537: $finish called at 37500000 (1ps)
failures = 0
"""

[[output]]
name    = "garbled"
error   = "unreadable figure line"
text    = """
ctrl_tb.sv:537: $finish called at 37500000 (1ps)
failures = 0x
reset_unknown = 0
"""

[[output]]
name    = "twice"
error   = "printed twice"
text    = """
ctrl_tb.sv:537: $finish called at 37500000 (1ps)
failures = 0
failures = 4
reset_unknown = 0
"""

[[output]]
name    = "no_finish"
error   = "without reaching $finish"
text    = """
failures = 0
reset_unknown = 0
"""
