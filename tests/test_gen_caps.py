import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_caps  # noqa: E402


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("x")]


def test_unit_count_and_groups():
    rows = instances(gen_caps.netlist())
    assert len(rows) == 204
    counts = {}
    for name, top, bottom, *_ in rows:
        group = re.match(r"x([a-z]+)\d+$", name).group(1)
        counts[(group, top, bottom)] = counts.get((group, top, bottom), 0) + 1
    assert counts == {
        ("cinp", "xp", "in_p"): 100,
        ("cinn", "xn", "in_n"): 100,
        ("cfp", "xp", "vref"): 1,
        ("cfn", "xn", "vo"): 1,
        ("ct", "xn", "tplate"): 1,
        ("ctd", "xp", "vref"): 1,
    }


def test_every_unit_is_a_200_ff_mim_without_multiplier():
    for row in instances(gen_caps.netlist()):
        assert row[3:] == ["sky130_fd_pr__cap_mim_m3_1", "w=9.85", "l=9.85"]
    # 2 fF/um2 on (w + 0.15)(l + 0.15)
    assert 2.0 * (9.85 + 0.15) ** 2 == pytest.approx(200.0)


def test_names_are_unique_and_top_plates_face_floating_nodes():
    rows = instances(gen_caps.netlist())
    assert len({row[0] for row in rows}) == len(rows)
    assert {row[1] for row in rows} == {"xp", "xn"}


def test_committed_netlist_matches_generator():
    committed = (ROOT / "spice" / "lesvia_caps.sp").read_text()
    assert committed == gen_caps.netlist()


def test_unwritable_output_fails(tmp_path):
    target = tmp_path / "missing" / "caps.sp"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_caps.py"), str(target)],
                            capture_output=True, text=True)
    assert result.returncode != 0
