#!/usr/bin/env python3
"""Draws the passram column slice (netlist/slice.sp) for IHP SG13G2 and writes build/layout/slice.gds."""

import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KIT))
sys.path[:0] = [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "slice.gds"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
}
PIN = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2)}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25)}

layout = db.Layout()
layout.dbu = 0.001


def layer(name):
    return layout.layer(*LAYERS[name])


def rect(cell, name, x0, y0, x1, y1):
    cell.shapes(layer(name)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def hwire(cell, name, x0, x1, y, width):
    rect(cell, name, x0, y - width / 2, x1, y + width / 2)


def vwire(cell, name, x, y0, y1, width):
    rect(cell, name, x - width / 2, y0, x + width / 2, y1)


def square(cell, name, x, y, size):
    rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(cell, x, y):
    square(cell, "via1", x, y, 0.19)
    square(cell, "m1", x, y, 0.29)
    square(cell, "m2", x, y, 0.29)


def via2(cell, x, y):
    square(cell, "via2", x, y, 0.19)
    square(cell, "m2", x, y, 0.29)
    square(cell, "m3", x, y, 0.29)


def stack(cell, x, y):
    """Metal1 to Metal3. The Metal2 between the cuts is stretched to 0.5 um for its minimum area (M2.d)."""
    via1(cell, x, y)
    via2(cell, x, y)
    rect(cell, "m2", x - 0.145, y - 0.25, x + 0.145, y + 0.25)


def poly_contact(cell, x, y, pad=True):
    square(cell, "poly", x, y, 0.30)
    square(cell, "cont", x, y, 0.16)
    if pad:
        square(cell, "m1", x, y, 0.30)
    else:
        rect(cell, "m1", x - 0.13, y - 0.08, x + 0.13, y + 0.08)


def pin(cell, metal, net, x0, y0, x1, y1):
    """A port: its pin shape and its label, on metal that is drawn there anyway."""
    cell.shapes(layout.layer(*PIN[metal])).insert(db.DBox(x0, y0, x1, y1))
    cell.shapes(layout.layer(*TEXT[metal])).insert(db.DText(net, db.DTrans(db.DVector((x0 + x1) / 2, (y0 + y1) / 2))))


def mos(cell, kind, w, l, x, y, rotation=0, ng=1):
    """One PCell of SG13_dev, turned by rotation degrees and moved by (x, y)."""
    device = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
    cell.insert(db.DCellInstArray(device.cell_index(), db.DCplxTrans(1, rotation, False, db.DVector(x, y))))
    return device


def snap(value):
    """To the kit's 5 nm grid."""
    return round(value / 0.005) * 0.005


# bit cell tile
#
# Every MOS of the cell stands upright (turned 90 degrees), so that each contact on a row boundary is
# shared with the mirrored neighbour: the bottom boundary holds the BL and BLB contacts, the top one the
# VSS and VDDA contacts. The NWell runs down the middle of the column, and WL is a poly line across the
# tile, contacted at its left end only. Q and QB cross to the other inverter's gate on Metal1 at two
# heights, through poly stubs that hang down from the gates.

TILE_W, TILE_H = 5.60, 1.96
X_PG, X_PD, X_PU = 0.80, 1.45, 2.45
X_WL = 0.30
Y_WL = 0.285
X_STUB = 1.90
Y_Q, Y_QB = TILE_H - 0.92, TILE_H - 1.26
X_MID = TILE_W / 2


def mirror_x(x):
    return TILE_W - x


def upright(cell, kind, w, x, y_source, up=True):
    """A device turned upright, its first contact centred at (x, y_source) and the other above it or below it.
    Under 0.3 um the PCell widens the active to 0.3 um at the contacts, and the channel stays on that centre."""
    centre = max(w, 0.3) / 2
    if up:
        return mos(cell, kind, w, 0.13, x + centre, y_source - 0.15, 90)
    return mos(cell, kind, w, 0.13, x - centre, y_source + 0.15, 270)


def draw_tile():
    tile = layout.create_cell("slice_bitcell")
    h = TILE_H
    for side in (0, 1):
        def sx(x):
            return mirror_x(x) if side else x

        # access, pull-down and pull-up devices
        upright(tile, "nmos", 0.15, sx(X_PG), 0.0)
        upright(tile, "nmos", 0.45, sx(X_PD), h, up=False)
        upright(tile, "pmos", 0.15, sx(X_PU), h, up=False)

        # storage node: PG drain, PD drain, PU drain
        vwire(tile, "m1", sx(X_PD), 0.49, h - 0.43, 0.16)
        hwire(tile, "m1", min(sx(X_PG), sx(X_PD)) - 0.13, max(sx(X_PG), sx(X_PD)) + 0.08, 0.57, 0.16)
        rect(tile, "m1", sx(X_PD), h - 0.65, sx(X_PU), h - 0.43)

        # inverter gate: PD and PU poly joined, with a stub down to the cross-coupling contact
        rect(tile, "poly", sx(X_PD + 0.325), h - 0.35, sx(X_PU - 0.25), h - 0.19)
        y_stub = Y_QB if side == 0 else Y_Q
        rect(tile, "poly", sx(X_STUB - 0.065), h - 0.35, sx(X_STUB + 0.065), y_stub)
        poly_contact(tile, sx(X_STUB), y_stub, pad=False)

        # shared contacts on the boundaries
        via1(tile, sx(X_PG), 0.0)
        rect(tile, "m1", sx(X_PG) - 0.145, -0.16, sx(X_PG) + 0.145, 0.16)
        rect(tile, "m1", sx(X_PD - 0.225), h - 0.145, sx(X_PD + 0.225), h + 0.145)
        stack(tile, sx(X_PD), h)

    # cross-coupling: Q to the right inverter's gate, QB to the left one's
    hwire(tile, "m1", X_PD - 0.08, mirror_x(X_STUB) + 0.08, Y_Q, 0.16)
    hwire(tile, "m1", X_STUB - 0.08, mirror_x(X_PD) + 0.08, Y_QB, 0.16)

    # VDDA bar between the two pull-ups, under one pSD so that the two implants leave no notch
    rect(tile, "psd", X_PU - 0.375, h - 0.90, mirror_x(X_PU) + 0.375, h)
    rect(tile, "m1", X_PU - 0.13, h - 0.145, mirror_x(X_PU) + 0.13, h + 0.145)
    stack(tile, X_MID, h)

    # word line
    rect(tile, "poly", X_WL, Y_WL - 0.065, mirror_x(X_PG) + 0.255, Y_WL + 0.065)
    poly_contact(tile, X_WL, Y_WL)

    # NWell of the pull-ups, continued through every row
    rect(tile, "nwell", X_PU - 0.46, 0.0, mirror_x(X_PU) + 0.46, h)
    return tile


TIE_H = 1.20


def draw_tie_row(cell, y):
    """Substrate ties under the pull-downs and a well tie in the NWell, between two BL boundaries."""
    for side in (0, 1):
        x0, x1 = (0.30, 1.75) if side == 0 else (mirror_x(1.75), mirror_x(0.30))
        rect(cell, "activ", x0, y + 0.42, x1, y + 0.78)
        rect(cell, "psd", x0 - 0.03, y + 0.39, x1 + 0.03, y + 0.81)
        contacts(cell, x0, x1, y + 0.60)
        rect(cell, "m1", x0, y + 0.45, x1, y + 0.75)
        x = X_PD if side == 0 else mirror_x(X_PD)
        stack(cell, x, y + 0.60)
    x0, x1 = X_PU - 0.46 + 0.24, mirror_x(X_PU) + 0.46 - 0.24
    rect(cell, "activ", x0, y + 0.42, x1, y + 0.78)
    contacts(cell, x0, x1, y + 0.60)
    rect(cell, "m1", x0, y + 0.45, x1, y + 0.75)
    stack(cell, X_MID, y + 0.60)
    rect(cell, "nwell", X_PU - 0.46, y, mirror_x(X_PU) + 0.46, y + TIE_H)


def contacts(cell, x0, x1, y):
    """A row of contacts along an active strip, 0.07 inside its ends."""
    count = int((x1 - x0 - 0.14 + 0.18) // 0.34)
    start = snap((x0 + x1) / 2 - (count * 0.34 - 0.18) / 2)
    for i in range(count):
        rect(cell, "cont", start + i * 0.34, y - 0.08, start + i * 0.34 + 0.16, y + 0.08)


def draw_array(top):
    """16 rows from y 0 up, with tie rows below row 0, between rows 7 and 8 and above row 15."""
    tile = draw_tile()
    y = 0.0
    draw_tie_row(top, y)
    y += TIE_H
    rows = []
    for row in range(16):
        if row == 8:
            draw_tie_row(top, y)
            y += TIE_H
        if row % 2 == 0:
            top.insert(db.DCellInstArray(tile.cell_index(), db.DTrans(db.DVector(0, y))))
            rows.append((y, 1))
        else:
            top.insert(db.DCellInstArray(tile.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(0, y + TILE_H))))
            rows.append((y + TILE_H, -1))
        y += TILE_H
    draw_tie_row(top, y)
    y += TIE_H

    # word line pins on the contact pads
    for row, (base, sign) in enumerate(rows):
        yw = base + sign * Y_WL
        pin(top, "m1", f"WL{row}", X_WL - 0.15, yw - 0.15, X_WL + 0.15, yw + 0.15)

    # bitlines, and VSS and VDDA on Metal3 straps 0.5 um wide
    for x in (X_PG, mirror_x(X_PG)):
        vwire(top, "m2", x, 0.0, y, 0.20)
    for x in (X_PD, mirror_x(X_PD), X_MID):
        vwire(top, "m3", x, 0.0, y, 0.50)
    pin(top, "m3", "VDDA", X_MID - 0.25, y - 1.0, X_MID + 0.25, y - 0.5)
    pin(top, "m2", "BL", X_PG - 0.10, y - 1.0, X_PG + 0.10, y - 0.5)
    pin(top, "m2", "BLB", mirror_x(X_PG) - 0.10, y - 1.0, mirror_x(X_PG) + 0.10, y - 0.5)
    return y

# periphery
#
# The periphery is two column pitches wide (x -2.45 to 8.05) and hangs below the array. Supplies come down
# Metal3 spines 0.5 um wide on both sides, VSS outside VDD, and each row of ties feeds them through stacks.


def flat(cell, kind, w, l, x_left, y_top, ng=1):
    """A device lying flat, gates vertical, with the top left corner of its active at (x_left, y_top)."""
    return mos(cell, kind, w, l, x_left, y_top - w / ng, ng=ng)


def strap(cell, x, y0, y1):
    vwire(cell, "m1", x, y0, y1, 0.16)


def gate_line(cell, x, y0, y1, length):
    vwire(cell, "poly", x, y0, y1, length)


def tie(cell, kind, x0, x1, y, via_at=()):
    """A tie strip 0.36 um high centred on y, with its Metal1 rail and stacks up to Metal3."""
    rect(cell, "activ", x0, y - 0.18, x1, y + 0.18)
    if kind == "p":
        rect(cell, "psd", x0 - 0.03, y - 0.21, x1 + 0.03, y + 0.21)
    contacts(cell, x0, x1, y)
    reach = [x0, x1] + [x + sign * 0.145 for x in via_at for sign in (-1, 1)]
    rect(cell, "m1", min(reach), y - 0.14, max(reach), y + 0.14)
    for x in via_at:
        stack(cell, x, y)


X_VSS_SPINE = (-2.2, 7.8)
X_VDD_SPINE = (-1.4, 7.0)
X_PCH = -0.6
X_SBL = 0.15
X_WBL = 1.31
Y_A, Y_C, Y_B = -3.05, -4.65, -7.60


def draw_bitline_rows(top):
    """Precharge and equalizer, read mux, SBL precharge (one NWell), then the write mux."""
    mid = X_MID

    # VSS bar under the array, joining its straps to the spines
    rect(top, "m3", X_VSS_SPINE[0] - 0.25, -0.9, X_VSS_SPINE[1] + 0.25, -0.4)
    for x in (X_PD, mirror_x(X_PD)):
        vwire(top, "m3", x, -0.9, 0.0, 0.50)

    # NWell with a well tie along its top and its bottom
    # It starts 1.9 um below the array's NWell, which is on VDDA: wells on two nets need 1.8 um (NW.b1).
    rect(top, "nwell", -2.0, Y_C - 2.19, 7.6, -1.9)
    tie(top, "n", -1.76, 7.36, -2.32, via_at=X_VDD_SPINE)
    tie(top, "n", -1.76, 7.36, Y_C - 1.77, via_at=X_VDD_SPINE)

    # row A: bitline precharge XPL, XEQ, XPR
    flat(top, "pmos", 0.5, 0.13, 0.65, Y_A)
    flat(top, "pmos", 0.3, 0.13, mid - 0.405, Y_A)
    flat(top, "pmos", 0.5, 0.13, mirror_x(0.65) - 0.81, Y_A)
    rect(top, "poly", 0.25, Y_A + 0.10, mirror_x(1.055) + 0.065, Y_A + 0.23)
    poly_contact(top, 0.25, Y_A + 0.165)
    hwire(top, "m1", X_PCH, 0.25, Y_A + 0.165, 0.16)
    via1(top, X_PCH, Y_A + 0.165)
    for x in (1.31, mirror_x(1.31)):
        strap(top, x, Y_A, -2.32)
    for x in (0.80, 2.545):
        strap(top, x, Y_A - 0.88, Y_A - 0.2)
    for x in (mirror_x(0.80), mirror_x(2.545)):
        strap(top, x, Y_A - 0.88, Y_A - 0.2)
    hwire(top, "m1", 0.72, 2.625, Y_A - 0.80, 0.16)
    hwire(top, "m1", mirror_x(2.625), mirror_x(0.72), Y_A - 0.80, 0.16)
    via1(top, 0.80, Y_A - 0.80)
    via1(top, mirror_x(0.80), Y_A - 0.80)

    # row C: SBL precharge XPL, XEQ, XPR at the ends and the middle, read mux XRL, XRR between them
    # The PCH_N poly runs above the RSEL_N gate ends, and the RSEL_N poly below the PCH_N ones.
    flat(top, "pmos", 0.5, 0.13, -0.51, Y_C)
    flat(top, "pmos", 0.6, 0.13, 0.65, Y_C)
    flat(top, "pmos", 0.3, 0.13, mid - 0.405, Y_C)
    flat(top, "pmos", 0.6, 0.13, mirror_x(0.65) - 0.81, Y_C)
    flat(top, "pmos", 0.5, 0.13, mirror_x(-0.51) - 0.81, Y_C)
    for x in (-0.105, mid, mirror_x(-0.105)):
        gate_line(top, x, Y_C + 0.10, Y_C + 0.49, 0.13)
    rect(top, "poly", -0.9, Y_C + 0.36, mirror_x(-0.105) + 0.065, Y_C + 0.49)
    poly_contact(top, -0.9, Y_C + 0.425)
    rect(top, "m1", -1.05, Y_C + 0.275, X_PCH + 0.145, Y_C + 0.575)
    via1(top, X_PCH, Y_C + 0.425)
    vwire(top, "m2", X_PCH, Y_C + 0.425, Y_A + 0.165, 0.20)
    pin(top, "m2", "PCH_N", X_PCH - 0.10, Y_C + 0.8, X_PCH + 0.10, Y_C + 1.2)

    for x in (1.055, mirror_x(1.055)):
        gate_line(top, x, Y_C - 0.92, Y_C - 0.7, 0.13)
    rect(top, "poly", 1.055 - 0.065, Y_C - 0.92, mirror_x(1.055) + 0.065, Y_C - 0.79)
    gate_line(top, mid, Y_C - 1.30, Y_C - 0.85, 0.13)
    poly_contact(top, mid, Y_C - 1.30)
    pin(top, "m1", "RSEL_N", mid - 0.15, Y_C - 1.45, mid + 0.15, Y_C - 1.15)

    for x in (0.15, 1.31, 2.545):
        strap(top, x, Y_C - 0.94, Y_C - 0.2)
        strap(top, mirror_x(x), Y_C - 0.94, Y_C - 0.2)
    hwire(top, "m1", 0.07, 2.625, Y_C - 0.86, 0.16)
    hwire(top, "m1", mirror_x(2.625), mirror_x(0.07), Y_C - 0.86, 0.16)
    for x in (-0.36, mirror_x(-0.36)):
        strap(top, x, Y_C - 1.77, Y_C)
    via1(top, 0.80, Y_C - 0.30)
    via1(top, mirror_x(0.80), Y_C - 0.30)
    via1(top, X_SBL, Y_C - 0.86)
    via1(top, mirror_x(X_SBL), Y_C - 0.86)

    # row B: write mux XWL, XWR, two fingers each, the bitline on the outer ones right under its Metal2
    flat(top, "nmos", 5.0, 0.13, 0.65, Y_B, ng=2)
    flat(top, "nmos", 5.0, 0.13, mirror_x(0.65) - 1.32, Y_B, ng=2)
    for x0, x1 in ((0.80, 1.82), (mirror_x(1.82), mirror_x(0.80))):
        strap(top, x0, Y_B - 0.3, Y_B + 0.43)
        strap(top, x1, Y_B - 0.3, Y_B + 0.43)
        hwire(top, "m1", x0 - 0.08, x1 + 0.08, Y_B + 0.35, 0.16)
    via1(top, 0.80, Y_B + 0.35)
    via1(top, mirror_x(0.80), Y_B + 0.35)
    for x in (X_WBL, mirror_x(X_WBL)):
        strap(top, x, Y_B - 3.1, Y_B - 2.3)
        via1(top, x, Y_B - 3.1)
    for x in (1.055, 1.565, mirror_x(1.565), mirror_x(1.055)):
        gate_line(top, x, Y_B - 2.8, Y_B - 2.6, 0.13)
    rect(top, "poly", 0.99, Y_B - 2.8, mirror_x(0.99), Y_B - 2.67)
    gate_line(top, mid, Y_B - 3.25, Y_B - 2.7, 0.13)
    poly_contact(top, mid, Y_B - 3.25)
    pin(top, "m1", "WSEL", mid - 0.15, Y_B - 3.40, mid + 0.15, Y_B - 3.10)

    # bitlines down to the write mux, and a substrate tie under it
    for x in (X_PG, mirror_x(X_PG)):
        vwire(top, "m2", x, Y_B + 0.35, 0.0, 0.20)
    tie(top, "p", -1.9, 7.5, Y_B - 3.9, via_at=X_VSS_SPINE)


# sense amplifier
#
# The right half is the mirror image of the left about the column's centre line, devices and wires alike,
# so that SBL, SBLB, XL, XR, OUT and OUTB each see the same neighbours as their partner: SBL and SBLB float
# while the amplifier decides, and a few aF more from one of them to a node that swings gives millivolts
# of offset. Only the cross-coupling breaks the mirror: OUT runs on Metal2 0.5 um below OUTB, over the
# same length. Dummy poly stands at both ends of the NMOS pairs, tied to VSS.

X_WBL_RUN = -0.7
X_SBL_RUN = -0.5
Y_SA = -12.0
Y_RESET, Y_PCROSS, Y_NCROSS, Y_INPUT = -13.2, -14.2, -17.3, -21.1


def flat_pair(cell, kind, w, l, x_left, y_top, ng=1):
    """A device lying flat with its active's left edge at x_left, and its mirror image on the right."""
    device = flat(cell, kind, w, l, x_left, y_top, ng)
    width = device.dbbox_per_layer(layer("activ")).width()
    flat(cell, kind, w, l, snap(mirror_x(x_left) - width), y_top, ng)


def sides():
    """The left half's x as it is, and the right half's mirrored."""
    return (lambda x: x), mirror_x


def draw_sense_amp(top):
    mid = X_MID

    # NWell of the PMOS, tied along its top
    rect(top, "nwell", -1.8, -16.2, 7.4, Y_SA)
    tie(top, "n", -1.16, 6.76, Y_SA - 0.42, via_at=X_VDD_SPINE)

    # reset devices XRXL, XROL and their mirror images XRXR, XROR, gates joined for SAE in the middle
    flat_pair(top, "pmos", 0.3, 0.13, -0.12, Y_RESET)
    flat_pair(top, "pmos", 0.4, 0.13, 0.99, Y_RESET)
    for sx in sides():
        for x in (0.285, 1.395):
            gate_line(top, sx(x), Y_RESET + 0.10, Y_RESET + 0.28, 0.13)
        for x in (0.54, 1.14):
            strap(top, sx(x), Y_RESET - 0.2, Y_SA - 0.42)
        stack(top, sx(0.03), Y_RESET - 0.15)
        rect(top, "m1", sx(0.03) - 0.145, Y_RESET - 0.35, sx(0.03) + 0.145, Y_RESET + 0.05)
    rect(top, "poly", 0.285 - 0.065, Y_RESET + 0.15, mirror_x(0.285) + 0.065, Y_RESET + 0.28)
    poly_contact(top, mid, Y_RESET + 0.215)
    stack(top, mid, Y_RESET + 0.215)
    rect(top, "psd", -0.30, Y_RESET - 0.75, mirror_x(-0.30), Y_RESET + 0.23)

    # cross-coupled PMOS, drains under the OUTB and OUT resets
    flat_pair(top, "pmos", 1.5, 0.15, 0.97, Y_PCROSS)
    for sx in sides():
        strap(top, sx(1.65), Y_PCROSS - 0.3, Y_RESET - 0.2)
        strap(top, sx(1.12), Y_PCROSS - 0.3, Y_RESET - 0.2)

    # cross-coupled NMOS and input pair, dummy poly at both ends
    flat_pair(top, "nmos", 3.0, 0.30, 0.82, Y_NCROSS)
    flat_pair(top, "nmos", 4.0, 0.18, 0.88, Y_INPUT)
    for sx in sides():
        gate_line(top, sx(0.52), Y_NCROSS - 3.18, Y_NCROSS + 0.18, 0.30)
        gate_line(top, sx(0.67), Y_INPUT - 4.18, Y_INPUT + 0.18, 0.18)

    # dummy gates to VSS, each by a contact on its outer side and Metal1 out to the VSS spine
    for x_contact, y_contact in ((0.44, Y_NCROSS - 2.9), (0.55, Y_INPUT - 4.03)):
        for x, x_spine in ((x_contact, X_VSS_SPINE[0]), (mirror_x(x_contact), X_VSS_SPINE[1])):
            poly_contact(top, x, y_contact)
            hwire(top, "m1", min(x, x_spine), max(x, x_spine), y_contact, 0.16)
            stack(top, x_spine, y_contact)

    # gates of the cross-coupled PMOS and NMOS joined across the well edge, drains joined on Metal1
    for sx in sides():
        rect(top, "poly", sx(1.16), Y_NCROSS + 0.1, sx(1.46), Y_PCROSS - 1.6)
        strap(top, sx(1.65), Y_NCROSS - 0.3, Y_PCROSS - 1.2)

    # OUT from the right drains to the left gates, OUTB from the left drains to the right gates
    y_out, y_outb = Y_NCROSS + 0.6, Y_NCROSS + 1.1
    for x_drain, x_gate, x_contact, y in ((mirror_x(1.65), 1.16, 0.70, y_out),
                                          (1.65, mirror_x(1.16), mirror_x(0.70), y_outb)):
        rect(top, "poly", min(x_gate, x_contact), y - 0.065, max(x_gate, x_contact), y + 0.065)
        poly_contact(top, x_contact, y)
        via1(top, x_contact, y)
        via1(top, x_drain, y)
        hwire(top, "m2", min(x_drain, x_contact), max(x_drain, x_contact), y, 0.20)

    # XL and XR between the cross-coupled pair and the input pair, reset drains brought down on Metal3
    y_x = Y_NCROSS - 3.0 - 0.4
    for sx in sides():
        strap(top, sx(0.97), y_x - 0.08, Y_NCROSS - 2.8)
        strap(top, sx(1.59), Y_INPUT - 0.2, y_x + 0.08)
        hwire(top, "m1", sx(0.03 - 0.145), sx(1.59 + 0.08), y_x, 0.16)
        stack(top, sx(0.03), y_x)
        vwire(top, "m3", sx(0.03), y_x, Y_RESET - 0.15, 0.20)

    # input gates out to the sides, SBL and SBLB down the outside
    y_in = Y_INPUT - 4.0 - 0.55
    for x_gate, x_contact, x_run, x_line in ((1.31, 0.20, X_SBL_RUN, X_SBL),
                                              (mirror_x(1.31), mirror_x(0.20), mirror_x(X_SBL_RUN), mirror_x(X_SBL))):
        gate_line(top, x_gate, y_in - 0.065, Y_INPUT - 3.9, 0.18)
        rect(top, "poly", min(x_gate, x_contact), y_in - 0.065, max(x_gate, x_contact), y_in + 0.065)
        poly_contact(top, x_contact, y_in)
        via1(top, x_contact, y_in)
        hwire(top, "m2", min(x_contact, x_run) - 0.1, max(x_contact, x_run) + 0.1, y_in, 0.20)
        vwire(top, "m2", x_run, y_in, -11.0, 0.20)
        hwire(top, "m2", min(x_run, x_line) - 0.1, max(x_run, x_line) + 0.1, -11.0, 0.20)
        vwire(top, "m2", x_line, -11.0, Y_C - 0.86, 0.20)

    pin(top, "m2", "SBL", X_SBL_RUN - 0.1, -20.0, X_SBL_RUN + 0.1, -19.5)
    pin(top, "m2", "SBLB", mirror_x(X_SBL_RUN) - 0.1, -20.0, mirror_x(X_SBL_RUN) + 0.1, -19.5)

    # tail, centred under the input pair, two fingers with TAIL in the middle
    y_tail = y_in - 0.55
    flat(top, "nmos", 2.0, 0.13, mid - 0.66, y_tail - 0.3, ng=2)
    for sx in sides():
        strap(top, sx(1.03), y_tail - 0.08, Y_INPUT - 3.8)
    hwire(top, "m1", 1.03 - 0.08, mirror_x(1.03) + 0.08, y_tail, 0.16)
    strap(top, mid, y_tail - 0.5, y_tail)
    y_vss = y_tail - 0.3 - 1.0 - 1.05
    for x in (mid - 0.51, mid + 0.51):
        strap(top, x, y_vss, y_tail - 1.0)
    for x in (mid - 0.255, mid + 0.255):
        gate_line(top, x, y_tail - 1.6, y_tail - 1.2, 0.13)
    rect(top, "poly", mid - 0.32, y_tail - 1.85, mid + 0.32, y_tail - 1.45)
    poly_contact(top, mid, y_tail - 1.7)
    tie(top, "p", -1.9, 7.5, y_vss, via_at=X_VSS_SPINE)

    # SAE up the centre line on Metal3 to the reset gates
    stack(top, mid, y_tail - 1.7)
    vwire(top, "m3", mid, y_tail - 1.7, Y_RESET + 0.215, 0.20)

    # pins
    pin(top, "m2", "OUT", mirror_x(1.65) - 0.1, y_out - 0.1, mirror_x(1.65) + 0.1, y_out + 0.1)
    pin(top, "m2", "OUTB", 1.65 - 0.1, y_outb - 0.1, 1.65 + 0.1, y_outb + 0.1)
    pin(top, "m3", "SAE", mid - 0.1, Y_RESET - 1.0, mid + 0.1, Y_RESET - 0.5)
    return y_vss


# write driver

Y_DRIVE, Y_PULL, Y_HOLD = -30.0, -34.9, -42.2


def draw_write_driver(top):
    mid = X_MID

    # data pull-downs XD0 (WBL) and XD1 (WBLB), two fingers each with the bitline in the middle
    flat(top, "nmos", 8.0, 0.13, 0.40, Y_DRIVE, ng=2)
    flat(top, "nmos", 8.0, 0.13, mirror_x(0.40) - 1.32, Y_DRIVE, ng=2)
    rect(top, "poly", -0.10, Y_DRIVE + 0.10, 1.38, Y_DRIVE + 0.23)
    poly_contact(top, -0.10, Y_DRIVE + 0.165)
    stack(top, -0.10, Y_DRIVE + 0.165)
    rect(top, "poly", mirror_x(1.38), Y_DRIVE + 0.10, 5.70, Y_DRIVE + 0.23)
    poly_contact(top, 5.70, Y_DRIVE + 0.165)
    stack(top, 5.70, Y_DRIVE + 0.165)
    for x, x_run in ((1.06, X_WBL_RUN), (mirror_x(1.06), mirror_x(X_WBL_RUN))):
        strap(top, x, Y_DRIVE - 0.3, -29.05)
        stack(top, x, -29.05)
        hwire(top, "m3", min(x, x_run) - 0.1, max(x, x_run) + 0.1, -29.05, 0.20)

    # shared tail node and its switch XT, two fingers with VSS in the middle
    y_tail = Y_DRIVE - 4.5
    for x in (0.55, 1.57, mirror_x(1.57), mirror_x(0.55)):
        strap(top, x, y_tail - 0.08, Y_DRIVE - 3.8)
    hwire(top, "m1", 0.47, mirror_x(0.47), y_tail, 0.16)
    flat(top, "nmos", 10.0, 0.13, mid - 0.66, Y_PULL, ng=2)
    for x in (mid - 0.51, mid + 0.51):
        strap(top, x, Y_PULL - 0.2, y_tail + 0.08)
    y_vss = Y_PULL - 5.0 - 1.3
    strap(top, mid, y_vss, Y_PULL - 4.8)
    for x in (mid - 0.255, mid + 0.255):
        gate_line(top, x, Y_PULL - 5.3, Y_PULL - 5.1, 0.13)
    rect(top, "poly", 1.835, Y_PULL - 5.3, mid + 0.32, Y_PULL - 5.17)
    gate_line(top, 1.90, Y_PULL - 5.7, Y_PULL - 5.2, 0.13)
    poly_contact(top, 1.90, Y_PULL - 5.7)
    via1(top, 1.90, Y_PULL - 5.7)
    tie(top, "p", -1.9, 7.5, y_vss, via_at=X_VSS_SPINE)

    # inverter for DB: XIN beside XT, XIP in the well below
    flat(top, "nmos", 0.6, 0.13, 4.30, Y_PULL - 0.1)
    strap(top, 4.45, Y_PULL - 1.8, Y_PULL - 0.5)
    stack(top, 4.45, Y_PULL - 1.7)
    strap(top, 4.96, y_vss, Y_PULL - 0.5)
    gate_line(top, 4.705, Y_PULL - 2.3, Y_PULL - 0.7, 0.13)
    rect(top, "poly", 4.64, Y_PULL - 2.365, 5.70, Y_PULL - 2.235)
    poly_contact(top, 5.70, Y_PULL - 2.3)
    stack(top, 5.70, Y_PULL - 2.3)

    # hold PMOS XHL, XHR and the inverter's XIP
    rect(top, "nwell", -1.8, Y_HOLD - 2.82, 7.4, Y_HOLD + 0.5)
    flat(top, "pmos", 0.3, 0.13, -0.80, Y_HOLD)
    flat(top, "pmos", 0.3, 0.13, mirror_x(-0.80) - 0.81, Y_HOLD)
    flat(top, "pmos", 3.0, 0.13, mid - 0.66, Y_HOLD, ng=2)
    y_vdd = Y_HOLD - 2.4
    tie(top, "n", -1.16, 6.76, y_vdd, via_at=X_VDD_SPINE)
    for x in (-0.14, mid - 0.51, mid + 0.51, mirror_x(-0.14)):
        strap(top, x, y_vdd, Y_HOLD - 0.1)
    for x, x_run in ((-0.65, X_WBL_RUN), (mirror_x(-0.65), mirror_x(X_WBL_RUN))):
        strap(top, x, Y_HOLD - 0.8, Y_HOLD - 0.1)
        stack(top, x, Y_HOLD - 0.8)
        hwire(top, "m3", min(x, x_run) - 0.1, max(x, x_run) + 0.1, Y_HOLD - 0.8, 0.20)
    for x in (-0.395, mirror_x(-0.395)):
        gate_line(top, x, Y_HOLD + 0.5, Y_HOLD + 0.1, 0.13)
        poly_contact(top, x, Y_HOLD + 0.5)
        via1(top, x, Y_HOLD + 0.5)
    hwire(top, "m2", -0.495, mirror_x(-0.495), Y_HOLD + 0.5, 0.20)
    vwire(top, "m2", 1.90, Y_HOLD + 0.5, Y_PULL - 5.7, 0.20)
    strap(top, mid, Y_HOLD - 0.75, Y_HOLD - 0.2)
    stack(top, mid, Y_HOLD - 0.75)
    for x in (mid - 0.255, mid + 0.255):
        gate_line(top, x, Y_HOLD - 1.85, Y_HOLD - 1.6, 0.13)
    rect(top, "poly", mid - 0.32, Y_HOLD - 2.0, mid + 0.32, Y_HOLD - 1.7)
    poly_contact(top, mid, Y_HOLD - 1.85)
    via1(top, mid, Y_HOLD - 1.85)
    hwire(top, "m2", mid - 0.1, 5.80, Y_HOLD - 1.85, 0.20)
    via2(top, 5.70, Y_HOLD - 1.85)

    # D on Metal3 at x 5.7, DB on Metal3 at the centre line
    vwire(top, "m3", 5.70, Y_HOLD - 1.85, Y_DRIVE + 0.165, 0.20)
    vwire(top, "m3", mid, Y_HOLD - 0.75, Y_DRIVE + 0.165, 0.20)
    hwire(top, "m3", -0.20, mid + 0.1, Y_DRIVE + 0.165, 0.20)
    hwire(top, "m3", mid - 0.1, 4.55, Y_PULL - 1.7, 0.20)

    # write bitlines from the mux down the outside, on Metal3, which the sense amplifier leaves free
    for x, x_run in ((X_WBL, X_WBL_RUN), (mirror_x(X_WBL), mirror_x(X_WBL_RUN))):
        stack(top, x, Y_B - 3.1)
        hwire(top, "m3", min(x, x_run) - 0.1, max(x, x_run) + 0.1, Y_B - 3.1, 0.20)
        vwire(top, "m3", x_run, Y_HOLD - 0.8, Y_B - 3.1, 0.20)

    pin(top, "m3", "D", 5.60, Y_PULL - 3.5, 5.80, Y_PULL - 3.0)
    pin(top, "m2", "WPULSE", 1.80, Y_PULL - 6.6, 2.00, Y_PULL - 6.1)
    pin(top, "m3", "WBL", X_WBL_RUN - 0.1, -20.0, X_WBL_RUN + 0.1, -19.5)
    pin(top, "m3", "WBLB", mirror_x(X_WBL_RUN) - 0.1, -20.0, mirror_x(X_WBL_RUN) + 0.1, -19.5)
    return y_vss, y_vdd


def draw_spines(top, y_vss, y_vdd):
    """Supply spines on Metal3 down both sides; 0.5 um wide, so the wide-line spacing applies beside them."""
    for x in X_VSS_SPINE:
        vwire(top, "m3", x, y_vss - 0.145, -0.4, 0.50)
    for x in X_VDD_SPINE:
        vwire(top, "m3", x, y_vdd - 0.145, -2.32 + 0.145, 0.50)
    pin(top, "m3", "VSS", X_VSS_SPINE[0] - 0.25, -5.0, X_VSS_SPINE[0] + 0.25, -4.0)
    pin(top, "m3", "VDD", X_VDD_SPINE[0] - 0.25, -5.0, X_VDD_SPINE[0] + 0.25, -4.0)


def draw_periphery(top):
    draw_bitline_rows(top)
    draw_sense_amp(top)
    draw_spines(top, *draw_write_driver(top))


def main():
    output = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else OUTPUT
    top = layout.create_cell("slice")
    draw_array(top)
    draw_periphery(top)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
