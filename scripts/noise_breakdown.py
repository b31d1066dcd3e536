#!/usr/bin/env python3
"""Input-referred noise of each device group, from the noise2 plot that benches/noise_breakdown.sp prints."""
import argparse
import math
import re
import sys
from pathlib import Path

RUNS = "build/signoff/lesvia.sim.noise_breakdown/spec/noise_breakdown"

# device path fragment, group name; the first match wins
GROUPS = [
    (".xota.xmpc", "pmos cascodes"),
    (".xota.xmp", "input pair"),
    (".xota.xms", "fold sinks"),
    (".xota.xmt", "tail"),
    (".xota.xmc", "nmos cascodes"),
    (".xota.xml", "pmos mirror load"),
    (".xprp.", "pseudo-resistor, + side"),
    (".xprn.", "pseudo-resistor, - side"),
    (".xbias.", "bias"),
    (".xsf.", "follower"),
    (".xtestsw.", "test switches"),
    (".xtestctl.", "decoder"),
    (".xcload.", "load capacitor"),
]

LINE = re.compile(r"^onoise_total\.(\S+?)\.([A-Za-z0-9]+) = (\S+)$")


class BreakdownError(Exception):
    pass


def group_of(device):
    for fragment, name in GROUPS:
        if fragment in device:
            return name
    return "other"


def parse(text):
    """Output noise in V rms of each (device, source) pair."""
    sources = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("onoise_total."):
            continue
        match = LINE.match(line)
        if not match:
            # a device total without a source suffix also lands here; it repeats its sources
            if re.match(r"^onoise_total\.\S+ = \S+$", line):
                continue
            raise BreakdownError(f"unreadable line: {line}")
        device, source, value = match.groups()
        try:
            number = float(value)
        except ValueError as error:
            raise BreakdownError(f"not a number: {line}") from error
        if not math.isfinite(number) or number < 0:
            raise BreakdownError(f"bad noise value: {line}")
        sources[(device, source)] = number
    if not sources:
        raise BreakdownError("no per-device noise found")
    return sources


def breakdown(sources, gain):
    """Input-referred uV rms of each group, split into flicker and the rest."""
    if not gain > 0:
        raise BreakdownError("midband gain must be positive")
    groups = {}
    for (device, source), value in sources.items():
        name = group_of(device)
        flicker, other = groups.get(name, (0.0, 0.0))
        if source == "1overf":
            flicker += value ** 2
        else:
            other += value ** 2
        groups[name] = (flicker, other)
    scale = 1e6 / gain
    return {name: (math.sqrt(f) * scale, math.sqrt(o) * scale, math.sqrt(f + o) * scale)
            for name, (f, o) in groups.items()}


def read_gain(log_text):
    match = re.search(r"^midband_gain = (\S+)$", log_text, re.M)
    if not match:
        raise BreakdownError("no midband_gain line in the run log")
    try:
        return float(match.group(1))
    except ValueError as error:
        raise BreakdownError(f"midband_gain is not a number: {match.group(1)}") from error


def table(corner, rows):
    total = math.sqrt(sum(row[2] ** 2 for row in rows.values()))
    lines = [f"{corner}: {total:.2f} uVrms input-referred, 1 Hz to 1 kHz",
             "| devices | 1/f (uVrms) | thermal and shot (uVrms) | total (uVrms) |",
             "|---|---|---|---|"]
    for name, (flicker, other, both) in sorted(rows.items(), key=lambda item: -item[1][2]):
        if both >= 0.01:
            lines.append(f"| {name} | {flicker:.2f} | {other:.2f} | {both:.2f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--runs", default=RUNS)
    args = parser.parse_args(argv)
    try:
        for corner in args.corners:
            folder = Path(args.runs) / corner
            devices = folder / "noise_devices.txt"
            log = folder / "run.log"
            for path in (devices, log):
                if not path.is_file():
                    raise BreakdownError(f"{path}: file not found; run the noise_breakdown bench first")
            rows = breakdown(parse(devices.read_text()), read_gain(log.read_text()))
            print(table(corner, rows))
            print()
    except BreakdownError as error:
        print(f"noise_breakdown: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
