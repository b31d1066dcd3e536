#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BENCH_DIR = ROOT / "tb"
RTL = ROOT / "rtl" / "lesvia_testctl.sv"
MODEL = ROOT / "model" / "lesvia_channel.va"

ICARUS_BENCHES = ("lesvia_testctl_tb", "lesvia_testctl_reset_tb")
COSIM_WRAPPER = "lesvia_testctl_cosim"
COSIM_DECK = BENCH_DIR / "logic_cosim.sp"
COSIM_DATA = "logic_cosim.txt"
COSIM_OSDI = "lesvia_channel.osdi"
COSIM_COLUMNS = ("time", "vdiff", "vtest", "vout",
                 "short", "short_b", "inject", "inject_b", "settle", "settle_b")

VDD = 1.8
DIFFERENTIAL_HZ = 100.0
TEST_HZ = 200.0
STOP = 0.300

# pins of each 60 ms segment of the deck as (test_short, test_inject, settle), and the 40 ms
# judged in it, which end 5 ms before the pins change
WINDOWS = (
    ("normal", (0, 0, 0), 0.015, 0.055),
    ("short", (1, 0, 0), 0.075, 0.115),
    ("inject", (0, 1, 0), 0.135, 0.175),
    ("settle", (0, 0, 1), 0.195, 0.235),
    ("released", (0, 0, 0), 0.255, 0.295),
)

# gain limits of each mode: in-phase part for a signed gain, magnitude otherwise
NORMAL_GAIN = (90.0, 110.0)
INJECT_GAIN = (-1.1, -0.9)
SETTLE_GAIN = (0.3, 3.0)
SHORTED_GAIN_MAX = 1.0
TEST_LEAK_MAX = 0.05
GATE_MARGIN = 0.1 * VDD

COSIM_STARTED = "lesvia_testctl_cosim started"


class BenchError(Exception):
    pass


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def require_tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on the PATH")
    return path


def require_ivlng(ngspice):
    library = Path(ngspice).resolve().parent.parent / "lib" / "ngspice"
    if not any((library / name).is_file() for name in ("ivlng.so", "ivlng.vpi")):
        raise BenchError(f"ngspice's Icarus bridge (ivlng.so, ivlng.vpi) is missing from {library}")


def run(command, folder, log_name):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / log_name).write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {folder / log_name}\n"
                         + output[-2000:])
    return output


def remove(path):
    if path.exists():
        path.unlink()


def read_counts(text, bench):
    """Return (checks, failures) from a bench's output, which must hold each count exactly once."""
    counts = {}
    for name in ("checks", "failures"):
        found = re.findall(rf"^\s*{name}\s*=\s*(.*?)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{bench}: expected one '{name} = N' line, found {len(found)}")
        if not re.fullmatch(r"\d+", found[0]):
            raise BenchError(f"{bench}: cannot read '{name} = {found[0]}'")
        counts[name] = int(found[0])
    if counts["checks"] == 0:
        raise BenchError(f"{bench}: no check was made")
    if counts["failures"] > counts["checks"]:
        raise BenchError(f"{bench}: {counts['failures']} failures out of {counts['checks']} checks")
    return counts["checks"], counts["failures"]


