import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # registers SG13_dev

GDS = "build/gds/tank_banks.gds"

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Via1": 19,
    "Via2": 29, "Metal3": 30, "NWell": 31, "Via3": 49, "Metal4": 50, "Via4": 66,
    "Metal5": 67, "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134,
}

# floorplan, in um from the mirror axis outward (u) and from the bottom edge (y)
DIFF_U = 3.4
DIFF_PITCH = 5.5       # 4.14 um mim, with TopMetal1 plates 1.64 um apart
CM_PITCH = 3.6

# the two low bits carry larger units, since their switch nodes hold more wiring for each unit
DIFF_SIZE = {0: 4.33, 1: 4.23, 2: 4.14, 3: 4.14, 4: 4.14}
CM_SIZE = {0: 2.19, 1: 2.13, 2: 2.08, 3: 2.08, 4: 2.08}
FIXED_CM = 2.17
FIXED_DM = 17.20
COLUMN_U = 14.6
CM_U = 28.2
RAILS = {"vdd": 19.6, "vbank": 20.6, "vss": 21.6}
RAIL_WIDTH = 0.6
SPINE = (3.9, 6.9)
CHANNEL = 1.6

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tank_banks")
side = 1
pcells = {}


def snap(value):
    return round(value / 0.005) * 0.005


def box(name, u1, y1, u2, y2, purpose=0):
    top.shapes(layout.layer(LAYERS[name], purpose)).insert(db.DBox(side * u1, y1, side * u2, y2))


def label(name, text, u, y, pin=None):
    if pin:
        box(name, *pin, purpose=2)
    purpose = 2 if pin else 25
    top.shapes(layout.layer(LAYERS[name], purpose)).insert(db.DText(text, db.DTrans(side * u, y)))


