"""Parameters of the Lesvia behavioural model from block simulations and the core's netlist."""

import math
import re
from pathlib import Path

import numpy as np

from lesvia_measure import MeasureError, integrate_psd

MIN_FIT_POINTS = 8
EXPONENT_RANGE = (0.3, 2.0)
SPICE_SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
MIM_DEVICE = "sky130_fd_pr__cap_mim_m3_1"


def spice_number(text):
    """Value of a SPICE number such as 3.5e-15, 200f or 1meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"not a number: {text}")
    return float(match.group(1)) * SPICE_SUFFIXES.get(match.group(2), 1.0)


def low_frequency_gain(frequency, response):
    """Magnitude of the response at its first frequency."""
    magnitude = np.abs(np.asarray(response))
    if len(magnitude) < 2 or not np.all(np.isfinite(magnitude)):
        raise MeasureError("the response is empty or not finite")
    return float(magnitude[0])


def crossing_frequency(frequency, response, level):
    """First frequency where |response| falls through level, interpolated in dB against log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if len(frequency) != len(magnitude) or len(frequency) < 2:
        raise MeasureError("frequency and response differ in length or hold fewer than two points")
    if level <= 0 or np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise MeasureError("the response or the level is not positive and finite")
    above = magnitude >= level
    falling = np.nonzero(above[:-1] & ~above[1:])[0]
    if not above[0] or len(falling) == 0:
        raise MeasureError(
            f"|response| does not fall through {level:.4g} between {frequency[0]:g} and {frequency[-1]:g} Hz")
    index = int(falling[0])
    gain_db = 20.0 * np.log10(magnitude[index:index + 2])
    target = 20.0 * math.log10(level)
    fraction = (target - gain_db[0]) / (gain_db[1] - gain_db[0])
    log_f = np.log10(frequency[index:index + 2])
    return float(10.0 ** (log_f[0] + fraction * (log_f[1] - log_f[0])))


def capacitance(frequency, current):
    """Capacitance from the current that 1 V ac drives into a node, Im(I) / (2 pi f)."""
    value = float(np.imag(current)) / (2.0 * math.pi * frequency)
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"no positive capacitance from a current of {current} A at {frequency:g} Hz")
    return value


def resistance(admittance):
    """Small-signal resistance 1 / Re(Y) of a two-terminal admittance."""
    conductance = float(np.real(admittance))
    if not math.isfinite(conductance) or conductance <= 0:
        raise MeasureError(f"the admittance {admittance} has no positive real part")
    return 1.0 / conductance


def flicker_model(frequency, white, flicker, exponent):
    return white + flicker * np.asarray(frequency, dtype=float) ** -exponent


def _fit_at_exponent(frequency, density, exponent):
    """Best white and flicker levels for one exponent, least squares on the relative error."""
    basis = np.column_stack((np.ones_like(frequency), frequency ** -exponent)) / density[:, None]
    target = np.ones_like(frequency)
    levels, _, _, _ = np.linalg.lstsq(basis, target, rcond=None)
    # a negative level means that one term is absent, so fit the other alone
    if levels[0] < 0 or levels[1] < 0:
        options = []
        for column in (0, 1):
            single = basis[:, column]
            level = max(float(single @ target / (single @ single)), 0.0)
            pair = [0.0, 0.0]
            pair[column] = level
            options.append(pair)
        levels = np.array(min(options, key=lambda pair: np.sum((basis @ np.array(pair) - target) ** 2)))
    residual = float(np.sum((basis @ levels - target) ** 2))
    return levels, residual


