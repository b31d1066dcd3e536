#!/usr/bin/env python3
"""Long records from the Lesvia model at one corner: a seeded output noise record and its spectrum."""

import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

SCRIPTS = Path(__file__).resolve().parent
ROOT = SCRIPTS.parent
sys.path.insert(0, str(SCRIPTS))

import model_bench  # noqa: E402
from lesvia_measure import MeasureError, integrate_psd, read_table  # noqa: E402

BAND = (1.0, 1000.0)
SPECTRUM = (0.01, 1e4)
# internal steps per sample, so that the trapezoidal rule does not warp the band near 10 kHz
SUBSTEPS = 4
DECADE_POINTS = (0.01, 0.1, 1.0, 10.0, 100.0, 1e3, 1e4)


def noise_record(frequency, density, seconds, rate, seed, linear=True):
    """Gaussian record whose one-sided density (V^2/Hz) follows density, interpolated log-log.

    Every bin gets the density's own power with a random phase and a
    Rayleigh amplitude. With linear, the amplitude is raised by 1/sinc^2 to
    undo the linear interpolation between samples that the file source
    applies, so the samples themselves carry more than density near Nyquist.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    count = int(round(seconds * rate))
    if count < 16 or rate <= 0:
        raise MeasureError(f"a record of {seconds:g} s at {rate:g} Hz is too short")
    if np.any(density <= 0) or not np.all(np.isfinite(density)) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the noise density is not positive and finite on increasing frequencies")
    bins = np.fft.rfftfreq(count, 1.0 / rate)[1:]
    if frequency[0] > bins[0] * (1 + 1e-9) or frequency[-1] < bins[-1] * (1 - 1e-9):
        raise MeasureError(f"the density ({frequency[0]:g} to {frequency[-1]:g} Hz) does not cover "
                           f"{bins[0]:g} to {bins[-1]:g} Hz")
    level = np.exp(np.interp(np.log(bins), np.log(frequency), np.log(density)))

    generator = np.random.default_rng(seed)
    phase = generator.standard_normal(len(bins)) + 1j * generator.standard_normal(len(bins))
    amplitude = np.sqrt(count * rate * level / 4.0)
    if linear:
        amplitude /= np.sinc(bins / rate) ** 2
    spectrum = np.concatenate(([0.0], amplitude * phase))
    return np.fft.irfft(spectrum, count)


def periodogram(samples, rate):
    """One-sided density (V^2/Hz) of a record with a Hann window, from its first nonzero bin."""
    samples = np.asarray(samples, dtype=float)
    if len(samples) < 16 or not np.all(np.isfinite(samples)):
        raise MeasureError("the record is too short or not finite")
    window = np.hanning(len(samples))
    transform = np.fft.rfft((samples - samples.mean()) * window)
    density = 2.0 * np.abs(transform) ** 2 / (rate * np.sum(window ** 2))
    frequency = np.fft.rfftfreq(len(samples), 1.0 / rate)
    return frequency[1:], density[1:]


def band_power(frequency, density, band):
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no bins between {band[0]:g} and {band[1]:g} Hz")
    return float(np.sum(density[inside]) * (frequency[1] - frequency[0]))


def log_bins(frequency, density, start, stop, per_decade=10):
    """Mean density in bands a 1/per_decade decade wide, centred on 10^(k/per_decade) from start to stop."""
    first = math.ceil(per_decade * math.log10(start) - 1e-9)
    last = math.floor(per_decade * math.log10(stop) + 1e-9)
    centres, means = [], []
    for step in range(first, last + 1):
        centre = 10.0 ** (step / per_decade)
        low, high = centre * 10.0 ** (-0.5 / per_decade), centre * 10.0 ** (0.5 / per_decade)
        inside = (frequency >= low) & (frequency < high)
        if np.any(inside):
            centres.append(centre)
            means.append(float(np.mean(density[inside])))
    if not centres:
        raise MeasureError(f"no bins between {start:g} and {stop:g} Hz")
    return np.array(centres), np.array(means)


def read_raw(path, names):
    """Real vectors of a binary ngspice raw file, keyed by name, with time."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {line.split(":", 1)[0].strip().lower(): line.split(":", 1)[1].strip() for line in header if ":" in line}
    try:
        variables, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in the header") from None
    if "complex" in fields.get("flags", ""):
        raise MeasureError(f"{path}: complex data, a transient was expected")
    start = next((index for index, line in enumerate(header) if line.strip().lower() == "variables:"), None)
    if start is None:
        raise MeasureError(f"{path}: no variable list")
    listed = [line.split()[1].lower() for line in header[start + 1:start + 1 + variables]]
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != variables * points * 8:
        raise MeasureError(f"{path}: {len(body)} bytes of data, {variables * points * 8} expected")
    values = np.frombuffer(body, dtype="<f8").reshape(points, variables)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: NaN or infinite value")
    vectors = {}
    for name in ("time", *names):
        if name.lower() not in listed:
            raise MeasureError(f"{path}: vector {name} is missing (found: {', '.join(listed)})")
        vectors[name] = values[:, listed.index(name.lower())]
    return vectors


