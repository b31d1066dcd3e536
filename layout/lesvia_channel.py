#!/usr/bin/env python3
# The core keeps its place and the leaves sit in one strip above it: decoder, test switches, follower, load.
# Analog wires run in a channel between the core and the strip, digital wires in a channel above the strip.
# The decoder's settle lines come down past the load to the right ends of the core's settle tracks, so no
# digital wire crosses the capacitor array, xp, xn or g, and every port leaves on the left edge.
import argparse
from pathlib import Path

import gdstk

from devices import MET2, MET3, MET4, draw_pin, draw_via, rect

TOP = "lesvia_channel"
BUILD = Path("build/layout")
DECODER = Path("build/flow/results/sky130hd/lesvia_testctl/base/6_final.gds")
LEAVES = ["lesvia_testsw", "lesvia_sf", "lesvia_cload"]
BOUNDARY = (235, 4)

# channels, um
TRACK = 0.4
PITCH = 1.2
SUPPLY = 2.0
GAP = 3.0
LANES = {"settle_b": 447.2, "settle_buffered": 448.8}

# nets by channel, lowest track first; the core's port on each net in brackets where the names differ
ANALOG = ["vss", "vdd", "in_n", "in_p", "vref", "tplate", "vbn", "ibias", "vo", "test_in", "out"]
DIGITAL = ["settle_b", "settle_buffered", "short", "short_b", "inject", "inject_b", "test_short", "test_inject", "settle"]
PORTS = ["vdd", "vss", "in_p", "in_n", "vref", "ibias", "out", "test_short", "test_inject", "test_in", "settle"]
CORE_NETS = {"in_p": "in_p", "in_n": "in_n", "vref": "vref", "ibias": "ibias", "vo": "vo", "vfb": "vo",
             "tplate": "tplate", "vbn": "vbn", "vdd": "vdd", "vss": "vss"}
LEAF_NETS = {"lesvia_sf": {"vbp": "ibias"}, "lesvia_cload": {"settle": "settle_buffered"}}
DECODER_NETS = {"settle_pin": "settle", "settle": "settle_buffered"}
DECODER_RAILS = {"vss": 19.09, "vdd": 32.66}