def fit_flicker(frequency, density, band=(1.0, 1000.0)):
    """White level, 1/f level at 1 Hz and exponent of a noise density (V^2/Hz) over the band.

    The exponent is searched on a fine grid and refined by golden section;
    the two levels are linear least squares on the relative error at each
    exponent. Returns white, flicker, exponent and fit_error_pct, the
    integral of the fit over the band against that of the data.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise MeasureError("frequency and density differ in shape")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("the noise density holds a NaN or infinite value")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < MIN_FIT_POINTS:
        raise MeasureError(f"{np.count_nonzero(inside)} noise points in the band, at least {MIN_FIT_POINTS} are needed")
    fit_frequency, fit_density = frequency[inside], density[inside]
    if np.any(fit_density <= 0):
        raise MeasureError("the noise density is not positive over the band")

    # coarse grid, then golden section around its best point
    grid = np.arange(EXPONENT_RANGE[0], EXPONENT_RANGE[1] + 1e-9, 0.01)
    residuals = [_fit_at_exponent(fit_frequency, fit_density, exponent)[1] for exponent in grid]
    best = int(np.argmin(residuals))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(60):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if _fit_at_exponent(fit_frequency, fit_density, left)[1] < _fit_at_exponent(fit_frequency, fit_density, right)[1]:
            high = right
        else:
            low = left
    exponent = 0.5 * (low + high)
    (white, flicker), _ = _fit_at_exponent(fit_frequency, fit_density, exponent)
    if white == 0 and flicker == 0:
        raise MeasureError("the noise fit found neither a white nor a 1/f term")

    fitted = integrate_psd(frequency, flicker_model(frequency, white, flicker, exponent), *band)
    measured = integrate_psd(frequency, density, *band)
    return {
        "white": float(white),
        "flicker": float(flicker),
        "exponent": float(exponent),
        "fit_error_pct": (fitted - measured) / measured * 100.0,
    }


def read_capacitors(path, cell="lesvia_core"):
    """Capacitors of one subcircuit in a flat netlist.

    Returns a list of (node_a, node_b, kind, value): kind "mim" with value
    (w, l) in um for each cap_mim_m3_1 instance, kind "c" with value in farad
    for each plain capacitor. Continuation lines are joined first.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    capacitors = []
    inside = found = False
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell:
            inside = found = True
            continue
        if keyword == ".ends" and inside:
            inside = False
            continue
        if not inside:
            continue
        if keyword.startswith("x") and any(field.lower() == MIM_DEVICE for field in fields):
            device = [field.lower() for field in fields].index(MIM_DEVICE)
            if device != 3:
                raise MeasureError(f"{path}: a MIM instance without two nodes: {line.strip()[:80]}")
            sizes = dict(field.lower().split("=", 1) for field in fields[4:] if "=" in field)
            if "w" not in sizes or "l" not in sizes:
                raise MeasureError(f"{path}: a MIM instance without w and l: {line.strip()[:80]}")
            size = (spice_number(sizes["w"]), spice_number(sizes["l"]))
            capacitors.append((fields[1].lower(), fields[2].lower(), "mim", size))
        elif keyword.startswith("c"):
            if len(fields) < 4:
                raise MeasureError(f"{path}: a capacitor without a value: {line.strip()[:80]}")
            value = fields[3].split("=", 1)[-1]
            capacitors.append((fields[1].lower(), fields[2].lower(), "c", spice_number(value)))
    if not found:
        raise MeasureError(f"{path}: no .subckt {cell}")
    if not any(kind == "mim" for _, _, kind, _ in capacitors):
        raise MeasureError(f"{path}: {cell} holds no {MIM_DEVICE}")
    return capacitors


def node_capacitances(capacitors, node, unit_values):
    """Capacitance from node to each other net, in farad, with MIM sizes valued from unit_values."""
    totals = {}
    for node_a, node_b, kind, value in capacitors:
        if node not in (node_a, node_b) or node_a == node_b:
            continue
        other = node_b if node_a == node else node_a
        if kind == "mim":
            if value not in unit_values:
                raise MeasureError(f"no simulated value for a MIM of w={value[0]:g} l={value[1]:g} um")
            value = unit_values[value]
        totals[other] = totals.get(other, 0.0) + value
    return totals


def feedback_network(capacitors, unit_values, gate_capacitance, node="xn", inputs=("in_n",),
                     feedback=("vfb", "vo"), test=("tplate",)):
    """Capacitors around the inverting node, with the gain and noise gain they set.

    Every capacitance of the node that does not reach the input, the
    feedback end or the test plate counts as Cp, with the OTA's own input
    capacitance added.
    """
    totals = node_capacitances(capacitors, node, unit_values)
    c_in = sum(totals.get(name, 0.0) for name in inputs)
    c_f = sum(totals.get(name, 0.0) for name in feedback)
    c_t = sum(totals.get(name, 0.0) for name in test)
    c_p = sum(value for name, value in totals.items() if name not in (*inputs, *feedback, *test)) + gate_capacitance
    if c_in <= 0 or c_f <= 0:
        raise MeasureError(f"{node} has no input or no feedback capacitor")
    c_total = c_in + c_f + c_t + c_p
    return {
        "c_in": c_in,
        "c_f": c_f,
        "c_t": c_t,
        "c_p": c_p,
        "beta": c_f / c_total,
        "noise_gain": c_total / c_in,
    }
