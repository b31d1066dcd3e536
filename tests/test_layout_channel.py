import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import lesvia_channel  # noqa: E402
import lesvia_cload  # noqa: E402
import lesvia_core  # noqa: E402
import lesvia_sf  # noqa: E402
import lesvia_testsw  # noqa: E402
from devices import MET2, MET3, MET4, PIN, rect  # noqa: E402

DECODER_PINS = {"short_b": 18.63, "test_inject": 19.55, "test_short": 20.47, "inject_b": 21.39, "short": 22.31,
                "inject": 23.23, "settle_pin": 29.67, "settle_b": 30.59, "settle": 31.51}


def stand_in_decoder(path):
    """A 50 um square with the routed decoder's pin labels and rail straps, in place of the flow's GDS."""
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell("lesvia_testctl")
    rect(cell, lesvia_channel.BOUNDARY, 0, 0, 50, 50)
    for name, x in DECODER_PINS.items():
        rect(cell, MET2, x - 0.07, 49.5, x + 0.07, 50)
        cell.add(gdstk.Label(name, (x, 49.757), layer=69, texttype=5))
    for x in lesvia_channel.DECODER_RAILS.values():
        rect(cell, MET4, x - 0.8, 5.2, x + 0.8, 43.7)
    library.write_gds(str(path))


@pytest.fixture
def built(tmp_path, monkeypatch):
    for module in (lesvia_cload, lesvia_sf, lesvia_testsw):
        library, cell = module.draw()
        library.write_gds(str(tmp_path / f"{cell.name}.gds"))
    library, _ = lesvia_core.draw(ROOT / "spice")
    library.write_gds(str(tmp_path / "lesvia_core.gds"))
    stand_in_decoder(tmp_path / "decoder.gds")
    monkeypatch.setattr(lesvia_channel, "BUILD", tmp_path)
    monkeypatch.setattr(lesvia_channel, "DECODER", tmp_path / "decoder.gds")
    return tmp_path


def test_every_port_is_a_pin_on_the_left_edge(built):
    _, top = lesvia_channel.draw()
    labels = {label.text: label.origin for label in top.labels}
    assert sorted(labels) == sorted(lesvia_channel.PORTS)
    pins = [p.bounding_box() for p in top.polygons if (p.layer, p.datatype) == PIN[MET2]]
    for name, (x, y) in labels.items():
        box = next(b for b in pins if b[0][0] <= x <= b[1][0] and b[0][1] <= y <= b[1][1])
        assert box[0][0] == 0.0
        assert box[1][1] - box[0][1] >= (2.0 if name in ("vdd", "vss") else 0.4) - 1e-6


def test_area_within_budget(built):
    _, top = lesvia_channel.draw()
    (x0, y0), (x1, y1) = top.bounding_box()
    assert (x1 - x0) * (y1 - y0) <= 0.15e6


def test_top_wires_over_the_core_only_on_its_spines_or_the_settle_lanes(built):
    core = gdstk.read_gds(str(built / "lesvia_core.gds")).cells[0]
    (cx0, cy0), (cx1, cy1) = core.bounding_box()
    spine_x = [label.origin[0] for label in core.labels]
    lane = min(lesvia_channel.LANES.values()) - 3.0
    _, top = lesvia_channel.draw()
    for polygon in top.polygons:
        if (polygon.layer, polygon.datatype) not in (MET2, MET3, MET4):
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if y0 >= cy1 or x1 <= cx0 or x0 >= cx1:
            continue
        over_spines = min(spine_x) - 1.0 <= x0 and x1 <= max(spine_x) + 1.0
        assert over_spines or x0 >= lane - 20.0, (polygon.layer, x0, y0, x1, y1)
        if not over_spines:
            assert y0 > 150.0 and x1 > lane, (polygon.layer, x0, y0, x1, y1)


def test_missing_leaf_fails(built):
    (built / "lesvia_sf.gds").unlink()
    with pytest.raises(SystemExit):
        lesvia_channel.draw()
