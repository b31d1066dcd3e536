import cmath
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tb" / "run_logic.py"
CASES = ROOT / "tests" / "cases"
FAULT = ROOT / "tests" / "faults" / "inject_from_short.patch"
sys.path.insert(0, str(ROOT / "tb"))

import run_logic as logic  # noqa: E402
from run_logic import BenchError  # noqa: E402

SEGMENTS = {"normal": (0.0, 0.06), "short": (0.06, 0.12), "inject": (0.12, 0.18),
            "settle": (0.18, 0.24), "released": (0.24, 0.30)}
PINS = {"normal": (0, 0, 0), "short": (1, 0, 0), "inject": (0, 1, 0), "settle": (0, 0, 1), "released": (0, 0, 0)}

# gains of a sound channel: (differential to out, test_in to out) in each mode
SOUND = {
    "normal": (cmath.rect(97.2, math.radians(-1.2)), 0),
    "short": (0, 0),
    "inject": (0, -1),
    "settle": (cmath.rect(1.2, math.radians(89)), 0),
    "released": (cmath.rect(97.2, math.radians(-1.2)), 0),
}


def tone(time, amplitude, frequency, gain=1):
    return amplitude * abs(gain) * np.sin(2 * np.pi * frequency * time + cmath.phase(gain))


def write_waveform(path, gains=SOUND, pins=PINS, gate_override=None, stop=0.3):
    """Write a waveform as the deck does, with each mode's gains and decoded gates."""
    time = np.linspace(0, stop, int(round(stop / 10e-6)) + 1)
    columns = {"vdiff": tone(time, 1e-3, 100), "vtest": tone(time, 10e-3, 200), "vout": 0.3 + 0 * time}
    for gate in ("short", "short_b", "inject", "inject_b", "settle", "settle_b"):
        columns[gate] = np.zeros_like(time)
    for mode, (start, end) in SEGMENTS.items():
        inside = (time >= start) & (time < end)
        differential, test = gains[mode]
        columns["vout"][inside] += tone(time[inside], 1e-3, 100, differential) + tone(time[inside], 10e-3, 200, test)
        for gate, level in logic.decoded(pins[mode]).items():
            columns[gate][inside] = level * 1.8
    for gate, level in (gate_override or {}).items():
        columns[gate][:] = level
    lines = [" " + "".join(f"{name:<17s}" for name in logic.COSIM_COLUMNS)]
    table = np.column_stack([time] + [columns[name] for name in logic.COSIM_COLUMNS[1:]])
    lines += [" " + "".join(f"{value: .9e} " for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def failed_checks(path):
    figures, checks = logic.cosim_checks(logic.read_waveform(path))
    return figures, [name for name, passed, _ in checks if not passed]


def with_gains(**changes):
    gains = dict(SOUND)
    gains.update(changes)
    return gains


# Icarus outputs

def test_counts_of_a_passing_bench():
    assert logic.read_counts((CASES / "logic_icarus_pass.log").read_text(), "bench") == (768, 0)


def test_counts_of_a_failing_bench():
    assert logic.read_counts((CASES / "logic_icarus_fault.log").read_text(), "bench") == (299, 4)


@pytest.mark.parametrize("text", [
    (CASES / "logic_icarus_truncated.log").read_text(),
    "",
    "checks = 768\n",
    "failures = 0\n",
    "checks = 768\nfailures = \n",
    "checks = 768\nfailures = none\n",
    "checks = 768\nfailures = -1\n",
    "checks = 768\nfailures = 0.5\n",
    "checks = 768\nfailures = 0\nfailures = 0\n",
    "checks = 0\nfailures = 0\n",
    "checks = 4\nfailures = 5\n",
])
def test_counts_that_cannot_be_read(text):
    with pytest.raises(BenchError):
        logic.read_counts(text, "bench")


# mode gains

def test_phasor_of_a_known_tone():
    time = np.linspace(0, 0.1, 10001)
    signal = 0.25 + tone(time, 0.3, 100, cmath.rect(1, math.radians(30))) + tone(time, 0.1, 200)
    value = logic.phasor(time, signal, 100, 0.02, 0.06)
    assert abs(value) == pytest.approx(0.3, rel=1e-4)
    assert math.degrees(cmath.phase(value)) == pytest.approx(30 - 90, abs=0.05)


@pytest.mark.parametrize("start, stop, step", [(0.02, 0.065, 1e-5), (0.02, 0.2, 1e-5), (0.02, 0.06, 1e-3)])
def test_phasor_refuses_a_bad_window(start, stop, step):
    time = np.arange(0, 0.1 + step / 2, step)
    with pytest.raises(BenchError):
        logic.phasor(time, np.sin(2 * np.pi * 100 * time), 100, start, stop)


def test_sound_channel_passes(tmp_path):
    figures, failed = failed_checks(write_waveform(tmp_path / "sound.txt"))
    assert failed == []
    assert figures["normal_gain"] == pytest.approx(97.2 * math.cos(math.radians(1.2)), rel=1e-3)
    assert figures["released_gain"] == pytest.approx(figures["normal_gain"], rel=1e-6)
    assert figures["inject_gain"] == pytest.approx(-1.0, rel=1e-3)
    assert figures["settle_gain"] == pytest.approx(1.2, rel=1e-3)
    assert figures["short_gain"] < 1e-6


def test_inject_decoded_from_short_fails(tmp_path):
    gains = with_gains(short=(0, -1), inject=(0, 0))
    pins = dict(PINS, short=(1, 1, 0), inject=(1, 0, 0))
    _, failed = failed_checks(write_waveform(tmp_path / "fault.txt", gains, pins))
    assert {"short test_in gain", "inject test_in gain", "short inject", "inject inject"} <= set(failed)


@pytest.mark.parametrize("gains, check", [
    (with_gains(normal=(-97.2, 0)), "normal gain"),
    (with_gains(normal=(194.4, 0)), "normal gain"),
    (with_gains(normal=(48.6, 0)), "normal gain"),
    (with_gains(released=(-97.2, 0)), "released gain"),
    (with_gains(inject=(0, 1)), "inject test_in gain"),
    (with_gains(inject=(0, -2)), "inject test_in gain"),
    (with_gains(inject=(0, -0.5)), "inject test_in gain"),
    (with_gains(inject=(97.2, -1)), "inject gain"),
    (with_gains(short=(97.2, 0)), "short gain"),
    (with_gains(settle=(97.2, 0)), "settle gain"),
    (with_gains(settle=(0, 0)), "settle gain"),
    (with_gains(normal=(97.2, -1)), "normal test_in gain"),
])
def test_wrong_mode_fails(tmp_path, gains, check):
    _, failed = failed_checks(write_waveform(tmp_path / "wrong.txt", gains))
    assert failed == [check]


def test_stuck_gate_fails(tmp_path):
    _, failed = failed_checks(write_waveform(tmp_path / "stuck.txt", gate_override={"settle_b": 0.0}))
    assert failed == ["normal settle_b", "short settle_b", "inject settle_b", "released settle_b"]


# waveform file

def test_missing_waveform(tmp_path):
    with pytest.raises(BenchError):
        logic.read_waveform(tmp_path / "absent.txt")


def test_waveform_that_stops_early(tmp_path):
    with pytest.raises(BenchError):
        logic.read_waveform(write_waveform(tmp_path / "early.txt", stop=0.2))


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:1],
    lambda lines: [lines[0].replace("vout", "v(out)")] + lines[1:],
    lambda lines: lines[:100] + [lines[100].replace("e-", "x-", 1)] + lines[101:],
    lambda lines: lines[:100] + [" ".join(lines[100].split()[:-1])] + lines[101:],
    lambda lines: lines[:100] + [lines[100].replace(lines[100].split()[3], "nan")] + lines[101:],
    lambda lines: [lines[0]] + lines[2:] + lines[1:2],
])
def test_garbled_waveform(tmp_path, edit):
    path = write_waveform(tmp_path / "garbled.txt")
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(BenchError):
        logic.read_waveform(path)


