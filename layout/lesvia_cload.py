#!/usr/bin/env python3
# The vo gates fill the lower row and the vl gates the upper row of one n-well tied to vss, so the vo straps
# drop straight to the vo bus while the vl gate contacts between the rows share one met2 bar. The two
# transmission gates stand at the lower left beside the vo pin, each nfet under its pfet and both pairs on
# one diffusion shared at vl, to keep vo and vref short and the pfets' vdd well apart from the gates' well.
import argparse
from pathlib import Path

import gdstk

from devices import LI, MET1, MET2, SD, TAP_WIDTH, VIA1, draw_finger, draw_pin, draw_tap, draw_via, draw_well, rect, square

TOP = "lesvia_cload"
GATE_LENGTH = 12.0
GATE_WIDTH = 15.0
COLUMNS = 4
SWITCH_W, SWITCH_L = 4.0, 0.5

GAP = 0.7           # diffusion to diffusion inside a well
ROW_GAP = 1.2       # between the gate rows, holds the upper row's gate contacts
PTAP_GAP = 0.5      # p-tap to n-well
WELL_GAP = 2.6      # between wells of different nets
STRAP = 0.26
PIN = 0.6
PIN_PITCH = 1.6

# levels from y = 0 up
VO_BUS = (1.0, 1.6)
VSS_BUS = (2.2, 3.2)
ROW_Y = 4.2
Y_N, Y_P = 4.2, 10.2
SETTLE_BAR, SETTLE_B_BAR = Y_P + SWITCH_W + 1.2, Y_P + SWITCH_W + 2.0


def vertical(cell, x, y0, y1):
    rect(cell, MET2, x - 0.15, y0, x + 0.15, y1)


def horizontal(cell, x0, x1, y):
    rect(cell, MET1, x0, y - 0.16, x1, y + 0.16)


def gate_escape(cell, gate, y, x):
    """li from a gate contact below the diffusion at y out to a via stack at x; returns the stack's y."""
    rect(cell, MET1, gate - 0.115, y - 0.6, gate + 0.115, y - 0.23)
    rect(cell, LI, min(gate, x), y - 0.62, max(gate, x), y - 0.45)
    draw_via(cell, x, y - 0.535, LI, MET2)
    return y - 0.535


def draw_switches(cell, x):
    """Both transmission gates from x, nfets under pfets; returns the vref, vl and vo columns and the gates."""
    for y, pmos in ((Y_N, False), (Y_P, True)):
        vref, first_gate, vl, _ = draw_finger(cell, x, y, SWITCH_W, SWITCH_L, pmos)
        _, second_gate, vo, _ = draw_finger(cell, x + SD + SWITCH_L, y, SWITCH_W, SWITCH_L, pmos)
    for column in (vref, vl, vo):
        rect(cell, MET1, column - 0.13, Y_N + 0.05, column + 0.13, Y_P + SWITCH_W - 0.05)
    return vref, vl, vo, first_gate, second_gate


