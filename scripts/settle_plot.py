#!/usr/bin/env python3
"""Plot of the settle bench: out against the no-step channel and the residue on xp and xn around the settle pulse."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lesvia_measure import MeasureError, read_table  # noqa: E402

CASES = (("v(outb)", "300 mV differential"), ("v(outc)", "0.5 V common up"), ("v(outd)", "0.5 V common down"))


def last_pulse(time, pin):
    """Start and end of the last high pulse on the settle pin, at half its swing."""
    level = 0.5 * (np.max(pin) + np.min(pin))
    high = pin > level
    rising = np.nonzero(~high[:-1] & high[1:])[0]
    falling = np.nonzero(high[:-1] & ~high[1:])[0]
    if len(rising) == 0 or len(falling) == 0 or falling[-1] < rising[-1]:
        raise MeasureError("the settle pin has no complete pulse")

    def crossing(index):
        fraction = (level - pin[index]) / (pin[index + 1] - pin[index])
        return float(time[index] + fraction * (time[index + 1] - time[index]))

    return crossing(rising[-1]), crossing(falling[-1])


def plot(table_path, image_path, after=60e-3, title=None):
    table = read_table(table_path)
    if table.scale_name != "time":
        raise MeasureError(f"{table_path}: scale is {table.scale_name}, a transient table was expected")
    time = table.scale
    start, release = last_pulse(time, table.real("v(sed)"))
    window = (time >= start - 5e-3) & (time <= release + after)
    if np.count_nonzero(window) < 10:
        raise MeasureError(f"{table_path}: too few samples around the pulse")
    milliseconds = 1e3 * (time[window] - release)
    reference = table.real("v(outa)")[window]
    xp = table.real("v(xb.xp)")[window] - table.real("v(vref)")[window]
    xn = table.real("v(xb.xn)")[window] - table.real("v(xa.xn)")[window]
    outputs = [(1e3 * (table.real(name)[window] - reference), label) for name, label in CASES]

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for values, label in outputs:
        top.plot(milliseconds, values, label=label)
    top.axvspan(1e3 * (start - release), 0, color="0.9", label="settle high")
    top.axvline(10, color="0.5", linestyle=":")
    top.set_ylim(-40, 40)
    top.set_ylabel("out against no step (mV)")
    top.legend(fontsize=8, loc="upper right")
    if title:
        top.set_title(title, fontsize=9)
    bottom.semilogy(milliseconds, 1e3 * np.maximum(np.abs(xp), 1e-6), label="xp against vref")
    bottom.semilogy(milliseconds, 1e3 * np.maximum(np.abs(xn), 1e-6), label="xn against no step")
    bottom.axvspan(1e3 * (start - release), 0, color="0.9")
    bottom.axhline(0.1, color="0.5", linestyle=":")
    bottom.set_ylim(1e-3, 1e3)
    bottom.set_ylabel("300 mV step case (mV)")
    bottom.set_xlabel("time after release (ms)")
    bottom.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(image_path, dpi=80)
    plt.close(figure)
    return start, release


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="settle_plot.py", description=__doc__)
    parser.add_argument("table", help="settle.txt written by benches/settle.sp")
    parser.add_argument("image")
    parser.add_argument("--title", help="for example the bench, corner and netlist")
    options = parser.parse_args(arguments)
    try:
        start, release = plot(options.table, options.image, title=options.title)
    except MeasureError as error:
        print(f"settle_plot: {error}", file=sys.stderr)
        return 1
    print(f"pulse_ms = {1e3 * (release - start):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
