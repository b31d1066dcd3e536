#!/usr/bin/env python3
# Each switch has its nfet directly under its pfet, so one met1 strip per terminal joins the pair and
# the outer terminal drops straight to its pin below. The pull-downs are six rows of ten fingers on
# shared diffusion, with each pin's two stacks folded over a pair of rows so that their joint is a
# strap at the far end and the pin, vss and vbn ends all face the pin column.
import argparse
from pathlib import Path

import gdstk

from devices import LI, MET1, MET2, SD, draw_finger, draw_pin, draw_tap, draw_via, draw_well, rect

TOP = "lesvia_testsw"

# switch rows and routing levels, um
Y_N, Y_P = 4.3, 14.8
SWITCH_L = 0.5
VSS_TRACK, TPLATE_TRACK, VREF_TRACK = 1.5, 2.2, 2.9
INJECT_BAR, INJECT_B_BAR = 24.0, 24.8
HEIGHT = 26.0
PIN = 0.6
PIN_PITCH = 1.6

# pull-down rows
STACK_W, STACK_L, STACK_COUNT = 0.5, 20.0, 10
ROW_Y0, ROW_PITCH = 3.5, 3.3
TAP_PITCH = 10.0


def vertical(cell, x, y0, y1):
    rect(cell, MET2, x - 0.15, y0, x + 0.15, y1)


def horizontal(cell, x0, x1, y):
    rect(cell, MET1, x0, y - 0.16, x1, y + 0.16)


def gate_escape(cell, gate, y, x):
    """li from a gate contact below the diffusion at y out to a landing at x, and up to met2."""
    rect(cell, LI, gate, y - 0.62, x, y - 0.45)
    draw_via(cell, x, y - 0.535, LI, MET2)
    return y - 0.535


def switch(cell, x, wn, wp):
    """nfet under pfet at x; returns left column, gate and right column, shared by both."""
    left, gate, right, _ = draw_finger(cell, x, Y_N, wn, SWITCH_L, False)
    draw_finger(cell, x, Y_P, wp, SWITCH_L, True)
    for y in (Y_N, Y_P):
        rect(cell, MET1, gate - 0.115, y - 0.6, gate + 0.115, y - 0.23)
    for column in (left, right):
        rect(cell, MET1, column - 0.13, Y_N + 0.05, column + 0.13, Y_P + wp - 0.05)
        draw_via(cell, column, Y_N + 0.3, MET1, MET2)
    return left, gate, right


def tap_column(cell, x, y, height, ntap):
    """A tap of the given height with its met1 strip and a via to met2 at its foot."""
    column, bottom = draw_tap(cell, x, y, height, ntap)
    top = 2 * y + height - bottom
    rect(cell, MET1, column - 0.13, bottom - 0.02, column + 0.13, top + 0.02)
    draw_via(cell, column, bottom + 0.145, MET1, MET2)
    return column, bottom + 0.145


def stack_row(cell, x0, y):
    """Ten fingers on one diffusion with p-taps above; returns the end columns, last gate and last tap."""
    pitch = SD + STACK_L
    columns, gates = [], []
    for index in range(STACK_COUNT):
        left, gate, right, _ = draw_finger(cell, x0 + index * pitch, y, STACK_W, STACK_L, False)
        columns += [left, right]
        gates.append(gate)
    for column in sorted({round(column, 4) for column in columns}):
        rect(cell, MET1, column - 0.13, y + 0.085, column + 0.13, y + 0.415)

    # the fingers share one diffusion, so the taps sit above it instead of between fingers
    taps = [x0 + 0.3 + k * TAP_PITCH for k in range(int((STACK_COUNT * pitch - 12.0) / TAP_PITCH) + 1)]
    for x in taps:
        draw_tap(cell, x, y + 1.0, 0.58, False)
    return min(columns), max(columns), gates[-1], taps[-1] + 0.41


