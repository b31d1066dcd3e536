import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import lesvia_sf  # noqa: E402
from devices import DIFF, LVTN, MET2, MET3, PIN, POLY  # noqa: E402

PORTS = ["vo", "out", "vbp", "vdd", "vss"]


def shapes(cell, layer):
    return [p for p in cell.polygons if (p.layer, p.datatype) == layer]


def gates(cell):
    return gdstk.boolean(shapes(cell, POLY), shapes(cell, DIFF), "and")


def test_every_port_is_a_met2_pin_on_the_bottom_edge():
    _, cell = lesvia_sf.draw()
    labels = {label.text: label for label in cell.labels}
    assert sorted(labels) == sorted(PORTS)
    pins = {}
    for pin in shapes(cell, PIN[MET2]):
        (x0, y0), (x1, y1) = pin.bounding_box()
        net = next(name for name, label in labels.items() if x0 < label.origin[0] < x1 and y0 < label.origin[1] < y1)
        pins[net] = (x0, y0, x1, y1)
    assert sorted(pins) == sorted(PORTS)
    for net, (x0, y0, x1, y1) in pins.items():
        assert y0 == 0.0 and x1 - x0 >= (1.0 if net in ("vdd", "vss") else 0.6) and y1 - y0 >= 0.6
    centres = sorted((x0 + x1) / 2 for x0, _, x1, _ in pins.values())
    assert min(b - a for a, b in zip(centres, centres[1:])) >= 1.6


def test_three_gates_of_the_schematic_size():
    _, cell = lesvia_sf.draw()
    areas = sorted(round(gate.area(), 3) for gate in gates(cell))
    assert areas == [16.0, 16.0, 20.0]
    lvt = gdstk.boolean(gates(cell), shapes(cell, LVTN), "and")
    assert [round(gate.area(), 3) for gate in lvt] == [20.0]


def test_envelope_and_free_upper_metals():
    _, cell = lesvia_sf.draw()
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert (x0, y0) == (0.0, 0.0)
    assert x1 <= 40.0 and y1 <= 50.0
    assert not [p for p in cell.polygons if MET3[0] <= p.layer <= 72]
