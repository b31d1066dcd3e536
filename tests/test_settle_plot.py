import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))

import settle_plot  # noqa: E402
from lesvia_measure import MeasureError  # noqa: E402
from test_lesvia_measure import write_table  # noqa: E402


def settle_table(path, pulse=(1.005, 1.025), drop=None):
    time = np.linspace(0.0, 1.2, 12001)
    pin = np.where((time > pulse[0]) & (time < pulse[1]), 1.8, 0.0)
    pin[time < 1e-3] = 1.8
    columns = {"v(sed)": pin, "v(vref)": 0.7 * np.ones_like(time), "v(outa)": 1.07 * np.ones_like(time)}
    for name in ("v(outb)", "v(outc)", "v(outd)"):
        columns[name] = 1.07 + 0.005 * np.exp(-np.maximum(time - pulse[1], 0) / 0.02)
    columns["v(xb.xp)"] = 0.7 + 1e-4 * np.ones_like(time)
    columns["v(xb.xn)"] = 0.7 * np.ones_like(time)
    columns["v(xa.xn)"] = 0.7 * np.ones_like(time)
    if drop:
        del columns[drop]
    return write_table(path, "time", time, columns)


def test_finds_the_last_pulse_and_writes_the_image(tmp_path):
    table = settle_table(tmp_path / "settle.txt")
    image = tmp_path / "settle.png"
    start, release = settle_plot.plot(table, image)
    assert start == pytest.approx(1.005, abs=2e-4)
    assert release == pytest.approx(1.025, abs=2e-4)
    assert image.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_fails_without_a_column_or_a_file(tmp_path):
    with pytest.raises(MeasureError, match="v\\(outc\\)"):
        settle_plot.plot(settle_table(tmp_path / "settle.txt", drop="v(outc)"), tmp_path / "a.png")
    with pytest.raises(MeasureError, match="not found"):
        settle_plot.plot(tmp_path / "absent.txt", tmp_path / "b.png")
    assert settle_plot.main([str(tmp_path / "absent.txt"), str(tmp_path / "c.png")]) == 1
    assert not (tmp_path / "c.png").exists()
