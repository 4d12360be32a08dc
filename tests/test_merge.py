# ----------------------------------------------------------------------
# test_merge.py           Merging of extracted parallel fingers
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from laboost.merge import MergeError, merge, number

CASE = Path(__file__).parent / "cases" / "merge_extracted.spice"


def devices(text):
    return {line.split()[0]: line.split() for line in text.split("\n") if line.startswith("X")}


def parameters(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_fingers_in_either_orientation_merge():
    found = devices(merge(CASE.read_text()))
    assert sorted(found) == ["X0", "X3"]
    words = found["X0"]
    assert words[1:6] == ["A", "G", "S", "VSS", "sg13_lv_nmos"]
    values = parameters(words)
    assert number(values["w"]) == pytest.approx(6e-6)
    assert values["ng"] == "3"
    assert number(values["ad"]) == pytest.approx(1.5e-12)
    assert number(values["as"]) == pytest.approx(0.6e-12)
    assert number(values["pd"]) == pytest.approx(9e-6)
    assert number(values["ps"]) == pytest.approx(3e-6)
    assert values["pre_layout"] == "0"


def test_other_length_stays_apart_and_shorted_dummy_goes():
    found = devices(merge(CASE.read_text()))
    assert parameters(found["X3"])["l"] == "0.3u"
    assert "X4" not in found


def test_capacitors_and_ports_kept():
    text = merge(CASE.read_text())
    assert "Cw0 A VSS 1.5e-15" in text and "Cw1 A B 2.5e-17" in text
    assert text.split("\n")[1] == ".subckt pair A B G S VSS"
    assert text.rstrip().endswith(".ends pair")


def test_truncated_netlist_fails():
    text = CASE.read_text()
    with pytest.raises(MergeError):
        merge(text[: text.index(".ends")])


def test_garbled_device_fails():
    with pytest.raises(MergeError):
        merge(CASE.read_text().replace("w=2u l=0.3u", "w=2u l=0.3u junk"))


def test_no_devices_fails():
    with pytest.raises(MergeError):
        merge("* empty\n.subckt x A\n.ends x\n")