def draw():
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell(TOP)
    bottom_pins, top_pins = {}, {}

    # input shorts, vref on the inner columns
    x_ssp = 3.5
    in_p, _, vref_ssp = switch(cell, x_ssp, 8.0, 8.0)
    x_vref = in_p + PIN_PITCH
    x_ssn = in_p + 2 * PIN_PITCH - SD - SWITCH_L - 0.145
    vref_ssn, gate_ssn, in_n = switch(cell, x_ssn, 8.0, 8.0)

    # vdd and vss taps between the two pairs
    x_vdd = in_n + PIN_PITCH
    x_substrate = x_vdd + 0.8
    tap_column(cell, x_vdd - 0.205, Y_P, 8.0, True)
    _, y_substrate = tap_column(cell, x_substrate - 0.205, Y_N, 8.0, False)

    # plate switches, tplate on the inner columns
    x_inject_b_left = x_substrate + 1.0
    x_inject_left = x_inject_b_left + PIN_PITCH
    x_sti = x_inject_left + 1.0
    test_in, gate_sti, tplate_sti = switch(cell, x_sti, 1.0, 2.0)
    x_tplate = test_in + PIN_PITCH
    x_str = test_in + 2 * PIN_PITCH - 0.145
    tplate_str, gate_str, vref_str = switch(cell, x_str, 1.0, 2.0)
    draw_well(cell, x_ssp, Y_P, x_str + 2 * SD + SWITCH_L, Y_P + 8.0)
    x_inject_b_right = vref_str + 1.0
    x_inject_right = x_inject_b_right + 1.0

    # switch gates up to the top edge
    x_short = in_p - PIN_PITCH
    x_short_b = x_short - PIN_PITCH
    vertical(cell, x_short, gate_escape(cell, gate_ssn, Y_N, x_short), HEIGHT)
    vertical(cell, x_short_b, gate_escape(cell, gate_ssn, Y_P, x_short_b), HEIGHT)
    vertical(cell, x_inject_left, gate_escape(cell, gate_sti, Y_N, x_inject_left), HEIGHT)
    vertical(cell, x_inject_b_left, gate_escape(cell, gate_sti, Y_P, x_inject_b_left), HEIGHT)
    vertical(cell, x_inject_b_right, gate_escape(cell, gate_str, Y_N, x_inject_b_right), INJECT_B_BAR)
    vertical(cell, x_inject_right, gate_escape(cell, gate_str, Y_P, x_inject_right), INJECT_BAR)
    for x0, x1, y in ((x_inject_left, x_inject_right, INJECT_BAR), (x_inject_b_left, x_inject_b_right, INJECT_B_BAR)):
        horizontal(cell, x0, x1, y)
        for x in (x0, x1):
            draw_via(cell, x, y, MET1, MET2)
    top_pins.update(short=x_short, short_b=x_short_b, inject=x_inject_left, inject_b=x_inject_b_left)

    # switch terminals down to the bottom edge, the inner ones through tracks
    for x in (in_p, in_n, test_in):
        vertical(cell, x, 0.0, Y_N + 0.3)
    vertical(cell, x_vdd, 0.0, Y_P + 0.4)
    for columns, x_pin, y in (((vref_ssp, vref_ssn, vref_str), x_vref, VREF_TRACK),
                              ((tplate_sti, tplate_str), x_tplate, TPLATE_TRACK)):
        horizontal(cell, min(columns) - 0.16, max(columns) + 0.16, y)
        for x in columns:
            vertical(cell, x, y, Y_N + 0.3)
            draw_via(cell, x, y, MET1, MET2)
        vertical(cell, x_pin, 0.0, y)
        draw_via(cell, x_pin, y, MET1, MET2)
    bottom_pins.update(in_p=in_p, vref=x_vref, in_n=in_n, vdd=x_vdd, test_in=test_in, tplate=x_tplate)

    # pin column of the pull-downs
    x_vss = x_inject_right + PIN_PITCH
    x_vbn, x_test_short, x_test_inject, x_settle = (x_vss + k * PIN_PITCH for k in range(1, 5))
    vertical(cell, x_substrate, VSS_TRACK, y_substrate)
    horizontal(cell, x_substrate - 0.16, x_vss + 0.16, VSS_TRACK)
    for x in (x_substrate, x_vss):
        draw_via(cell, x, VSS_TRACK, MET1, MET2)
    bottom_pins.update(vss=x_vss, vbn=x_vbn)
    top_pins.update(test_short=x_test_short, test_inject=x_test_inject, settle=x_settle)

    # pull-down rows, a pin's first stack from the pin outwards and its second stack back to vss
    x_row = x_settle + 1.0
    pins = [x_test_short, x_test_inject, x_settle]
    for row in range(6):
        y = ROW_Y0 + row * ROW_PITCH
        near, far, last_gate, last_tap = stack_row(cell, x_row, y)
        horizontal(cell, x_vbn - 0.2, last_gate + 0.16, y - 0.415)
        draw_via(cell, x_vbn, y - 0.415, MET1, MET2)
        rect(cell, MET1, x_vss - 0.2, y + 1.125, last_tap, y + 1.455)
        draw_via(cell, x_vss, y + 1.29, MET1, MET2)
        if row % 2 == 0:
            x_pin = pins[row // 2]
            rect(cell, MET1, x_pin - 0.2, y + 0.085, near + 0.13, y + 0.415)
            draw_via(cell, x_pin, y + 0.25, MET1, MET2)
            vertical(cell, x_pin, y + 0.25, HEIGHT)
            rect(cell, MET1, far - 0.13, y + 0.085, far + 0.13, y + ROW_PITCH + 0.415)
        else:
            rect(cell, MET1, near - 0.13, y + 0.085, near + 0.13, y + 1.455)
    vertical(cell, x_vss, 0.0, y + 1.29)
    vertical(cell, x_vbn, 0.0, y - 0.415)

    # pins
    for net, x in bottom_pins.items():
        half = 0.5 if net in ("vdd", "vss") else PIN / 2
        draw_pin(cell, net, MET2, x - half, 0.0, x + half, PIN)
    for net, x in top_pins.items():
        draw_pin(cell, net, MET2, x - PIN / 2, HEIGHT - PIN, x + PIN / 2, HEIGHT)

    # lower-left corner to the origin
    (x_min, y_min), _ = cell.bounding_box()
    for polygon in cell.polygons:
        polygon.translate(-x_min, -y_min)
    for label in cell.labels:
        label.origin = (label.origin[0] - x_min, label.origin[1] - y_min)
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
