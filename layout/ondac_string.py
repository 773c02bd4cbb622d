#!/usr/bin/env python3
# ==========================================================================
# ondac_string.py    folded rhigh reference string with S_top
# ==========================================================================
"""Draws cell ondac_string on the kit's SG13_dev PCells.

    $PYTHON_EXE layout/ondac_string.py build/gds/ondac_string.gds

Units are placed as the placement plan in ip/ondac_string.spice orders them.
Coordinates are in um, with the origin at the lower left of the first dummy's
resistor body.
"""
import os
import sys

# --------------------------------------------------------------------------
# Placement
# --------------------------------------------------------------------------
ROW_ORDER = [2, 7, 0, 6, 1, 5, 3, 4]
ROWS      = 8
PER_ROW   = 8
UNITS     = ROWS * PER_ROW

# rhigh w 1u l 1.5u: body 1.0 x 1.5, heads 0.43 beyond it, implants 0.61.
# These pitches make the implants of neighbours abut, with 0.36 of poly space.
UNIT_W  = 1.0
UNIT_L  = 1.5
PITCH_X = 1.36
PITCH_Y = 2.72


def unit_site(k):
    """(row, column) of unit k; columns 0 and PER_ROW + 1 hold the dummies."""
    index, position = divmod(k, PER_ROW)
    column = 1 + position if index % 2 == 0 else PER_ROW - position
    return ROW_ORDER[index], column


def placement():
    """Centre (x, y) of the resistor body of every unit, in string order."""
    centres = []
    for k in range(UNITS):
        row, column = unit_site(k)
        centres.append((column * PITCH_X + UNIT_W / 2, row * PITCH_Y + UNIT_L / 2))
    return centres


# --------------------------------------------------------------------------
# Layers (sg13g2.lyp)
# --------------------------------------------------------------------------
LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Via2": (29, 0), "Metal3": (30, 0),
}

# Pad of an rhigh head, from the body's lower left
PAD_X   = (0.02, 0.98)
PAD_LOW = (-0.41, -0.15)
PAD_TOP = (1.65, 1.91)

VIA   = 0.19
WIRE  = 0.26
TRACK = 0.30


