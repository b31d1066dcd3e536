#!/usr/bin/env python3
"""Figures of the Lesvia benches, read from the tables that ngspice writes with wrdata."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

MIN_ROWS = 4
MIN_SWEEP_POINTS = 10
MIN_BAND_POINTS = 5
MIN_SAMPLES_PER_PERIOD = 8
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


class MeasureError(Exception):
    pass


class Table:
    """Columns of one wrdata file, keyed by lower-case vector name.

    The file is written with wr_singlescale and wr_vecnames: one header line of
    names, then rows of numbers. The first column is the scale (frequency or
    time). A complex vector takes two adjacent columns under the same name, real
    part first, and is returned as one complex array.
    """

    def __init__(self, path, scale_name, scale, columns):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.columns = columns

    def __len__(self):
        return len(self.scale)

    def real(self, name):
        values = self._get(name)
        if np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: column {name} is complex, a real vector was expected")
        return values

    def complex(self, name):
        values = self._get(name)
        if not np.iscomplexobj(values):
            raise MeasureError(
                f"{self.path}: column {name} has one column, a complex .ac vector (real and imaginary) was expected")
        return values

    def has(self, name):
        return name.lower() in self.columns

    def _get(self, name):
        key = name.lower()
        if key not in self.columns:
            found = ", ".join(self.columns) or "none"
            raise MeasureError(f"{self.path}: column {name} is missing (found: {found})")
        return self.columns[key]


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path):
    """Read one wrdata table and check that it is complete and finite."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    names = lines[0].lower().split()
    if is_number(names[0]):
        raise MeasureError(f"{path}: no header line of vector names (write with set wr_vecnames)")
    if len(names) < 2:
        raise MeasureError(f"{path}: header names no vector")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {line.strip()[:60]}") from None
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {MIN_ROWS} are needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        bad = int(np.argwhere(~np.isfinite(data))[0][0]) + 2
        raise MeasureError(f"{path}: NaN or infinite value on line {bad}")

    scale = data[:, 0]
    steps = np.diff(scale)
    if names[0] == "frequency":
        if scale[0] <= 0 or np.any(steps <= 0):
            raise MeasureError(f"{path}: frequency is not positive and strictly increasing")
    elif np.any(steps < 0):
        raise MeasureError(f"{path}: {names[0]} decreases")

    # complex vectors come as two adjacent columns with one name
    columns = {}
    index = 1
    while index < len(names):
        name = names[index]
        if name in columns or name == names[0]:
            raise MeasureError(f"{path}: column {name} appears more than once")
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return Table(path, names[0], scale, columns)


def log_crossing(frequency, level, target, lower, upper):
    """Frequency where level (dB or log-magnitude) passes target between two samples, log-interpolated."""
    fraction = (target - level[lower]) / (level[upper] - level[lower])
    log_f = math.log10(frequency[lower]) + fraction * (math.log10(frequency[upper]) - math.log10(frequency[lower]))
    return 10.0 ** log_f


