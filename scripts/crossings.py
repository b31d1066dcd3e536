#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossings of the specification's ranges.

The crossing corners are written into a configuration under build/, made from
signoff/lesvia.toml and its limits with the five corners replaced, so that every
row is judged against the same limits. Rows that the limits tie to named corners
are left out there, since no crossing carries those names.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

CONFIG = Path("signoff/lesvia.toml")

# name, process, vdd, temp, res and cap
CROSSINGS = [
    ("ss_hot", "ss", 1.62, 70, "high"),
    ("sf_hot", "sf", 1.62, 70, "high"),
    ("ff_cold", "ff", 1.98, 0, "low"),
    ("fs_cold", "fs", 1.62, 0, "low"),
    ("ss_passives_low", "ss", 1.62, 0, "low"),
    ("sf_passives_low", "sf", 1.62, 0, "low"),
    ("ff_passives_high", "ff", 1.98, 70, "high"),
    ("fs_passives_high", "fs", 1.62, 70, "high"),
]

# the shortest bench of each block
BENCHES = {
    "block_bias": "bias, ota headroom and follower",
    "block_ota": "ota",
    "block_pseudores": "pseudo-resistor",
    "block_cload": "output load",
    "block_testsw": "test switches, pull-downs and decoder",
    "ac": "capacitor array and whole channel",
    "settle": "settle driver",
}


class CrossingError(Exception):
    pass


def split_blocks(text):
    """Split TOML text into its top part and its [[table]] blocks, in order."""
    parts = re.split(r"(?m)^(?=\[\[?\w)", text)
    return parts[0], parts[1:]


def crossing_config(config_text, limits_text):
    """The configuration text with the crossing corners in place of the lock's."""
    if not re.search(r'(?m)^include = "signoff/lesvia\.limits\.toml"$', config_text):
        raise CrossingError(f"{CONFIG} does not include signoff/lesvia.limits.toml")
    head, blocks = split_blocks(limits_text)
    kept = []
    for block in blocks:
        if block.startswith("[[corner]]"):
            continue
        if block.startswith("[[spec]]") and re.search(r"(?m)^corners\s*=", block):
            continue
        kept.append(block)
    corners = []
    for name, process, vdd, temp, rescap in CROSSINGS:
        corners.append(
            f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
            f'res = "{rescap}"\ncap = "{rescap}"\n\n')
    body = config_text.replace('include = "signoff/lesvia.limits.toml"\n', "", 1)
    own_head, own_blocks = split_blocks(body)
    # the limits' top keys (kind, kit) and [models] go ahead of the configuration's own tables
    top = [block for block in kept if block.startswith("[models]")]
    rest = [block for block in kept if not block.startswith("[models]")]
    return head + own_head + "".join(top) + "".join(corners) + "".join(own_blocks) + "".join(rest)


def run_sim(config, bench, corner, out, jobs, extra=(), label=None):
    """Run one bench through signoff sim and keep its figure and row lines."""
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(out), "-j", str(jobs), *extra]
    result = subprocess.run(command, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith((bench, "row "))]
    if result.returncode != 0 or not any(line.startswith("row ") for line in lines):
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        return False, [f"{label or bench + ' ' + corner}: did not run: " + " | ".join(tail)]
    return True, lines


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--benches", nargs="*", default=list(BENCHES))
    parser.add_argument("--samples", type=int, default=300, help="mismatch samples of the cmrr bench at tt")
    parser.add_argument("--corners", nargs="*", default=[name for name, *_ in CROSSINGS])
    args = parser.parse_args(arguments)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    limits = CONFIG.parent / "lesvia.limits.toml"
    for path in (CONFIG, limits):
        if not path.is_file():
            raise CrossingError(f"{path}: file not found")
    config = out / "crossings.toml"
    config.write_text(crossing_config(CONFIG.read_text(), limits.read_text()))

    failures = 0
    for corner in args.corners:
        for bench in args.benches:
            ran, lines = run_sim(config, bench, corner, out / "runs", args.jobs)
            failures += (not ran) + sum("missed" in line for line in lines)
            print("\n".join(lines), flush=True)
    if args.samples:
        ran, lines = run_sim(CONFIG, "cmrr", "tt", out / "mismatch", args.jobs, ["--samples", str(args.samples)],
                             f"cmrr tt, {args.samples} samples")
        failures += (not ran) + sum("missed" in line for line in lines)
        print("\n".join(lines), flush=True)
    print(f"crossings: {failures} runs or rows missed")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