def read_waveform(path):
    """Read the table that the deck writes with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != COSIM_COLUMNS:
        raise BenchError(f"{path}: the header is not {' '.join(COSIM_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COSIM_COLUMNS):
            raise BenchError(f"{path}, line {number}: {len(fields)} columns, expected {len(COSIM_COLUMNS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path}, line {number}: cannot read '{line.strip()}'") from None
    if len(rows) < 2:
        raise BenchError(f"{path} holds no waveform")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds a value that is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise BenchError(f"{path}: time runs backwards")

    # event breakpoints repeat a time point, and the later row holds
    table = table[np.append(np.diff(time) > 0, True)]
    time = table[:, 0]
    if time[-1] < STOP * (1 - 1e-6):
        raise BenchError(f"{path} stops at {time[-1]:.6g} s, before {STOP} s")
    return {name: table[:, index] for index, name in enumerate(COSIM_COLUMNS)}


def phasor(time, signal, frequency, start, stop):
    """Complex amplitude at one frequency over a whole number of periods from start to stop."""
    period = 1.0 / frequency
    periods = (stop - start) * frequency
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
        raise BenchError(f"{start} s to {stop} s is not a whole number of periods at {frequency} Hz")
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise BenchError(f"no waveform from {start} s to {stop} s")
    inside = (time > start) & (time < stop)
    steps = np.diff(np.concatenate(([start], time[inside], [stop])))
    if np.max(steps) > period / 20:
        raise BenchError(f"time step too coarse for {frequency} Hz from {start} s to {stop} s")
    grid = np.linspace(start, stop, int(round(periods)) * 200 + 1)
    x = np.interp(grid, time, signal)
    x = x - np.mean(x)
    return 2.0 / (stop - start) * np.trapezoid(x * np.exp(-2j * np.pi * frequency * grid), grid)


def gain(waveform, output, drive, frequency, start, stop):
    time = waveform["time"]
    reference = phasor(time, waveform[drive], frequency, start, stop)
    if abs(reference) < 1e-6:
        raise BenchError(f"no {drive} drive at {frequency} Hz from {start} s to {stop} s")
    return phasor(time, waveform[output], frequency, start, stop) / reference


def decoded(pins):
    test_short, test_inject, settle = pins
    short = test_short | test_inject
    return {"short": short, "short_b": 1 - short, "inject": test_inject, "inject_b": 1 - test_inject,
            "settle": settle, "settle_b": 1 - settle}


def within(value, limits):
    return limits[0] <= value <= limits[1]


def cosim_checks(waveform):
    """Judge each mode window. Return the figures and a list of (name, passed, detail)."""
    figures = {}
    checks = []
    time = waveform["time"]
    for mode, pins, start, stop in WINDOWS:
        differential = gain(waveform, "vout", "vdiff", DIFFERENTIAL_HZ, start, stop)
        test = gain(waveform, "vout", "vtest", TEST_HZ, start, stop)

        if mode in ("normal", "released"):
            figures[f"{mode}_gain"] = differential.real
            checks.append((f"{mode} gain", within(differential.real, NORMAL_GAIN),
                           f"{differential.real:.4g} in phase, limits {NORMAL_GAIN}"))
        elif mode == "settle":
            figures[f"{mode}_gain"] = abs(differential)
            checks.append((f"{mode} gain", within(abs(differential), SETTLE_GAIN),
                           f"{abs(differential):.4g}, limits {SETTLE_GAIN}"))
        else:
            if mode == "short":
                figures["short_gain"] = abs(differential)
            checks.append((f"{mode} gain", abs(differential) <= SHORTED_GAIN_MAX,
                           f"{abs(differential):.4g}, at most {SHORTED_GAIN_MAX}"))

        if mode == "inject":
            figures["inject_gain"] = test.real
            checks.append(("inject test_in gain", within(test.real, INJECT_GAIN),
                           f"{test.real:.4g} in phase, limits {INJECT_GAIN}"))
        else:
            checks.append((f"{mode} test_in gain", abs(test) <= TEST_LEAK_MAX,
                           f"{abs(test):.4g}, at most {TEST_LEAK_MAX}"))

        inside = (time >= start) & (time <= stop)
        for gate, level in decoded(pins).items():
            target = level * VDD
            error = np.max(np.abs(waveform[gate][inside] - target))
            checks.append((f"{mode} {gate}", error <= GATE_MARGIN,
                           f"{error:.3g} V away from {target:g} V"))
    return figures, checks


def check_cosim_log(output, log):
    """Fail on an ngspice error, a code model's complaint, or a decoder that never started."""
    lines = output.splitlines()
    errors = [line for line in lines if re.match(r"\s*error\b", line, re.IGNORECASE)]
    errors += [line for line in lines if re.match(r"\s*Instance:.*Message:", line) and "WARNING" not in line]
    if errors:
        raise BenchError(f"ngspice reported errors, see {log}\n" + "\n".join(errors[:10]))
    started = sum(1 for line in lines if line.strip() == COSIM_STARTED)
    if started != 1:
        raise BenchError(f"the decoder started {started} times in the co-simulation, see {log}")


def run_icarus(folder, iverilog, vvp, rtl=RTL, bench_dir=BENCH_DIR):
    results = {}
    for bench in ICARUS_BENCHES:
        executable = folder / bench
        remove(executable)
        run([iverilog, "-g2012", "-o", str(executable), str(bench_dir / f"{bench}.sv"), str(rtl)],
            folder, f"{bench}.compile.log")
        output = run([vvp, "-n", str(executable)], folder, f"{bench}.log")
        checks, failures = read_counts(output, bench)
        for line in [line for line in output.splitlines() if line.startswith("FAIL")][:20]:
            print(f"{bench}: {line}")
        results[bench] = (checks, failures)
    return results


def run_cosim(folder, iverilog, ngspice, openvaf):
    if not MODEL.is_file():
        raise BenchError(f"{MODEL} is missing")
    osdi = folder / COSIM_OSDI
    wrapper = folder / COSIM_WRAPPER
    data = folder / COSIM_DATA
    for path in (osdi, wrapper, data):
        remove(path)

    run([openvaf, str(MODEL), "-o", str(osdi)], folder, "openvaf.log")
    if not osdi.is_file():
        raise BenchError(f"openvaf wrote no {osdi}")
    run([iverilog, "-g2012", "-o", str(wrapper), str(BENCH_DIR / f"{COSIM_WRAPPER}.sv"), str(RTL)],
        folder, f"{COSIM_WRAPPER}.compile.log")
    # ngspice waits for ever on a sim_args file that is not there
    if not wrapper.is_file():
        raise BenchError(f"iverilog wrote no {wrapper}")

    output = run([ngspice, "-b", str(COSIM_DECK)], folder, "logic_cosim.log")
    check_cosim_log(output, folder / "logic_cosim.log")

    figures, checks = cosim_checks(read_waveform(data))
    for name, passed, detail in checks:
        if not passed:
            print(f"logic_cosim: FAIL {name}: {detail}")
    return figures, (len(checks), sum(1 for _, passed, _ in checks if not passed))


def main():
    try:
        iverilog = require_tool("iverilog")
        vvp = require_tool("vvp")
        ngspice = require_tool("ngspice")
        openvaf = require_tool("openvaf")
        require_ivlng(ngspice)
        folder = work_folder()

        results = run_icarus(folder, iverilog, vvp)
        figures, results["logic_cosim"] = run_cosim(folder, iverilog, ngspice, openvaf)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for bench, (checks, failures) in results.items():
        print(f"{bench}: {failures} of {checks} checks failed")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"failures = {sum(failures for _, failures in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
