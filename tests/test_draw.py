# ----------------------------------------------------------------------
# test_draw.py            Committed schematics match their cell tables
# ----------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"
spec = importlib.util.spec_from_file_location("draw", CELLS / "draw.py")
draw = importlib.util.module_from_spec(spec)
spec.loader.exec_module(draw)


@pytest.mark.parametrize("table", sorted(CELLS.glob("*.cir")), ids=lambda path: path.stem)
def test_schematic_is_typed_out_from_its_table(table):
    name, ports, devices = draw.read_table(table)
    assert table.with_suffix(".sch").read_text() == draw.schematic(table, name, ports, devices)


def test_device_without_reason_is_refused(tmp_path):
    table = tmp_path / "bad.cir"
    table.write_text(".subckt bad A VSS\nXM1 A A VSS VSS sg13_lv_nmos w=1u l=1u ng=1\n.ends bad\n")
    with pytest.raises(draw.TableError, match="no reason"):
        draw.read_table(table)


def test_ideal_element_is_refused(tmp_path):
    table = tmp_path / "ideal.cir"
    table.write_text(".subckt ideal A VSS\nC1 A VSS 1p $ hold\n.ends ideal\n")
    with pytest.raises(draw.TableError, match="only kit devices"):
        draw.read_table(table)
