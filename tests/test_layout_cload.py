import re
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import lesvia_cload  # noqa: E402
from devices import DIFF, LABEL, MET2, PIN, POLY  # noqa: E402

BOTTOM = ["vdd", "vo", "vref", "vss"]
TOP = ["settle", "settle_b"]


@pytest.fixture(scope="module")
def cell():
    return lesvia_cload.draw()[1]


def devices(prefix):
    text = (ROOT / "spice" / "lesvia_cload.sp").read_text()
    pattern = rf"^{prefix}\S* .*_01v8 w=(\S+) l=(\S+)"
    return [(float(w), float(l)) for w, l in re.findall(pattern, text, re.M)]


def shapes(cell, layer):
    return [p for p in cell.polygons if (p.layer, p.datatype) == layer]


def test_ports_are_met2_pins_on_their_edges(cell):
    labels = {label.text: label for label in cell.labels}
    assert sorted(labels) == sorted(BOTTOM + TOP)
    _, (_, height) = cell.bounding_box()
    for name, label in labels.items():
        assert (label.layer, label.texttype) == LABEL[MET2]
        pin = next(p for p in shapes(cell, PIN[MET2]) if p.contain(label.origin))
        (x0, y0), (x1, y1) = pin.bounding_box()
        if name in TOP:
            assert y1 == pytest.approx(height)
        else:
            assert y0 == pytest.approx(0.0)
        assert min(x1 - x0, y1 - y0) >= (1.0 if name in ("vdd", "vss") else 0.6) - 1e-6
    for edge in (BOTTOM, TOP):
        xs = sorted(labels[name].origin[0] for name in edge)
        assert all(b - a >= 1.6 - 1e-6 for a, b in zip(xs, xs[1:]))


def test_devices_match_the_schematic(cell):
    gates, switches = devices("xc"), devices("xs")
    assert len(gates) == 8 and len(switches) == 4
    drawn = sorted(p.area() for p in gdstk.boolean(shapes(cell, POLY), shapes(cell, DIFF), "and"))
    assert len(drawn) == len(gates) + len(switches)
    assert drawn[:4] == pytest.approx(sorted(w * l for w, l in switches), rel=1e-3)
    assert drawn[4:] == pytest.approx(sorted(w * l for w, l in gates), rel=1e-3)


def test_envelope(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert (x0, y0) == pytest.approx((0.0, 0.0))
    assert x1 <= 80.0 and y1 <= 50.0
