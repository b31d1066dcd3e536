import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_table  # noqa: E402
from datasheet_table import TableError  # noqa: E402


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def test_min_typical_and_max_over_corners(tmp_path):
    path = write_values(tmp_path / "values.csv", [
        "gain,slow_cold,39.8,dB,schematic", "gain,tt,39.75,dB,schematic", "gain,fs_hot,39.73,dB,schematic"])
    text, missing = datasheet_table.table(datasheet_table.read_values(path), {"gain": (39, 41, False)})
    row = next(line for line in text.splitlines() if line.startswith("| midband gain"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[2:7] == ["39.73", "39.75", "39.8", "dB", "39 to 41"]
    assert "noise" in missing


def test_limits_come_from_the_included_file(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "noise"\nfigure = "noise.x"\nmax = 5\n')
    config = tmp_path / "top.toml"
    config.write_text(f'include = "{tmp_path / "limits.toml"}"\n[[spec]]\nname = "headroom"\nfigure = "b.x"\nmin = 0\n')
    limits = datasheet_table.read_limits([config])
    assert datasheet_table.limit_text(limits["noise"]) == "at most 5"
    assert datasheet_table.limit_text(limits["headroom"]) == "at least 0"


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(TableError, match="not found"):
        datasheet_table.read_values(tmp_path / "values.csv")


def test_a_garbled_value_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", ["gain,tt,39.7x,dB,schematic"])
    with pytest.raises(TableError, match="not a number"):
        datasheet_table.read_values(path)


def test_a_file_without_the_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("gain,tt,39.7,dB\n")
    with pytest.raises(TableError, match="header"):
        datasheet_table.read_values(path)
