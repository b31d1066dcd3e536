import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import noise_breakdown as nb  # noqa: E402

SAMPLE = """inoise_total = 3.0e-06
onoise_total = 3.0e-04
onoise_total.m.xdut.xcore.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt = 2.5e-04
onoise_total.m.xdut.xcore.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt.1overf = 2.0e-04
onoise_total.m.xdut.xcore.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt.id = 1.5e-04
onoise_total.m.xdut.xcore.xota.xmp2.msky130_fd_pr__pfet_01v8_lvt.1overf = 2.0e-04
onoise_total.m.xdut.xcore.xota.xmsa1_1.msky130_fd_pr__nfet_01v8.1overf = 1.0e-04
onoise_total.m.xdut.xcore.xprp.xm1a.msky130_fd_pr__pfet_01v8.id = 4.0e-05
"""


def test_groups_add_in_power_and_scale_by_gain():
    rows = nb.breakdown(nb.parse(SAMPLE), gain=100.0)
    flicker, other, total = rows["input pair"]
    assert flicker == pytest.approx(math.sqrt(2) * 2.0)
    assert other == pytest.approx(1.5)
    assert total == pytest.approx(math.sqrt(8.0 + 2.25))
    assert rows["fold sinks"][0] == pytest.approx(1.0)
    assert rows["pseudo-resistor, + side"] == pytest.approx((0.0, 0.4, 0.4))


def test_gain_of_two_halves_every_figure():
    once = nb.breakdown(nb.parse(SAMPLE), gain=100.0)
    twice = nb.breakdown(nb.parse(SAMPLE), gain=200.0)
    for name in once:
        assert twice[name][2] == pytest.approx(once[name][2] / 2)


def test_table_orders_largest_first_in_both_input_orders():
    forward = nb.breakdown(nb.parse(SAMPLE), gain=100.0)
    reverse_text = "\n".join(reversed(SAMPLE.splitlines()))
    backward = nb.breakdown(nb.parse(reverse_text), gain=100.0)
    for rows in (forward, backward):
        lines = nb.table("tt", rows).splitlines()
        assert lines[3].startswith("| input pair |")
        assert lines[4].startswith("| fold sinks |")


def test_cascode_names_do_not_fall_into_the_pair():
    assert nb.group_of("m.xdut.xcore.xota.xmpca.msky130_fd_pr__pfet_01v8_lvt") == "pmos cascodes"
    assert nb.group_of("m.xdut.xcore.xota.xmp2.msky130_fd_pr__pfet_01v8_lvt") == "input pair"


@pytest.mark.parametrize("text", [
    "",
    "inoise_total = 1e-6\n",
    "onoise_total.m.xdut.xcore.xota.xmp1.m.1overf = abc\n",
    "onoise_total.m.xdut.xcore.xota.xmp1.m.1overf = nan\n",
    "onoise_total.m.xdut.xcore.xota.xmp1.m.1overf = -1e-6\n",
])
def test_garbled_input_fails(text):
    with pytest.raises(nb.BreakdownError):
        nb.parse(text)


def test_missing_files_fail(tmp_path, capsys):
    assert nb.main(["tt", "--runs", str(tmp_path)]) == 1
    assert "file not found" in capsys.readouterr().err


def test_gain_must_be_read():
    with pytest.raises(nb.BreakdownError):
        nb.read_gain("no gain here\n")
    assert nb.read_gain("x\nmidband_gain = 97.5\n") == pytest.approx(97.5)
    with pytest.raises(nb.BreakdownError, match="not a number"):
        nb.read_gain("midband_gain = abc\n")
