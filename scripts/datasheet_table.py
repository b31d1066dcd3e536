#!/usr/bin/env python3
"""Types the electrical characteristics table of doc/datasheet.md from the values that signoff runs leave."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

CORE = "extracted blocks in the channel"
LEAF = "extracted block"
SCHEMATIC = "schematic block"

# row, parameter, condition, source
ROWS = (
    ("gain", "midband gain", "peak of the .ac response, in_p - in_n to out", CORE),
    ("f_low", "lower -3 dB corner", "settle low, about 20 ms after a settle pulse; cold corners at gmin 1e-14 S give an upper bound", CORE),
    ("f_high", "upper -3 dB corner", "1 pF converter load", CORE),
    ("noise", "input-referred noise, 1 Hz to 1 kHz", "inputs at vref through 100 ohm, pseudo-resistors' noise counted", CORE),
    ("short_noise", "noise with test_short high against normal mode", "input pins open", CORE),
    ("cmrr", "CMRR at 50 Hz", "30 fixed-seed mismatch samples at tt, MIM mismatch included", CORE),
    ("power", "supply power", "vdd 1.8 V, reference current included", CORE),
    ("test_gain", "test-mode gain error", "test_inject high, against the normal gain times Ct/Cin", CORE),
    ("function", "transient gain", "1 mV differential sine at 500 Hz with the test sequence", CORE),
    ("phase_margin", "phase margin", "loop broken between vo and vfb", CORE),
    ("loop_gain", "loop gain at 10 Hz", "loop broken between vo and vfb", CORE),
    ("settle_phase_margin", "phase margin with settle high", "loop broken between vo and vfb", CORE),
    ("settle_recovery_10ms", "out 10 ms after a 20 ms settle pulse", "worst of a 300 mV differential and 0.5 V common steps", CORE),
    ("settle_recovery_1s", "out 1 s after the settle pulse", "the same steps", CORE),
    ("settle_release_step", "step of out at the release of settle", "worst of four channels", CORE),
    ("settle_xp_offset", "xp against vref after the pulse", "settle low, the second after release", CORE),
    ("ota_gain", "OTA open-loop gain at 10 Hz", "with its bias, load and follower", SCHEMATIC),
    ("pseudores_r", "pseudo-resistance of one stack", "ends at vref, gate at vdd", SCHEMATIC),
    ("headroom", "smallest Vds less Vdsat", "signal-path devices of the OTA and follower", SCHEMATIC),
    ("window_outer_min", "outer window edge, nearest to vref", "either side, either direction", SCHEMATIC),
    ("window_outer_max", "outer window edge, farthest from vref", "either side, either direction", SCHEMATIC),
    ("window_inner_min", "inner window edge, nearest to vref", "either side, either direction", SCHEMATIC),
    ("window_inner_max", "inner window edge, farthest from vref", "either side, either direction", SCHEMATIC),
    ("window_cut_level", "cut-off detector level", "vdd - cs where the flag rises", SCHEMATIC),
    ("window_supply", "supply current of the window", "vo at vref", SCHEMATIC),
    ("clamp_high", "upper clamp level above vref", "at the OTA's overload current", SCHEMATIC),
    ("clamp_low", "lower clamp level below vref", "at the OTA's overload current", SCHEMATIC),
    ("clamp_headroom", "vdd less vo at the upper clamp level", "", SCHEMATIC),
    ("clamp_leakage", "clamp leakage at vo", "largest over vref +-250 mV", SCHEMATIC),
    ("clamp_supply", "supply current of the clamp", "vo inside its range", SCHEMATIC),
    ("osc_period", "restore clock period", "", SCHEMATIC),
    ("osc_run", "oscillator supply current, running", "", SCHEMATIC),
    ("osc_idle", "oscillator supply current, enable low", "", SCHEMATIC),
    ("osc_edge", "restore clock edge, 10 to 90 %", "100 fF load", SCHEMATIC),
    ("osc_min_pulse", "shortest clock phase", "a stop during the first pulse included", SCHEMATIC),
    ("pulldown_short", "pull-down current of a test pin", "pin held at vdd (test_short, test_inject and settle alike)", LEAF),
    ("cload_low", "output load at vo = 0.4 V", "", LEAF),
    ("cload_high", "output load at vo = 1.1 V", "", LEAF),
    ("sf_pole", "follower output pole", "1 pF converter load, vo at vref", LEAF),
    ("model_noise", "model noise against the transistors", "input-referred, 1 Hz to 1 kHz, same corner", "model"),
)


class TableError(Exception):
    pass


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: file not found")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path}: header is not row,where,value,unit")
        for number, record in enumerate(reader, start=2):
            if not record["value"]:
                continue
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{path}: line {number} has a value that is not a number: {record['value']}") from None
            if not math.isfinite(value):
                raise TableError(f"{path}: line {number} is not finite")
            values.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    if not values:
        raise TableError(f"{path}: no values")
    return values


def read_limits(config_paths):
    """min and max of each [[spec]] row, from the configurations and the files that they include."""
    limits = {}
    pending = [Path(path) for path in config_paths]
    while pending:
        path = pending.pop()
        if not path.is_file():
            raise TableError(f"{path}: file not found")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{path}: {error}") from None
        if "include" in data:
            pending.append(Path(data["include"]))
        for spec in data.get("spec", []):
            limits[spec["name"]] = (spec.get("min"), spec.get("max"), bool(spec.get("stretch")))
    return limits


def limit_text(limit):
    if limit is None:
        return ""
    low, high, _ = limit
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return f"at most {high:g}" if high is not None else ""


def number(value):
    return f"{value:.4g}"


def table(values, limits):
    lines = ["| parameter | condition | min | typ (tt) | max | unit | limit | source |",
             "|---|---|---|---|---|---|---|---|"]
    missing = []
    for row, parameter, condition, source in ROWS:
        if row not in values:
            missing.append(row)
            continue
        entries = values[row]
        numbers = [value for _, value, _ in entries]
        typical = [value for where, value, _ in entries if where == "tt"]
        typical_text = number(typical[0]) if typical else ""
        if row == "cmrr":
            typical_text = f"{number(sorted(numbers)[len(numbers) // 2])} (median)"
        unit = entries[0][2]
        lines.append(f"| {parameter} | {condition} | {number(min(numbers))} | {typical_text} | "
                     f"{number(max(numbers))} | {unit} | {limit_text(limits.get(row))} | {source} |")
    return "\n".join(lines) + "\n", missing


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="+", help="values.csv of each signoff run, e.g. build/signoff/lesvia/spec/values.csv")
    parser.add_argument("--config", action="append", default=[], metavar="TOML",
                        help="configuration whose rows give the limit column (repeat)")
    options = parser.parse_args(arguments)
    try:
        values = {}
        for path in options.values:
            for row, entries in read_values(path).items():
                values.setdefault(row, []).extend(entries)
        text, missing = table(values, read_limits(options.config))
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    if missing:
        print(f"datasheet_table: no values for {', '.join(missing)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
