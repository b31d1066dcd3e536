import importlib.util
import math
import time
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "gmid_tables.py"
spec = importlib.util.spec_from_file_location("gmid_tables", SCRIPT)
gmid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gmid)

THERMAL_VOLTAGE = 0.025852
SLOPE_FACTOR = 1.3


def exponential_current(vgs):
    return 1e-12 * np.exp(vgs / (SLOPE_FACTOR * THERMAL_VOLTAGE))


def spectrum(flicker, exponent, white):
    frequency = np.logspace(-1, 5, 61)
    return frequency, flicker * frequency ** -exponent + white


def write_wrdata(path, names, rows):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# gm/ID and gain

def test_gm_over_id_of_exponential_is_one_over_n_ut():
    vgs = np.linspace(0.1, 0.4, 31)
    result = gmid.gm_over_id(vgs, exponential_current(vgs))
    assert np.allclose(result, 1 / (SLOPE_FACTOR * THERMAL_VOLTAGE), rtol=1e-6)


def test_gm_over_id_of_square_law_is_two_over_overdrive():
    vgs = np.linspace(0.8, 1.2, 81)
    overdrive = vgs - 0.5
    result = gmid.gm_over_id(vgs, 1e-4 * overdrive ** 2)
    assert np.allclose(result[1:-1], 2 / overdrive[1:-1], rtol=1e-3)


def test_gm_over_id_rejects_falling_vgs_and_negative_current():
    vgs = np.linspace(0.1, 0.4, 31)
    with pytest.raises(gmid.GmidError):
        gmid.gm_over_id(vgs[::-1], exponential_current(vgs))
    with pytest.raises(gmid.GmidError):
        gmid.gm_over_id(vgs, -exponential_current(vgs))


def test_intrinsic_gain():
    gain = gmid.intrinsic_gain([1e-6, 2e-6], [1e-8, 4e-8])
    assert np.allclose(gain, [100.0, 50.0])
    with pytest.raises(gmid.GmidError):
        gmid.intrinsic_gain([1e-6], [0.0])


@pytest.mark.parametrize(
    "values, expected", [([1.0, 2.0], 1), ([2.0, 1.0], 0), ([1.0, 3.0, 2.0], 1)]
)
def test_peak_index_in_both_orders(values, expected):
    assert gmid.peak_index(values) == expected


def test_peak_index_rejects_nan():
    with pytest.raises(gmid.GmidError):
        gmid.peak_index([1.0, math.nan])


def test_point_at_gm_id_on_strong_inversion_side():
    vgs = np.linspace(0.0, 1.0, 101)
    gm_id = np.where(vgs < 0.2, 20 + 25 * vgs, 25 - 20 * (vgs - 0.2))
    assert gmid.point_at_gm_id(vgs, gm_id, 15.0) == pytest.approx(0.7, abs=1e-9)
    assert math.isnan(gmid.point_at_gm_id(vgs, gm_id, 30.0))


# bias points

def test_vgs_at_densities_inverts_exponential():
    vgs = np.linspace(0.0, 0.6, 61)
    density = exponential_current(vgs) / 10
    targets = (1e-12, 1e-11, 1e3)
    result = gmid.vgs_at_densities(vgs, density, targets)
    expected = SLOPE_FACTOR * THERMAL_VOLTAGE * np.log(np.array(targets[:2]) * 10 / 1e-12)
    assert np.allclose(result[:2], expected, atol=1e-6)
    assert math.isnan(result[2])


def test_vgs_at_densities_ignores_leakage_floor_below_targets():
    vgs = np.linspace(0.0, 0.6, 61)
    density = np.maximum(exponential_current(vgs) / 10, 5e-14)
    result = gmid.vgs_at_densities(vgs, density, (1e-11,))
    assert np.isfinite(result[0])


def test_vgs_at_densities_rejects_falling_density():
    vgs = np.linspace(0.0, 0.6, 61)
    density = exponential_current(vgs)[::-1]
    with pytest.raises(gmid.GmidError):
        gmid.vgs_at_densities(vgs, density, (1e-10,))


# noise fit

@pytest.mark.parametrize("exponent", [0.88, 1.1])
def test_fit_flicker_recovers_exponent_and_coefficients(exponent):
    frequency, psd = spectrum(4e-12, exponent, 2e-16)
    flicker, fitted, white, misfit = gmid.fit_flicker(frequency, psd)
    assert fitted == pytest.approx(exponent, abs=0.02)
    assert flicker == pytest.approx(4e-12, rel=0.05)
    assert white == pytest.approx(2e-16, rel=0.05)
    assert misfit < 0.01


def test_fit_flicker_with_ripple():
    frequency, psd = spectrum(4e-12, 0.88, 2e-16)
    psd = psd * (1 + 0.03 * np.sin(np.arange(psd.size)))
    flicker, exponent, white, _ = gmid.fit_flicker(frequency, psd)
    assert exponent == pytest.approx(0.88, abs=0.02)
    assert flicker == pytest.approx(4e-12, rel=0.05)
    assert white == pytest.approx(2e-16, rel=0.1)


def test_fit_flicker_rejects_garbled_spectrum():
    frequency, psd = spectrum(4e-12, 0.88, 2e-16)
    broken = psd.copy()
    broken[10] = math.nan
    with pytest.raises(gmid.GmidError):
        gmid.fit_flicker(frequency, broken)
    with pytest.raises(gmid.GmidError):
        gmid.fit_flicker(frequency, -psd)
    with pytest.raises(gmid.GmidError):
        gmid.fit_flicker(frequency[::-1], psd)