def interpolate_log(frequency, values, at):
    """Interpolate values linearly in log10(frequency)."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz) does not contain {at:g} Hz")
    return float(np.interp(math.log10(at), np.log10(frequency), values))


def magnitude_db(values, what):
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise MeasureError(f"{what} is exactly zero at some frequency")
    return 20.0 * np.log10(magnitude)


def band_response(frequency, response):
    """Peak gain and the -3 dB frequencies on each side of the peak.

    Returns gain_db, f_low_hz and f_high_hz. Fails when the first point is not
    3 dB below the peak (the low corner is below the sweep) or when the
    response never falls 3 dB above the peak.
    """
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) < MIN_SWEEP_POINTS:
        raise MeasureError(f"{len(frequency)} frequency points, at least {MIN_SWEEP_POINTS} are needed")
    gain = magnitude_db(response, "the response")
    peak = int(np.argmax(gain))
    target = gain[peak] - 3.0

    if gain[0] > target:
        raise MeasureError(
            f"the first point ({frequency[0]:g} Hz) is only {gain[peak] - gain[0]:.3g} dB below the peak, "
            "so the lower corner lies below the sweep")
    below = np.nonzero(gain[:peak] <= target)[0][-1]
    f_low = log_crossing(frequency, gain, target, below, below + 1)

    above = np.nonzero(gain[peak:] <= target)[0]
    if len(above) == 0:
        raise MeasureError(f"the response does not fall 3 dB below the peak up to {frequency[-1]:g} Hz")
    first = peak + int(above[0])
    f_high = log_crossing(frequency, gain, target, first - 1, first)
    return {"gain_db": float(gain[peak]), "f_low_hz": f_low, "f_high_hz": f_high}


def measure_ac(path, output="v(out)", reference=None):
    """ac figures from an .ac table holding the complex output for a 1 V differential input.

    With reference, the response is output divided by that complex column.
    """
    table = read_table(path)
    if table.scale_name != "frequency":
        raise MeasureError(f"{path}: scale is {table.scale_name}, an .ac table was expected")
    response = table.complex(output)
    if reference is not None:
        drive = table.complex(reference)
        if np.any(drive == 0):
            raise MeasureError(f"{path}: column {reference} is zero at some frequency")
        response = response / drive
    return band_response(table.scale, response)


def integrate_psd(frequency, psd, f_start, f_stop):
    """Integral of a power spectral density (V^2/Hz) from f_start to f_stop.

    Each interval between samples is taken as a power law through its two end
    points, which is exact for white, 1/f and 1/f^2 stretches on a log grid.
    An interval with a zero sample is integrated as a trapezoid.
    """
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f_stop <= f_start:
        raise MeasureError(f"empty band {f_start:g} to {f_stop:g} Hz")
    edge = 1e-9
    if frequency[0] > f_start * (1 + edge) or frequency[-1] < f_stop * (1 - edge):
        raise MeasureError(
            f"the spectrum ({frequency[0]:g} to {frequency[-1]:g} Hz) does not cover {f_start:g} to {f_stop:g} Hz")
    if np.any(psd < 0):
        raise MeasureError("negative noise density")
    inside = np.count_nonzero((frequency >= f_start * (1 - edge)) & (frequency <= f_stop * (1 + edge)))
    if inside < MIN_BAND_POINTS:
        raise MeasureError(f"{inside} spectrum points in the band, at least {MIN_BAND_POINTS} are needed")

    total = 0.0
    for index in range(len(frequency) - 1):
        f_left, f_right = frequency[index], frequency[index + 1]
        low, high = max(f_left, f_start), min(f_right, f_stop)
        if high <= low:
            continue
        s_left, s_right = psd[index], psd[index + 1]
        if s_left == 0 or s_right == 0:
            slope = (s_right - s_left) / (f_right - f_left)
            s_low = s_left + slope * (low - f_left)
            s_high = s_left + slope * (high - f_left)
            total += 0.5 * (s_low + s_high) * (high - low)
            continue
        exponent = math.log(s_right / s_left) / math.log(f_right / f_left) + 1.0
        log_high = math.log(high / f_left)
        log_low = math.log(low / f_left)
        if exponent == 0.0:
            total += s_left * f_left * (log_high - log_low)
        else:
            total += s_left * f_left * (math.expm1(exponent * log_high) - math.expm1(exponent * log_low)) / exponent
    return total


def output_noise_power(path, band):
    """Output noise power (V^2) of a .noise table over the band."""
    table = read_table(path)
    if table.scale_name != "frequency":
        raise MeasureError(f"{path}: scale is {table.scale_name}, a .noise table was expected")
    density = table.real("onoise_spectrum")
    return integrate_psd(table.scale, density ** 2, band[0], band[1])


def stack_noise_power(path, band):
    """Output noise power (V^2) that one passive stack delivers over the band.

    The table holds y, the stack's admittance from the node it faces with its
    other end at AC ground (the current into the stack for 1 V), z, the
    transimpedance from that node to the output, and temperature in Celsius.
    The stack delivers a noise current of 4kT Re(y) into the node, so its
    output noise density is 4kT Re(y) |z|^2.
    """
    table = read_table(path)
    if table.scale_name != "frequency":
        raise MeasureError(f"{path}: scale is {table.scale_name}, an .ac table was expected")
    admittance = table.complex("y")
    transimpedance = table.complex("z")
    temperature = table.real("temperature")

    if np.ptp(temperature) > 1e-6:
        raise MeasureError(f"{path}: temperature changes along the table")
    kelvin = float(temperature[0]) + ZERO_CELSIUS
    if not 150.0 <= kelvin <= 500.0:
        raise MeasureError(f"{path}: temperature {temperature[0]:g} C is out of range")
    negative = np.nonzero(admittance.real < 0)[0]
    if len(negative):
        raise MeasureError(
            f"{path}: Re(y) is negative at {table.scale[negative[0]]:g} Hz, "
            "so y is not the current into the stack")
    if not np.any(transimpedance != 0):
        raise MeasureError(f"{path}: z is zero, so the injected current does not reach the output")

    density = 4.0 * BOLTZMANN * kelvin * admittance.real * np.abs(transimpedance) ** 2
    return integrate_psd(table.scale, density, band[0], band[1])


def input_noise(noise_path, stack_paths, midband_gain, band):
    """Input-referred figures in uVrms of one mode, with and without the stacks."""
    circuit = output_noise_power(noise_path, band)
    stacks = sum(stack_noise_power(path, band) for path in stack_paths)
    total = circuit + stacks
    if total <= 0:
        raise MeasureError(f"{noise_path}: the output noise is zero")
    scale = 1e6 / midband_gain
    return {
        "vn_in_uvrms": math.sqrt(total) * scale,
        "vn_in_no_stacks_uvrms": math.sqrt(circuit) * scale,
        "vn_stacks_uvrms": math.sqrt(stacks) * scale,
        "stacks_share_pct": stacks / total * 100.0,
    }


def measure_noise(noise_path, ac_path, short_path=None, tolerance_pct=15.0, band=(1.0, 1000.0), output="v(out)",
                  stacks=(), short_stacks=()):
    """Input-referred noise in uVrms: output noise over the band divided by the peak |H| of the .ac table.

    stacks lists one table a pseudo-resistor (see stack_noise_power), whose
    noise is added to the .noise result; vn_in_uvrms holds the sum and
    vn_in_no_stacks_uvrms the .noise result alone. With short_path, the same
    sum from the input-short run with its own stack tables, and the
    difference of the two sums in percent of the normal one, which must not
    exceed tolerance_pct.
    """
    stacks, short_stacks = list(stacks), list(short_stacks)
    if short_path is not None and len(short_stacks) != len(stacks):
        raise MeasureError(
            f"{len(stacks)} stack tables for the normal run and {len(short_stacks)} for the input-short run")
    if short_path is None and short_stacks:
        raise MeasureError("stack tables for an input-short run, but no input-short spectrum")
    table = read_table(ac_path)
    if table.scale_name != "frequency":
        raise MeasureError(f"{ac_path}: scale is {table.scale_name}, an .ac table was expected")
    midband_gain = float(np.max(np.abs(table.complex(output))))
    if midband_gain <= 0:
        raise MeasureError(f"{ac_path}: the gain is zero")

    figures = input_noise(noise_path, stacks, midband_gain, band)
    if not stacks:
        figures = {"vn_in_uvrms": figures["vn_in_uvrms"]}
    if short_path is not None:
        short = input_noise(short_path, short_stacks, midband_gain, band)["vn_in_uvrms"]
        agreement = (short - figures["vn_in_uvrms"]) / figures["vn_in_uvrms"] * 100.0
        if abs(agreement) > tolerance_pct:
            raise MeasureError(
                f"input-short noise {short:.4g} uVrms differs from {figures['vn_in_uvrms']:.4g} uVrms "
                f"by {agreement:+.1f} %, beyond {tolerance_pct:g} %")
        figures["vn_in_short_uvrms"] = short
        figures["short_agreement_pct"] = agreement
    return figures


def tian_loop_gain(v_voltage_run, i_voltage_run, v_current_run, i_current_run):
    """Loop gain from Tian's double injection.

    The loop is broken by a 0 V source Vi whose + node is the node where the
    current source Ii injects (Ii from ground into that node). The first run
    has Vi ac 1 and Ii ac 0, the second Vi ac 0 and Ii ac 1. v is the voltage
    of the injection node and i is ngspice's i(Vi) in each run. T is positive at
    low frequency for a negative feedback loop.
    """
    cross = 2.0 * (i_voltage_run * v_current_run - v_voltage_run * i_current_run) + v_voltage_run + i_current_run
    if np.any(cross == 0):
        raise MeasureError("the two injection runs give a degenerate loop gain")
    return -1.0 / (1.0 - 1.0 / cross)


def loop_margins(frequency, loop_gain, at=10.0):
    """Loop gain at `at` Hz in dB, and the phase margin and frequency at unity gain.

    The phase is unwrapped from the first point. Where |T| falls through 1 more
    than once, the crossing with the smallest margin is reported.
    """
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) < MIN_SWEEP_POINTS:
        raise MeasureError(f"{len(frequency)} frequency points, at least {MIN_SWEEP_POINTS} are needed")
    gain = magnitude_db(loop_gain, "the loop gain")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    falling = np.nonzero((gain[:-1] >= 0.0) & (gain[1:] < 0.0))[0]
    if len(falling) == 0:
        raise MeasureError(
            f"|T| does not fall through 1 between {frequency[0]:g} and {frequency[-1]:g} Hz "
            f"(from {gain[0]:.3g} to {gain[-1]:.3g} dB)")
    crossings = []
    for index in falling:
        unity = log_crossing(frequency, gain, 0.0, index, index + 1)
        margin = 180.0 + interpolate_log(frequency[index:index + 2], phase[index:index + 2], unity)
        crossings.append((margin, unity))
    margin, unity = min(crossings)
    return {
        "loop_gain_db": interpolate_log(frequency, gain, at),
        "phase_margin_deg": margin,
        "unity_gain_hz": unity,
    }


def measure_loop(voltage_path, current_path, node="vo", source="vinj", at=10.0):
    """loop figures from the two .ac tables of the double injection (see tian_loop_gain)."""
    voltage_run = read_table(voltage_path)
    current_run = read_table(current_path)
    for table in (voltage_run, current_run):
        if table.scale_name != "frequency":
            raise MeasureError(f"{table.path}: scale is {table.scale_name}, an .ac table was expected")
    if len(voltage_run) != len(current_run) or not np.allclose(voltage_run.scale, current_run.scale, rtol=1e-6):
        raise MeasureError(f"{voltage_path} and {current_path} are not on the same frequencies")
    voltage_name, current_name = f"v({node})", f"i({source})"
    loop_gain = tian_loop_gain(
        voltage_run.complex(voltage_name), voltage_run.complex(current_name),
        current_run.complex(voltage_name), current_run.complex(current_name))
    return loop_margins(voltage_run.scale, loop_gain, at)


def window_samples(time, values, start, stop):
    """Samples inside [start, stop] with both ends interpolated in."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return window_time, window_values


