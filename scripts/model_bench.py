#!/usr/bin/env python3
"""Lesvia model bench: the Verilog-A model, with parameters from block simulations, against the transistor channel."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

SCRIPTS = Path(__file__).resolve().parent
ROOT = SCRIPTS.parent
sys.path.insert(0, str(SCRIPTS))

import model_fit  # noqa: E402
from lesvia_measure import BOLTZMANN, ZERO_CELSIUS, MeasureError, measure_ac, measure_noise, read_table  # noqa: E402

DECKS = ROOT / "benches" / "model"
MODEL_SOURCE = ROOT / "model" / "lesvia_channel.va"
BAND = (1.0, 1000.0)
GATE_FREQUENCY = 1e3
FOLLOWER_FREQUENCY = 100.0
PARAMETER_ORDER = ("gain", "test_gain", "f_low", "f_low_settle", "f_high", "vn_white", "vn_flicker", "af",
                   "vout_offset")


def environment():
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set; run this bench through signoff")
        values[name] = os.environ[name]
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise MeasureError(f"{name}: {values[name]} not found")
    work = Path(values["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)
    return work, Path(values["SIGNOFF_HEADER"]).resolve(), Path(values["SIGNOFF_NETLIST"]).resolve(), \
        values["SIGNOFF_CORNER"]


def write_deck(name, work, replacements):
    text = (DECKS / name).read_text()
    for key, value in replacements.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.search(r"@\w+@", text)
    if left:
        raise MeasureError(f"{DECKS / name}: placeholder {left.group(0)} was not filled")
    path = work / name
    path.write_text(text)
    return path


def start(deck):
    log = deck.with_suffix(".log").open("w")
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log, stderr=subprocess.STDOUT,
                            stdin=subprocess.DEVNULL)


def finish(process, deck, marker):
    status = process.wait()
    log = deck.with_suffix(".log")
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if status != 0 or errors or marker not in text:
        detail = errors[0] if errors else f"exit {status}, no line '{marker}'"
        raise MeasureError(f"{deck.name} failed ({detail}), see {log}")


def compile_model(work):
    target = work / "lesvia_channel.osdi"
    result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise MeasureError(f"openvaf failed on {MODEL_SOURCE}: {(result.stderr or result.stdout).strip()[-300:]}")
    return target


def nearest_row(frequency, at):
    return int(np.argmin(np.abs(np.log10(frequency) - math.log10(at))))


def vo_load(capacitors, units, network):
    """Capacitance that vo drives besides the OTA's own load: the feedback network and the core's wiring."""
    wiring = 0.0
    for node in ("vo", "vfb"):
        totals = model_fit.node_capacitances(capacitors, node, units)
        wiring += sum(value for other, value in totals.items() if other not in ("xn", "vo", "vfb"))
    c_rest = network["c_in"] + network["c_t"] + network["c_p"]
    return network["c_f"] * c_rest / (network["c_f"] + c_rest) + wiring


def block_parameters(work, header, netlist, capacitors):
    """Model parameters from the stack, MIM and OTA decks, with the block figures behind them."""
    sizes = sorted({value for _, _, kind, value in capacitors if kind == "mim"})
    units_text = "\n".join(
        f"xunit{index} unit{index} 0 sky130_fd_pr__cap_mim_m3_1 w={w:g} l={l:g}\nvunit{index} unit{index} 0 dc 0 ac 1"
        for index, (w, l) in enumerate(sizes))
    stack_deck = write_deck("stack.sp", work, {
        "header": header, "root": ROOT, "units": units_text,
        "unit_vectors": " ".join(f"i(vunit{index})" for index in range(len(sizes)))})
    finish(start(stack_deck), stack_deck, "stack deck done")

    # stacks and capacitor units
    stacks = read_table(work / "stack_admittance.txt")
    r_off = model_fit.resistance(stacks.complex("y_off")[0])
    r_on = model_fit.resistance(stacks.complex("y_on")[0])
    mim = read_table(work / "mim_units.txt")
    units = {size: model_fit.capacitance(mim.scale[0], -mim.complex(f"i(vunit{index})")[0])
             for index, size in enumerate(sizes)}

    # ota with the network's load at vo
    # the ota's own input capacitance is still unknown here; it moves the series load by under 1 %
    network = model_fit.feedback_network(capacitors, units, 0.0)
    ota_deck = write_deck("ota.sp", work, {
        "header": header, "netlist": netlist, "root": ROOT, "vo_load": f"{vo_load(capacitors, units, network):.6e}"})
    finish(start(ota_deck), ota_deck, "ota deck done")
    ota = read_table(work / "ota_ac.txt")
    frequency = ota.scale
    gain_vo = ota.complex("v(vo)")
    # input capacitance with the other input at ac ground, as xn sees it while xp is quiet
    gate = model_fit.capacitance(frequency[nearest_row(frequency, GATE_FREQUENCY)],
                                 ota.complex("current")[nearest_row(frequency, GATE_FREQUENCY)])
    network = model_fit.feedback_network(capacitors, units, gate)

    ota_gain = model_fit.low_frequency_gain(frequency, gain_vo)
    loop_gain = ota_gain * network["beta"]
    closed = loop_gain / (1.0 + loop_gain)
    row = nearest_row(frequency, FOLLOWER_FREQUENCY)
    follower = abs(ota.complex("v(out)")[row] / gain_vo[row])
    f_high = model_fit.crossing_frequency(frequency, gain_vo, 1.0 / network["beta"])

    noise = read_table(work / "ota_noise.txt")
    fit = model_fit.fit_flicker(noise.scale, noise.real("inoise_spectrum") ** 2, BAND)
    noise_gain_squared = network["noise_gain"] ** 2

    parameters = {
        "gain": network["c_in"] / network["c_f"] * closed * follower,
        "test_gain": network["c_t"] / network["c_f"] * closed * follower,
        "f_low": 1.0 / (2.0 * math.pi * r_off * network["c_f"]),
        "f_low_settle": 1.0 / (2.0 * math.pi * r_on * network["c_f"]),
        "f_high": f_high,
        "vn_white": fit["white"] * noise_gain_squared,
        "vn_flicker": fit["flicker"] * noise_gain_squared,
        "af": fit["exponent"],
        "vout_offset": float(ota.real("vout_offset")[0]),
    }
    blocks = {
        "ota_gain_db": 20.0 * math.log10(ota_gain),
        "ota_input_ff": gate * 1e15,
        "ota_white_v2_per_hz": fit["white"],
        "ota_flicker_v2_per_hz": fit["flicker"],
        "ota_noise_fit_error_pct": fit["fit_error_pct"],
        "follower_gain": follower,
        "stack_r_off_ohm": r_off,
        "stack_r_on_ohm": r_on,
        "c_in_pf": network["c_in"] * 1e12,
        "c_f_ff": network["c_f"] * 1e15,
        "c_t_ff": network["c_t"] * 1e15,
        "c_p_ff": network["c_p"] * 1e15,
        "beta": network["beta"],
        "noise_gain": network["noise_gain"],
    }
    return parameters, blocks


def stack_density(path):
    """Output noise density (V^2/Hz) that one stack adds, 4kT Re(y) |z|^2, on its table's frequencies."""
    table = read_table(path)
    kelvin = float(table.real("temperature")[0]) + ZERO_CELSIUS
    return table.scale, 4.0 * BOLTZMANN * kelvin * table.complex("y").real * np.abs(table.complex("z")) ** 2


