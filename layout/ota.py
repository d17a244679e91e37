import pya

# DEVICES
# One line a device, as in the schematic: kind, nets in the schematic's order, W and L in um
# and, for a transistor, the finger count. Every finger is drawn as its own PCell.
DEVICES = {
    "xpinn": ("pmos", "dc inn tail tail", 200, 3, 40),
    "xpinp": ("pmos", "gn inp tail tail", 200, 3, 40),
    "xprep": ("pmos", "drep gr tail tail", 50, 3, 10),
    "xnrep": ("nmos", "drep drep ls vss", 10, 20, 2),
    "xnld": ("nmos", "dc dc ls vss", 40, 20, 8),
    "xnlo": ("nmos", "gn dc ls vss", 40, 20, 8),
    "xnsnk": ("nmos", "gn nm vss vss", 4, 32, 1),
    "xpet": ("pmos", "et ib vdd vdd", 6, 4, 2),
    "xpe1": ("pmos", "e1 dc et vdd", 10, 2, 2),
    "xpe2": ("pmos", "e2 gn et vdd", 10, 2, 2),
    "xne1": ("nmos", "e1 e1 vss vss", 2, 4, 1),
    "xne2": ("nmos", "e2 e1 vss vss", 2, 4, 1),
    "xnls": ("nmos", "ls e2 vss vss", 20, 1, 4),
    "xrls": ("rppd", "ls vss vss", 0.5, 140),
    "xcls": ("cmim", "e2 vss", 36.5, 36.5),
    "xpref": ("pmos", "ib ib vdd vdd", 60, 4, 12),
    "xptail": ("pmos", "tail ib vdd vdd", 240, 4, 48),
    "xpsrc": ("pmos", "gp ib vdd vdd", 72, 16, 16),
    "xpfeed": ("pmos", "nt ib vdd vdd", 72, 16, 16),
    "xnst": ("nmos", "nt nt nm vss", 0.75, 1, 1),
    "xnsb": ("nmos", "nm nm vss vss", 4, 32, 1),
    "xnfeed": ("nmos", "pm nm vss vss", 4, 32, 1),
    "xpst": ("pmos", "pu pu vdd vdd", 4, 2, 1),
    "xpsb": ("pmos", "pm pm pu pu", 5, 1, 1),
    "xnfl": ("nmos", "gp nt gn vss", 1, 1, 1),
    "xpfl": ("pmos", "gn pm gp gp", 2.5, 1, 1),
    "xnout": ("nmos", "out gn vss vss", 2, 2, 1),
    "xpout": ("pmos", "out gp vdd vdd", 60, 2, 12),
    "xnsense": ("nmos", "asleep nm vss vss", 0.3, 20, 1),
    "xpleak": ("pmos", "asleep vdd vdd vdd", 10, 0.13, 2),
    "xpinv": ("pmos", "awake asleep vdd vdd", 0.3, 0.13, 1),
    "xninv": ("nmos", "awake asleep vss vss", 0.3, 0.13, 1),
    "xnclamp": ("nmos", "gn asleep vss vss", 0.3, 0.13, 1),
    "xpclamp": ("pmos", "gp awake vdd vdd", 0.3, 0.13, 1),
    "xccn": ("cmim", "cn out", 44.7, 44.7),
    "xrzn": ("rppd", "cn gn vss", 0.5, 285),
    "xccp": ("cmim", "cp out", 44.7, 44.7),
    "xrzp": ("rppd", "cp gp vss", 0.5, 285),
}

PORTS = ["inn", "inp", "gr", "out", "ib", "vdd", "vss"]

# GRID
TRACK_PITCH = 1.2       # Metal2 tracks along a row, wide to cut the coupling between stage nodes
COLUMN_PITCH = 1.5      # Metal3 columns in the channel left of the rows
ROW_GAP = 1.6           # between the last track of a row and the first of the next
FINGER_GAP = 0.7        # active to active inside a group, keeps the pSD of PMOS fingers apart
WELL_GAP = 3.0          # active to active across wells of different nets
WELL_MARGIN = 0.41
TAP_EVERY = 15.0        # latch-up: every N+ active within 20 um of a substrate tie
CAP_GAP = 4.0
RES_GAP = 2.0

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("ota")