def draw():
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell(TOP)

    # well and substrate taps of the switches
    x_settle_b = PIN / 2
    x_settle = x_settle_b + PIN_PITCH
    x_vdd = x_settle + 0.8
    x_substrate = x_vdd + 0.8
    tap, bottom = draw_tap(cell, x_vdd - 0.205, Y_P, SWITCH_W, True)
    rect(cell, MET1, tap - 0.13, bottom - 0.02, tap + 0.13, 2 * Y_P + SWITCH_W - bottom + 0.02)
    draw_via(cell, tap, bottom + 0.145, MET1, MET2)
    vertical(cell, x_vdd, 0.0, bottom + 0.145)
    tap, bottom = draw_tap(cell, x_substrate - 0.205, Y_N, SWITCH_W, False)
    rect(cell, MET1, tap - 0.13, sum(VSS_BUS) / 2 - 0.16, tap + 0.13, 2 * Y_N + SWITCH_W - bottom + 0.02)

    # transmission gates, vref pin one pitch from vdd
    x_switch = x_vdd + PIN_PITCH - 0.145
    vref, vl, vo, reset_gate, follow_gate = draw_switches(cell, x_switch)
    switch_end = x_switch + 3 * SD + 2 * SWITCH_L
    draw_well(cell, x_vdd - 0.205, Y_P, switch_end, Y_P + SWITCH_W)
    x_vo = vref + PIN_PITCH
    x_follow_n, x_follow_p = vo + 0.7, vo + 1.3

    # switch gates, the reset pair's to the left and the follow pair's to the right
    vertical(cell, x_settle, gate_escape(cell, reset_gate, Y_N, x_settle), SETTLE_BAR)
    vertical(cell, x_settle_b, gate_escape(cell, reset_gate, Y_P, x_settle_b), SETTLE_B_BAR)
    vertical(cell, x_follow_n, gate_escape(cell, follow_gate, Y_N, x_follow_n), SETTLE_B_BAR)
    vertical(cell, x_follow_p, gate_escape(cell, follow_gate, Y_P, x_follow_p), SETTLE_BAR)
    for x0, x1, y in ((x_settle, x_follow_p, SETTLE_BAR), (x_settle_b, x_follow_n, SETTLE_B_BAR)):
        horizontal(cell, x0, x1, y)
        for x in (x0, x1):
            draw_via(cell, x, y, MET1, MET2)

    # gate array: p-tap, well with an n-tap between fingers, p-tap
    rows = [ROW_Y, ROW_Y + GATE_WIDTH + ROW_GAP]
    top = rows[-1] + GATE_WIDTH
    height = top - ROW_Y
    vss_x, gate_x = [], []
    x = switch_end + 0.45 + WELL_GAP - PTAP_GAP - TAP_WIDTH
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
    top_edge = top + 0.45

    # vss straps over every contact column, and the switch p-tap joined on met1 under the switches
    vss_y = sum(VSS_BUS) / 2
    for sx in vss_x:
        rect(cell, MET1, sx - STRAP / 2, vss_y - 0.16, sx + STRAP / 2, top + 0.2)
        square(cell, VIA1, sx, vss_y, 0.15)
    horizontal(cell, x_substrate - 0.13, vss_x[0] + 0.13, vss_y)

    # vo gates down to the vo bus, vl gates on a bar between the rows
    vo_y = sum(VO_BUS) / 2
    vl_y = rows[1] - 0.415
    for gx in gate_x:
        rect(cell, MET1, gx - STRAP / 2, vo_y - 0.16, gx + STRAP / 2, ROW_Y - 0.27)
        square(cell, VIA1, gx, vo_y, 0.15)
        draw_via(cell, gx, vl_y, MET1, MET2)
    draw_via(cell, vl, Y_P + SWITCH_W - 0.3, MET1, MET2)
    vertical(cell, vl, Y_P + SWITCH_W - 0.3, vl_y)
    rect(cell, MET2, vl - 0.15, vl_y - 0.15, gate_x[-1] + 0.2, vl_y + 0.15)

    # switch terminals down to vref and the vo bus
    for column, y in ((vref, 0.0), (vo, VO_BUS[0])):
        draw_via(cell, column, Y_N + 0.3, MET1, MET2)
        vertical(cell, column, y, Y_N + 0.3)

    # buses and pins
    rect(cell, MET2, x_vo - PIN / 2, VO_BUS[0], gate_x[-1] + 0.4, VO_BUS[1])
    rect(cell, MET2, vss_x[0] - 0.2, VSS_BUS[0], right_edge, VSS_BUS[1])
    rect(cell, MET2, right_edge - 1.2, 0.0, right_edge, VSS_BUS[0])
    draw_pin(cell, "vo", MET2, x_vo - PIN / 2, 0.0, x_vo + PIN / 2, VO_BUS[0])
    draw_pin(cell, "vref", MET2, vref - PIN / 2, 0.0, vref + PIN / 2, PIN)
    draw_pin(cell, "vdd", MET2, x_vdd - 0.5, 0.0, x_vdd + 0.5, 1.0)
    draw_pin(cell, "vss", MET2, right_edge - 1.2, 0.0, right_edge, 1.0)
    for net, x in (("settle", x_settle), ("settle_b", x_settle_b)):
        vertical(cell, x, SETTLE_BAR, top_edge)
        draw_pin(cell, net, MET2, x - PIN / 2, top_edge - PIN, x + PIN / 2, top_edge)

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
