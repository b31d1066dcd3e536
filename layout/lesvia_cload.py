#!/usr/bin/env python3
# the eight gates sit in two rows of four in one n-well on vss, with an n-tap between fingers and a p-tap
# column at each end of the well. both rows are drawn at the same x, so one met1 strap a column joins the
# two rows' gate contacts to the vo bus, and the vss straps run over both rows' source, drain and tap contacts.
import argparse
from pathlib import Path

import gdstk

from devices import MET1, MET2, SD, TAP_WIDTH, VIA1, draw_finger, draw_pin, draw_tap, draw_well, rect, square

TOP = "lesvia_cload"
GATE_LENGTH = 12.0
GATE_WIDTH = 15.0
ROWS, COLUMNS = 2, 4

GAP = 0.7           # diffusion to diffusion inside the well
ROW_GAP = 1.2       # between the rows, holds the upper row's gate contacts
PTAP_GAP = 0.5      # p-tap to n-well
STRAP = 0.26

# bottom edge, from y = 0 up
VO_PIN = (0.0, 1.0)
VO_BUS = (1.0, 1.6)
VSS_BUS = (2.2, 3.2)
ROW_Y = 4.2


def draw():
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell(TOP)
    rows = [ROW_Y + row * (GATE_WIDTH + ROW_GAP) for row in range(ROWS)]
    top = rows[-1] + GATE_WIDTH
    height = top - ROW_Y
    vss_x, gate_x = [], []

    # p-tap, well and n-taps between the fingers, each tap running through both rows
    x = 0.125
    vss_x.append(draw_tap(cell, x, ROW_Y, height, False)[0])
    x += TAP_WIDTH + PTAP_GAP + 0.45
    well_start = x
    for column in range(COLUMNS):
        vss_x.append(draw_tap(cell, x, ROW_Y, height, True)[0])
        x += TAP_WIDTH + GAP
        for y in rows:
            left, gate, right, _ = draw_finger(cell, x, y, GATE_WIDTH, GATE_LENGTH, True)
        vss_x += [left, right]
        gate_x.append(gate)
        x += SD + GATE_LENGTH + SD + GAP
    vss_x.append(draw_tap(cell, x, ROW_Y, height, True)[0])
    x += TAP_WIDTH
    draw_well(cell, well_start, ROW_Y, x, top)
    x += 0.45 + PTAP_GAP
    vss_x.append(draw_tap(cell, x, ROW_Y, height, False)[0])
    right_edge = x + TAP_WIDTH + 0.125

    # vss straps over every contact column, down to the vss bus
    vss_y = sum(VSS_BUS) / 2
    for sx in vss_x:
        rect(cell, MET1, sx - STRAP / 2, vss_y - 0.16, sx + STRAP / 2, top + 0.2)
        square(cell, VIA1, sx, vss_y, 0.15)

    # vo straps from the upper row's gate contact down to the vo bus
    vo_y = sum(VO_BUS) / 2
    for gx in gate_x:
        rect(cell, MET1, gx - STRAP / 2, vo_y - 0.16, gx + STRAP / 2, rows[-1] - 0.27)
        square(cell, VIA1, gx, vo_y, 0.15)

    # buses and pins
    rect(cell, MET2, gate_x[0] - 0.4, VO_BUS[0], gate_x[-1] + 0.4, VO_BUS[1])
    draw_pin(cell, "vo", MET2, gate_x[0] - 0.4, VO_PIN[0], gate_x[0] + 0.4, VO_PIN[1])
    rect(cell, MET2, vss_x[0] - 0.2, VSS_BUS[0], right_edge, VSS_BUS[1])
    rect(cell, MET2, right_edge - 1.2, 0.0, right_edge, VSS_BUS[0])
    draw_pin(cell, "vss", MET2, right_edge - 1.2, 0.0, right_edge, 1.0)
    return library, cell


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", default=f"build/layout/{TOP}.gds")
    args = parser.parse_args()
    library, cell = draw()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.output)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{TOP}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(cell.polygons)} polygons")


if __name__ == "__main__":
    main()
