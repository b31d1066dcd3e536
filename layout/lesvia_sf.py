#!/usr/bin/env python3
# The follower sits alone at the left in its lvt well, which is tied to out to remove its body effect.
# The two current-source devices share the vdd well to its right and are mirrored so that their out
# drains face each other, and the substrate tap to vss stands in the gap between the two wells.
import argparse
from pathlib import Path

import gdstk

from devices import MET1, MET2, SD, VIA1, draw_finger, draw_pin, draw_tap, draw_well, rect, square

CELL = "lesvia_sf"

# placement, um
GAP = 0.7           # diffusion to diffusion inside a well
WELL_GAP = 2.6      # diffusion to diffusion across the substrate tap
BASE = 4.25         # bottom of the diffusions, above the tracks and pins
STUB = 0.26
TRACK = 0.3
TRACK_PITCH = 0.6
PIN = 1.0

# fingers left to right: name, left contacts, gate, right contacts, w, l
FOLLOWER = [("xmfol", "out", "vo", "vss", 20.0, 1.0)]
SOURCES = [("xmsrc1", "vdd", "vbp", "out", 4.0, 4.0), ("xmsrc2", "out", "vbp", "vdd", 4.0, 4.0)]

# met2 track under the row for each net, counted downwards
LEVELS = {"vss": 0, "vbp": 0, "vdd": 1, "out": 2}

# which of a net's stubs, counted from the left, runs on down to its pin
PIN_STUB = {"out": 0, "vo": 0, "vss": 1, "vdd": 1, "vbp": 0}


def draw_well_row(cell, x, fingers, body, lvt, stubs):
    """A tap and its fingers in one n-well from x; returns the right end of the last diffusion."""
    start = x
    height = max(finger[4] for finger in fingers)
    tap_x, tap_bottom = draw_tap(cell, x, BASE, height, True)
    stubs.append((tap_x, body, 2 * BASE + height - tap_bottom))
    x += 0.41 + GAP
    for _, left, gate, right, w, l in fingers:
        left_x, gate_x, right_x, bottom = draw_finger(cell, x, BASE, w, l, True)
        top = 2 * BASE + w - bottom
        stubs += [(left_x, left, top), (gate_x, gate, BASE - 0.27), (right_x, right, top)]
        x += SD * 2 + l + GAP
    draw_well(cell, start, BASE, x - GAP, BASE + height, lvt=lvt)
    return x - GAP


def draw():
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell(CELL)
    stubs = []

    # follower well, substrate tap, source well
    follower_end = draw_well_row(cell, 0.45, FOLLOWER, "out", True, stubs)
    sources_start = follower_end + WELL_GAP
    tap_height = max(finger[4] for finger in SOURCES)
    tap_x, tap_bottom = draw_tap(cell, (follower_end + sources_start) / 2 - 0.205, BASE, tap_height, False)
    stubs.append((tap_x, "vss", 2 * BASE + tap_height - tap_bottom))
    draw_well_row(cell, sources_start, SOURCES, "vdd", False, stubs)

    # met1 stubs down to the tracks, and on to the pins
    nets = {}
    for x, net, top in sorted(stubs):
        nets.setdefault(net, []).append((x, top))
    track_y = {net: BASE - 1.2 - level * TRACK_PITCH for net, level in LEVELS.items()}
    pin_x = {}
    for net, places in nets.items():
        for index, (x, top) in enumerate(places):
            if index == PIN_STUB[net]:
                pin_x[net] = x
                rect(cell, MET1, x - STUB / 2, top, x + STUB / 2, PIN / 2 - 0.16)
                square(cell, VIA1, x, PIN / 2, 0.15)
            else:
                rect(cell, MET1, x - STUB / 2, top, x + STUB / 2, track_y[net] - 0.16)
            if net in track_y:
                square(cell, VIA1, x, track_y[net], 0.15)
        if net in track_y:
            xs = [x for x, _ in places]
            y = track_y[net]
            rect(cell, MET2, min(xs) - 0.16, y - TRACK / 2, max(xs) + 0.16, y + TRACK / 2)

    # pins on the bottom edge
    for net, x in pin_x.items():
        draw_pin(cell, net, MET2, x - PIN / 2, 0.0, x + PIN / 2, PIN)
    return library, cell


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", default=f"build/layout/{CELL}.gds")
    args = parser.parse_args()
    library, cell = draw()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.output)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{CELL}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(cell.polygons)} polygons")


if __name__ == "__main__":
    main()
