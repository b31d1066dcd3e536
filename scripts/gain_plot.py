#!/usr/bin/env python3
"""Plot of the channel's differential gain against frequency at each corner, from the ac bench of a signoff run."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lesvia_measure import MeasureError, measure_ac, read_table  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot", "sf_cold", "fs_hot")
SPAN = (1e-5, 1e5)


def load(run, corner):
    path = Path(run) / "spec" / "ac" / corner / "ac.txt"
    table = read_table(path)
    if table.scale_name != "frequency":
        raise MeasureError(f"{path}: scale is {table.scale_name}, an .ac table was expected")
    figures = measure_ac(path)
    return table.scale, 20.0 * np.log10(np.abs(table.complex("v(out)"))), figures


def plot(run, image_path, corners=CORNERS):
    curves = [(corner, *load(run, corner)) for corner in corners]

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner, frequency, gain, figures in curves:
        inside = (frequency >= SPAN[0]) & (frequency <= SPAN[1])
        label = f"{corner}: {figures['gain_db']:.2f} dB, {figures['f_low_hz']:.2g} to {figures['f_high_hz']:.0f} Hz"
        axis.semilogx(frequency[inside], gain[inside], label=label)
    axis.set_xlim(*SPAN)
    axis.set_ylim(0, 45)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain from in_p - in_n to out (dB)")
    axis.grid(True, which="major", color="0.85")
    axis.legend(fontsize=7, loc="lower center")
    figure.tight_layout()
    figure.savefig(image_path, dpi=100)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the signoff run folder, e.g. build/signoff/lesvia")
    parser.add_argument("image", help="the PNG to write")
    options = parser.parse_args(arguments)
    try:
        plot(options.run, options.image)
    except MeasureError as error:
        print(f"gain_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
