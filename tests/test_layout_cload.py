import re
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import lesvia_cload  # noqa: E402
from devices import DIFF, LABEL, MET2, PIN, POLY  # noqa: E402


@pytest.fixture(scope="module")
def cell():
    return lesvia_cload.draw()[1]


def gates():
    text = (ROOT / "spice" / "lesvia_cload.sp").read_text()
    return [(float(w), float(l)) for w, l in re.findall(r"^xc\d+ .*pfet_01v8 w=(\S+) l=(\S+)", text, re.M)]


def shapes(cell, layer):
    return [p for p in cell.polygons if (p.layer, p.datatype) == layer]


def test_ports_are_met2_pins_on_the_bottom_edge(cell):
    labels = {label.text: label for label in cell.labels}
    assert sorted(labels) == ["vo", "vss"]
    for name, label in labels.items():
        assert (label.layer, label.texttype) == LABEL[MET2]
        pin = next(p for p in shapes(cell, PIN[MET2]) if p.contain(label.origin))
        (x0, y0), (x1, y1) = pin.bounding_box()
        assert y0 == pytest.approx(0.0)
        assert min(x1 - x0, y1 - y0) >= (1.0 if name == "vss" else 0.6)
    assert abs(labels["vo"].origin[0] - labels["vss"].origin[0]) >= 1.6


def test_gate_area_matches_the_schematic(cell):
    drawn = gdstk.boolean(shapes(cell, POLY), shapes(cell, DIFF), "and")
    assert len(drawn) == len(gates()) == 8
    assert sum(p.area() for p in drawn) == pytest.approx(sum(w * l for w, l in gates()), rel=1e-3)


def test_envelope(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert (x0, y0) == pytest.approx((0.0, 0.0))
    assert x1 <= 80.0 and y1 <= 50.0