def bench_parameters(corner, out, path=None):
    """Parameters that the model bench extracts at the corner, from a signoff run into out/sim or from path."""
    status = 0
    log = out / "sim.log"
    if path is None:
        sim = out / "sim"
        with log.open("w") as handle:
            status = subprocess.run(["signoff", "sim", "signoff/lesvia.toml", "model", "--corner", corner, "--out",
                                     str(sim)], cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode
        path = sim / "spec" / "model" / corner / "model_params.json"
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"the model bench left no {path} (signoff exit {status}), see {log}")
    try:
        content = json.loads(path.read_text())
        if content["corner"] != corner:
            raise MeasureError(f"{path}: parameters of corner {content['corner']}, not {corner}")
        parameters = content["parameters"]
        values = {name: float(parameters[name]) for name in model_bench.PARAMETER_ORDER}
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: not a parameter set ({error})") from None
    if not all(math.isfinite(value) for value in values.values()):
        raise MeasureError(f"{path}: a parameter is not finite")
    if status != 0:
        print(f"model_records: the model bench exited {status}, its parameters are used, see {log}", file=sys.stderr)
    return values


def run(options):
    out = Path(options.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    parameters = bench_parameters(options.corner, out, options.params)
    osdi = model_bench.compile_model(out)
    cards = " ".join(f"{name}={parameters[name]:.9g}" for name in model_bench.PARAMETER_ORDER)
    nyquist = options.rate / 2.0

    # input-referred density of the model
    noise_deck = model_bench.write_deck("records_noise.sp", out, {
        "parameters": cards, "osdi": osdi, "f_start": f"{SPECTRUM[0] / 2:g}", "f_stop": f"{2 * nyquist:g}"})
    model_bench.finish(model_bench.start(noise_deck), noise_deck, "records noise deck done")
    noise = read_table(out / "records_noise.txt")
    input_density = noise.real("inoise_spectrum") ** 2
    output_density = noise.real("onoise_spectrum") ** 2

    # seeded record through the model
    # devices are silent in a transient and trnoise cannot be seeded, so the model's own .noise
    # density becomes a numpy record with a fixed seed at the input
    samples = noise_record(noise.scale, input_density, options.seconds, options.rate, options.seed)
    time = np.arange(len(samples)) / options.rate
    np.savetxt(out / "records_input.txt", np.column_stack((time, samples)), fmt="%.10g")
    tran_deck = model_bench.write_deck("records_tran.sp", out, {
        "parameters": cards, "osdi": osdi, "record": "records_input.txt",
        "step": f"{1.0 / options.rate:.12g}", "max_step": f"{1.0 / (SUBSTEPS * options.rate):.12g}",
        "stop": f"{time[-1]:.12g}"})
    model_bench.finish(model_bench.start(tran_deck), tran_deck, "records tran deck done")
    vectors = read_raw(out / "records_tran.raw", ("v(out)", "v(vref)"))
    if len(vectors["time"]) != len(samples) or not np.allclose(vectors["time"], time, atol=1e-3 / options.rate):
        raise MeasureError("the transient output is not on the record's time grid")
    record = vectors["v(out)"] - vectors["v(vref)"]

    # band rms and spectrum
    frequency, density = periodogram(record, options.rate)
    record_power = band_power(frequency, density, BAND)
    noise_power = integrate_psd(noise.scale, output_density, *BAND)
    centres, binned = log_bins(frequency, density, max(SPECTRUM[0], frequency[0]), min(SPECTRUM[1], nyquist))
    reference = np.exp(np.interp(np.log(centres), np.log(noise.scale), np.log(output_density)))
    rows = ["frequency_hz,record_v_per_rthz,noise_v_per_rthz"]
    rows += [f"{f:.6g},{math.sqrt(r):.6g},{math.sqrt(n):.6g}" for f, r, n in zip(centres, binned, reference)]
    (out / "output_spectrum.csv").write_text("\n".join(rows) + "\n")

    figures = {
        "record_seconds": len(samples) / options.rate,
        "record_rate_hz": options.rate,
        "record_seed": options.seed,
        "record_out_rms_uv": math.sqrt(record_power) * 1e6,
        "noise_out_rms_uv": math.sqrt(noise_power) * 1e6,
        "record_error_pct": (math.sqrt(record_power / noise_power) - 1.0) * 100.0,
        "record_vn_in_uvrms": math.sqrt(record_power) / parameters["gain"] * 1e6,
        "record_out_total_rms_uv": float(np.std(record)) * 1e6,
    }
    for point in (point for point in DECADE_POINTS if centres[0] <= point <= centres[-1]):
        index = int(np.argmin(np.abs(np.log10(centres) - math.log10(point))))
        if abs(math.log10(centres[index] / point)) > 0.01:
            raise MeasureError(f"the spectrum has no band at {point:g} Hz")
        label = f"{point:g}".replace(".", "p")
        figures[f"spectrum_{label}hz_nv_per_rthz"] = math.sqrt(binned[index]) * 1e9
        figures[f"spectrum_{label}hz_error_db"] = 10.0 * math.log10(binned[index] / reference[index])
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True)
    parser.add_argument("--seconds", type=float, default=100.0)
    parser.add_argument("--rate", type=float, default=50e3, help="sample rate of the record in Hz")
    parser.add_argument("--seed", type=int, default=20261)
    parser.add_argument("--params", help="model_params.json of an earlier model bench run, in place of a new run")
    options = parser.parse_args(arguments)
    try:
        figures = run(options)
    except MeasureError as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
