import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402

LIMITS = '''kind = "models"
kit = "sky130"

[models]
no_liberty = "three words here"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 39

[[spec]]
name = "power"
figure = "power.power_uw"
max = 12
corners = ["tt"]
reason = "typical only"
'''

CONFIG = '''include = "signoff/lesvia.limits.toml"

[library]
cells = ["lesvia_ota"]

[[bench]]
name = "ac"
deck = "benches/ac.sp"
'''


def test_corners_replaced_and_named_rows_dropped():
    text = crossings.crossing_config(CONFIG, LIMITS)
    parsed = tomllib.loads(text)
    names = [corner["name"] for corner in parsed["corner"]]
    assert names == [name for name, *_ in crossings.CROSSINGS]
    assert [row["name"] for row in parsed["spec"]] == ["gain"]
    assert parsed["library"]["cells"] == ["lesvia_ota"]
    assert parsed["kind"] == "models" and "include" not in parsed
    hot = next(corner for corner in parsed["corner"] if corner["name"] == "ss_hot")
    assert (hot["process"], hot["temp"], hot["res"]) == ("ss", 70, "high")


def test_passives_oppose_the_transistors():
    for name, process, vdd, temp, rescap in crossings.CROSSINGS:
        if "passives" in name:
            assert rescap == ("low" if process in ("ss", "sf") else "high")


def test_config_without_the_limits_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.crossing_config(CONFIG.replace("lesvia.limits", "other.limits"), LIMITS)


STACK = '''* stack
.subckt lesvia_pseudores a b g
xm1a a g m1 m1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.2 pd=1.42 ps=2
.ends lesvia_pseudores
'''


def test_lopsided_stack_scales_junctions_only():
    text = crossings.lopsided_stack(STACK)
    assert ".subckt lesvia_pseudores_lopsided a b g" in text
    assert ".ends lesvia_pseudores_lopsided" in text
    assert "w=0.42 l=0.5 ad=0.132 as=0.22 pd=1.562 ps=2.2" in text


def test_lopsided_stack_without_subcircuit_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.lopsided_stack(STACK.replace("lesvia_pseudores", "other"))


def fake_sim(monkeypatch, returncode, stdout):
    result = crossings.subprocess.CompletedProcess([], returncode, stdout=stdout, stderr="")
    monkeypatch.setattr(crossings.subprocess, "run", lambda *args, **kwargs: result)


def test_a_missed_row_is_kept_as_a_run(monkeypatch):
    fake_sim(monkeypatch, 1, "settle x: a=1\nrow settle_recovery_10ms, missed on the schematic: 11.6 mV\nNot a sign-off.\n")
    ran, lines = crossings.run_sim("c.toml", "settle", "x", "out")
    assert ran
    assert lines == ["settle x: a=1", "settle x: row settle_recovery_10ms, missed on the schematic: 11.6 mV"]


def test_a_failed_run_without_a_missed_row_did_not_run(monkeypatch):
    fake_sim(monkeypatch, 1, "settle x: a=1\nrow settle_recovery_10ms, met on the schematic: 1 mV\nerror: crash\n")
    ran, lines = crossings.run_sim("c.toml", "settle", "x", "out")
    assert not ran
    assert lines[0].startswith("settle x: did not run:")


def test_a_run_without_rows_did_not_run(monkeypatch):
    fake_sim(monkeypatch, 0, "settle x: a=1\n")
    ran, _ = crossings.run_sim("c.toml", "settle", "x", "out")
    assert not ran