# ngspice log

STARTED = "lesvia_testctl_cosim started"
DELAY_WARNING = ("Instance: adecoder   Message: WARNING: output scheduled with impossible delay "
                 "(-9.90891e-08) at 1.00089e-07/0.")


def test_log_of_a_sound_run(tmp_path):
    logic.check_cosim_log(f"Initial Transient Solution\n{STARTED}\n\n{DELAY_WARNING}\nNo. of Data Rows : 30188\n",
                          tmp_path / "run.log")


@pytest.mark.parametrize("text", [
    f"{DELAY_WARNING}\nNo. of Data Rows : 30188\n",
    f"{STARTED}\n{STARTED}\n",
    f"{STARTED}\nInstance: adecoder   Message: d_cosim failed to load simulation binary ivlng.\n",
    f"{STARTED}\nError: Library lesvia_channel.osdi couldn't be loaded!\n",
    f"{STARTED}\nerror: timestep too small\n",
])
def test_log_of_a_failed_run(tmp_path, text):
    with pytest.raises(BenchError):
        logic.check_cosim_log(text, tmp_path / "run.log")


# benches in Icarus

def icarus():
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog is not None and vvp is not None, "Icarus Verilog is not on PATH"
    return iverilog, vvp


def test_icarus_benches_pass_on_the_decoder(tmp_path):
    results = logic.run_icarus(tmp_path, *icarus())
    assert all(checks > 0 and failures == 0 for checks, failures in results.values())


def test_icarus_benches_catch_inject_from_short(tmp_path):
    copy = tmp_path / "project"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(logic.RTL, copy / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, check=True, capture_output=True)
    results = logic.run_icarus(tmp_path, *icarus(), rtl=copy / "rtl" / logic.RTL.name)
    assert all(failures > 0 for _, failures in results.values())


def test_reset_test_fails_without_pull_downs(tmp_path):
    benches = tmp_path / "tb"
    benches.mkdir()
    for bench in logic.ICARUS_BENCHES:
        text = (logic.BENCH_DIR / f"{bench}.sv").read_text()
        stripped = "\n".join(line for line in text.splitlines() if not line.strip().startswith("pulldown"))
        (benches / f"{bench}.sv").write_text(stripped)
    results = logic.run_icarus(tmp_path, *icarus(), bench_dir=benches)
    assert results["lesvia_testctl_reset_tb"][1] > 0


# the command

def test_missing_tool_stops_the_bench(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "work"))
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "is not on the PATH" in result.stderr
    assert "failures =" not in result.stdout


def test_missing_model_stops_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "MODEL", tmp_path / "lesvia_channel.va")
    with pytest.raises(BenchError, match="missing"):
        logic.run_cosim(tmp_path, "iverilog", "ngspice", "openvaf")
