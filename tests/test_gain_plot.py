import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))

import gain_plot  # noqa: E402
from lesvia_measure import MeasureError  # noqa: E402
from test_lesvia_measure import write_table  # noqa: E402


def band_pass(frequency, gain=100.0, f_low=0.01, f_high=4000.0):
    s = 1j * frequency
    return gain * (s / f_low) / (1 + s / f_low) / (1 + s / f_high)


def test_plot_of_two_corners(tmp_path):
    frequency = np.logspace(-7, 6, 261)
    for corner in ("tt", "fs_hot"):
        folder = tmp_path / "spec" / "ac" / corner
        folder.mkdir(parents=True)
        write_table(folder / "ac.txt", "frequency", frequency, {"v(out)": band_pass(frequency)})
    image = tmp_path / "gain.png"
    gain_plot.plot(tmp_path, image, corners=("tt", "fs_hot"))
    assert image.stat().st_size > 1000


def test_a_missing_corner_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        gain_plot.plot(tmp_path, tmp_path / "gain.png", corners=("tt",))