def noise_densities(work, transistor_gain, model_gain):
    """Input-referred densities (V/sqrt(Hz)) of the transistors, stacks included, and of the model."""
    channel = read_table(work / "channel_noise.txt")
    model = read_table(work / "model_noise.txt")
    if len(channel) != len(model) or not np.allclose(channel.scale, model.scale, rtol=1e-6):
        raise MeasureError("the transistor and model noise runs are not on the same frequencies")
    output = channel.real("onoise_spectrum") ** 2
    for side in ("p", "n"):
        frequency, density = stack_density(work / f"channel_stack_{side}.txt")
        if len(frequency) != len(channel) or not np.allclose(frequency, channel.scale, rtol=1e-6):
            raise MeasureError(f"channel_stack_{side}.txt is not on the noise run's frequencies")
        output = output + density
    return channel.scale, np.sqrt(output) / transistor_gain, model.real("onoise_spectrum") / model_gain


def run():
    work, header, netlist, corner = environment()
    capacitors = model_fit.read_capacitors(netlist)
    osdi = compile_model(work)

    # transistor channel alongside the block decks
    channel_deck = write_deck("channel.sp", work, {"header": header, "netlist": netlist, "root": ROOT})
    channel = start(channel_deck)
    try:
        parameters, blocks = block_parameters(work, header, netlist, capacitors)
        for name, value in {**parameters, **blocks}.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
        (work / "model_params.json").write_text(json.dumps(
            {"corner": corner, "parameters": parameters, "blocks": blocks}, indent=2) + "\n")

        # model in the transistor bench's setting
        cards = " ".join(f"{name}={parameters[name]:.9g}" for name in PARAMETER_ORDER)
        model_deck = write_deck("model.sp", work, {
            "parameters": cards, "osdi": osdi, "vout_offset": f"{parameters['vout_offset']:.9g}"})
        finish(start(model_deck), model_deck, "model deck done")
        finish(channel, channel_deck, "channel deck done")
    finally:
        if channel.poll() is None:
            channel.kill()
            channel.wait()

    # comparison
    transistor_ac = measure_ac(work / "channel_ac.txt")
    model_ac = measure_ac(work / "model_ac.txt")
    transistor_noise = measure_noise(work / "channel_noise.txt", work / "channel_ac.txt", band=BAND,
                                     stacks=[work / "channel_stack_p.txt", work / "channel_stack_n.txt"])
    model_noise = measure_noise(work / "model_noise.txt", work / "model_ac.txt", band=BAND)
    transistor_vn = transistor_noise["vn_in_uvrms"]
    model_vn = model_noise["vn_in_uvrms"]

    frequency, transistor_density, model_density = noise_densities(
        work, 10.0 ** (transistor_ac["gain_db"] / 20.0), 10.0 ** (model_ac["gain_db"] / 20.0))
    rows = ["frequency_hz,transistors_v_per_rthz,model_v_per_rthz"]
    rows += [f"{f:.7g},{t:.7g},{m:.7g}" for f, t, m in zip(frequency, transistor_density, model_density)]
    (work / "noise_density.csv").write_text("\n".join(rows) + "\n")

    figures = {
        "noise_error_pct": (model_vn - transistor_vn) / transistor_vn * 100.0,
        "gain_error_db": model_ac["gain_db"] - transistor_ac["gain_db"],
        "f_low_error_pct": (model_ac["f_low_hz"] - transistor_ac["f_low_hz"]) / transistor_ac["f_low_hz"] * 100.0,
        "f_high_error_pct": (model_ac["f_high_hz"] - transistor_ac["f_high_hz"]) / transistor_ac["f_high_hz"] * 100.0,
        "vn_in_transistors_uvrms": transistor_vn,
        "vn_in_model_uvrms": model_vn,
        "gain_transistors_db": transistor_ac["gain_db"],
        "f_low_transistors_hz": transistor_ac["f_low_hz"],
        "f_high_transistors_hz": transistor_ac["f_high_hz"],
    }
    figures.update({f"model_{name}": parameters[name] for name in PARAMETER_ORDER})
    figures.update(blocks)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return figures


def main():
    try:
        figures = run()
    except MeasureError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
