# ----------------------------------------------------------------------
# test_spice.py           Tests of the ngspice log reader
# ----------------------------------------------------------------------

from laboost.spice import FAILURE, printed

LOG = """Note: Simulation executed from .control section
error_uv = 6.2721863100e+01
i_xm1_0             =  5.629099e-04 from=  1.050000e-07 to=  1.180095e-07
out1                =  -1.410242e-07
held2 = 4.999380e-01 at= 3.0e-07
supply              =  -2.008054e-03 from=  1.000000e-07 to=  5.000073e-07
gain = 12 dB
"""


def test_values_and_measures_are_read():
    found = printed(LOG)
    assert found["error_uv"] == 62.721863100
    assert found["i_xm1_0"] == 5.629099e-04
    assert found["out1"] == -1.410242e-07
    assert found["held2"] == 4.999380e-01
    assert found["supply"] == -2.008054e-03


def test_lines_with_trailing_words_are_not_read():
    assert "gain" not in printed(LOG)


def test_failed_measure_is_a_failure_and_no_value():
    line = "i_xm4_0             =  failed"
    assert FAILURE.search(line)
    assert printed(line) == {}
