import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import lesvia_testsw  # noqa: E402
from devices import DIFF, PIN, POLY, MET2  # noqa: E402

DIGITAL = {"short", "short_b", "inject", "inject_b", "test_short", "test_inject", "settle"}


def subcircuits():
    circuits, current = {}, None
    for line in (ROOT / "spice" / "lesvia_testsw.sp").read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = circuits[words[1]] = {"ports": words[2:], "items": []}
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current["items"].append(words)
    return circuits


def gate_area(circuits, name):
    total = 0.0
    for words in circuits[name]["items"]:
        model = [word for word in words[1:] if "=" not in word][-1]
        if model in circuits:
            total += gate_area(circuits, model)
        else:
            params = dict(word.split("=") for word in words if "=" in word)
            total += float(params["w"]) * float(params["l"])
    return total


@pytest.fixture(scope="module")
def cell():
    return lesvia_testsw.draw()[1]


def test_envelope(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert (x0, y0) == pytest.approx((0.0, 0.0), abs=1e-6)
    assert x1 <= 240.0 and y1 <= 50.0


def test_every_port_is_a_met2_pin_on_its_edge(cell):
    ports = subcircuits()[lesvia_testsw.TOP]["ports"]
    assert sorted(label.text for label in cell.labels) == sorted(ports)
    height = cell.bounding_box()[1][1]
    pins = [p for p in cell.polygons if (p.layer, p.datatype) == PIN[MET2]]
    edges = {"top": [], "bottom": []}
    for label in cell.labels:
        x, y = label.origin
        (px0, py0), (px1, py1) = next(p.bounding_box() for p in pins if p.contain((x, y)))
        assert px1 - px0 >= (1.0 if label.text in ("vdd", "vss") else 0.6) - 1e-6
        assert py1 - py0 >= 0.6 - 1e-6
        if label.text in DIGITAL:
            assert py1 == pytest.approx(height)
            edges["top"].append(x)
        else:
            assert py0 == pytest.approx(0.0)
            edges["bottom"].append(x)
    for centres in edges.values():
        centres.sort()
        assert all(b - a >= 1.6 - 1e-6 for a, b in zip(centres, centres[1:]))


def test_gate_area_matches_the_schematic(cell):
    poly = [p for p in cell.polygons if (p.layer, p.datatype) == POLY]
    diff = [p for p in cell.polygons if (p.layer, p.datatype) == DIFF]
    gates = gdstk.boolean(poly, diff, "and")
    expected = gate_area(subcircuits(), lesvia_testsw.TOP)
    assert sum(g.area() for g in gates) == pytest.approx(expected, rel=1e-3)