def trapezoid_weights(time):
    steps = np.diff(time)
    weights = np.zeros_like(time)
    weights[:-1] += 0.5 * steps
    weights[1:] += 0.5 * steps
    return weights


def time_mean(time, values, start, stop):
    window_time, window_values = window_samples(time, values, start, stop)
    weights = trapezoid_weights(window_time)
    return float(np.sum(weights * window_values) / (stop - start))


def measure_power(path, window=None, supplies=None):
    """Mean power in uW delivered by the supplies, -v(S) * i(S) summed and averaged over the window.

    The default window is the second half of the run. Without supplies, vdd is
    used, and vref as well when the table has its columns.
    """
    table = read_table(path)
    if table.scale_name != "time":
        raise MeasureError(f"{path}: scale is {table.scale_name}, a transient table was expected")
    time = table.scale
    if supplies is None:
        supplies = ["vdd"] + (["vref"] if table.has("v(vref)") or table.has("i(vref)") else [])
    if window is None:
        window = (0.5 * (time[0] + time[-1]), time[-1])
    start, stop = window

    power = np.zeros_like(time)
    for supply in supplies:
        power -= table.real(f"v({supply})") * table.real(f"i({supply})")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < MIN_ROWS:
        raise MeasureError(f"{path}: {inside} samples in the window {start:g} to {stop:g} s")
    mean = time_mean(time, power, start, stop)
    if mean <= 0:
        raise MeasureError(f"{path}: the supplies deliver {mean * 1e6:.4g} uW, check the sign of i()")
    return {"power_uw": mean * 1e6}


