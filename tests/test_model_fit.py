import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "tests" / "cases" / "model_core_netlist.sp"
sys.path.insert(0, str(ROOT / "scripts"))

import model_fit  # noqa: E402
from lesvia_measure import MeasureError, integrate_psd  # noqa: E402


def log_grid(start, stop, per_decade=20):
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


# single pole

def test_single_pole_crossing():
    frequency = log_grid(0.1, 1e7)
    gain, pole = 1.2e4, 40.0
    response = gain / (1 + 1j * frequency / pole)
    beta = 1 / 106
    expected = pole * math.sqrt((gain * beta) ** 2 - 1)
    assert model_fit.low_frequency_gain(frequency, response) == pytest.approx(gain, rel=1e-5)
    assert model_fit.crossing_frequency(frequency, response, 1 / beta) == pytest.approx(expected, rel=2e-3)


def test_single_pole_crossing_scales_with_level():
    frequency = log_grid(0.1, 1e7)
    response = 1e4 / (1 + 1j * frequency / 50.0)
    low = model_fit.crossing_frequency(frequency, response, 200.0)
    high = model_fit.crossing_frequency(frequency, response, 100.0)
    assert high / low == pytest.approx(2.0, rel=5e-3)


def test_crossing_fails_above_the_response():
    frequency = log_grid(0.1, 1e7)
    response = 1e4 / (1 + 1j * frequency / 50.0)
    with pytest.raises(MeasureError):
        model_fit.crossing_frequency(frequency, response, 2e4)
    with pytest.raises(MeasureError):
        model_fit.crossing_frequency(frequency[:50], response[:50], 1e-3)


def test_resistance_and_capacitance():
    assert model_fit.resistance(1 / 2.5e15 + 1j * 1e-18) == pytest.approx(2.5e15)
    assert model_fit.capacitance(1e3, 1j * 2 * math.pi * 1e3 * 200e-15) == pytest.approx(200e-15)
    with pytest.raises(MeasureError):
        model_fit.resistance(-1e-15)
    with pytest.raises(MeasureError):
        model_fit.capacitance(1e3, -1j * 1e-9)


# flicker fit

@pytest.mark.parametrize("white, flicker, exponent", [(9.5e-16, 6.1e-13, 0.86), (3e-15, 2e-13, 1.1), (1e-16, 1e-12, 0.7)])
def test_flicker_fit_recovers_known_spectrum(white, flicker, exponent):
    frequency = log_grid(0.5, 2e3)
    density = white + flicker / frequency ** exponent
    fit = model_fit.fit_flicker(frequency, density)
    assert fit["white"] == pytest.approx(white, rel=1e-4)
    assert fit["flicker"] == pytest.approx(flicker, rel=1e-4)
    assert fit["exponent"] == pytest.approx(exponent, abs=1e-5)
    assert abs(fit["fit_error_pct"]) < 1e-3


def test_flicker_fit_integral_against_power_law():
    frequency = log_grid(1, 1e3)
    density = 6e-13 / frequency ** 0.88
    fit = model_fit.fit_flicker(frequency, density)
    exact = 6e-13 * (1e3 ** 0.12 - 1) / 0.12
    assert integrate_psd(frequency, model_fit.flicker_model(frequency, fit["white"], fit["flicker"],
                                                             fit["exponent"]), 1, 1e3) == pytest.approx(exact, rel=1e-4)
    # an exponent of 1 would read this 1/f power 36 % low, as the design review found
    assert 6e-13 * math.log(1e3) / exact == pytest.approx(0.64, abs=0.01)


def test_flicker_fit_fails_on_bad_input():
    frequency = log_grid(1, 1e3)
    density = 1e-15 + 1e-13 / frequency
    with pytest.raises(MeasureError):
        model_fit.fit_flicker(frequency[:5], density[:5])
    broken = density.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        model_fit.fit_flicker(frequency, broken)
    with pytest.raises(MeasureError):
        model_fit.fit_flicker(frequency, -density)
    with pytest.raises(MeasureError):
        model_fit.fit_flicker(frequency, density[:-1])


# capacitors of the core

def test_spice_numbers():
    assert model_fit.spice_number("200f") == pytest.approx(200e-15)
    assert model_fit.spice_number("3.5e-15") == pytest.approx(3.5e-15)
    assert model_fit.spice_number("1meg") == pytest.approx(1e6)
    assert model_fit.spice_number("9.85") == pytest.approx(9.85)
    with pytest.raises(MeasureError):
        model_fit.spice_number("abc")


def test_core_capacitors_and_network():
    capacitors = model_fit.read_capacitors(CORE)
    assert sum(1 for _, _, kind, _ in capacitors if kind == "mim") == 5
    units = {(9.85, 9.85): 200e-15, (4.85, 4.85): 50e-15}
    network = model_fit.feedback_network(capacitors, units, 100e-15)
    assert network["c_in"] == pytest.approx(401.5e-15)
    assert network["c_f"] == pytest.approx(202e-15)
    assert network["c_t"] == pytest.approx(50e-15)
    assert network["c_p"] == pytest.approx(103.5e-15)
    total = 401.5e-15 + 202e-15 + 50e-15 + 103.5e-15
    assert network["beta"] == pytest.approx(202e-15 / total)
    assert network["noise_gain"] == pytest.approx(total / 401.5e-15)


def test_core_capacitors_fail(tmp_path):
    with pytest.raises(MeasureError):
        model_fit.read_capacitors(tmp_path / "missing.sp")
    with pytest.raises(MeasureError):
        model_fit.read_capacitors(CORE, cell="lesvia_nothing")
    broken = tmp_path / "broken.sp"
    broken.write_text(".subckt lesvia_core xn in_n\nX1 xn in_n sky130_fd_pr__cap_mim_m3_1 l=9.85\n.ends\n")
    with pytest.raises(MeasureError):
        model_fit.read_capacitors(broken)
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(".subckt lesvia_core xn in_n\nX1 xn in_n sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85\n"
                       "C1 xn 0 nonsense\n.ends\n")
    with pytest.raises(MeasureError):
        model_fit.read_capacitors(garbled)
    capacitors = model_fit.read_capacitors(CORE)
    with pytest.raises(MeasureError):
        model_fit.feedback_network(capacitors, {(9.85, 9.85): 200e-15}, 0.0)