def build(path):
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
    sys.path[:0] = [pdk, os.path.join(pdk, "pycell4klayout-api/source/python")]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ondac_string")
    layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

    # Everything lands on the 5 nm drawing grid.
    def snap(value):
        return round(value / 0.005) * 0.005

    def box(name, x1, y1, x2, y2):
        x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
        top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(cell, x, y):
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))

    def label(name, metal, x, y):
        top.shapes(layer[metal]).insert(db.DText(name, db.DTrans(snap(x), snap(y))))

    def via(name, x, y):
        half = VIA / 2
        box(name, x - half, y - half, x + half, y + half)

    # The kit's PCells are built one after another, never in parallel.
    unit   = layout.create_cell("rhigh", "SG13_dev", {"w": "1u", "l": "1.5u"})
    switch = layout.create_cell("pmos", "SG13_dev", {"w": "24u", "l": "0.13u", "ng": "4"})
    ptap   = layout.create_cell("ptap1", "SG13_dev", {})
    ntap   = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})

    def pad(row, column, end):
        """Centre of a head's pad."""
        pad_y = PAD_TOP if end == "top" else PAD_LOW
        return column * PITCH_X + sum(PAD_X) / 2, row * PITCH_Y + sum(pad_y) / 2

    # ----------------------------------------------------------------------
    # Resistor array
    # ----------------------------------------------------------------------
    for row in range(ROWS):
        for column in range(PER_ROW + 2):
            place(unit, column * PITCH_X, row * PITCH_Y)

    left_x  = -0.2
    right_x = (PER_ROW + 1) * PITCH_X + UNIT_W + 0.2
    low_y   = -0.61
    high_y  = (ROWS - 1) * PITCH_Y + 2.11

    # Series straps: unit k and k + 1 share their top head when k is even
    # in its row, their bottom head when it is odd. Every row therefore
    # starts and ends on a bottom head.
    for k in range(UNITS - 1):
        if (k + 1) % PER_ROW == 0:
            continue
        row, column = unit_site(k)
        _, other = unit_site(k + 1)
        pad_y = PAD_TOP if k % 2 == 0 else PAD_LOW
        x1 = min(column, other) * PITCH_X + PAD_X[0]
        x2 = max(column, other) * PITCH_X + PAD_X[1]
        y1, y2 = row * PITCH_Y + pad_y[0], row * PITCH_Y + pad_y[1]
        box("Metal1", x1, y1, x2, y2)
        box("Metal1.pin", x1, y1, x2, y2)
        label(f"t{k + 1}", "Metal1.pin", (x1 + x2) / 2, (y1 + y2) / 2)

    # ----------------------------------------------------------------------
    # Substrate ring on vss, with the dummies tied to it
    # ----------------------------------------------------------------------
    # Taps keep 0.4 um of P+ implant clear of the resistors' nSD.
    tap = 0.78
    tap_left  = left_x - 0.43 - tap
    tap_right = right_x + 0.43
    tap_low   = low_y - 0.43 - tap
    tap_high  = high_y + 0.43
    ring = 0.64

    for row in range(ROWS):
        y = row * PITCH_Y + UNIT_L / 2 - tap / 2
        place(ptap, tap_left, y)
        place(ptap, tap_right, y)
    columns = 5
    for index in range(columns + 1):
        x = tap_left + index * (tap_right - tap_left) / columns
        place(ptap, x, tap_low)
        place(ptap, x, tap_high)

    inset = (tap - ring) / 2
    box("Metal1", tap_left + inset, tap_low + inset, tap_left + tap - inset, tap_high + tap - inset)
    box("Metal1", tap_right + inset, tap_low + inset, tap_right + tap - inset, tap_high + tap - inset)
    box("Metal1", tap_left + inset, tap_low + inset, tap_right + tap - inset, tap_low + tap - inset)
    box("Metal1", tap_left + inset, tap_high + inset, tap_right + tap - inset, tap_high + tap - inset)
    box("Metal1.pin", tap_left + inset, tap_low + inset, tap_right + tap - inset, tap_low + tap - inset)
    label("vss", "Metal1.pin", (tap_left + tap_right + tap) / 2, tap_low + tap / 2)

    last = PER_ROW + 1
    for row in range(ROWS):
        for pad_y in (PAD_LOW, PAD_TOP):
            y1, y2 = row * PITCH_Y + pad_y[0], row * PITCH_Y + pad_y[1]
            box("Metal1", tap_left + tap - inset, y1, PAD_X[1], y2)
            box("Metal1", last * PITCH_X + PAD_X[0], y1, tap_right + inset, y2)

    # ----------------------------------------------------------------------
    # Row ends: Metal2 stubs out of the array, Metal3 tracks between rows
    # ----------------------------------------------------------------------
    sides = [unit_site(k - 1)[1] for k in range(PER_ROW, UNITS, PER_ROW)]
    track_left  = [tap_left - 0.55 - index * 0.6 for index in range(sides.count(1))]
    track_right = [tap_right + tap + 0.55 + index * 0.6 for index in range(sides.count(PER_ROW))]

    def stub(row, column, x_end):
        """Metal2 from a row end's bottom pad to x_end; returns its y."""
        x, y = pad(row, column, "low")
        via("Via1", x, y)
        reach = VIA / 2 + 0.05
        box("Metal2", x - reach if x_end > x else x + reach, y - WIRE / 2, x_end, y + WIRE / 2)
        return y

    def jump(k, x):
        """Connect the end of unit k - 1 to the start of unit k in another row."""
        row_from, column = unit_site(k - 1)
        row_to, _ = unit_site(k)
        reach = VIA / 2 + 0.05
        x_end = x - reach if column == 1 else x + reach
        y1 = stub(row_from, column, x_end)
        y2 = stub(row_to, column, x_end)
        via("Via2", x, y1)
        via("Via2", x, y2)
        box("Metal3", x - TRACK / 2, min(y1, y2) - reach, x + TRACK / 2, max(y1, y2) + reach)
        label(f"t{k}", "Metal2.pin", x, y1)
        box("Metal2.pin", x - VIA / 2, y1 - WIRE / 2, x + VIA / 2, y1 + WIRE / 2)

    free = {1: list(track_left), PER_ROW: list(track_right)}
    for k in range(PER_ROW, UNITS, PER_ROW):
        _, column = unit_site(k - 1)
        jump(k, free[column].pop(0))

    # vref_lo at the start of unit 0
    row, column = unit_site(0)
    x_end = tap_left - 0.3
    y = stub(row, column, x_end)
    box("Metal2.pin", x_end, y - WIRE / 2, x_end + 0.3, y + WIRE / 2)
    label("vref_lo", "Metal2.pin", x_end + 0.15, y)

    # ----------------------------------------------------------------------
    # S_top, left of the array, with its well tie
    # ----------------------------------------------------------------------
    # The PCell draws four fingers of 6 um over five diffusion strips.
    # Strips 0, 2 and 4 are the source (vref_hi) and 1 and 3 the drain
    # (top), which gives the junction areas of the schematic.
    strips = [0.15, 0.66, 1.17, 1.68, 2.19]
    gates  = [(0.34, 0.47), (0.85, 0.98), (1.36, 1.49), (1.87, 2.0)]
    finger = 6.0
    well   = 2.65
    row, column = unit_site(UNITS - 1)
    top_y = pad(row, column, "low")[1]
    switch_x = track_left[-1] - TRACK / 2 - 1.0 - well
    switch_y = top_y - finger / 2
    place(switch, switch_x, switch_y)

    # drain
    for index in (1, 3):
        x = switch_x + strips[index]
        for y in (switch_y + 1.0, switch_y + 3.0, switch_y + 5.0):
            box("Metal1", x - 0.125, y - 0.145, x + 0.125, y + 0.145)
            via("Via1", x, y)
        box("Metal2", x - WIRE / 2, switch_y + 0.8, x + WIRE / 2, switch_y + 5.2)
    stub(row, column, switch_x + strips[1] - WIRE / 2)
    # top is no port, but a text label keeps its name for the benches' probe.
    label("top", "Metal2.text", switch_x + strips[3], top_y)

    # source
    for index in (0, 2, 4):
        x = switch_x + strips[index]
        box("Metal1", x - 0.08, switch_y - 0.3, x + 0.08, switch_y)
    source = (switch_x + strips[0] - 0.08, switch_y - 0.56, switch_x + strips[4] + 0.08, switch_y - 0.3)
    box("Metal1", *source)
    box("Metal1.pin", *source)
    label("vref_hi", "Metal1.pin", switch_x + strips[2], switch_y - 0.43)

    # gate
    gate_y = switch_y + finger + 0.18
    box("GatPoly", switch_x + gates[0][0] - 0.1, gate_y, switch_x + gates[-1][1] + 0.1, gate_y + 0.36)
    for x1, x2 in gates:
        x = switch_x + (x1 + x2) / 2
        box("Cont", x - 0.08, gate_y + 0.1, x + 0.08, gate_y + 0.26)
    gate = (switch_x + gates[0][0] - 0.1, gate_y + 0.05, switch_x + gates[-1][1] + 0.1, gate_y + 0.31)
    box("Metal1", *gate)
    box("Metal1.pin", *gate)
    label("en_str_b", "Metal1.pin", switch_x + strips[2], gate_y + 0.18)

    # body, with an ntap1 of 1 um (NBL.a) in one well with the device
    tie_x, tie_y = switch_x - 2.0, switch_y + finger / 2 - 0.5
    place(ntap, tie_x, tie_y)
    box("NWell", tie_x - 0.24, switch_y - 0.31, switch_x + well, switch_y + finger + 0.31)
    box("Metal1.pin", tie_x + 0.08, tie_y + 0.08, tie_x + 0.92, tie_y + 0.92)
    label("vdd", "Metal1.pin", tie_x + 0.5, tie_y + 0.5)

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    return top.dbbox()


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: ondac_string.py OUT.gds")
    size = build(sys.argv[1])
    print(f"ondac_string {size.width():.2f} x {size.height():.2f} um")
