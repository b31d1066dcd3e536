#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossings of the specification's ranges.

The crossing corners are written into a configuration under build/, made from
signoff/lesvia.toml and its limits with the five corners replaced, so that every
row is judged against the same limits. Rows that the limits tie to named corners
are left out there, since no crossing carries those names.
"""

import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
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


LOPSIDED_SCALE = 1.1


class CrossingError(Exception):
    pass


def lopsided_stack(pseudores_text, scale=LOPSIDED_SCALE):
    """A copy of the stack subcircuit with every junction area and perimeter scaled."""
    match = re.search(r"(?ms)^\.subckt lesvia_pseudores .*?^\.ends lesvia_pseudores$", pseudores_text)
    if not match:
        raise CrossingError("spice/lesvia_pseudores.sp has no lesvia_pseudores subcircuit")
    body = match.group(0).replace("lesvia_pseudores", "lesvia_pseudores_lopsided")
    scaled, count = re.subn(r"\b(ad|as|pd|ps)=([0-9.eE+-]+)",
                            lambda m: f"{m.group(1)}={float(m.group(2)) * scale:.6g}", body)
    if count == 0:
        raise CrossingError("the stack subcircuit gives no junction areas to scale")
    return scaled + "\n"


def lopsided_copy(root, destination):
    """A copy of the project whose xn stack has 10 % larger junctions, simulated on the schematic."""
    if destination.exists():
        shutil.rmtree(destination)
    files = subprocess.run(["git", "ls-files"], cwd=root, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        target = destination / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(root / name, target)
    pseudores = destination / "spice/lesvia_pseudores.sp"
    pseudores.write_text(pseudores.read_text() + lopsided_stack(pseudores.read_text()))
    core = destination / "spice/lesvia_core.sp"
    text, count = re.subn(r"(?m)^(xprn .*) lesvia_pseudores$", r"\1 lesvia_pseudores_lopsided", core.read_text())
    if count != 1:
        raise CrossingError("spice/lesvia_core.sp has no xprn stack instance")
    core.write_text(text)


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


def run_sim(config, bench, corner, out, extra=(), label=None, cwd=None, cores=1):
    """Run one bench at one corner through signoff sim and keep its figure and row lines."""
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(out), "-j", str(cores), *extra]
    result = subprocess.run(command, capture_output=True, text=True, cwd=cwd)
    lines = [line for line in result.stdout.splitlines() if line.startswith((bench, "row "))]
    label = label or f"{bench} {corner}"
    rows = [line for line in lines if line.startswith("row ")]
    # signoff sim exits non-zero when a row is missed; such a run did run, and its rows are kept
    if not rows or (result.returncode != 0 and not any("missed" in line for line in rows)):
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        return False, [f"{label}: did not run: " + " | ".join(tail)]
    return True, [f"{label}: {line}" if line.startswith("row ") else line for line in lines]


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--benches", nargs="*", default=list(BENCHES))
    parser.add_argument("--samples", type=int, default=300, help="mismatch samples of the cmrr bench at tt")
    parser.add_argument("--lopsided", nargs="*", default=["tt", "slow_cold", "fast_hot", "sf_cold", "fs_hot"],
                        help="corners of the settle bench with the xn stack's junctions 10 % larger")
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

    runs = (out / "runs").resolve()
    tasks = [(config, bench, corner, runs / f"{corner}_{bench}") for corner in args.corners for bench in args.benches]
    if args.samples:
        tasks.append((CONFIG, "cmrr", "tt", runs / "mismatch", ["--samples", str(args.samples)],
                      f"cmrr tt, {args.samples} samples", None, args.jobs))
    if args.lopsided:
        copy = (out / "lopsided").resolve()
        lopsided_copy(Path.cwd(), copy)
        for corner in args.lopsided:
            tasks.append((CONFIG, "settle", corner, runs / f"lopsided_{corner}", ["--schematic"],
                          f"settle {corner}, xn stack junctions 10 % larger", copy))

    failures = 0
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for ran, lines in pool.map(lambda task: run_sim(*task), tasks):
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
