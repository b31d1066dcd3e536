import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
RESPONSE_DECK = ROOT / "tests" / "cases" / "model_response.sp"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))

import model_bench  # noqa: E402
from lesvia_measure import BOLTZMANN, ZERO_CELSIUS, MeasureError, band_response, read_table  # noqa: E402
from test_lesvia_measure import write_table  # noqa: E402

FREQUENCY = np.logspace(0, 3, 61)


def write_noise_run(folder, onoise=1e-5, model_onoise=2e-5, y=1e-14 + 1e-13j, z=1e9, temperature=27.0):
    write_table(folder / "channel_noise.txt", "frequency", FREQUENCY, {"onoise_spectrum": np.full(61, onoise)})
    write_table(folder / "model_noise.txt", "frequency", FREQUENCY, {"onoise_spectrum": np.full(61, model_onoise)})
    for side in ("p", "n"):
        write_table(folder / f"channel_stack_{side}.txt", "frequency", FREQUENCY, {
            "z": np.full(61, z + 0j), "y": np.full(61, y), "temperature": np.full(61, temperature)})


# densities

def test_noise_densities_known(tmp_path):
    write_noise_run(tmp_path)
    frequency, transistors, model = model_bench.noise_densities(tmp_path, 100.0, 50.0)
    stack = 4 * BOLTZMANN * (27.0 + ZERO_CELSIUS) * 1e-14 * 1e18
    assert np.allclose(frequency, FREQUENCY)
    assert np.allclose(transistors, math.sqrt(1e-10 + 2 * stack) / 100.0, rtol=1e-6)
    assert np.allclose(model, 2e-5 / 50.0, rtol=1e-6)


def test_noise_densities_fail_on_missing_or_garbled(tmp_path):
    write_noise_run(tmp_path)
    (tmp_path / "channel_stack_n.txt").unlink()
    with pytest.raises(MeasureError):
        model_bench.noise_densities(tmp_path, 100.0, 100.0)

    write_noise_run(tmp_path)
    text = (tmp_path / "model_noise.txt").read_text().splitlines()
    (tmp_path / "model_noise.txt").write_text("\n".join(text[:20] + ["garbage here"] + text[21:]) + "\n")
    with pytest.raises(MeasureError):
        model_bench.noise_densities(tmp_path, 100.0, 100.0)

    write_noise_run(tmp_path)
    write_table(tmp_path / "model_noise.txt", "frequency", FREQUENCY * 1.1, {"onoise_spectrum": np.full(61, 1e-5)})
    with pytest.raises(MeasureError):
        model_bench.noise_densities(tmp_path, 100.0, 100.0)


# runs and decks

def test_finish_needs_marker_and_no_error(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.with_suffix(".log").write_text("Circuit: deck\ndeck done\n")
    model_bench.finish(subprocess.Popen(["true"]), deck, "deck done")
    deck.with_suffix(".log").write_text("Circuit: deck\n")
    with pytest.raises(MeasureError):
        model_bench.finish(subprocess.Popen(["true"]), deck, "deck done")
    deck.with_suffix(".log").write_text("Error: no such vector v(vo)\ndeck done\n")
    with pytest.raises(MeasureError):
        model_bench.finish(subprocess.Popen(["true"]), deck, "deck done")
    deck.with_suffix(".log").write_text("deck done\n")
    with pytest.raises(MeasureError):
        model_bench.finish(subprocess.Popen(["false"]), deck, "deck done")


def test_deck_placeholders_must_be_filled(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.write_deck("model.sp", tmp_path, {"osdi": "x.osdi"})
    deck = model_bench.write_deck("model.sp", tmp_path, {"osdi": "x.osdi", "parameters": "gain=100",
                                                         "vout_offset": "0.3"})
    assert "@" not in deck.read_text()


def test_bench_fails_without_signoff_or_netlist(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err

    header = tmp_path / "header.spice"
    header.write_text("* nokit\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lesvia_sf vo out vbp vdd vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert model_bench.main() == 1
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert model_bench.main() == 1
    assert "no .subckt lesvia_core" in capsys.readouterr().err


# the compiled model

@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    osdi = model_bench.compile_model(folder)
    deck = folder / "model_response.sp"
    deck.write_text(RESPONSE_DECK.read_text().replace("@osdi@", str(osdi)))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0 and "model test done" in result.stdout, result.stdout[-2000:]
    return folder, result.stdout


def test_model_normal_response(model_run):
    folder, log = model_run
    table = read_table(folder / "normal_ac.txt")
    figures = band_response(table.scale, table.complex("v(out)"))
    assert 10 ** (figures["gain_db"] / 20) == pytest.approx(80.0, rel=2e-3)
    assert figures["f_low_hz"] == pytest.approx(0.01, rel=0.02)
    assert figures["f_high_hz"] == pytest.approx(3000.0, rel=0.02)
    # out rises with in_p
    midband = np.argmin(np.abs(table.scale - 10.0))
    assert table.complex("v(out)")[midband].real > 0
    level = float(log.split("level_v =")[1].split()[0])
    assert level == pytest.approx(0.3, abs=1e-9)


def test_model_noise_density(model_run):
    folder, _ = model_run
    table = read_table(folder / "normal_noise.txt")
    frequency = table.scale
    response = np.abs(1 / ((1 + 0.01 / (1j * frequency)) * (1 + 1j * frequency / 3000.0)))
    expected = 80.0 * response * np.sqrt(2e-15 + 5e-13 / frequency ** 0.8)
    assert np.allclose(table.real("onoise_spectrum"), expected, rtol=0.01)


def test_model_modes(model_run):
    folder, _ = model_run
    short = read_table(folder / "short_ac.txt")
    assert np.max(np.abs(short.complex("v(out)"))) < 1e-6
    inject = read_table(folder / "inject_ac.txt")
    midband = np.argmin(np.abs(inject.scale - 10.0))
    assert inject.complex("v(out)")[midband].real == pytest.approx(-0.9, rel=1e-3)
    settle = read_table(folder / "settle_ac.txt")
    frequency = settle.scale
    expected = 80.0 / ((1 + 200.0 / (1j * frequency)) * (1 + 1j * frequency / 3000.0))
    assert np.allclose(settle.complex("v(out)"), expected, rtol=1e-3)
