import sys

import pya

sys.path.insert(0, "scripts")
from caparray import UNIT_UM, floorplan  # noqa: E402

# GRID AND LAYERS
PITCH_X = 38.5          # 2.0 um between MIM plates in a row, bottom plates merged
PITCH_Y = 41.0          # 4.5 um between rows, room for the dummy plate ties
STRAP = 4.0             # top plate strap on TopMetal2, bottom plate stubs on Metal4
U = UNIT_UM

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("caparray")

LAYERS = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}.items()}
PIN = {"Metal3": (30, 2, 25), "Metal4": (50, 2, 25), "Metal5": (67, 2, 25), "TopMetal2": (134, 2, 25)}

plan = floorplan()
rows, columns = len(plan), len(plan[0])
mirror_x = (columns - 1) * PITCH_X + U     # the p half is the n half mirrored about mirror_x / 2


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYERS[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def mirrored(side, x):
    return x if side == "n" else mirror_x - x


def inward(side, x, distance):
    """Moves x by distance away from the side's own buses."""
    return x + distance if side == "n" else x - distance


def via_array(layer, x1, y1, x2, y2, size, space, enclosure):
    """Fills a box with vias, keeping the enclosure on every side."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    pitch = size + space
    nx = int((x2 - x1 - 2 * enclosure + space) / pitch + 1e-6)
    ny = int((y2 - y1 - 2 * enclosure + space) / pitch + 1e-6)
    x0 = (x1 + x2 - nx * pitch + space) / 2
    y0 = (y1 + y2 - ny * pitch + space) / 2
    for i in range(nx):
        for j in range(ny):
            box(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def label(layer, text, x, y):
    number, pin, text_datatype = PIN[layer]
    top.shapes(layout.layer(number, text_datatype)).insert(pya.DText(text, pya.DTrans(x, y)))
    top.shapes(layout.layer(number, pin)).insert(pya.DBox(x - 1, y - 1, x + 1, y + 1))


# UNITS
unit = layout.create_cell("cmim", "SG13_dev", {"w": f"{U}u", "l": f"{U}u"})
for r, row in enumerate(plan):
    for c, role in enumerate(row):
        top.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(c * PITCH_X, r * PITCH_Y)))

# BUSES BESIDE THE ARRAY
# The n half is wired on the left and the p half on the right, as mirror images, so each
# top and bottom plate net sees the same strap, stub and bus lengths.
TOP_BUS = (-12.0, -8.0)         # xn, xp on TopMetal2
BOTTOM_BUS = (-22.0, -18.0)     # in, inref on Metal3
FEEDBACK_PIN = (-28.0, -24.0)   # out, vref on Metal4

centre_y = U / 2
rows_of = {side: [r for r, row in enumerate(plan) if f"c1{side}" in row] for side in "np"}
for side, top_net, bottom_net in (("n", "xn", "in"), ("p", "xp", "inref")):
    span = [r * PITCH_Y + centre_y for r in rows_of[side]] + [(rows // 2) * PITCH_Y + centre_y]
    low, high = min(span) - STRAP / 2, max(span) + STRAP / 2
    box("TopMetal2", mirrored(side, TOP_BUS[0]), low, mirrored(side, TOP_BUS[1]), high)
    box("Metal3", mirrored(side, BOTTOM_BUS[0]), low, mirrored(side, BOTTOM_BUS[1]), high)
    label("TopMetal2", top_net, mirrored(side, sum(TOP_BUS) / 2), low + STRAP / 2)
    label("Metal3", bottom_net, mirrored(side, sum(BOTTOM_BUS) / 2), low + STRAP / 2)

# ACTIVE UNITS
for r, row in enumerate(plan):
    y0 = r * PITCH_Y
    yc = y0 + centre_y
    for side in "np":
        c1 = f"c1{side}"
        c2 = f"c2{side}"
        if c1 in row:
            cols = [c for c, role in enumerate(row) if role == c1]
            # bottom plates merged along the row
            box("Metal5", cols[0] * PITCH_X - 0.6, y0 - 0.6, cols[-1] * PITCH_X + U + 0.6, y0 + U + 0.6)
            first = cols[0] if side == "n" else cols[-1]
            far = cols[-1] if side == "n" else cols[0]
        elif c2 in row:
            first = far = row.index(c2)
        else:
            continue
        near_edge = first * PITCH_X + (0 if side == "n" else U)

        # top plates: TopVia2 on every unit, strap to the bus
        for c, role in enumerate(row):
            if role in (c1, c2):
                xc = c * PITCH_X + U / 2
                via_array("TopVia2", xc - 4, yc - STRAP / 2, xc + 4, yc + STRAP / 2, 0.9, 1.06, 0.5)
        strap_end = inward(side, far * PITCH_X + U / 2, 4)
        box("TopMetal2", mirrored(side, TOP_BUS[0]), yc - STRAP / 2, strap_end, yc + STRAP / 2)

        # bottom plate: Via4 under the unit nearest the bus, Metal4 stub out of the array
        inner = inward(side, near_edge, 6)
        via_array("Via4", inward(side, near_edge, 1), yc - STRAP / 2 + 0.5, inner, yc + STRAP / 2 - 0.5,
                  0.19, 0.3, 0.1)
        if c1 in row:
            box("Metal4", mirrored(side, BOTTOM_BUS[0]), yc - STRAP / 2 + 0.5, inner, yc + STRAP / 2 - 0.5)
            via_array("Via3", mirrored(side, BOTTOM_BUS[0]), yc - STRAP / 2 + 0.5, mirrored(side, BOTTOM_BUS[1]),
                      yc + STRAP / 2 - 0.5, 0.19, 0.3, 0.1)
        else:
            box("Metal4", mirrored(side, FEEDBACK_PIN[0]), yc - STRAP / 2 + 0.5, inner, yc + STRAP / 2 - 0.5)
            label("Metal4", "out" if side == "n" else "vref", mirrored(side, sum(FEEDBACK_PIN) / 2), yc)

# DUMMIES
# Both plates of each dummy go to vss. Bottom plates merge into a ring and the two
# strips beside C2, and each top plate reaches its own bottom plate through a TopVia1
# just outside the MIM.
right = (columns - 1) * PITCH_X
top_row = (rows - 1) * PITCH_Y
middle_row = rows // 2
for x1, y1, x2, y2 in ((0, 0, right + U, U), (0, top_row, right + U, top_row + U),
                       (0, 0, U, top_row + U), (right, 0, right + U, top_row + U)):
    box("Metal5", x1 - 0.6, y1 - 0.6, x2 + 0.6, y2 + 0.6)
y0 = middle_row * PITCH_Y
centre_cols = [c for c, role in enumerate(plan[middle_row]) if role.startswith("c2")]
box("Metal5", -0.6, y0 - 0.6, (centre_cols[0] - 1) * PITCH_X + U + 0.6, y0 + U + 0.6)
box("Metal5", (centre_cols[-1] + 1) * PITCH_X - 0.6, y0 - 0.6, right + U + 0.6, y0 + U + 0.6)

for r, row in enumerate(plan):
    for c, role in enumerate(row):
        if role != "dummy":
            continue
        x0, y0 = c * PITCH_X, r * PITCH_Y
        if c in (0, columns - 1):
            step = -1 if c == 0 else 1
            edge = x0 if step < 0 else x0 + U
            xc, yc = edge + step * 1.21, y0 + U / 2
            box("TopMetal1", edge - step * 1.0, yc - 2, edge + step * 1.84, yc + 2)
            box("Metal5", edge, yc - 2, edge + step * 1.6, yc + 2)
            offsets = [(0, -0.42), (0, 0.42)]
        else:
            step = -1 if r == 0 or (r == middle_row and c > columns // 2) else 1
            edge = y0 if step < 0 else y0 + U
            xc, yc = x0 + U / 2, edge + step * 1.21
            box("TopMetal1", xc - 2, edge - step * 1.0, xc + 2, edge + step * 1.84)
            box("Metal5", xc - 2, edge, xc + 2, edge + step * 1.6)
            offsets = [(-0.42, 0), (0.42, 0)]
        for dx, dy in offsets:
            box("TopVia1", xc + dx - 0.21, yc + dy - 0.21, xc + dx + 0.21, yc + dy + 0.21)
label("Metal5", "vss", U / 2, U / 2)

layout.write(output)
