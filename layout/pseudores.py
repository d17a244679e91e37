import pya

# GRID AND LAYERS
TRACK_PITCH = 0.5       # Metal2 tracks along a row
COLUMN_PITCH = 0.6      # Metal3 columns in the channel left of the rows
ROW_GAP = 1.6           # between the last track of a row and the first of the next
NMOS_GAP = 0.5          # active to active inside a group
GROUP_GAP = 1.2         # NMOS group to a well
WELL_GAP = 2.6          # active to active across wells of different nets
WELL_MARGIN = 0.31
TAP_EVERY = 15.0        # latch-up: every N+ active within 20 um of a substrate tie

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("pseudores")

LAYERS = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "Via1": (19, 0),
    "NWell": (31, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
}.items()}
PIN_LAYER = layout.layer(30, 2)
TEXT_LAYER = layout.layer(30, 25)


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYERS[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


# DEVICES
pcells = {}


def pcell(kind, w, l):
    key = (kind, w, l)
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": 1})
    return pcells[key]


def shapes_of(cell, layer):
    return [s.bbox() for s in pya.Region(cell.begin_shapes_rec(LAYERS[layer])).each()]


def transistor(kind, w, l, drain, gate, source, bulk=None):
    return {"kind": kind, "w": w, "l": l, "d": drain, "g": gate, "s": source, "b": bulk}


def ptap():
    return {"kind": "ptap", "net": "vss"}


def ntap(net):
    return {"kind": "ntap", "net": net}


# ROWS
# Every row is one line of devices. Source, drain and tap contacts rise on Metal1 to Metal2
# tracks above the row, and gates on Metal1 to tracks above (long gates) or below (short gates
# and the nets listed as low). A net that leaves its row, or that has tracks on both sides,
# runs to its own Metal3 column in the channel at the left.


def section(a, b, tag):
    gn, gp, y, m, tc, k, r = (f"{tag}_{name}" for name in ("gn", "gp", "y", "m", "tc", "k", "r"))
    low = ("nc", "rst")
    nmos = [
        transistor("nmos", 0.15, 10, a, gn, b),
        transistor("nmos", 0.15, 20, "vdd", y, gn),
        transistor("nmos", 0.3, 10, gn, "nb", m),
        transistor("nmos", 0.3, 10, m, "nb", "vss"),
        transistor("nmos", 0.15, 1, tc, b, gp),
        transistor("nmos", 0.15, 10, gp, "nc", k),
        transistor("nmos", 0.15, 0.13, k, "nc", "vss"),
        transistor("nmos", 0.15, 0.13, gp, "rst", r),
        transistor("nmos", 0.15, 0.13, r, "rst", "vss"),
    ]
    wells = [
        (b, [transistor("pmos", 0.15, 16, a, gp, b, b)]),
        (y, [transistor("pmos", 0.15, 1, "vss", b, y, y)]),
        ("vdd", [transistor("pmos", 0.25, 10, y, "pa", "vdd", "vdd"),
                 transistor("pmos", 0.15, 4, gn, "rstb", "vdd", "vdd"),
                 transistor("pmos", 0.5, 0.5, tc, "rst", "vdd", "vdd")]),
    ]
    return nmos, wells, low


def bias_nmos():
    nmos = [
        transistor("nmos", 0.5, 10, "nf", "nf", "vss"),
        transistor("nmos", 0.15, 10, "pa", "vtune_n", "sa3"),
        transistor("nmos", 0.15, 10, "sa3", "vtune_n", "sa2"),
        transistor("nmos", 0.15, 10, "sa2", "sa2", "sa"),
        transistor("nmos", 3, 10, "sa", "nf", "vss"),
        transistor("nmos", 0.3, 10, "nb", "nb", "nbm"),
        transistor("nmos", 0.3, 10, "nbm", "nb", "vss"),
        transistor("nmos", 0.25, 10, "nc", "nf", "vss"),
        transistor("nmos", 0.15, 10, "nc", "nc", "ncm"),
        transistor("nmos", 0.15, 0.13, "ncm", "nc", "vss"),
    ]
    return nmos, [], ()


def bias_pmos():
    devices = [
        transistor("pmos", 5, 2, "ib", "ib", "vdd", "vdd"),
        transistor("pmos", 0.5, 10, "nf", "ib", "vdd", "vdd"),
        transistor("pmos", 0.5, 10, "pa", "pa", "vdd", "vdd"),
        transistor("pmos", 1.5, 4, "sb", "ib", "vdd", "vdd"),
        transistor("pmos", 0.3, 3, "sb2", "sb2", "sb", "vdd"),
        transistor("pmos", 0.3, 3, "nb", "vtune_n", "sb2", "vdd"),
        transistor("pmos", 1, 4, "sc", "ib", "vdd", "vdd"),
        transistor("pmos", 0.3, 3, "sc2", "vtune_p", "sc", "vdd"),
        transistor("pmos", 0.3, 3, "nc", "vtune_p", "sc2", "vdd"),
    ]
    return [], [("vdd", devices)], ()


def gates():
    # The two halves alternate, so that both see the same surroundings.
    nmos = [
        transistor("nmos", 1.5, 0.13, "xn", "vss", "out"),
        transistor("nmos", 1.5, 0.13, "xp", "rst", "vref"),
        transistor("nmos", 0.3, 0.13, "xn", "sleep", "vref"),
        transistor("nmos", 0.3, 0.13, "xp", "sleep", "vref"),
    ]
    wells = [
        ("vdd", [transistor("pmos", 0.45, 0.13, "xn", "vdd", "out", "vdd"),
                 transistor("pmos", 0.45, 0.13, "xp", "rstb", "vref", "vdd"),
                 transistor("pmos", 0.15, 0.13, "xn", "sleepb", "vref", "vdd"),
                 transistor("pmos", 0.15, 0.13, "xp", "sleepb", "vref", "vdd")]),
    ]
    return nmos, wells, ()


def chain(first, last, inner):
    nodes = [first] + [f"{inner}{i}" for i in range(1, 8)] + [last]
    # Sections 5 to 8 are turned round, so that every follower gate sits on an inner node.
    return [(nodes[i], nodes[i + 1]) if i < 4 else (nodes[i + 1], nodes[i]) for i in range(8)]


rows = [bias_nmos(), bias_pmos()]
n_chain, p_chain = chain("xn", "out", "n"), chain("xp", "vref", "p")
for i in range(8):
    if i == 4:
        rows.append(gates())
    rows.append(section(*n_chain[i], f"n{i + 1}s"))
    rows.append(section(*p_chain[i], f"p{i + 1}s"))

PORTS = ["xn", "out", "xp", "vref", "vtune_n", "vtune_p", "ib", "rst", "rstb", "sleep", "sleepb", "vdd", "vss"]


# PLACEMENT
def line_up(nmos, wells):
    """Returns the row's items with their x positions, taps included."""
    placed, x, since_tap = [], 0.0, TAP_EVERY
    for device in nmos:
        if since_tap >= TAP_EVERY - device["l"]:
            placed.append((ptap(), x))
            x += 0.3 + NMOS_GAP
            since_tap = 0.0
        placed.append((device, x))
        width = pcell("nmos", device["w"], device["l"]).dbbox().width()
        x += width + NMOS_GAP
        since_tap += width + NMOS_GAP
    if nmos:
        placed.append((ptap(), x))
        x += 0.3 + GROUP_GAP
    for w, (net, devices) in enumerate(wells):
        if w:
            x += WELL_GAP - NMOS_GAP
        start = x
        since_tap = TAP_EVERY
        for device in devices:
            if since_tap >= TAP_EVERY - device["l"]:
                placed.append((ntap(net), x))
                x += 0.3 + 0.8
                since_tap = 0.0
            placed.append((device, x))
            width = pcell("pmos", device["w"], device["l"]).dbbox().width() - 2 * 0.31
            x += width + 0.8
            since_tap += width + 0.8
        placed.append(("well", (start, x - 0.8)))
    return placed


def terminals(item, x, y):
    """Places one item at (x, y) and returns (net, x, contact edge, side) for each contact."""
    if item["kind"] in ("ptap", "ntap"):
        # taps are drawn longer than one contact to meet the least active and pSD areas
        box("Activ", x, y, x + 0.3, y + 0.5)
        square("Cont", x + 0.15, y + 0.25, 0.08)
        box("Metal1", x + 0.07, y + 0.1, x + 0.23, y + 0.4)
        if item["kind"] == "ptap":
            box("pSD", x - 0.1, y - 0.1, x + 0.4, y + 0.6)
        return [(item["net"], x + 0.15, y + 0.4, "up")]
    cell = pcell(item["kind"], item["w"], item["l"])
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    pads = sorted(shapes_of(cell, "Metal1"), key=lambda b: b.left)
    poly = shapes_of(cell, "GatPoly")[0]
    activ_top = max(b.top for b in shapes_of(cell, "Activ")) * layout.dbu
    result = [
        (item["d"], x + pads[0].center().x * layout.dbu, y + pads[0].top * layout.dbu, "up"),
        (item["s"], x + pads[-1].center().x * layout.dbu, y + pads[-1].top * layout.dbu, "up"),
    ]
    gx = x + poly.center().x * layout.dbu
    if item["low"]:
        cy = y - 0.32
        box("GatPoly", gx - 0.15, cy - 0.15, gx + 0.15, max(cy + 0.15, y + poly.bottom * layout.dbu + 0.01))
        result.append((item["g"], gx, cy - 0.13, "down"))
    else:
        cy = y + activ_top + 0.27
        box("GatPoly", gx - 0.15, min(cy - 0.15, y + poly.top * layout.dbu - 0.01), gx + 0.15, cy + 0.15)
        result.append((item["g"], gx, cy + 0.13, "up"))
    square("Cont", gx, cy, 0.08)
    square("Metal1", gx, cy, 0.13)
    return result


placements = []
for nmos, wells, low in rows:
    for device in nmos + [d for _, ds in wells for d in ds]:
        device["low"] = device["l"] < 1 or device["g"] in low
    placements.append(line_up(nmos, wells))

# NETS OF EACH ROW
row_nets = []
for placed in placements:
    nets = {}
    for item, x in placed:
        if item == "well":
            continue
        sides = {"down"} if item.get("low") else {"up"}
        for key in ("d", "s", "net"):
            if item.get(key):
                nets.setdefault(item[key], set()).add("up")
        if item.get("g"):
            nets.setdefault(item["g"], set()).update(sides)
    row_nets.append(nets)

# A net gets a column when it is a port, reaches another row, or has tracks on both sides.
uses = {}
for nets in row_nets:
    for net, sides in nets.items():
        uses.setdefault(net, []).append(sides)
column_nets = PORTS + sorted(
    net for net, found in uses.items() if net not in PORTS and (len(found) > 1 or len(found[0]) > 1))
channel = len(column_nets) * COLUMN_PITCH + 1.0
column_x = {net: i * COLUMN_PITCH + 0.15 for i, net in enumerate(column_nets)}
column_span = {}

# DRAWING
SIGNAL = {"xn", "xp", "out", "vref"} | {f"{side}{i}" for side in "np" for i in range(1, 8)}


def track_order(net):
    """Orders the tracks alike in every row: the signal next to the devices, vss beside it
    as a screen from the section gates that swing at release, vdd outermost."""
    role = net.split("_", 1)[-1]
    return (0 if net in SIGNAL else 1 if net == "vss" else 3 if net == "vdd" else 2, role, net)


y = 0.0
for r, (placed, nets) in enumerate(zip(placements, row_nets)):
    down = sorted(net for net, sides in nets.items() if "down" in sides)
    up = sorted((net for net, sides in nets.items() if "up" in sides), key=track_order)
    down_y = {net: y + i * TRACK_PITCH for i, net in enumerate(down)}
    device_y = y + len(down) * TRACK_PITCH + 1.2
    contacts = []
    for item, x in placed:
        if item == "well":
            start, end = x
            box("NWell", channel + start - WELL_MARGIN - 0.1, device_y - 0.6,
                channel + end + WELL_MARGIN + 0.1, device_y + max(
                    d["w"] for d, _ in placed if d != "well" and d.get("kind") == "pmos") + 0.6)
            continue
        contacts += terminals(item, channel + x, device_y)
    height = max(max(item["w"], 0.5) for item, _ in placed if item != "well" and "w" in item)
    up_y = {net: device_y + height + 1.0 + i * TRACK_PITCH for i, net in enumerate(up)}

    # stubs and tracks
    reach = {}
    for net, x, y_end, side in contacts:
        track = up_y[net] if side == "up" else down_y[net]
        box("Metal1", x - 0.08, y_end + (0.05 if side == "down" else -0.05), x + 0.08, track)
        square("Metal1", x, track, 0.145)
        square("Via1", x, track, 0.095)
        reach.setdefault((net, side), []).append(x)
    for (net, side), xs in reach.items():
        track = up_y[net] if side == "up" else down_y[net]
        left = column_x[net] - 0.15 if net in column_x else min(xs) - 0.15
        box("Metal2", left, track - 0.1, max(xs) + 0.15, track + 0.1)
        if net in column_x:
            square("Via2", column_x[net], track, 0.095)
            first, last = column_span.get(net, (track, track))
            column_span[net] = (min(first, track), max(last, track))
    y = max(up_y.values()) + ROW_GAP

# CHANNEL COLUMNS AND PORT LABELS
for net, (first, last) in column_span.items():
    x = column_x[net]
    box("Metal3", x - 0.15, min(first - 0.15, last - 0.45), x + 0.15, last + 0.15)
    if net in PORTS:
        top.shapes(PIN_LAYER).insert(pya.DBox(x - 0.15, last - 0.15, x + 0.15, last + 0.15))
        top.shapes(TEXT_LAYER).insert(pya.DText(net, pya.DTrans(x, last)))

layout.write(output)

# PICTURE
# With -rd png=doc/pseudores.png the script also writes a picture of the block.
if "png" in globals():
    import os

    view = pya.LayoutView()
    view.load_layout(output, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(png, 800, 1000)
