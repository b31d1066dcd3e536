import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_plot  # noqa: E402
import model_records  # noqa: E402
from lesvia_measure import MeasureError  # noqa: E402

RATE = 4000.0
GRID = np.logspace(-2, 4, 121)


# seeded records

def test_white_record_power():
    samples = model_records.noise_record(GRID, np.full(len(GRID), 1e-12), 20.0, RATE, seed=3, linear=False)
    frequency, density = model_records.periodogram(samples, RATE)
    assert model_records.band_power(frequency, density, (1.0, 1000.0)) == pytest.approx(999e-12, rel=0.03)
    assert np.var(samples) == pytest.approx(1e-12 * RATE / 2, rel=0.03)


def test_white_record_raised_for_linear_interpolation():
    samples = model_records.noise_record(GRID, np.full(len(GRID), 1e-12), 20.0, RATE, seed=3)
    frequency, density = model_records.periodogram(samples, RATE)
    centres, binned = model_records.log_bins(frequency, density, 100.0, 1000.0)
    assert np.allclose(binned, 1e-12 / np.sinc(centres / RATE) ** 4, rtol=0.1)


def test_flicker_record_power_and_seed():
    density = 4e-13 / GRID ** 0.9
    samples = model_records.noise_record(GRID, density, 50.0, RATE, seed=5, linear=False)
    frequency, measured = model_records.periodogram(samples, RATE)
    expected = 4e-13 * (1000 ** 0.1 - 1) / 0.1
    assert model_records.band_power(frequency, measured, (1.0, 1000.0)) == pytest.approx(expected, rel=0.05)
    centres, binned = model_records.log_bins(frequency, measured, 1.0, 1000.0)
    assert np.allclose(binned, 4e-13 / centres ** 0.9, rtol=0.35)
    again = model_records.noise_record(GRID, density, 50.0, RATE, seed=5, linear=False)
    assert np.array_equal(samples, again)
    assert not np.array_equal(samples, model_records.noise_record(GRID, density, 50.0, RATE, seed=6, linear=False))


def test_record_fails_on_bad_density():
    with pytest.raises(MeasureError):
        model_records.noise_record(GRID[:60], np.full(60, 1e-12), 10.0, RATE, seed=1)
    with pytest.raises(MeasureError):
        model_records.noise_record(GRID, np.full(len(GRID), -1e-12), 10.0, RATE, seed=1)
    with pytest.raises(MeasureError):
        model_records.noise_record(GRID, np.full(len(GRID), 1e-12), 1e-3, RATE, seed=1)


# raw files

def write_raw(path, names, values, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(values)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(values, dtype="<f8").tobytes())


def test_raw_reader(tmp_path):
    values = np.column_stack((np.arange(5) * 1e-3, np.arange(5) * 2.0, np.full(5, 0.7)))
    write_raw(tmp_path / "good.raw", ["time", "v(out)", "v(vref)"], values)
    vectors = model_records.read_raw(tmp_path / "good.raw", ("v(out)", "v(vref)"))
    assert np.allclose(vectors["v(out)"], [0, 2, 4, 6, 8])
    assert np.allclose(vectors["time"], values[:, 0])


def test_raw_reader_fails(tmp_path):
    values = np.column_stack((np.arange(5) * 1e-3, np.arange(5) * 2.0))
    with pytest.raises(MeasureError):
        model_records.read_raw(tmp_path / "missing.raw", ("v(out)",))
    write_raw(tmp_path / "short.raw", ["time", "v(out)"], values, points=6)
    with pytest.raises(MeasureError):
        model_records.read_raw(tmp_path / "short.raw", ("v(out)",))
    write_raw(tmp_path / "other.raw", ["time", "v(in)"], values)
    with pytest.raises(MeasureError):
        model_records.read_raw(tmp_path / "other.raw", ("v(out)",))
    (tmp_path / "text.raw").write_text("Title: test\nValues:\n0 1\n")
    with pytest.raises(MeasureError):
        model_records.read_raw(tmp_path / "text.raw", ("v(out)",))


def test_parameters_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        model_records.bench_parameters("tt", tmp_path, tmp_path / "model_params.json")
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps({"corner": "tt", "parameters": {"gain": 97.0}}))
    with pytest.raises(MeasureError):
        model_records.bench_parameters("tt", tmp_path, path)
    names = ("gain", "test_gain", "f_low", "f_low_settle", "f_high", "vn_white", "vn_flicker", "af", "vout_offset")
    path.write_text(json.dumps({"corner": "fs_hot", "parameters": {name: 1.0 for name in names}}))
    with pytest.raises(MeasureError):
        model_records.bench_parameters("tt", tmp_path, path)
    path.write_text(json.dumps({"corner": "tt", "parameters": {name: 1.0 for name in names}}))
    assert model_records.bench_parameters("tt", tmp_path, path)["af"] == 1.0


# plot

def test_plot_of_a_run(tmp_path):
    frequency = np.logspace(0, 3, 61)
    rows = ["frequency_hz,transistors_v_per_rthz,model_v_per_rthz"]
    rows += [f"{f:.7g},{1e-7 / math.sqrt(f):.7g},{0.9e-7 / math.sqrt(f):.7g}" for f in frequency]
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "noise_density.csv").write_text("\n".join(rows) + "\n")
    output = tmp_path / "plot.png"
    totals = model_plot.plot(model_plot.find_density(tmp_path, "tt"), output, "tt")
    assert totals[0] == pytest.approx(1e-7 * math.sqrt(math.log(1000)) * 1e6, rel=1e-3)
    assert totals[1] / totals[0] == pytest.approx(0.9, rel=1e-6)
    assert 0 < output.stat().st_size < 60000


def test_plot_fails_on_garbled_run(tmp_path):
    with pytest.raises(MeasureError):
        model_plot.find_density(tmp_path, "tt")
    path = tmp_path / "noise_density.csv"
    path.write_text("frequency_hz,transistors_v_per_rthz,model_v_per_rthz\n1,2,3\n2,x,3\n3,2,3\n4,2,3\n5,2,3\n6,2,3\n")
    with pytest.raises(MeasureError):
        model_plot.read_density(path)
    path.write_text("frequency,noise\n1,2\n")
    with pytest.raises(MeasureError):
        model_plot.read_density(path)