def sine_fit(time, values, frequency):
    """Least-squares offset, and amplitude of cos + sin at frequency, weighted by the time steps."""
    omega = 2.0 * math.pi * frequency
    basis = np.column_stack((np.ones_like(time), np.cos(omega * time), np.sin(omega * time)))
    weights = np.sqrt(trapezoid_weights(time))
    solution, _, rank, _ = np.linalg.lstsq(basis * weights[:, None], values * weights, rcond=None)
    if rank < 3:
        raise MeasureError("the sine fit is singular")
    return float(solution[0]), float(math.hypot(solution[1], solution[2]))


def whole_periods_mean(time, values, start, stop, period):
    """Mean over the last whole number of periods in [start, stop], or over the window when it is shorter."""
    count = math.floor((stop - start) / period + 1e-9)
    if count >= 1:
        start = stop - count * period
    return time_mean(time, values, start, stop)


def measure_tran(path, f0, normal, step, after, step_window=1e-3, step_settle=0.5e-3,
                 input_name="v(in_p,in_n)", output_name="v(out)", reference_name="v(vref)",
                 test_in_name="v(test_in)"):
    """Whole-channel transient figures. The output is taken against the reference column.

    tran_gain_db compares the output and input sines at f0 over the last whole
    periods of the normal window. step_gain is the output change across the
    test_in step at time step (mean over step_window before it, and over
    step_window starting step_settle after it) divided by the test_in change.
    offset_after_mv is the output mean in the after window less that of the
    normal window. settled_mv is the magnitude of the change of the output
    mean from the first to the last period of the normal window.
    """
    table = read_table(path)
    if table.scale_name != "time":
        raise MeasureError(f"{path}: scale is {table.scale_name}, a transient table was expected")
    time = table.scale
    output = table.real(output_name) - table.real(reference_name)
    drive = table.real(input_name)
    test_in = table.real(test_in_name)
    if f0 <= 0:
        raise MeasureError(f"sine frequency {f0:g} Hz is not positive")
    period = 1.0 / f0

    # normal window
    start, stop = normal
    periods = math.floor((stop - start) / period + 1e-9)
    if periods < 1:
        raise MeasureError(f"the normal window {start:g} to {stop:g} s holds no whole period of {f0:g} Hz")
    fit_start = stop - periods * period
    fit_time, fit_output = window_samples(time, output, fit_start, stop)
    if len(fit_time) < MIN_SAMPLES_PER_PERIOD * periods:
        raise MeasureError(
            f"{len(fit_time)} samples over {periods} periods, at least {MIN_SAMPLES_PER_PERIOD} a period are needed")
    _, fit_drive = window_samples(time, drive, fit_start, stop)
    offset_normal, output_amplitude = sine_fit(fit_time, fit_output, f0)
    _, drive_amplitude = sine_fit(fit_time, fit_drive, f0)
    if drive_amplitude <= 0 or output_amplitude <= 0:
        raise MeasureError("no sine at f0 in the input or output")
    settled = abs(time_mean(time, output, stop - period, stop) - time_mean(time, output, start, start + period))

    # test_in step
    before = (step - step_window, step)
    later = (step + step_settle, step + step_settle + step_window)
    test_change = time_mean(time, test_in, *later) - time_mean(time, test_in, *before)
    if abs(test_change) < 1e-6:
        raise MeasureError(f"{test_in_name} does not change across the step at {step:g} s")
    output_change = time_mean(time, output, *later) - time_mean(time, output, *before)

    offset_after = whole_periods_mean(time, output, after[0], after[1], period) - offset_normal
    return {
        "tran_gain_db": 20.0 * math.log10(output_amplitude / drive_amplitude),
        "step_gain": output_change / test_change,
        "offset_after_mv": offset_after * 1e3,
        "settled_mv": settled * 1e3,
    }


