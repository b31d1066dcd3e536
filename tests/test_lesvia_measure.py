import cmath
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "lesvia_measure.py"
LOOP_DECK = ROOT / "tests" / "cases" / "tian_known_loop.sp"
LADDER_DECK = ROOT / "tests" / "cases" / "stack_noise_ladder.sp"
sys.path.insert(0, str(ROOT / "scripts"))

import lesvia_measure as measure  # noqa: E402
from lesvia_measure import MeasureError  # noqa: E402


def write_table(path, scale_name, scale, columns):
    """Write a table as ngspice's wrdata does with wr_singlescale, wr_vecnames and numdgt=7."""
    names = [scale_name]
    data = [np.asarray(scale, dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values.astype(float))
    lines = [" " + "".join(f"{name:<15s}" for name in names)]
    for row in zip(*data):
        lines.append(" " + "".join(f"{value: .7e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def figures_of(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def run_ngspice(deck, folder):
    executable = shutil.which("ngspice")
    assert executable is not None, "ngspice is not on PATH"
    result = subprocess.run([executable, "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


# band-pass with corners 0.01 Hz and 8 kHz and a gain of 100

F_LOW = 0.01
F_HIGH = 8000.0


def band_pass(frequency, gain=100.0, f_low=F_LOW, f_high=F_HIGH):
    s = 1j * np.asarray(frequency)
    return gain * (s / f_low) / (1 + s / f_low) / (1 + s / f_high)


def sweep(start=1e-7, stop=1e6, per_decade=20):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


@pytest.fixture
def ac_file(tmp_path):
    frequency = sweep()
    return write_table(tmp_path / "ac.txt", "frequency", frequency, {"v(out)": band_pass(frequency)})


# reader

def test_reader_pairs_complex_columns(tmp_path):
    frequency = sweep(1, 1e3, 5)
    response = band_pass(frequency)
    path = write_table(tmp_path / "t.txt", "frequency", frequency,
                       {"m": np.abs(response), "v(out)": response, "v(in_p,in_n)": np.ones_like(response)})
    table = measure.read_table(path)
    assert np.allclose(table.complex("V(OUT)"), response, rtol=1e-6)
    assert np.allclose(table.real("m"), np.abs(response), rtol=1e-6)
    assert np.iscomplexobj(table.complex("v(in_p,in_n)"))
    with pytest.raises(MeasureError, match="complex .ac vector"):
        table.complex("m")
    with pytest.raises(MeasureError, match="is complex"):
        table.real("v(out)")


def test_reader_reads_ngspice_noise_and_ac(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("""* resistor noise into a large capacitor
r1 in out 1e4
c1 out 0 1e-12
v1 in 0 dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
ac dec 10 1 1e9
wrdata ac.txt v(out)
noise v(out) v1 dec 10 1 1e4
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
""")
    run_ngspice(deck, tmp_path)
    figures = measure.measure_noise(tmp_path / "noise.txt", tmp_path / "ac.txt")
    boltzmann = 1.380649e-23
    expected = math.sqrt(4 * boltzmann * 300.15 * 1e4 * 999) * 1e6
    assert figures["vn_in_uvrms"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("body, message", [
    ("", "empty"),
    (" 1.0 2.0 3.0\n 2.0 3.0 4.0\n", "no header"),
    (" frequency v(out) v(out)\n 1 2 3\n 2 3 4\n", "at least"),
    (" frequency v(out) v(out)\n 1 2 3\n 2 3 4\n 3 4 5\n 4 5\n", "line 5 has 2 fields"),
    (" frequency v(out) v(out)\n 1 2 3\n 2 3 4\n 3 nan 5\n 4 5 6\n", "NaN"),
    (" frequency v(out) v(out)\n 1 2 3\n 2 3 4\n 3 x 5\n 4 5 6\n", "not numeric"),
    (" frequency v(out) v(out)\n 1 2 3\n 3 3 4\n 2 4 5\n 4 5 6\n", "strictly increasing"),
    (" frequency v(out) v(out)\n 1 2 3\n 1 3 4\n 2 4 5\n 4 5 6\n", "strictly increasing"),
    (" time v(out)\n 0 2\n 2 3\n 1 4\n 4 5\n", "decreases"),
    (" frequency v(out) v(a) v(out)\n 1 2 3 4\n 2 3 4 5\n 3 4 5 6\n 4 5 6 7\n", "more than once"),
])
def test_reader_rejects_garbled_tables(tmp_path, body, message):
    path = tmp_path / "bad.txt"
    path.write_text(body)
    with pytest.raises(MeasureError, match=message):
        measure.read_table(path)


def test_reader_rejects_missing_file_and_column(tmp_path, ac_file):
    with pytest.raises(MeasureError, match="not found"):
        measure.read_table(tmp_path / "absent.txt")
    with pytest.raises(MeasureError, match="v\\(vo\\) is missing"):
        measure.measure_ac(ac_file, output="v(vo)")


# ac

def test_ac_band_pass(ac_file):
    figures = measure.measure_ac(ac_file)
    assert figures["gain_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["f_low_hz"] == pytest.approx(F_LOW, rel=0.01)
    assert figures["f_high_hz"] == pytest.approx(F_HIGH, rel=0.01)


def test_ac_divides_by_reference(tmp_path):
    frequency = sweep()
    drive = 0.5 * np.exp(0.3j) * np.ones_like(frequency)
    path = write_table(tmp_path / "ac.txt", "frequency", frequency,
                       {"v(out)": band_pass(frequency) * drive, "v(in_p,in_n)": drive})
    figures = measure.measure_ac(path, reference="v(in_p,in_n)")
    assert figures["gain_db"] == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(100.0, 30.0), (30.0, 100.0)])
def test_ac_takes_the_higher_peak(tmp_path, first, second):
    frequency = sweep(1e-5, 1e9)
    response = band_pass(frequency, first, 1e-3, 10.0) + band_pass(frequency, second, 1e4, 1e7)
    path = write_table(tmp_path / "ac.txt", "frequency", frequency, {"v(out)": response})
    figures = measure.measure_ac(path)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(max(first, second)), abs=0.05)
    if first > second:
        assert figures["f_high_hz"] == pytest.approx(10.0, rel=0.02)
    else:
        assert figures["f_low_hz"] == pytest.approx(1e4, rel=0.02)


def test_ac_fails_when_low_corner_is_below_the_sweep(tmp_path):
    frequency = sweep(1.0, 1e6)
    path = write_table(tmp_path / "ac.txt", "frequency", frequency, {"v(out)": band_pass(frequency)})
    with pytest.raises(MeasureError, match="below the sweep"):
        measure.measure_ac(path)


def test_ac_fails_without_upper_crossing(tmp_path):
    frequency = sweep(1e-7, 1e3)
    path = write_table(tmp_path / "ac.txt", "frequency", frequency, {"v(out)": band_pass(frequency)})
    with pytest.raises(MeasureError, match="does not fall 3 dB"):
        measure.measure_ac(path)


def test_ac_fails_on_a_real_column(tmp_path):
    frequency = sweep()
    path = write_table(tmp_path / "ac.txt", "frequency", frequency, {"v(out)": np.abs(band_pass(frequency))})
    with pytest.raises(MeasureError, match="complex"):
        measure.measure_ac(path)


# noise

def write_spectrum(path, frequency, density):
    return write_table(path, "frequency", frequency, {"onoise_spectrum": density})


def test_noise_white(tmp_path, ac_file):
    frequency = sweep(0.1, 1e4, 10)
    density = 20e-6 * np.ones_like(frequency)
    path = write_spectrum(tmp_path / "noise.txt", frequency, density)
    figures = measure.measure_noise(path, ac_file)
    gain = np.max(np.abs(band_pass(sweep())))
    assert figures["vn_in_uvrms"] == pytest.approx(20e-6 * math.sqrt(999) / gain * 1e6, rel=1e-6)


def test_noise_flicker_on_a_coarse_grid(tmp_path, ac_file):
    frequency = sweep(1.0, 1e3, 3)
    coefficient = 4e-10
    path = write_spectrum(tmp_path / "noise.txt", frequency, np.sqrt(coefficient / frequency))
    figures = measure.measure_noise(path, ac_file)
    gain = np.max(np.abs(band_pass(sweep())))
    expected = math.sqrt(coefficient * math.log(1000.0)) / gain * 1e6
    assert figures["vn_in_uvrms"] == pytest.approx(expected, rel=1e-6)


def test_noise_band_edges_between_samples(tmp_path):
    frequency = sweep(0.3, 3e3, 7)
    white, flicker = 1e-14, 1e-12
    density = np.sqrt(white + flicker / frequency)
    total = measure.integrate_psd(frequency, density ** 2, 1.0, 1000.0)
    assert total == pytest.approx(white * 999 + flicker * math.log(1000.0), rel=2e-3)


@pytest.mark.parametrize("ratio", [1.1, 0.9])
def test_noise_short_agreement(tmp_path, ac_file, ratio):
    frequency = sweep(1.0, 1e3, 10)
    normal = write_spectrum(tmp_path / "noise.txt", frequency, 1e-5 * np.ones_like(frequency))
    short = write_spectrum(tmp_path / "short.txt", frequency, ratio * 1e-5 * np.ones_like(frequency))
    figures = measure.measure_noise(normal, ac_file, short)
    assert figures["vn_in_short_uvrms"] == pytest.approx(ratio * figures["vn_in_uvrms"], rel=1e-6)
    assert figures["short_agreement_pct"] == pytest.approx((ratio - 1) * 100, abs=1e-6)


def test_noise_short_disagreement_fails_and_prints_nothing(tmp_path, ac_file):
    frequency = sweep(1.0, 1e3, 10)
    normal = write_spectrum(tmp_path / "noise.txt", frequency, 1e-5 * np.ones_like(frequency))
    short = write_spectrum(tmp_path / "short.txt", frequency, 1.2e-5 * np.ones_like(frequency))
    result = run_script("noise", normal, ac_file, "--short", short)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "beyond 15 %" in result.stderr
    result = run_script("noise", normal, ac_file, "--short", short, "--tolerance", "25")
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["short_agreement_pct"] == pytest.approx(20.0, abs=1e-3)


def test_noise_fails_when_band_is_not_covered(tmp_path, ac_file):
    frequency = sweep(2.0, 1e4, 10)
    path = write_spectrum(tmp_path / "noise.txt", frequency, 1e-5 * np.ones_like(frequency))
    with pytest.raises(MeasureError, match="does not cover"):
        measure.measure_noise(path, ac_file)


def test_noise_fails_on_missing_spectrum(tmp_path, ac_file):
    frequency = sweep(1.0, 1e3, 10)
    path = write_table(tmp_path / "noise.txt", "frequency", frequency, {"inoise_spectrum": np.ones_like(frequency)})
    with pytest.raises(MeasureError, match="onoise_spectrum is missing"):
        measure.measure_noise(path, ac_file)


# stacks' noise

def ladder(frequency, p):
    """Admittance of the ladder from x, and the transimpedance at x with c_node across it."""
    s = 2j * math.pi * np.asarray(frequency)
    admittance = 1 / (p["r_near"] + p["r_far"] / (1 + s * p["r_far"] * p["c_middle"]))
    return admittance, 1 / (admittance + s * p["c_node"])


def ladder_noise_power(p, f_start, f_stop):
    """4kT times the integral of Re(Z) at x, from the partial fractions of Z over its two real poles."""
    numerator = (p["r_near"] + p["r_far"], p["r_near"] * p["r_far"] * p["c_middle"])
    a = p["c_node"] * p["r_near"] * p["r_far"] * p["c_middle"]
    b = p["c_node"] * (p["r_near"] + p["r_far"]) + p["r_far"] * p["c_middle"]
    root = math.sqrt(b * b - 4 * a)
    poles = ((b - root) / (2 * a), (b + root) / (2 * a))
    total = 0.0
    for pole, other in (poles, poles[::-1]):
        residue = (numerator[0] - numerator[1] * pole) / (a * (other - pole))
        total += residue / (2 * math.pi) * (math.atan(2 * math.pi * f_stop / pole)
                                            - math.atan(2 * math.pi * f_start / pole))
    return 4 * 1.380649e-23 * (p["temperature"] + 273.15) * total


def write_stack(path, frequency, admittance, transimpedance, temperature=70.0):
    return write_table(path, "frequency", frequency, {
        "z": transimpedance, "y": admittance, "temperature": np.full(len(frequency), float(temperature))})


@pytest.fixture
def stack_file(tmp_path):
    frequency = sweep(1.0, 1e3, 20)
    admittance, transimpedance = ladder(frequency, deck_parameters(LADDER_DECK))
    return write_stack(tmp_path / "stack.txt", frequency, admittance, transimpedance)


def test_stack_noise_of_a_known_ladder(stack_file):
    expected = ladder_noise_power(deck_parameters(LADDER_DECK), 1.0, 1000.0)
    assert measure.stack_noise_power(stack_file, (1.0, 1000.0)) == pytest.approx(expected, rel=2e-3)


def test_stack_noise_matches_ngspice_resistor_noise(tmp_path):
    run_ngspice(LADDER_DECK, tmp_path)
    band = (1.0, 1000.0)
    reference = measure.output_noise_power(tmp_path / "noise.txt", band)
    assert measure.stack_noise_power(tmp_path / "stack.txt", band) == pytest.approx(reference, rel=2e-3)
    assert reference == pytest.approx(ladder_noise_power(deck_parameters(LADDER_DECK), *band), rel=2e-3)


def test_noise_adds_the_stacks(tmp_path, ac_file, stack_file):
    frequency = sweep(1.0, 1e3, 10)
    circuit_power = 3 * ladder_noise_power(deck_parameters(LADDER_DECK), 1.0, 1000.0)
    normal = write_spectrum(tmp_path / "noise.txt", frequency, np.full(len(frequency), math.sqrt(circuit_power / 999)))
    result = run_script("noise", normal, ac_file, "--stack", stack_file, "--stack", stack_file)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    gain = np.max(np.abs(band_pass(sweep())))
    assert figures["vn_in_no_stacks_uvrms"] == pytest.approx(math.sqrt(circuit_power) / gain * 1e6, rel=1e-5)
    assert figures["vn_in_uvrms"] == pytest.approx(math.sqrt(5 / 3) * figures["vn_in_no_stacks_uvrms"], rel=3e-3)
    assert figures["stacks_share_pct"] == pytest.approx(40.0, abs=0.2)


def test_noise_short_run_needs_its_own_stacks(tmp_path, ac_file, stack_file):
    frequency = sweep(1.0, 1e3, 10)
    normal = write_spectrum(tmp_path / "noise.txt", frequency, 1e-5 * np.ones_like(frequency))
    with pytest.raises(MeasureError, match="input-short run"):
        measure.measure_noise(normal, ac_file, normal, stacks=[stack_file])
    figures = measure.measure_noise(normal, ac_file, normal, stacks=[stack_file], short_stacks=[stack_file])
    assert figures["short_agreement_pct"] == pytest.approx(0.0, abs=1e-9)


def test_stack_noise_fails_on_the_wrong_sign(tmp_path):
    frequency = sweep(1.0, 1e3, 20)
    admittance, transimpedance = ladder(frequency, deck_parameters(LADDER_DECK))
    path = write_stack(tmp_path / "stack.txt", frequency, -admittance, transimpedance)
    with pytest.raises(MeasureError, match="Re\\(y\\) is negative"):
        measure.stack_noise_power(path, (1.0, 1000.0))


@pytest.mark.parametrize("change, message", [
    ("zero z", "z is zero"),
    ("real y", "complex .ac vector"),
    ("no temperature", "temperature is missing"),
    ("kelvin", "out of range"),
    ("drifting temperature", "changes along"),
    ("narrow", "does not cover"),
])
def test_stack_noise_rejects_bad_tables(tmp_path, change, message):
    frequency = sweep(2.0 if change == "narrow" else 1.0, 1e3, 20)
    admittance, transimpedance = ladder(frequency, deck_parameters(LADDER_DECK))
    columns = {"z": transimpedance, "y": admittance, "temperature": np.full(len(frequency), 70.0)}
    if change == "zero z":
        columns["z"] = np.zeros(len(frequency), dtype=complex)
    elif change == "real y":
        columns["y"] = admittance.real
    elif change == "no temperature":
        del columns["temperature"]
    elif change == "kelvin":
        columns["temperature"] = np.full(len(frequency), 343.15)
    elif change == "drifting temperature":
        columns["temperature"] = np.linspace(70.0, 71.0, len(frequency))
    path = write_table(tmp_path / "stack.txt", "frequency", frequency, columns)
    with pytest.raises(MeasureError, match=message):
        measure.stack_noise_power(path, (1.0, 1000.0))


def test_noise_command_fails_on_a_missing_or_garbled_stack(tmp_path, ac_file, stack_file):
    frequency = sweep(1.0, 1e3, 10)
    normal = write_spectrum(tmp_path / "noise.txt", frequency, 1e-5 * np.ones_like(frequency))
    result = run_script("noise", normal, ac_file, "--stack", stack_file, "--stack", tmp_path / "absent.txt")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "file not found" in result.stderr

    garbled = tmp_path / "garbled.txt"
    lines = stack_file.read_text().splitlines()
    garbled.write_text("\n".join(lines[:5] + [lines[5].replace("e-", "e+-", 1)] + lines[6:]) + "\n")
    result = run_script("noise", normal, ac_file, "--stack", garbled)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not numeric" in result.stderr


# loop

def deck_parameters(deck):
    values = {}
    for match in re.finditer(r"^\.param\s+(\w+)\s*=\s*(\S+)", deck.read_text(), re.MULTILINE):
        values[match.group(1)] = float(match.group(2))
    return values


def known_loop_gain(frequency, p):
    s = 2j * math.pi * frequency
    first = p["r_first"] / (1 + s * p["r_first"] * p["c_first"])
    resistance = p["r_drive"] * p["r_load"] / (p["r_drive"] + p["r_load"])
    second = resistance / (1 + s * resistance * (p["c_drive"] + p["c_load"]))
    return p["gm_first"] * first * p["gm_second"] * second * p["beta"]


def test_loop_tian_probe_on_known_loop(tmp_path):
    run_ngspice(LOOP_DECK, tmp_path)
    voltage_run, current_run = tmp_path / "loop_voltage.txt", tmp_path / "loop_current.txt"
    result = run_script("loop", voltage_run, current_run, "--node", "n2")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)

    parameters = deck_parameters(LOOP_DECK)
    low, high = 10.0, 1e6
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(known_loop_gain(middle, parameters)) > 1 else (low, middle)
    margin = 180 + math.degrees(cmath.phase(known_loop_gain(low, parameters)))
    gain_10hz = 20 * math.log10(abs(known_loop_gain(10.0, parameters)))
    assert 30 < margin < 70
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=1.0)
    assert figures["loop_gain_db"] == pytest.approx(gain_10hz, abs=0.5)
    assert figures["unity_gain_hz"] == pytest.approx(low, rel=0.02)

    # a voltage probe alone misreads this break point, which is what the case is for
    table = measure.read_table(voltage_run)
    single = -table.complex("v(n2)") / table.complex("v(n2b)")
    single_figures = measure.loop_margins(table.scale, single)
    assert abs(single_figures["loop_gain_db"] - gain_10hz) > 3.0


def test_loop_settle_runs_get_their_own_names(tmp_path):
    run_ngspice(LOOP_DECK, tmp_path)
    voltage_run, current_run = tmp_path / "loop_voltage.txt", tmp_path / "loop_current.txt"
    result = run_script("loop", voltage_run, current_run, "--node", "n2", "--settle", voltage_run, current_run)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["settle_phase_margin_deg"] == pytest.approx(figures["phase_margin_deg"], abs=1e-6)
    assert figures["settle_loop_gain_db"] == pytest.approx(figures["loop_gain_db"], abs=1e-6)

    missing = run_script("loop", voltage_run, current_run, "--node", "n2", "--settle", voltage_run,
                         tmp_path / "absent.txt")
    assert missing.returncode != 0
    assert "settle_phase_margin_deg" not in missing.stdout
    assert "absent.txt" in missing.stderr


def test_loop_fails_without_unity_crossing(tmp_path):
    frequency = sweep(1.0, 1e6, 10)
    loop_gain = 1e4 / (1 + 1j * frequency / 1e7)
    with pytest.raises(MeasureError, match="does not fall through 1"):
        measure.loop_margins(frequency, loop_gain)


@pytest.mark.parametrize("first_phase, second_phase", [(-120.0, -150.0), (-150.0, -120.0)])
def test_loop_reports_the_worst_crossing(first_phase, second_phase):
    frequency = sweep(1.0, 1e6, 20)
    position = np.log10(frequency)
    magnitude_db = np.interp(position, [0, 1, 2, 3, 4, 5, 6], [40, 40, -10, 20, 20, -20, -40])
    phase = np.interp(position, [0, 1, 1.8, 3.2, 4.5, 6], [0, first_phase, first_phase, second_phase,
                                                          second_phase, second_phase])
    loop_gain = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
    figures = measure.loop_margins(frequency, loop_gain)
    assert figures["phase_margin_deg"] == pytest.approx(180 + min(first_phase, second_phase), abs=0.5)
    expected_unity = 10 ** 1.8 if first_phase < second_phase else 10 ** 4.5
    assert figures["unity_gain_hz"] == pytest.approx(expected_unity, rel=0.01)
    assert figures["loop_gain_db"] == pytest.approx(40.0, abs=1e-6)


def test_loop_unwraps_phase_beyond_minus_180():
    frequency = sweep(1.0, 1e6, 20)
    poles = (1 + 1j * frequency / 10) * (1 + 1j * frequency / 100) * (1 + 1j * frequency / 1000)
    loop_gain = 1e6 / poles
    figures = measure.loop_margins(frequency, loop_gain)
    low, high = 1.0, 1e6
    for _ in range(200):
        middle = math.sqrt(low * high)
        gain = abs(1e6 / ((1 + 1j * middle / 10) * (1 + 1j * middle / 100) * (1 + 1j * middle / 1000)))
        low, high = (middle, high) if gain > 1 else (low, middle)
    phase = -sum(math.degrees(math.atan(low / pole)) for pole in (10, 100, 1000))
    assert phase < -180
    assert figures["phase_margin_deg"] == pytest.approx(180 + phase, abs=0.5)


def test_loop_fails_on_mismatched_runs(tmp_path):
    frequency = sweep(1.0, 1e6, 10)
    columns = {"v(vo)": np.ones_like(frequency, dtype=complex), "i(vinj)": np.ones_like(frequency, dtype=complex)}
    voltage_run = write_table(tmp_path / "a.txt", "frequency", frequency, columns)
    current_run = write_table(tmp_path / "b.txt", "frequency", frequency * 1.1, columns)
    with pytest.raises(MeasureError, match="same frequencies"):
        measure.measure_loop(voltage_run, current_run)


# power

def power_table(tmp_path, current_sign=-1.0, with_reference=True):
    time = np.unique(np.concatenate((np.linspace(0, 1e-3, 50), 1e-3 + 1e-3 * np.linspace(0, 1, 40) ** 3)))
    half = time >= 1e-3
    supply_current = np.where(half, 4e-6 + 2e-6 * (time - 1e-3) / 1e-3, 50e-6)
    columns = {"v(vdd)": 1.8 * np.ones_like(time), "i(vdd)": current_sign * supply_current}
    if with_reference:
        columns["v(vref)"] = 0.7 * np.ones_like(time)
        columns["i(vref)"] = current_sign * 1e-6 * np.ones_like(time)
    return write_table(tmp_path / "power.txt", "time", time, columns)


def test_power_time_weighted_over_second_half(tmp_path):
    figures = measure.measure_power(power_table(tmp_path))
    assert figures["power_uw"] == pytest.approx(1.8 * 5.0 + 0.7 * 1.0, rel=1e-6)


def test_power_without_reference(tmp_path):
    figures = measure.measure_power(power_table(tmp_path, with_reference=False))
    assert figures["power_uw"] == pytest.approx(1.8 * 5.0, rel=1e-6)


def test_power_window(tmp_path):
    result = run_script("power", power_table(tmp_path), "--window", "0.2e-3", "0.8e-3")
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["power_uw"] == pytest.approx(1.8 * 50.0 + 0.7, rel=1e-6)


def test_power_fails_on_reversed_current(tmp_path):
    with pytest.raises(MeasureError, match="sign"):
        measure.measure_power(power_table(tmp_path, current_sign=1.0))


def test_power_fails_on_half_a_supply(tmp_path):
    time = np.linspace(0, 1e-3, 20)
    path = write_table(tmp_path / "power.txt", "time", time,
                       {"v(vdd)": 1.8 + 0 * time, "i(vdd)": -1e-6 + 0 * time, "i(vref)": -1e-6 + 0 * time})
    with pytest.raises(MeasureError, match="v\\(vref\\) is missing"):
        measure.measure_power(path)


# tran

F0 = 100.0
GAIN = 98.0
STEP_GAIN = -0.97


def channel_table(tmp_path, step=0.05, drift=0.0, step_gain=STEP_GAIN):
    time = np.unique(np.concatenate((np.linspace(0, 0.5, 10001), 0.1 + 0.205 * np.linspace(0, 1, 900) ** 2)))
    sine_on = time < 0.31
    drive = np.where(sine_on, 1e-3 * np.sin(2 * math.pi * F0 * time), 0.0)
    reference = 0.7 + 5e-3 * time / 0.5
    test_in = np.where(time < 0.35, 0.7, 0.7 + step)
    inject = (time >= 0.31) & (time < 0.40)
    output = reference + 0.02 + GAIN * 1e-3 * np.where(sine_on, np.sin(2 * math.pi * F0 * time + 0.6), 0.0)
    output = output + drift * (time - 0.1) / 0.205 * sine_on
    output = output + np.where(inject & (time >= 0.35), step_gain * step, 0.0)
    output = output + np.where(time >= 0.40, 3e-3, 0.0)
    return write_table(tmp_path / "channel.txt", "time", time,
                       {"v(in_p,in_n)": drive, "v(out)": output, "v(vref)": reference, "v(test_in)": test_in})


TRAN_OPTIONS = dict(f0=F0, normal=(0.1, 0.305), step=0.35, after=(0.42, 0.5))


def test_tran_known_channel(tmp_path):
    figures = measure.measure_tran(channel_table(tmp_path), **TRAN_OPTIONS)
    assert figures["tran_gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.01)
    assert figures["step_gain"] == pytest.approx(STEP_GAIN, rel=1e-6)
    assert figures["offset_after_mv"] == pytest.approx(3.0, abs=1e-3)
    assert figures["settled_mv"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("step, step_gain", [(0.05, -0.97), (-0.05, -0.97), (0.05, 0.5)])
def test_tran_step_sign(tmp_path, step, step_gain):
    figures = measure.measure_tran(channel_table(tmp_path, step=step, step_gain=step_gain), **TRAN_OPTIONS)
    assert figures["step_gain"] == pytest.approx(step_gain, rel=1e-6)


def test_tran_settled_shows_drift(tmp_path):
    figures = measure.measure_tran(channel_table(tmp_path, drift=2e-3), **TRAN_OPTIONS)
    expected = 2.0 * (0.205 - 0.01) / 0.205
    assert figures["settled_mv"] == pytest.approx(expected, rel=1e-3)


def test_tran_command_line(tmp_path):
    result = run_script("tran", channel_table(tmp_path), "--f0", F0, "--normal", 0.1, 0.305,
                        "--step", 0.35, "--after", 0.42, 0.5)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert list(figures) == ["tran_gain_db", "step_gain", "offset_after_mv", "settled_mv"]
    assert figures["tran_gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.01)


@pytest.mark.parametrize("changes, message", [
    (dict(normal=(0.1, 0.105)), "no whole period"),
    (dict(step=0.4995), "not inside the run"),
    (dict(step=0.2, after=(0.42, 0.5)), "does not change"),
    (dict(after=(0.42, 0.6)), "not inside the run"),
])
def test_tran_fails_on_bad_windows(tmp_path, changes, message):
    options = dict(TRAN_OPTIONS, **changes)
    with pytest.raises(MeasureError, match=message):
        measure.measure_tran(channel_table(tmp_path), **options)


def test_tran_fails_on_missing_input(tmp_path):
    with pytest.raises(MeasureError, match="v\\(in1\\) is missing"):
        measure.measure_tran(channel_table(tmp_path), input_name="v(in1)", **TRAN_OPTIONS)


# headroom

@pytest.mark.parametrize("order", [1, -1])
def test_headroom_picks_the_smallest(tmp_path, order):
    rows = ["xota.xm_tail -0.25 -0.10", "xota.xm_sink 0.20 0.08"][::order]
    path = tmp_path / "headroom.txt"
    path.write_text("\n".join(rows) + "\n")
    figures, worst = measure.measure_headroom(path)
    assert figures["min_headroom_mv"] == pytest.approx(120.0)
    assert worst == "xota.xm_sink"


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_pmos_sign(tmp_path, order):
    rows = ["xm_pmos -0.30 -0.25", "xm_nmos 0.30 0.20"][::order]
    path = tmp_path / "headroom.txt"
    path.write_text("\n".join(rows) + "\n")
    result = run_script("headroom", path)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["min_headroom_mv"] == pytest.approx(50.0)
    assert "xm_pmos" in result.stderr


def test_headroom_negative_margin(tmp_path):
    path = tmp_path / "headroom.txt"
    path.write_text("xm1 0.05 0.10\nxm2 -0.40 -0.10\n")
    figures, worst = measure.measure_headroom(path)
    assert figures["min_headroom_mv"] == pytest.approx(-50.0)
    assert worst == "xm1"


@pytest.mark.parametrize("body, message", [
    ("", "no device"),
    ("xm1 0.2\n", "name vds vdsat"),
    ("xm1 0.2 abc\n", "not numeric"),
    ("xm1 0.2 nan\n", "NaN"),
    ("xm1 -0.2 0.1\n", "opposite signs"),
    ("xm1 0.2 0.1\nxm1 0.3 0.1\n", "twice"),
])
def test_headroom_rejects_garbled_tables(tmp_path, body, message):
    path = tmp_path / "headroom.txt"
    path.write_text(body)
    with pytest.raises(MeasureError, match=message):
        measure.measure_headroom(path)


# command line

def test_command_line_prints_figures(ac_file):
    result = run_script("ac", ac_file)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert list(figures) == ["gain_db", "f_low_hz", "f_high_hz"]
    assert figures["f_low_hz"] < figures["f_high_hz"]


@pytest.mark.parametrize("kind", ["ac", "power", "headroom"])
def test_command_line_missing_file(tmp_path, kind):
    result = run_script(kind, tmp_path / "absent.txt")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "file not found" in result.stderr


def test_command_line_truncated_file(tmp_path, ac_file):
    lines = ac_file.read_text().splitlines()
    truncated = tmp_path / "truncated.txt"
    truncated.write_text("\n".join(lines[:-1] + [lines[-1][:20]]) + "\n")
    result = run_script("ac", truncated)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "fields" in result.stderr


# distortion

def distorted_segments(tmp_path, amplitudes, second, third, f0=100.0, length=0.04):
    """Segments of a sine that steps in amplitude, with known second and third harmonics at the output."""
    time = np.linspace(0.0, length * len(amplitudes), round(length * len(amplitudes) * f0 * 200) + 1)
    step = np.minimum((time // length).astype(int), len(amplitudes) - 1)
    amplitude = np.array(amplitudes)[step]
    phase = 2 * math.pi * f0 * time
    drive = amplitude * np.sin(phase)
    output = 0.9 + 100 * drive + second * np.cos(2 * phase) + third * np.sin(3 * phase + 0.3)
    path = write_table(tmp_path / "thd.txt", "time", time, {"v(in_p,in_n)": drive, "v(out)": output})
    segments = [(length * (index + 0.5), length * (index + 1)) for index in range(len(amplitudes))]
    return path, segments


def test_thd_recovers_known_harmonics(tmp_path):
    path, segments = distorted_segments(tmp_path, [0.5e-3, 2e-3], second=1e-3, third=2e-3)
    figures = measure.measure_thd(path, 100.0, segments)
    assert figures["thd_500uv_pct"] == pytest.approx(100 * math.hypot(1e-3, 2e-3) / 0.05, rel=1e-3)
    assert figures["thd_2000uv_pct"] == pytest.approx(100 * math.hypot(1e-3, 2e-3) / 0.2, rel=1e-3)
    assert figures["gain_500uv_db"] == pytest.approx(40.0, abs=0.01)


def test_thd_of_a_clean_sine_is_small(tmp_path):
    path, segments = distorted_segments(tmp_path, [1e-3], second=0.0, third=0.0)
    assert measure.measure_thd(path, 100.0, segments)["thd_1000uv_pct"] < 1e-4


def test_thd_fails_on_a_segment_shorter_than_a_period(tmp_path):
    path, _ = distorted_segments(tmp_path, [1e-3], second=0.0, third=0.0)
    with pytest.raises(MeasureError, match="no whole period"):
        measure.measure_thd(path, 100.0, [(0.030, 0.035)])


def test_thd_fails_on_an_ac_table(tmp_path, ac_file):
    with pytest.raises(MeasureError, match="transient"):
        measure.measure_thd(ac_file, 100.0, [(0.0, 0.02)])


def test_thd_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "thd.txt"
    path.write_text(" time v(in_p,in_n) v(out)\n 0 0 0.9\n 1e-4 garbled 0.9\n")
    with pytest.raises(MeasureError):
        measure.measure_thd(path, 100.0, [(0.0, 0.02)])
