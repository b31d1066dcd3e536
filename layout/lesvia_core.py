#!/usr/bin/env python3
"""Draws lesvia_core from its spice files into build/layout/lesvia_core.gds."""
import argparse
import math
import re
from collections import defaultdict
from pathlib import Path

import gdstk

from devices import CAPM, LABEL, LVTN, MET1, MET2, MET3, MET4, SD, VIA1, VIA2, VIA3, draw_finger, draw_tap, draw_well, rect, square

TOP = "lesvia_core"
BLOCKS = ["lesvia_core", "lesvia_bias", "lesvia_ota", "lesvia_pseudores", "lesvia_caps", "lesvia_settle"]

# transistor rules, um
GAP = 0.7           # diffusion to diffusion inside a well
WELL_GAP = 2.6      # between wells of different nets
STUB = 0.26         # met1 stub width, lands a via1
TRACK = 0.3         # met2 track width
TRACK_PITCH = 0.6
SPINE = 0.4         # met3 spine width
SPINE_PITCH = 0.8
FINGER_MAX = 20.0   # wider devices are split into fingers of at most 15 um
ROW_MAX = 160.0

# mim array
UNIT = 9.85
PITCH = 13.5
COLUMNS, ROWS = 17, 12
STRAP = 1.0


# netlist

def read_subcircuits(folder):
    subcircuits = {}
    for name in BLOCKS:
        path = folder / f"{name}.sp"
        if not path.exists():
            continue
        lines = []
        for raw in path.read_text().splitlines():
            line = raw.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                current = subcircuits[words[1]] = {"ports": words[2:], "items": []}
            elif key == ".ends":
                current = None
            elif current is not None and not key.startswith("."):
                current["items"].append(words)
    if TOP not in subcircuits:
        raise SystemExit(f"error: no .subckt {TOP} under {folder}")
    return subcircuits


def flatten(subcircuits, name, nets, path, devices, block):
    circuit = subcircuits[name]
    mapping = dict(zip(circuit["ports"], nets))

    def net(node):
        return mapping.get(node, f"{path}{node}" if path else node)

    for words in circuit["items"]:
        if not words[0].lower().startswith("x"):
            raise SystemExit(f"error: {name}: cannot draw {words[0]}")
        positional = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        model = positional[-1]
        nodes = [net(node) for node in positional[:-1]]
        if model in subcircuits:
            flatten(subcircuits, model, nodes, f"{path}{words[0]}_", devices, model if block == TOP else block)
            continue
        kind = model.replace("sky130_fd_pr__", "")
        device = {"name": f"{path}{words[0]}", "model": model, "kind": kind, "nodes": nodes, "block": block}
        if kind.startswith("cap_mim"):
            device["top"], device["bottom"] = nodes
        else:
            device["w"], device["l"] = float(params["w"]), float(params["l"])
        devices.append(device)


# transistors

def split(device):
    """Finger widths of one device."""
    count = 1 if device["w"] <= FINGER_MAX else math.ceil(device["w"] / 15.0)
    return [device["w"] / count] * count


def stack_key(device):
    match = re.search(r"xms([ab])(\d+)_(\d+)$", device["name"])
    if match:
        return (int(match.group(2)), match.group(1), int(match.group(3)))
    return (0, device["name"], 0)