# ngspice output

def test_read_wrdata(tmp_path):
    path = tmp_path / "noise.txt"
    write_wrdata(path, ["frequency", "inoise_spectrum"], [[0.1, 1e-6], [1.0, 5e-7]])
    data = gmid.read_wrdata(path, ("frequency", "inoise_spectrum"), 2)
    assert data.shape == (2, 2)
    assert data[1, 1] == pytest.approx(5e-7)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(gmid.GmidError):
        gmid.read_wrdata(tmp_path / "absent.txt", ("frequency", "inoise_spectrum"), 2)


@pytest.mark.parametrize("text", [
    "frequency inoise_spectrum\n0.1 1e-6\n1.0 nan\n",
    "frequency inoise_spectrum\n0.1 1e-6\n",
    "frequency inoise_spectrum\n0.1 1e-6\n1.0\n",
    "frequency onoise_spectrum\n0.1 1e-6\n1.0 5e-7\n",
    "frequency inoise_spectrum\n0.1 1e-6\n1.0 5e-7x\n",
    "",
])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(gmid.GmidError):
        gmid.read_wrdata(path, ("frequency", "inoise_spectrum"), 2)


def test_check_log():
    gmid.check_log("clean", 0, "No. of Data Rows : 61\n")
    with pytest.raises(gmid.GmidError):
        gmid.check_log("exit", 1, "")
    with pytest.raises(gmid.GmidError):
        gmid.check_log("vector", 0, "Error: no such vector inoise_spectrum\n")


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(gmid.GmidError, match="not on PATH"):
        gmid.run_ngspice("* empty\n.end\n", tmp_path, "empty")


def test_read_table_missing_and_garbled(tmp_path):
    with pytest.raises(gmid.GmidError):
        gmid.read_table(tmp_path / "absent.csv")
    path = tmp_path / "table.csv"
    path.write_text("# comment\nl_um,vgs_v\n1,0.2\n2\n")
    with pytest.raises(gmid.GmidError):
        gmid.read_table(path)


def synthetic_sweep(tmp_path, device, sign_of_current):
    job = gmid.Job(device, "tt", 27.0, (4.0,), 0.02, gmid.QUICK_DENSITIES)
    vgs = gmid.sweep_points(job)
    current = 1e-13 * np.exp(vgs / (SLOPE_FACTOR * THERMAL_VOLTAGE))
    gm = current / (SLOPE_FACTOR * THERMAL_VOLTAGE)
    gds = gm / 200
    rows = np.column_stack((
        device.polarity * vgs, sign_of_current * current, gm, gds,
        np.full(vgs.size, 1e-13), np.full(vgs.size, 0.45), np.full(vgs.size, 0.05),
    ))
    names = ["v-sweep", "i(vd0)"] + [
        gmid.instance_parameter(0, device, quantity) for quantity in gmid.DC_QUANTITIES
    ]
    write_wrdata(tmp_path / "dc0.txt", names, rows)
    return job


def test_sweep_table_reads_pmos_signs(tmp_path):
    job = synthetic_sweep(tmp_path, gmid.DEVICES["pfet_01v8_lvt"], 1)
    sweep = gmid.sweep_table(job, tmp_path)[0]
    assert np.allclose(sweep["gm_id_per_v"], 1 / (SLOPE_FACTOR * THERMAL_VOLTAGE))
    assert np.allclose(sweep["gm_gds"], 200.0)
    assert np.all(np.diff(sweep["vgs_v"]) > 0)


def test_sweep_table_rejects_wrong_current_sign(tmp_path):
    job = synthetic_sweep(tmp_path, gmid.DEVICES["nfet_01v8"], 1)
    with pytest.raises(gmid.GmidError):
        gmid.sweep_table(job, tmp_path)


# ngspice

def test_ngspice_quick_run(tmp_path):
    start = time.monotonic()
    assert gmid.main([str(tmp_path), "--quick", "--devices", "pfet_01v8_lvt"]) == 0
    assert time.monotonic() - start < 30

    table = tmp_path / "pfet_01v8_lvt_tt_27C.csv"
    first = table.read_text().splitlines()[0]
    assert first.startswith("# generated by scripts/gmid_tables.py")
    assert "do not edit by hand" in first
    plot = tmp_path / "gmid_input_pair.png"
    assert 0 < plot.stat().st_size < 150_000

    sweep = gmid.read_table(tmp_path / "pfet_01v8_lvt_tt_27C_sweep.csv")
    assert set(sweep["l_um"]) == {2.0, 4.0}
    assert np.all((sweep["vth_v"] > 0.3) & (sweep["vth_v"] < 0.6))

    bias = gmid.read_table(table)
    rows = bias["l_um"] == 4.0
    assert np.allclose(bias["id_w_a_um"][rows], gmid.QUICK_DENSITIES, rtol=0.01)
    weak, moderate, strong = bias["gm_id_per_v"][rows]
    assert 18 < weak < 27
    assert 5 < strong < moderate < weak
    assert np.allclose(bias["ef"][rows], 0.88, atol=0.02)
    assert np.all((bias["kwl_v2_um2"][rows] > 3e-11) & (bias["kwl_v2_um2"][rows] < 7e-11))
    assert np.all((bias["gamma"][rows] > 0.3) & (bias["gamma"][rows] < 1.5))