HARMONICS = 5


def harmonic_fit(time, values, frequency, harmonics=HARMONICS):
    """Least-squares amplitudes of the fundamental and its harmonics up to the given order, with an offset."""
    omega = 2.0 * math.pi * frequency
    columns = [np.ones_like(time)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * omega * time), np.sin(order * omega * time)]
    basis = np.column_stack(columns)
    weights = np.sqrt(trapezoid_weights(time))
    solution, _, rank, _ = np.linalg.lstsq(basis * weights[:, None], values * weights, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError("the harmonic fit is singular")
    return [float(math.hypot(solution[2 * order - 1], solution[2 * order])) for order in range(1, harmonics + 1)]


def measure_thd(path, f0, segments, input_name="v(in_p,in_n)", output_name="v(out)"):
    """Distortion of the output over each segment, named by the input amplitude that the segment carries.

    Each segment is fitted over its last whole periods of f0 with harmonics up to
    the fifth. thd_<amplitude>uv_pct is the rms of harmonics 2 to 5 over the
    fundamental, and gain_<amplitude>uv_db the fundamental's gain.
    """
    table = read_table(path)
    if table.scale_name != "time":
        raise MeasureError(f"{path}: scale is {table.scale_name}, a transient table was expected")
    if f0 <= 0:
        raise MeasureError(f"sine frequency {f0:g} Hz is not positive")
    if not segments:
        raise MeasureError("no segment given")
    time = table.scale
    output = table.real(output_name)
    drive = table.real(input_name)
    period = 1.0 / f0

    figures = {}
    for start, stop in segments:
        periods = math.floor((stop - start) / period + 1e-9)
        if periods < 1:
            raise MeasureError(f"the segment {start:g} to {stop:g} s holds no whole period of {f0:g} Hz")
        fit_start = stop - periods * period
        fit_time, fit_output = window_samples(time, output, fit_start, stop)
        if len(fit_time) < 4 * HARMONICS * periods:
            raise MeasureError(f"{len(fit_time)} samples over {periods} periods are too few for {HARMONICS} harmonics")
        _, fit_drive = window_samples(time, drive, fit_start, stop)
        output_amplitudes = harmonic_fit(fit_time, fit_output, f0)
        drive_amplitude = harmonic_fit(fit_time, fit_drive, f0)[0]
        if drive_amplitude <= 0 or output_amplitudes[0] <= 0:
            raise MeasureError(f"no sine at f0 in the segment {start:g} to {stop:g} s")
        label = f"{round(drive_amplitude * 1e5) * 10}uv"
        if f"thd_{label}_pct" in figures:
            raise MeasureError(f"two segments carry the same input amplitude ({label})")
        harmonics_rms = math.sqrt(sum(amplitude ** 2 for amplitude in output_amplitudes[1:]))
        figures[f"thd_{label}_pct"] = 100.0 * harmonics_rms / output_amplitudes[0]
        figures[f"gain_{label}_db"] = 20.0 * math.log10(output_amplitudes[0] / drive_amplitude)
    return figures


def read_headroom(path):
    """Rows of `name vds vdsat` (PMOS with negative values) as a list of (name, vds, vdsat)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise MeasureError(f"{path}: line {number} does not read `name vds vdsat`")
        try:
            vds, vdsat = float(fields[1]), float(fields[2])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {line.strip()[:60]}") from None
        if not (math.isfinite(vds) and math.isfinite(vdsat)):
            raise MeasureError(f"{path}: line {number} has a NaN or infinite value")
        if vds * vdsat < 0:
            raise MeasureError(f"{path}: line {number}: vds and vdsat of {fields[0]} have opposite signs")
        if any(fields[0] == row[0] for row in rows):
            raise MeasureError(f"{path}: device {fields[0]} is listed twice")
        rows.append((fields[0], vds, vdsat))
    if not rows:
        raise MeasureError(f"{path}: no device")
    return rows


def measure_headroom(path):
    """Smallest |vds| - |vdsat| in mV. Returns the figures and the name of the worst device."""
    rows = read_headroom(path)
    margins = [(abs(vds) - abs(vdsat), name) for name, vds, vdsat in rows]
    worst, name = min(margins)
    return {"min_headroom_mv": worst * 1e3}, name


def parse_arguments(arguments):
    parser = argparse.ArgumentParser(prog="lesvia_measure.py", description=__doc__)
    kinds = parser.add_subparsers(dest="kind", required=True, metavar="KIND")

    ac = kinds.add_parser("ac", help="gain_db, f_low_hz, f_high_hz")
    ac.add_argument("file")
    ac.add_argument("--output", default="v(out)")
    ac.add_argument("--reference", help="complex input column to divide by (default: 1 V input)")

    noise = kinds.add_parser(
        "noise", help="vn_in_uvrms; with --stack also vn_in_no_stacks_uvrms, vn_stacks_uvrms, stacks_share_pct; "
        "with --short also vn_in_short_uvrms, short_agreement_pct")
    noise.add_argument("noise_file")
    noise.add_argument("ac_file")
    noise.add_argument("--short", metavar="FILE", help="spectrum of the input-short run")
    noise.add_argument("--tolerance", type=float, default=15.0, metavar="PCT")
    noise.add_argument("--band", type=float, nargs=2, default=(1.0, 1000.0), metavar=("F1", "F2"))
    noise.add_argument("--output", default="v(out)")
    noise.add_argument("--stack", action="append", default=[], metavar="FILE",
                       help="y, z and temperature of one pseudo-resistor in the normal run (repeat)")
    noise.add_argument("--short-stack", action="append", default=[], metavar="FILE",
                       help="the same for the input-short run (repeat)")

    loop = kinds.add_parser("loop", help="loop_gain_db, phase_margin_deg, unity_gain_hz")
    loop.add_argument("voltage_file", help="run with Vi ac 1, Ii ac 0")
    loop.add_argument("current_file", help="run with Vi ac 0, Ii ac 1")
    loop.add_argument("--node", default="vo")
    loop.add_argument("--source", default="vinj")
    loop.add_argument("--at", type=float, default=10.0, metavar="HZ")
    loop.add_argument("--settle", nargs=2, metavar=("VOLTAGE_FILE", "CURRENT_FILE"),
                      help="the same two runs with settle high, printed as settle_phase_margin_deg and so on")

    power = kinds.add_parser("power", help="power_uw")
    power.add_argument("file")
    power.add_argument("--window", type=float, nargs=2, metavar=("START", "STOP"))
    power.add_argument("--supply", action="append", metavar="NAME")

    tran = kinds.add_parser("tran", help="tran_gain_db, step_gain, offset_after_mv, settled_mv")
    tran.add_argument("file")
    tran.add_argument("--f0", type=float, required=True, metavar="HZ")
    tran.add_argument("--normal", type=float, nargs=2, required=True, metavar=("START", "STOP"))
    tran.add_argument("--step", type=float, required=True, metavar="TIME")
    tran.add_argument("--after", type=float, nargs=2, required=True, metavar=("START", "STOP"))
    tran.add_argument("--step-window", type=float, default=1e-3, metavar="SECONDS")
    tran.add_argument("--step-settle", type=float, default=0.5e-3, metavar="SECONDS")
    tran.add_argument("--input", default="v(in_p,in_n)")
    tran.add_argument("--output", default="v(out)")
    tran.add_argument("--reference", default="v(vref)")
    tran.add_argument("--test-in", default="v(test_in)")

    thd = kinds.add_parser("thd", help="thd_<amplitude>uv_pct and gain_<amplitude>uv_db for each segment")
    thd.add_argument("file")
    thd.add_argument("--f0", type=float, required=True, metavar="HZ")
    thd.add_argument("--segment", type=float, nargs=2, action="append", required=True, metavar=("START", "STOP"))
    thd.add_argument("--input", default="v(in_p,in_n)")
    thd.add_argument("--output", default="v(out)")

    headroom = kinds.add_parser("headroom", help="min_headroom_mv")
    headroom.add_argument("file")
    return parser.parse_args(arguments)


def run(arguments):
    options = parse_arguments(arguments)
    worst_device = None
    if options.kind == "ac":
        figures = measure_ac(options.file, options.output, options.reference)
    elif options.kind == "noise":
        figures = measure_noise(options.noise_file, options.ac_file, options.short, options.tolerance,
                                tuple(options.band), options.output, options.stack, options.short_stack)
    elif options.kind == "loop":
        figures = measure_loop(options.voltage_file, options.current_file, options.node, options.source, options.at)
        if options.settle:
            settle = measure_loop(*options.settle, options.node, options.source, options.at)
            figures.update({f"settle_{name}": value for name, value in settle.items()})
    elif options.kind == "power":
        figures = measure_power(options.file, options.window, options.supply)
    elif options.kind == "tran":
        figures = measure_tran(options.file, options.f0, tuple(options.normal), options.step, tuple(options.after),
                               options.step_window, options.step_settle, options.input, options.output,
                               options.reference, options.test_in)
    elif options.kind == "thd":
        figures = measure_thd(options.file, options.f0, [tuple(segment) for segment in options.segment],
                              options.input, options.output)
    else:
        figures, worst_device = measure_headroom(options.file)

    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return figures, worst_device


def main(arguments=None):
    try:
        figures, worst_device = run(sys.argv[1:] if arguments is None else arguments)
    except MeasureError as error:
        print(f"lesvia_measure: {error}", file=sys.stderr)
        return 1
    if worst_device is not None:
        print(f"worst device: {worst_device}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