def bbox(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x0, y0, x1, y1


def find(cell, layer, x, y):
    """Bounding box of the widest shape on layer that holds (x, y)."""
    boxes = [bbox(p) for p in cell.polygons if (p.layer, p.datatype) == layer]
    boxes = [b for b in boxes if b[0] - 1e-6 <= x <= b[2] + 1e-6 and b[1] - 1e-6 <= y <= b[3] + 1e-6]
    if not boxes:
        raise SystemExit(f"error: nothing on {layer} at ({x:.2f}, {y:.2f})")
    return max(boxes, key=lambda b: b[2] - b[0])


def pins(cell, layer):
    """Port name -> label position, for labels on layer's label purpose."""
    found = {label.text: label.origin for label in cell.labels if (label.layer, label.texttype) == (layer[0], 5)}
    if not found:
        raise SystemExit(f"error: {cell.name} has no pins on {layer}")
    return found


def load(path, name):
    if not path.is_file():
        raise SystemExit(f"error: missing {path}")
    library = gdstk.read_gds(str(path))
    if name not in {cell.name for cell in library.cells}:
        raise SystemExit(f"error: {path} has no cell {name}")
    return library


def draw():
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    top = gdstk.Cell(TOP)
    cells = {}
    for name, path in [("lesvia_core", BUILD / "lesvia_core.gds"), ("lesvia_testctl", DECODER)] + \
            [(leaf, BUILD / f"{leaf}.gds") for leaf in LEAVES]:
        for cell in load(path, name).cells:
            if cell.name not in cells:
                cells[cell.name] = cell
                library.add(cell)
    library.add(top)
    core = cells["lesvia_core"]
    top.add(gdstk.Reference(core))

    # the core's ports: spine x and top, from its met3 labels
    core_top = bbox(core)[3]
    spines = {}
    for port, (x, y) in pins(core, MET3).items():
        spines[port] = (x, find(core, MET3, x, y)[3])
    verticals, zone = [], (min(x for x, _ in spines.values()) - 1.0, max(x for x, _ in spines.values()) + 1.0)

    # strip: decoder, then each leaf left to right, none with a pin over the core's port spines
    strip_y = core_top + 1.6 + (len(ANALOG) - 2) * PITCH + 2 * (SUPPLY + 0.8) + 1.6
    places = {"lesvia_testctl": 0.0}
    x = bbox(cells["lesvia_testctl"])[2] + GAP
    for leaf in LEAVES:
        leaf_x = [px for px, _ in pins(cells[leaf], MET2).values()]
        if zone[0] < x + max(leaf_x) and x + min(leaf_x) < zone[1]:
            x = zone[1] - min(leaf_x) + 0.5
        places[leaf] = x
        x += bbox(cells[leaf])[2] + GAP
    if x - GAP > min(LANES.values()) - 1.5:
        raise SystemExit("error: the strip runs into the settle lanes")
    for name, px in places.items():
        top.add(gdstk.Reference(cells[name], (px, strip_y)))
    strip_top = strip_y + max(bbox(cells[name])[3] for name in places)

    # tracks, lowest first
    track_y, width = {}, {}
    y = core_top + 1.6
    for net in ANALOG:
        width[net] = SUPPLY if net in ("vdd", "vss") else TRACK
        track_y[net] = y + width[net] / 2 - TRACK / 2
        y += width[net] - TRACK + (PITCH + 0.8 if net in ("vdd", "vss") else PITCH)
    y = strip_top + 1.6
    for net in DIGITAL:
        width[net], track_y[net] = TRACK, y
        y += PITCH
    reach = {net: [] for net in track_y}

    def drop(net, x, y_from, via=True):
        """A met3 wire from (x, y_from) to net's track, with a via at the track and, where asked, at y_from."""
        y_to = track_y[net]
        for other, ox, low, high in verticals:
            if other != net and abs(ox - x) < 0.75 and min(high, max(y_from, y_to)) > max(low, min(y_from, y_to)):
                raise SystemExit(f"error: the wires of {net} and {other} meet near x = {x:.2f}")
        verticals.append((net, x, min(y_from, y_to), max(y_from, y_to)))
        rect(top, MET3, x - 0.2, y_from, x + 0.2, y_to)
        if via:
            draw_via(top, x, y_from, MET2, MET3)
        draw_via(top, x, y_to, MET2, MET3)
        reach[net].append(x)

    # core ports up to the analog channel
    for port, net in CORE_NETS.items():
        x, spine_top = spines[port]
        drop(net, x, spine_top - 0.4, via=False)

    # leaves: bottom pins down, top pins up
    for leaf in LEAVES:
        cell, lx = cells[leaf], places[leaf]
        for port, (px, py) in pins(cell, MET2).items():
            drop(LEAF_NETS.get(leaf, {}).get(port, port), lx + px, strip_y + py)

    # decoder: pins on its top edge, rails from its met4 straps down to the supply tracks
    decoder = cells["lesvia_testctl"]
    decoder_top = strip_y + bbox(decoder)[3]
    for port, (px, _) in pins(decoder, MET2).items():
        rect(top, MET2, px - 0.07, decoder_top - 0.3, px + 0.07, decoder_top + 0.6)
        drop(DECODER_NETS.get(port, port), px, decoder_top + 0.45)
    for net, px in DECODER_RAILS.items():
        rect(top, MET4, px - 0.8, track_y[net], px + 0.8, strip_y + 10.0)
        draw_via(top, px, track_y[net], MET2, MET4)
        reach[net].append(px)

    # settle lines: down the lanes to the right ends of the core's settle tracks
    for port, net in [("settle", "settle_buffered"), ("settle_b", "settle_b")]:
        x, spine_top = spines[port]
        track = find(core, MET2, x, spine_top - 0.4)
        lane = LANES[net]
        rect(top, MET2, track[2] - 0.2, track[1], lane + 0.2, track[3])
        drop(net, lane, (track[1] + track[3]) / 2)

    # tracks, with the ports on the left edge
    for net, y in track_y.items():
        if not reach[net]:
            raise SystemExit(f"error: net {net} reaches nothing")
        low = 0.0 if net in PORTS else min(reach[net]) - 0.3
        rect(top, MET2, low, y - width[net] / 2, max(reach[net]) + 0.3, y + width[net] / 2)
        if net in PORTS:
            draw_pin(top, net, MET2, 0.0, y - width[net] / 2, 1.0, y + width[net] / 2)
    x0, y0, x1, y1 = bbox(top)
    rect(top, BOUNDARY, 0.0, 0.0, x1, y1)
    return library, top


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", default=str(BUILD / f"{TOP}.gds"))
    args = parser.parse_args()
    library, cell = draw()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.output)
    x0, y0, x1, y1 = bbox(cell)
    print(f"{TOP}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0) * 1e-6:.4f} mm2")


if __name__ == "__main__":
    main()