LAYERS = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "Via1": (19, 0),
    "NWell": (31, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}.items()}
PIN_LAYER = layout.layer(30, 2)
TEXT_LAYER = layout.layer(30, 25)


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYERS[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


def stack(x, y, upper):
    """Vias from Metal1 up to the named metal, centred on (x, y)."""
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    for level, metal in enumerate(metals[:metals.index(upper) + 1]):
        square(metal, x, y, 0.2)
        if metal != upper:
            square(f"Via{level + 1}", x, y, 0.095)


# PCELLS
pcells = {}


def pcell(kind, w, l):
    key = (kind, w, l)
    if key not in pcells:
        params = {"w": f"{w:g}u", "l": f"{l:g}u"}
        if kind in ("nmos", "pmos"):
            params["ng"] = 1
        pcells[key] = layout.create_cell(kind, "SG13_dev", params)
    return pcells[key]


def shapes_of(cell, layer):
    return [s.bbox().to_dtype(layout.dbu) for s in pya.Region(cell.begin_shapes_rec(LAYERS[layer])).each()]


def finger(name):
    kind, nets, w, l, fingers = DEVICES[name]
    drain, gate, source, bulk = nets.split()
    return {"kind": kind, "w": round(w / fingers, 3), "l": l, "d": drain, "g": gate, "s": source, "b": bulk}


def dummy(kind, net, like):
    _, _, w, l, fingers = DEVICES[like]
    return {"kind": kind, "w": round(w / fingers, 3), "l": l, "d": net, "g": net, "s": net, "b": net}


def fingers(name):
    return [finger(name) for _ in range(DEVICES[name][4])]


def interleaved(counts):
    """Spreads each device's fingers evenly along a half row, by their relative positions."""
    order = []
    for index, (name, count) in enumerate(counts.items()):
        order += [((k + 0.5) / count, index, name) for k in range(count)]
    return [name for _, _, name in sorted(order)]


def centroid(counts):
    """A sequence that is its own mirror image, so every device shares the row's centre."""
    half = interleaved({name: count // 2 for name, count in counts.items() if count // 2})
    middle = [name for name, count in counts.items() if count % 2]
    return half + middle + half[::-1]


def split(names, parts, part):
    """This row's share of each device's fingers, the odd ones going to the first rows."""
    return {name: DEVICES[name][4] // parts + (part < DEVICES[name][4] % parts) for name in names}


# ROWS
# Matched groups are split over rows, each a mirror image about its own centre, with a
# dummy finger at both ends. Every row is one line of fingers. Drains and sources rise on
# Metal1 to Metal2 tracks above the row and gates drop to tracks below it. A net that
# leaves its row, or has tracks on both sides, runs to its own Metal3 column in the channel
# at the left.
def matched(kind, well, names, parts, part, dummy_net):
    edge = dummy(kind, dummy_net, names[0])
    devices = [finger(name) for name in centroid(split(names, parts, part))]
    return {"kind": kind, "groups": [(well, [dict(edge)] + devices + [dict(edge)])]}


def plain(kind, names, first=()):
    devices = [finger(name) for name in first] + [f for name in names for f in fingers(name)]
    return {"kind": kind, "groups": [(None, devices)]}


def passives(names):
    return {"kind": "passive", "groups": [(None, [{"kind": DEVICES[name][0], "name": name} for name in names])]}


PAIR = ["xpinn", "xpinp", "xprep"]
LOAD = ["xnld", "xnlo", "xnrep"]
MIRROR = ["xptail", "xpref", "xpsrc", "xpfeed"]
rows = [
    plain("nmos", ["xnout", "xnfl", "xnst", "xnsense", "xninv", "xnclamp", "xnls"]),
    plain("nmos", ["xne1", "xne2"], first=centroid(split(["xnsnk", "xnsb", "xnfeed"], 1, 0))),
    *[matched("nmos", None, LOAD, 2, part, "vss") for part in range(2)],
    *[matched("pmos", "tail", PAIR, 2, part, "tail") for part in range(2)],
    *[matched("pmos", "vdd", MIRROR, 2, part, "vdd") for part in range(2)],
    # the output stage gates gn and gp are kept short, so xpfl and xpout come first
    {"kind": "pmos", "groups": [
        ("gp", fingers("xpfl")),
        ("pu", fingers("xpsb")),
        ("vdd", [f for name in ("xpout", "xpclamp", "xpleak", "xpinv", "xpst", "xpet") for f in fingers(name)]
         + [finger(name) for name in centroid(split(["xpe1", "xpe2"], 1, 0))]),
    ]},
    passives(["xrzn"]),
    passives(["xrzp"]),
    passives(["xrls"]),
    passives(["xccn", "xccp", "xcls"]),
]


# PLACEMENT
def width_of(item):
    if item["kind"] in ("ptap", "ntap"):
        return 0.3
    if item["kind"] == "rppd":
        _, _, w, l = DEVICES[item["name"]]
        return l + 0.86
    if item["kind"] == "cmim":
        _, _, w, l = DEVICES[item["name"]]
        return w + 1.2
    return max(b.right for b in shapes_of(pcell(item["kind"], item["w"], item["l"]), "Activ"))


def line_up(row):
    """Returns the row's items with their x positions, taps and wells included."""
    placed, x = [], 0.0
    kind = row["kind"]
    if kind == "passive":
        for item in row["groups"][0][1]:
            gap = CAP_GAP if item["kind"] == "cmim" else RES_GAP
            offset = 0.6 if item["kind"] == "cmim" else 0.43
            placed.append((item, x + offset))
            x += width_of(item) + gap
        return placed
    for w, (well, devices) in enumerate(row["groups"]):
        if w:
            x += WELL_GAP - FINGER_GAP
        start = x
        tap = {"kind": "ptap", "net": "vss"} if kind == "nmos" else {"kind": "ntap", "net": well}
        since_tap = TAP_EVERY
        for device in devices:
            if since_tap >= TAP_EVERY - width_of(device):
                placed.append((dict(tap), x))
                x += 0.3 + FINGER_GAP
                since_tap = 0.0
            placed.append((device, x))
            x += width_of(device) + FINGER_GAP
            since_tap += width_of(device) + FINGER_GAP
        placed.append((dict(tap), x))
        x += 0.3 + FINGER_GAP
        if kind == "pmos":
            placed.append(({"kind": "well"}, (start, x - FINGER_GAP)))
    return placed


def height_of(item):
    if item["kind"] == "cmim":
        return DEVICES[item["name"]][3] + 3.0
    if item["kind"] == "rppd":
        return 0.5
    return max(item.get("w", 0.5), 0.5)


def cap_terminals(item, x, y):
    """Draws a MIM capacitor with a top plate tab above it and a bottom plate tab below."""
    _, nets, w, l = DEVICES[item["name"]]
    plus, minus = nets.split()
    cell = pcell("cmim", w, l)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    xc = x + w / 2

    # top plate: TopMetal1 tab, TopVia1 to a Metal5 island clear of the bottom plate
    box("TopMetal1", xc - 2, y + l - 1.0, xc + 2, y + l + 3.0)
    box("Metal5", xc - 1.0, y + l + 1.0, xc + 1.0, y + l + 2.8)
    for dx in (-0.42, 0.42):
        square("TopVia1", xc + dx, y + l + 1.9, 0.21)
    stack(xc, y + l + 2.4, "Metal5")

    # bottom plate: Metal5 tab below the plate
    box("Metal5", xc - 1.0, y - 2.0, xc + 1.0, y)
    stack(xc, y - 1.6, "Metal5")
    return [(plus, xc, y + l + 2.6, "up"), (minus, xc, y - 1.8, "down")]


def res_terminals(item, x, y):
    """Draws a poly resistor along the row, both contacts rising to the tracks above."""
    _, nets, w, l = DEVICES[item["name"]]
    # the second end (an output stage gate on the nulling resistors) is nearest the channel
    second, first = nets.split()[:2]
    cell = pcell("rppd", w, l)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.R270, pya.DVector(x, y + w))))
    return [(first, x - 0.28, y + w, "up"), (second, x + l + 0.28, y + w, "up")]


def terminals(item, x, y):
    """Places one item at (x, y) and returns (net, x, end, side) for each contact."""
    if item["kind"] == "cmim":
        return cap_terminals(item, x, y)
    if item["kind"] == "rppd":
        return res_terminals(item, x, y)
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
    result = [
        (item["d"], x + pads[0].center().x, y + pads[0].top, "up"),
        (item["s"], x + pads[-1].center().x, y + pads[-1].top, "up"),
    ]
    gx = x + poly.center().x
    cy = y - 0.32
    box("GatPoly", gx - 0.15, cy - 0.15, gx + 0.15, max(cy + 0.15, y + poly.bottom + 0.01))
    square("Cont", gx, cy, 0.08)
    square("Metal1", gx, cy, 0.13)
    result.append((item["g"], gx, cy - 0.13, "down"))
    return result


placements = [line_up(row) for row in rows]


def sides_of(placed):
    nets = {}
    for item, x in placed:
        if item["kind"] == "well":
            continue
        if item["kind"] in ("ptap", "ntap"):
            nets.setdefault(item["net"], set()).add("up")
        elif item["kind"] == "cmim":
            plus, minus = DEVICES[item["name"]][1].split()
            nets.setdefault(plus, set()).add("up")
            nets.setdefault(minus, set()).add("down")
        elif item["kind"] == "rppd":
            for net in DEVICES[item["name"]][1].split()[:2]:
                nets.setdefault(net, set()).add("up")
        else:
            for key in ("d", "s"):
                nets.setdefault(item[key], set()).add("up")
            nets.setdefault(item["g"], set()).add("down")
    return nets


row_nets = [sides_of(placed) for placed in placements]
uses = {}
for nets in row_nets:
    for net, sides in nets.items():
        uses.setdefault(net, []).append(sides)
column_nets = PORTS + sorted(net for net, found in uses.items()
                             if net not in PORTS and (len(found) > 1 or len(found[0]) > 1))
channel = len(column_nets) * COLUMN_PITCH + 1.0
column_x = {net: i * COLUMN_PITCH + 0.15 for i, net in enumerate(column_nets)}
column_span = {}

# DRAWING
# Capacitance on the output stage gates costs phase margin in the extracted follower, so
# the gn and gp tracks have a free slot on each side.
SPACED = ("gn", "gp")


def ordered(nets, side):
    order = []
    for net in sorted(net for net in nets if side in nets[net]):
        if net in SPACED:
            order += ([] if order and order[-1] is None else [None]) + [net, None]
        else:
            order.append(net)
    return order


y = 0.0
for placed, nets in zip(placements, row_nets):
    down = ordered(nets, "down")
    up = ordered(nets, "up")
    down_y = {net: y + i * TRACK_PITCH for i, net in enumerate(down) if net}
    items = [item for item, _ in placed if item["kind"] != "well"]
    below = 2.2 if any(item["kind"] == "cmim" for item in items) else 0.0
    device_y = y + len(down) * TRACK_PITCH + 1.2 + below
    height = max(height_of(item) for item in items)
    contacts = []
    for item, x in placed:
        if item["kind"] == "well":
            start, end = x
            box("NWell", channel + start - WELL_MARGIN, device_y - 0.6, channel + end + WELL_MARGIN, device_y + height + 0.6)
            continue
        contacts += terminals(item, channel + x, device_y)
    up_y = {net: device_y + height + 1.0 + i * TRACK_PITCH for i, net in enumerate(up) if net}

    # stubs and vias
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
            low, high = column_span.get(net, (track, track))
            column_span[net] = (min(low, track), max(high, track))
    y = device_y + height + 1.0 + (len(up) - 1) * TRACK_PITCH + ROW_GAP

# CHANNEL AND PORTS
for net, (low, high) in column_span.items():
    x = column_x[net]
    box("Metal3", x - 0.15, min(low - 0.15, high - 0.45), x + 0.15, high + 0.15)
    if net in PORTS:
        top.shapes(PIN_LAYER).insert(pya.DBox(x - 0.15, high - 0.15, x + 0.15, high + 0.15))
        top.shapes(TEXT_LAYER).insert(pya.DText(net, pya.DTrans(x, high)))

layout.write(output)