def plan_rows(devices):
    """Rows of fingers (device, w), bottom to top, and the index of the input pair's row."""
    mos = [d for d in devices if "w" in d]

    def pick(test):
        chosen = [d for d in mos if test(d) and not d.get("placed")]
        for device in chosen:
            device["placed"] = True
        return chosen

    stacks = pick(lambda d: d["block"] == "lesvia_pseudores")
    settle = pick(lambda d: d["block"] == "lesvia_settle")
    pair = pick(lambda d: d["block"] == "lesvia_ota" and d["w"] > FINGER_MAX and d["nodes"][1] in ("xp", "xn"))
    sinks = sorted(pick(lambda d: d["kind"] == "nfet_01v8" and d["block"] == "lesvia_ota" and "xms" in d["name"]),
                   key=stack_key)
    bias_stacks = pick(lambda d: d["kind"] == "nfet_01v8" and d["l"] >= 10 and d["w"] > 1)
    nmos = pick(lambda d: d["kind"].startswith("nfet"))
    pmos = pick(lambda d: d["kind"] == "pfet_01v8")
    lvt = pick(lambda d: True)

    # tail copies on both sides of the bias devices that they mirror
    tail = [d for d in pmos if d["block"] == "lesvia_ota"]
    mirrored = tail[: len(tail) // 2] + [d for d in pmos if d["block"] != "lesvia_ota"] + tail[len(tail) // 2:]

    # input pair as ABBA with a dummy tied to the sources at each end
    fingers = []
    if len(pair) >= 2:
        first, second = pair[0], pair[1]
        widths = split(first)
        dummy = {"name": "dummy", "kind": first["kind"], "l": first["l"], "nodes": [first["nodes"][3]] * 4}
        fingers.append((dummy, widths[0]))
        for index, w in enumerate(widths):
            order = [first, second] if index % 2 == 0 else [second, first]
            fingers += [(device, w) for device in order]
        fingers.append((dummy, widths[0]))
        pair = pair[2:]
    for device in pair:
        fingers += [(device, w) for w in split(device)]

    def expand(group):
        return [(device, w) for device in group for w in split(device)]

    # each pseudo-resistor in a row of its own, drawn and routed alike, with g in the channel between them
    instances = defaultdict(list)
    for device in stacks:
        instances[device["name"].split("_")[0]].append(device)
    groups = [expand(sinks), expand(bias_stacks), expand(nmos), expand(lvt), expand(mirrored), fingers]
    groups += [expand(instances[name]) for name in sorted(instances)] + [expand(settle)]
    rows, centre = [], 0
    for group in groups:
        if group is fingers:
            centre = len(rows)
        row, width = [], 0.0
        for device, w in group:
            step = SD * 2 + device["l"] + GAP
            if row and width + step > ROW_MAX:
                rows.append(row)
                row, width = [], 0.0
            row.append((device, w))
            width += step
        if row:
            rows.append(row)
    return rows, centre


def well_key(device):
    return (device["kind"], device["nodes"][3])


def place_row(cell, row, y, x=0.0):
    """Draws one row from (x, y); returns source/drain stubs, gate stubs, right end and height."""
    height = max(w for _, w in row)
    tap_height = max(0.58, height)
    sd_stubs, gate_stubs = [], []
    start, last_tap = x, None

    def tap(pmos, body):
        nonlocal x, last_tap
        tx, tbottom = draw_tap(cell, x, y, tap_height, pmos)
        sd_stubs.append((tx, body, tbottom))
        x += 0.41 + GAP
        last_tap = x

    for index, (device, w) in enumerate(row):
        pmos = device["kind"].startswith("pfet")
        drain, gate, source, body = device["nodes"]
        length = SD * 2 + device["l"]

        # a tap at the start of every well and wherever the next finger would end more than 13 um from one
        if last_tap is None or x + length - last_tap > 13.0:
            tap(pmos, body)
        s, g, d, bottom = draw_finger(cell, x, y, w, device["l"], pmos)
        sd_stubs += [(s, source, bottom), (d, drain, bottom)]
        if device["name"] == "dummy":
            # the dummy's gate is tied to its source in place, so no tail track runs beside xp and xn
            rect(cell, MET1, s - STUB / 2, y - 0.56, g + STUB / 2, bottom + 0.3)
        else:
            gate_stubs.append((g, gate))
        x += length + GAP
        if index + 1 < len(row) and well_key(row[index + 1][0]) == well_key(device):
            continue

        # close the well
        if "lvt" in device["kind"]:
            rect(cell, LVTN, start - 0.2, y - 0.2, x - GAP + 0.2, y + height + 0.2)
        tap(pmos, body)
        if pmos:
            draw_well(cell, start, y, x - GAP, y + height)
        x += WELL_GAP
        start, last_tap = x, None
    return sd_stubs, gate_stubs, x, height


def assign_tracks(intervals):
    """Left-edge packing of net intervals; returns net -> track index."""
    tracks, ends = {}, []
    for net, (x0, x1) in sorted(intervals.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(ends):
            if end + 1.0 < x0:
                ends[index] = x1
                tracks[net] = index
                break
        else:
            tracks[net] = len(ends)
            ends.append(x1)
    return tracks


# capacitor array

def array_plan(caps):
    """Interior places (column, row) -> capacitor; column types mirror about the centre column."""
    inputs = defaultdict(list)
    specials = []
    for cap in caps:
        if cap["bottom"] in ("in_p", "in_n"):
            inputs[cap["bottom"]].append(cap)
        else:
            specials.append(cap)
    if len(specials) != 4 or len(inputs["in_p"]) != 100 or len(inputs["in_n"]) != 100:
        raise SystemExit("error: the array expects 100 + 100 input units and 4 others")
    specials.sort(key=lambda cap: (cap["top"] != "xp", cap["bottom"], cap["name"]))
    centre = COLUMNS // 2
    places = {}
    for column in range(COLUMNS):
        if column == centre:
            order = ["in_p"] * 4 + specials + ["in_n"] * 4
        else:
            side = abs(column - centre)
            order = ["in_n" if side % 2 else "in_p"] * ROWS
        for row, item in enumerate(order):
            places[(column, row)] = inputs[item].pop() if isinstance(item, str) else item
    return places


def equal_runs(cells, plate):
    """First row, last row and net of each run of cells in a column whose plate holds the same net."""
    row = 0
    while row < len(cells):
        end = row
        while end + 1 < len(cells) and cells[end + 1][plate] == cells[row][plate]:
            end += 1
        yield row, end, cells[row][plate]
        row = end + 1


def draw_array(cell, places, x0, y0, links):
    """Draws the array with its dummy ring from (x0, y0) and appends each net's run to the spines to links."""
    half = UNIT / 2

    def centre(column, row):
        return x0 + (column + 0.5) * PITCH, y0 + (row + 0.5) * PITCH

    def unit(cx, cy):
        rect(cell, CAPM, cx - half, cy - half, cx + half, cy + half)
        rect(cell, MET3, cx - half - 0.3, cy - half - 0.3, cx + half + 0.3, cy + half + 0.3)
        # the top plate is reached by a strap along the column, because met4 over the capm
        # adds met4 to met3 overlap in the extraction that the capm shields in silicon
        rect(cell, MET4, cx - STRAP / 2, cy - half + 0.3, cx + STRAP / 2, cy + half - 0.3)
        count = int((UNIT - 1.0 - 0.2) / 0.8) + 1
        for i in (-0.2, 0.2):
            for j in range(count):
                square(cell, VIA3, cx + i, cy - (count - 1) * 0.4 + j * 0.8, 0.2)

    # dummy ring, both plates on vss
    total_columns, total_rows = COLUMNS + 2, ROWS + 2
    ring = [(c, r) for c in range(total_columns) for r in range(total_rows)
            if c in (0, total_columns - 1) or r in (0, total_rows - 1)]
    for column, row in ring:
        cx, cy = centre(column, row)
        unit(cx, cy)
        rect(cell, MET3, cx + half, cy - 1.0, cx + half + 0.7, cy + 1.0)
        rect(cell, MET4, cx, cy - 0.5, cx + half + 0.6, cy + 0.5)
        square(cell, VIA3, cx + half + 0.4, cy, 0.2)
        if row in (0, total_rows - 1) and column < total_columns - 1:
            rect(cell, MET3, cx + half, cy - 1.0, cx + PITCH - half, cy + 1.0)
        if column in (0, total_columns - 1) and row < total_rows - 1:
            rect(cell, MET3, cx - 1.0, cy + half, cx + 1.0, cy + PITCH - half)
    cx, cy = centre(total_columns - 1, total_rows // 2 - 1)
    ylink = cy + PITCH / 2
    for k in range(3):
        square(cell, VIA2, cx - 0.4 + k * 0.4, ylink, 0.2)
    rect(cell, MET2, cx - 0.6, ylink - 0.5, cx + 0.6, ylink + 0.5)
    links.append(("vss", MET2, cx - 0.6, ylink, 1.0))

    # units with their bottom-plate via2 column on a met3 tab to the left
    for (column, row), cap in places.items():
        cx, cy = centre(column + 1, row + 1)
        unit(cx, cy)
        rect(cell, MET3, cx - half - 1.0, cy - half + 0.4, cx - half, cy + half - 0.4)
        for k in range(12):
            square(cell, VIA2, cx - half - 0.55, cy - 4.2 + k * 0.6, 0.2)

    ybottom, ytop = y0 - 2.0, y0 + total_rows * PITCH + 2.0
    buses = {"xp": (MET4, ybottom - 1.0), "in_p": (MET2, ybottom - 3.0),
             "xn": (MET4, ytop + 1.0), "in_n": (MET2, ytop + 3.0)}
    reach = defaultdict(list)

    for column in range(COLUMNS):
        cells = [places[(column, row)] for row in range(ROWS)]
        cx = centre(column + 1, 1)[0]
        sx = cx - half - 0.55

        # top plates: chains of equal nets, each leaving through the gap to its right
        for row, end, net in equal_runs(cells, "top"):
            for r in range(row, end):
                rect(cell, MET4, cx - STRAP / 2, centre(0, r + 1)[1], cx + STRAP / 2, centre(0, r + 2)[1])
            down = row == 0 and buses[net][1] < y0
            if row == 0 or end == ROWS - 1:
                edge = row if down else end
                ygap = y0 + (edge + 1 + (0 if down else 1)) * PITCH
                ycell = centre(0, edge + 1)[1]
                rect(cell, MET4, cx - STRAP / 2, ycell, cx + STRAP / 2, ygap)
                xgap = cx + PITCH / 2
                rect(cell, MET4, cx - STRAP / 2, ygap - 0.5, xgap + 0.5, ygap + 0.5)
                ybus = buses[net][1]
                rect(cell, MET4, xgap - 0.5, ygap, xgap + 0.5, ybus)
                reach[net].append(xgap)

        # bottom plates: met2 straps under the via2 columns
        for row, end, net in equal_runs(cells, "bottom"):
            ylow = centre(0, row + 1)[1] - half
            yhigh = centre(0, end + 1)[1] + half
            if net in buses:
                ybus = buses[net][1]
                rect(cell, MET2, sx - 0.225, min(ylow, ybus), sx + 0.225, max(yhigh, ybus))
                reach[net].append(sx)
            else:
                rect(cell, MET2, sx - 0.225, ylow, sx + 0.225, yhigh)
                ylink = centre(0, row + 1)[1] + 3.6
                square(cell, VIA1, sx, ylink, 0.15)
                rect(cell, MET1, sx - 0.16, ylink - 0.15, sx + 0.16, ylink + 0.15)
                links.append((net, MET1, sx - 0.16, ylink, 0.3))

    for net, (layer, y) in buses.items():
        rect(cell, layer, min(reach[net]) - 0.5, y - 0.5, min(reach[net]) + 0.5, y + 0.5)
        links.append((net, layer, min(reach[net]) - 0.5, y, 1.0))


def draw(spice_folder):
    subcircuits = read_subcircuits(spice_folder)
    ports = subcircuits[TOP]["ports"]
    devices = []
    flatten(subcircuits, TOP, ports, "", devices, TOP)
    caps = [d for d in devices if d["kind"].startswith("cap_mim")]

    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell(TOP)

    # transistor rows, bottom to top, each with gate tracks below and source/drain tracks above
    rows, centre_row = plan_rows(devices)
    scratch = gdstk.Cell("scratch")
    drawn = [place_row(scratch, row, 0.0) for row in rows]
    channels = []
    for sd_stubs, gate_stubs, _, _ in drawn:
        channels += [[net for _, net in gate_stubs], [net for _, net, _ in sd_stubs]]
    uses = defaultdict(set)
    for index, channel in enumerate(channels):
        for net in channel:
            uses[net].add(index)

    # spines between the array and the rows; xp and xn side by side between two quiet nets
    array_nets = {c["top"] for c in caps} | {c["bottom"] for c in caps} | {"vss"}
    shared = {net for net, used in uses.items() if len(used) > 1} | set(ports) | array_nets
    last = ["vdd", "xp", "xn", "vss"]
    spine_nets = sorted(shared - set(last)) + [net for net in last if net in shared]
    spine_x0 = (COLUMNS + 2) * PITCH + 4.0
    spine_x = {net: spine_x0 + index * SPINE_PITCH for index, net in enumerate(spine_nets)}
    spine_ys = defaultdict(list)
    left = spine_x0 + len(spine_nets) * SPINE_PITCH + 3.0

    def route(intervals, tracks, stubs, track_y, upward, base):
        for net, (x0, x1) in intervals.items():
            ty = track_y(tracks[net])
            rect(cell, MET2, x0 - (0.2 if net in spine_x else 0.16), ty - TRACK / 2, x1 + 0.16, ty + TRACK / 2)
            if net in spine_x:
                square(cell, VIA2, spine_x[net], ty, 0.2)
                spine_ys[net].append(ty)
        for stub in stubs:
            x, net = stub[0], stub[1]
            ty = track_y(tracks[net])
            start = stub[2] if upward else base - 0.27
            end = ty + 0.16 if upward else ty - 0.16
            rect(cell, MET1, x - STUB / 2, start, x + STUB / 2, end)
            square(cell, VIA1, x, ty, 0.15)

    y, centre_y = 0.0, 0.0
    for index, row in enumerate(rows):
        sd_stubs, gate_stubs, _, _ = drawn[index]
        plans = []
        for stubs in (gate_stubs, [(x, net) for x, net, _ in sd_stubs]):
            intervals = {}
            for x, net in stubs:
                low, high = intervals.get(net, (x + left, x + left))
                intervals[net] = (min(low, x + left), max(high, x + left))
                if net in spine_x:
                    intervals[net] = (spine_x[net], intervals[net][1])
            plans.append((intervals, assign_tracks(intervals)))
        base = y + 1.2 + (max(plans[0][1].values()) + 1) * TRACK_PITCH
        sd_stubs, gate_stubs, _, height = place_row(cell, row, base, left)
        route(*plans[0], gate_stubs, lambda k: base - 1.2 - k * TRACK_PITCH, False, base)
        top = base + height + 1.0
        route(*plans[1], sd_stubs, lambda k: top + k * TRACK_PITCH, True, base)
        if index == centre_row:
            centre_y = base + height / 2
        y = top + max(plans[1][1].values()) * TRACK_PITCH + 2.5

    # capacitor array centred on the input pair, so that xp and xn run equally far
    links = []
    draw_array(cell, array_plan(caps), 0.0, centre_y - (ROWS + 2) * PITCH / 2, links)
    for net, layer, x0, ylink, width in links:
        sx = spine_x[net]
        rect(cell, layer, x0, ylink - width / 2, sx + 0.3, ylink + width / 2)
        if layer == MET4:
            square(cell, VIA3, sx, ylink, 0.2)
        elif layer == MET2:
            square(cell, VIA2, sx, ylink, 0.2)
        else:
            square(cell, VIA1, sx, ylink, 0.15)
            rect(cell, MET2, sx - 0.2, ylink - 0.2, sx + 0.2, ylink + 0.6)
            square(cell, VIA2, sx, ylink + 0.35, 0.2)
            ylink += 0.35
        spine_ys[net].append(ylink)

    # spines and port labels
    for net, sx in spine_x.items():
        if not spine_ys[net]:
            raise SystemExit(f"error: net {net} reaches no spine")
        low, high = min(spine_ys[net]) - 0.4, max(spine_ys[net]) + 0.4
        rect(cell, MET3, sx - SPINE / 2, low, sx + SPINE / 2, high)
        if net in ports:
            cell.add(gdstk.Label(net, (sx, high - 0.2), layer=LABEL[MET3][0], texttype=LABEL[MET3][1]))
    missing = [p for p in ports if p not in spine_x]
    if missing:
        raise SystemExit(f"error: ports without a spine: {missing}")
    return library, cell


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--spice", default="spice")
    parser.add_argument("--output", default="build/layout/lesvia_core.gds")
    args = parser.parse_args()
    library, cell = draw(Path(args.spice))
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.output)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{TOP}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(cell.polygons)} polygons")


if __name__ == "__main__":
    main()
