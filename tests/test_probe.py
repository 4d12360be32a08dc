# ----------------------------------------------------------------------
# test_probe.py           Tests of the core's device probes
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from laboost import probe
from laboost.probe import ProbeError

CASES = Path(__file__).parent / "cases"
SCHEMATIC = (CASES / "probe_schematic.spice").read_text()
EXTRACTED = (CASES / "probe_extracted.spice").read_text()

# role: device of the flat case, exact orientation first, else the lowest number
EXPECTED = {"xm1": "x2", "xm2": "x5", "xm3": "x6", "xm4": "x1", "xm5": "x9", "xm6": "x12", "xm7": "x13",
            "xm8": "x15", "xm9": "x18", "xm10": "x20", "xm11": "x21"}


def without(text, name):
    return "\n".join(line for line in text.split("\n") if line.split()[:1] != [name])


def test_schematic_keeps_instance_paths():
    found = probe.probes(SCHEMATIC)
    assert list(found) == list(probe.ROLES)
    for role, path in found.items():
        kind = probe.ROLES[role][0]
        assert path == f"@n.xcore.xota.{role}.nsg13_lv_{kind}"


def test_extracted_picks_one_finger_a_role():
    found = probe.probes(EXTRACTED)
    for role, device in EXPECTED.items():
        assert found[role] == f"@n.xcore.{device}.nsg13_lv_{probe.ROLES[role][0]}", role


def test_instance_and_written_names():
    assert probe.probes(SCHEMATIC, "xdut.xcore")["xm1"] == "@n.xdut.xcore.xota.xm1.nsg13_lv_nmos"
    assert probe.probes(SCHEMATIC, written=True)["xm6"] == "@n.xcore.xota_xm6.nsg13_lv_pmos"
    assert probe.probes(EXTRACTED, written=True)["xm6"] == "@n.xcore.x12.nsg13_lv_pmos"


def test_flat_nets_follow_the_extractor():
    parts = {part.name: part for part in probe.flatten(SCHEMATIC)}
    assert parts["xota.xm1"].nodes == ("xota_tail", "vbn", "vss", "vss")
    assert parts["xbp.xmsa1"].nodes == ("vss", "gpp", "xbp_cma", "xbp_cma")
    assert parts["xbn.xm1"].nodes == ("xbn_foldn", "xnn", "xbn_tail", "xbn_tail")
    assert parts["xbp.xc5"].model == "cparasitic" and parts["xbp.xc5"].rest == ("c=3f",)
    assert parts["xota.xm10"].rest[-1] == "m=1"


def test_blocks_in_either_view():
    hierarchy = probe.blocks(SCHEMATIC)
    assert hierarchy["xcore.xota.xm6."] == "ota"
    assert hierarchy["xcore.xbp.xmsa1."] == "booster_p"
    assert hierarchy["xcore.xbn.xmd."] == "booster_n"
    assert "xcore.xbp.xc5." not in hierarchy
    flat = probe.blocks(EXTRACTED)
    assert flat["xcore.x12."] == "ota"
    assert flat["xcore.x0."] == "booster_n"
    assert flat["xcore.x24."] == "booster_p"


def test_dummies_are_no_role():
    text = without(without(EXTRACTED, "X1"), "X8")
    with pytest.raises(ProbeError, match="no pmos device for xm4"):
        probe.probes(text)


@pytest.mark.parametrize("role, lines", [("xm10", ["X19", "X20"]), ("xm2", ["X4", "X5"])])
def test_missing_role_fails(role, lines):
    text = EXTRACTED
    for line in lines:
        text = without(text, line)
    with pytest.raises(ProbeError, match=f"device for {role} "):
        probe.probes(text)


def test_missing_role_in_schematic_fails():
    with pytest.raises(ProbeError, match="device for xm11 "):
        probe.probes(without(SCHEMATIC, "XM11"))


def test_wrong_body_is_no_match():
    text = EXTRACTED.replace("X21 xnn VCMFB VSS VSS", "X21 xnn VCMFB VSS VDD").replace(
        "X22 VSS VCMFB xnn VSS", "X22 VSS VCMFB xnn VDD")
    with pytest.raises(ProbeError, match="xm11"):
        probe.probes(text)


def test_netlist_without_core_fails():
    with pytest.raises(ProbeError, match="no .subckt ota_core"):
        probe.probes(SCHEMATIC.replace("ota_core", "other_core"))


def test_wrong_port_count_fails():
    with pytest.raises(ProbeError, match="xbn gives 7 nodes"):
        probe.probes(SCHEMATIC.replace("xbn    XNN XNP GNP GNN IBN VCN VDD VSS", "xbn    XNN XNP GNP GNN IBN VCN VDD"))


def test_flat_text_probes_as_written():
    text = probe.flat(SCHEMATIC)
    assert "xota_xm6 outp gpp xpp vdd sg13_lv_pmos w=240u l=0.2u ng=30" in text.split("\n")
    assert probe.probes(text) == probe.probes(SCHEMATIC, written=True)
    assert ".subckt booster_p" in text


def test_fingers_of_a_role():
    flat = probe.flatten(EXTRACTED)
    assert [part.name for part in probe.fingers(flat, "xm5")] == ["x9", "x10"]
    assert [part.name for part in probe.fingers(probe.flatten(SCHEMATIC), "xm5")] == ["xota.xm5"]