def place(kind, u, y, rotate=False, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", params)
    local = db.DTrans(db.DTrans.R90 if rotate else db.DTrans.R0, db.DVector(u, y))
    if side < 0:
        local = db.DTrans(db.DTrans.M90) * local
    top.insert(db.DCellInstArray(pcells[key].cell_index(), local))


def stack(bottom, upper, u, y, rows=2):
    place("via_stack", u, y, b_layer=bottom, t_layer=upper, vn_columns=1, vn_rows=rows)

    # the kit's stack leaves its middle pads under the minimum metal area
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    half = (0.15, 0.35) if rows == 2 else (0.2, 0.2)
    for name in metals[metals.index(bottom) + 1:metals.index(upper)]:
        box(name, u - half[0], y - half[1], u + half[0], y + half[1])


def via1_row(u1, u2, y):
    count = int((u2 - u1 - 0.19) / 0.41) + 1
    step = (u2 - u1 - 0.19) / max(count - 1, 1)
    for i in range(count):
        u = snap(u1 + i * step)
        box("Via1", u, y - 0.095, u + 0.19, y + 0.095)


def switch(centre, y0, finger, fingers, nets, inner, outer, gate_down):
    half = finger / 2
    place("nmos", centre + half, y0, rotate=True,
          w=f"{snap(finger * fingers):.3f}u", l="0.13u", ng=fingers)

    # each strip is picked up only on its own half, so neighbouring Metal2 strips never run side by side
    for i, net in enumerate(nets):
        y = y0 + 0.15 + 0.51 * i
        if net == "in":
            box("Metal1", centre - half + 0.15, y - 0.105, centre - 0.05, y + 0.105)
            via1_row(centre - half + 0.2, centre - 0.1, y)
            box("Metal2", inner, y - 0.105, centre - 0.05, y + 0.105)
        else:
            box("Metal1", centre + 0.05, y - 0.105, centre + half - 0.15, y + 0.105)
            via1_row(centre + 0.1, centre + half - 0.2, y)
            box("Metal2", centre + 0.05, y - 0.105, outer, y + 0.105)

    # gate bars on both ends, joined to the b line below
    top_y = y0 + 0.51 * (fingers - 1) + 0.57
    for sign in (-1, 1):
        edge = centre + sign * half
        u1, u2 = sorted((edge + sign * 0.18, edge + sign * 0.58))
        box("GatPoly", u1, y0 + 0.24, u2, top_y)
        for j in range(fingers):
            y = y0 + 0.405 + 0.51 * j
            box("Cont", u1 + 0.12, y - 0.08, u1 + 0.28, y + 0.08)
        box("Metal1", u1 + 0.07, gate_down, u1 + 0.33, top_y)
        box("Via1", u1 + 0.105, gate_down + 0.105, u1 + 0.295, gate_down + 0.295)


def keeper(u0, y0, pull_down):
    def rect(name, x1, y1, x2, y2):
        box(name, u0 + x1, y0 + y1, u0 + x2, y0 + y2)

    place("pmos", u0, y0 + 1.5, w="0.15u", l="0.5u", ng=1)
    place("ntap1", u0 + 3.0, y0 + 1.15, w="1u", l="1u")
    rect("NWell", -0.31, 0.91, 4.24, 2.39)

    # gate contact between the two devices
    rect("GatPoly", 0.37, 0.405 if pull_down else 0.7, 0.87, 1.395)
    rect("Cont", 0.54, 0.82, 0.70, 0.98)
    rect("Metal1", 0.465, 0.745, 0.775, 1.055)
    rect("Via1", 0.525, 0.805, 0.715, 0.995)
    rect("Metal2", COLUMN_U - 0.6 - u0, 0.775, 0.765, 1.025)

    # drain up to the switch-node plate
    rect("Metal1", 1.01, 0.02 if pull_down else 0.9, 1.67, 1.78)
    stack("Metal1", "Metal5", u0 + 1.34, y0 + 1.25)

    # vbank and vdd out to the rails
    rect("Metal1", 0.07, 1.52, 0.23, 2.9)
    rect("Metal1", 0.07, 2.6, RAILS["vbank"] + 0.45 - u0, 2.9)
    stack("Metal1", "Metal3", RAILS["vbank"] + 0.3, y0 + 2.75, rows=1)
    rect("Metal1", 3.5, 1.45, RAILS["vdd"] + 0.45 - u0, 1.85)
    stack("Metal1", "Metal3", RAILS["vdd"] + 0.3, y0 + 1.65, rows=1)

    if pull_down:
        place("nmos", u0, y0, w="0.15u", l="1u", ng=1)
        place("ptap1", u0 - 1.3, y0 - 0.35, w="1u", l="1u")
        rect("Metal1", -0.4, 0.02, 0.23, 0.28)
        rect("Via1", -0.895, 0.055, -0.705, 0.245)
        rect("Metal2", -0.945, 0.025, RAILS["vss"] + RAIL_WIDTH - u0, 0.275)
        rect("Via2", RAILS["vss"] + 0.205 - u0, 0.055, RAILS["vss"] + 0.395 - u0, 0.245)


def tap_to_rail(u, y):
    place("ptap1", u - 0.5, y, w="1u", l="1u")
    stack("Metal1", "Metal3", u, y + 0.5, rows=1)


def bus_stacks(u, y1, y2):
    count = max(int((y2 - y1 - 0.7) / 1.5) + 1, 1)
    for i in range(count):
        stack("Metal2", "Metal5", u, snap(y1 + 0.35 + i * (y2 - y1 - 0.7) / max(count - 1, 1)))


def unit_top(u, y, size, via_plates):
    centre_u, centre_y = u + size / 2, y + size / 2
    for du, dy in via_plates:
        box("TopVia2", centre_u + du - 0.45, centre_y + dy - 0.45, centre_u + du + 0.45, centre_y + dy + 0.45)


def band(bit, y_bottom, height, node, cm_node):
    units = 2 ** bit
    rows = max(units // 2, 1)
    row_y = [y_bottom + height / 2 + (r - (rows - 1) / 2) * DIFF_PITCH for r in range(rows)]
    columns = min(units, 2)
    size, cm_size = DIFF_SIZE[bit], CM_SIZE[bit]
    pitch, cm_pitch = DIFF_PITCH + size - 4.14, CM_PITCH + cm_size - 2.08

    # differential and common-mode units, side by side in each row
    for r, y in enumerate(row_y):
        for c in range(columns):
            place("cmim", DIFF_U + c * pitch, snap(y - size / 2), w=f"{size:.2f}u", l=f"{size:.2f}u")
            unit_top(DIFF_U + c * pitch, snap(y - size / 2), size, [(0, 0)])
            u = CM_U + c * cm_pitch
            place("cmim", u, snap(y - cm_size / 2), w=f"{cm_size:.2f}u", l=f"{cm_size:.2f}u")
            box("TopMetal1", u + 0.08, snap(y - cm_size / 2) + 0.08, u + cm_size - 0.08, snap(y - cm_size / 2) + cm_size - 0.08)
            unit_top(u, snap(y - cm_size / 2), cm_size, [(0, 0)])
        box("TopMetal2", SPINE[0], y - 1.25, CM_U + (columns - 1) * cm_pitch + cm_size + 0.96, y + 1.25)

    # switch-node plates
    reach = max(2.67, size / 2 + 0.6)
    plate_y = (row_y[0] - reach, row_y[-1] + reach)
    diff_edge = DIFF_U + (columns - 1) * pitch + size + 0.6
    box("Metal5", 2.0, plate_y[0], diff_edge, plate_y[1])
    box("Metal5", 26.3, plate_y[0], CM_U + (columns - 1) * cm_pitch + cm_size + 0.6, plate_y[1])
    box("Metal5", diff_edge - 0.6, y_bottom + 1.75, COLUMN_U + 3.0, y_bottom + 2.75)
    box("Metal5", COLUMN_U + 2.4, y_bottom + 5.35, 26.3, y_bottom + 6.35)
    label("Metal5", node, 2.4, row_y[0])
    label("Metal5", cm_node, CM_U + 1.04, row_y[0] - 1.7)

    # keepers and pull-down
    keeper(COLUMN_U + 1.4, y_bottom + 1.0, True)
    keeper(COLUMN_U + 1.4, y_bottom + 4.6, False)
    box("Metal2", COLUMN_U - 0.6, y_bottom - 1.0, COLUMN_U - 0.3, y_bottom + 5.625)

    # common-mode switch
    fingers = 2 * units
    length = 0.51 * fingers + 0.3
    y0 = snap(y_bottom + height / 2 - length / 2)
    centre = COLUMN_U + 9.75
    nets = ["in" if i % 2 == 0 else "out" for i in range(fingers + 1)]
    switch(centre, y0, 2.5, fingers, nets, RAILS["vss"], 27.0, y_bottom - 1.0)
    for i in range(0, fingers + 1, 2):
        y = y0 + 0.15 + 0.51 * i
        box("Via2", RAILS["vss"] + 0.205, y - 0.095, RAILS["vss"] + 0.395, y + 0.095)
    tap_to_rail(RAILS["vss"] + 0.3, y0 - 1.5)
    box("Metal2", 26.4, y0, 27.0, y0 + length)
    bus_stacks(26.7, y0, y0 + length)


def differential_switch(bit, y_bottom, height):
    # two halves with source and drain exchanged give da and db the same junctions
    fingers = 2 * 2 ** bit
    length = 0.51 * fingers + 0.3
    y0 = snap(y_bottom + height / 2 - (2 * length + 1.6) / 2)
    first = ["in" if i % 2 == 0 else "out" for i in range(fingers + 1)]
    second = ["out" if i % 2 == 0 else "in" for i in range(fingers + 1)]
    switch(0, y0, 3.0, fingers, first, -2.7, 2.7, y_bottom - 1.0)
    switch(0, y0 + length + 1.6, 3.0, fingers, second, -2.7, 2.7, y_bottom - 1.0)
    tap_to_rail(0, y0 + length + 0.3)
    y_end = y0 + 2 * length + 1.6
    for sign in (-1, 1):
        box("Metal2", sign * 2.1, y0, sign * 2.7, y_end)
        bus_stacks(sign * 2.4, y0, y_end)
        # gate bars across the tap
        box("GatPoly", sign * 1.68, y0 + length - 0.3, sign * 2.08, y0 + length + 1.9)


# bands, largest bit at the bottom
heights = {4: 44.0, 3: 22.0, 2: 11.0, 1: 8.5, 0: 8.5}
y = 4.0 + CHANNEL
bands = {}
for bit in (4, 3, 2, 1, 0):
    bands[bit] = y
    y += heights[bit] + CHANNEL
band_top = y - CHANNEL
width = CM_U + CM_PITCH + 2 * CM_SIZE[1] - 2.08 + 0.6

for bit, y_bottom in bands.items():
    side = 1
    differential_switch(bit, y_bottom, heights[bit])
    box("Metal2", -width, y_bottom - 1.0, width, y_bottom - 0.6)
    label("Metal2", f"b{bit}", -width + 0.2, y_bottom - 0.8, pin=(-width, y_bottom - 1.0, -width + 0.4, y_bottom - 0.6))
    for side, node, cm_node in ((-1, f"da{bit}", f"cp{bit}"), (1, f"db{bit}", f"cn{bit}")):
        band(bit, y_bottom, heights[bit], node, cm_node)

# fixed capacitors
fixed_y = band_top + 1.6
for side in (-1, 1):
    # trimmed mim centred in the footprint of a 7.23 um one
    corner = snap((7.23 - FIXED_CM) / 2)
    place("cmim", COLUMN_U + 0.2 + corner, fixed_y + corner, w=f"{FIXED_CM:.2f}u", l=f"{FIXED_CM:.2f}u")
    if FIXED_CM < 4.0:
        box("TopMetal1", COLUMN_U + 0.28 + corner, fixed_y + corner + 0.08,
            COLUMN_U + 0.12 + corner + FIXED_CM, fixed_y + corner + FIXED_CM - 0.08)
        unit_top(COLUMN_U + 0.2 + corner, fixed_y + corner, FIXED_CM, [(0, 0)])
    else:
        unit_top(COLUMN_U + 0.2 + corner, fixed_y + corner, FIXED_CM,
                 [(du, dy) for du in (-1.6, 1.6) for dy in (-1.6, 1.6)])
    box("Metal5", COLUMN_U - 0.4, fixed_y - 0.6, RAILS["vss"] + 0.8, fixed_y + 7.83)
    stack("Metal3", "Metal5", RAILS["vss"] + 0.3, fixed_y + 3.6)
    box("TopMetal2", SPINE[0], fixed_y + 0.5, COLUMN_U + 7.4, fixed_y + 6.7)

# xfd across the axis, its outn pad on the right
side = 1
xfd_y = fixed_y + 7.23 + 2.0
corner = snap((17.66 - FIXED_DM) / 2)
place("cmim", -8.83 + corner, xfd_y + corner, w=f"{FIXED_DM:.2f}u", l=f"{FIXED_DM:.2f}u")
unit_top(-8.83 + corner, xfd_y + corner, FIXED_DM, [(du, dy) for du in (-5.5, 0, 5.5) for dy in (-5.5, 0, 5.5)])
pad_y = xfd_y + 8.83
box("Metal5", 8.0, xfd_y - 0.6, 13.3, xfd_y + 18.26)
box("TopMetal1", 10.5, pad_y - 1.8, 12.9, pad_y + 1.8)
for u in (10.95, 12.03):
    for dy in (-1.38, 0.96):
        box("TopVia1", u, pad_y + dy, u + 0.42, pad_y + dy + 0.42)
box("TopVia2", 11.25, pad_y - 0.45, 12.15, pad_y + 0.45)
box("TopMetal2", 10.35, fixed_y + 2.4, 13.3, pad_y + 1.8)
box("TopMetal2", -8.0, xfd_y + 0.5, 8.0, xfd_y + 17.16)

# tank-node spines
spine_bottom = bands[4] + heights[4] / 2 - 3.5 * DIFF_PITCH - 1.25
side = -1
box("TopMetal2", SPINE[0], spine_bottom, SPINE[1], xfd_y + 8.0)
label("TopMetal2", "outp", 5.4, spine_bottom + 1.0, pin=(SPINE[0], spine_bottom, SPINE[1], spine_bottom + 2.0))
side = 1
box("TopMetal2", SPINE[0], spine_bottom, SPINE[1], fixed_y + 4.8)
label("TopMetal2", "outn", 5.4, spine_bottom + 1.0, pin=(SPINE[0], spine_bottom, SPINE[1], spine_bottom + 2.0))

# supply rails and lines
lines = {"vss": 0.0, "vdd": 1.4, "vbank": 2.8}
for net, line_y in lines.items():
    box("Metal4", -RAILS["vss"] - RAIL_WIDTH, line_y, RAILS["vss"] + RAIL_WIDTH, line_y + 1.0)
    for side in (-1, 1):
        rail_top = fixed_y + 4.0 if net == "vss" else band_top
        box("Metal3", RAILS[net], 0.0, RAILS[net] + RAIL_WIDTH, rail_top)
        stack("Metal3", "Metal4", RAILS[net] + 0.3, line_y + 0.5)
    side = 1
    label("Metal4", net, -RAILS["vss"], line_y + 0.5, pin=(-RAILS["vss"] - RAIL_WIDTH, line_y, -RAILS["vss"], line_y + 1.0))
side = 1
box("Metal3", -0.4, 0.0, 0.4, band_top)
stack("Metal3", "Metal4", 0.0, lines["vss"] + 0.5)

top.flatten(True)
os.makedirs(os.path.dirname(GDS), exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(GDS, options)
