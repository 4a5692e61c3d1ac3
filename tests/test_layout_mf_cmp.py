"""Placement rules of the mf_cmp layout script."""
import importlib.util

import pytest

from spice import ROOT

spec = importlib.util.spec_from_file_location("mf_cmp_layout", ROOT / "layout" / "mf_cmp.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def positions(rows, net):
    """(column, row) of every island whose drain is net."""
    return [(column, index) for index, row in enumerate(rows)
            for column, unit in enumerate(row) if unit.nets[2] == net]


def test_dac_holds_binary_units_with_dummies_at_the_ends():
    side = layout.half("A.", "VA", "TRIMA", "OUTA")
    rows = [side["dac_0"], side["dac_1"]]
    counts = {net: len(positions(rows, "A." + net)) for net in ("T0", "T1", "T2", "T3", "G")}
    assert counts == {"T0": 1, "T1": 2, "T2": 4, "T3": 8, "G": 1}
    for row in rows:
        assert row[0].nets == row[-1].nets == ("VSS", "VSS", "VSS")
        assert all(unit.width == 500 and unit.length == 10000 for unit in row)


@pytest.mark.parametrize("bit", ["T1", "T2", "T3"])
def test_dac_bits_share_the_array_centre(bit):
    side = layout.half("A.", "VA", "TRIMA", "OUTA")
    rows = [side["dac_0"], side["dac_1"]]
    found = positions(rows, "A." + bit)
    centre = ((len(rows[0]) - 1) / 2, 0.5)
    assert sum(column for column, _ in found) / len(found) == pytest.approx(centre[0])
    assert sum(row for _, row in found) / len(found) == pytest.approx(centre[1])


def test_input_pair_is_four_units_around_the_reference():
    row = layout.half("A.", "VA", "TRIMA", "OUTA")["hv_p"][:7]
    assert [unit.nets for unit in row] == [("VHV",) * 3] + [("VA", "A.G", "A.X")] * 2 \
        + [("VHV", "A.G", "A.G")] + [("VA", "A.G", "A.X")] * 2 + [("VHV",) * 3]


def test_every_port_is_labelled_once():
    cell = layout.build().cells[0]
    texts = sorted(label.text for label in cell.labels)
    assert texts == sorted(layout.PORTS)
