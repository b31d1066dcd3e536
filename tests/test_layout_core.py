import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import lesvia_core  # noqa: E402


def capacitors():
    subcircuits = lesvia_core.read_subcircuits(ROOT / "spice")
    devices = []
    top = subcircuits[lesvia_core.TOP]["ports"]
    lesvia_core.flatten(subcircuits, lesvia_core.TOP, top, "", devices, lesvia_core.TOP)
    return [d for d in devices if d["kind"].startswith("cap_mim")]


def test_every_port_labelled_and_every_unit_drawn():
    library, cell = lesvia_core.draw(ROOT / "spice")
    ports = lesvia_core.read_subcircuits(ROOT / "spice")[lesvia_core.TOP]["ports"]
    assert sorted(label.text for label in cell.labels) == sorted(ports)
    capm = [p for p in cell.polygons if (p.layer, p.datatype) == lesvia_core.CAPM]
    assert len(capm) == (lesvia_core.COLUMNS + 2) * (lesvia_core.ROWS + 2)


def test_input_columns_mirror_about_the_centre():
    places = lesvia_core.array_plan(capacitors())
    last = lesvia_core.COLUMNS - 1
    for column in range(lesvia_core.COLUMNS):
        for row in range(lesvia_core.ROWS):
            assert places[(column, row)]["bottom"] == places[(last - column, row)]["bottom"]
    nets = [cap["bottom"] for cap in places.values()]
    assert nets.count("in_p") == nets.count("in_n") == 100


def test_missing_unit_fails():
    caps = capacitors()
    caps.remove(next(cap for cap in caps if cap["bottom"] == "in_n"))
    with pytest.raises(SystemExit):
        lesvia_core.array_plan(caps)


def test_missing_core_file_fails(tmp_path):
    shutil.copy(ROOT / "spice" / "lesvia_ota.sp", tmp_path)
    with pytest.raises(SystemExit):
        lesvia_core.draw(tmp_path)
