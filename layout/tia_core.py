import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import klayout.lay as lay  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "tia_core.gds")
PNG = os.path.join(ROOT, "doc", "tia_core_layout.png")

# LAYERS
LAYER = {"GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
         "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
         "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
         "TopVia1": (125, 0), "TopMetal1": (126, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {"Metal1": ("Via1", 0.19), "Metal2": ("Via2", 0.19), "Metal3": ("Via3", 0.19),
        "Metal4": ("Via4", 0.19), "Metal5": ("TopVia1", 0.42)}

# SIZES (um)
W_BIAS, L_BIAS = 2, 16
W_PAIR, L_LOWER, L_UPPER = 10, 30, 10
W_PMOS, L_MIRROR, L_DRIVE = 10, 10, 2
L_SWITCH = 0.13
CF_UNIT, CC_SIZE, CC_DIRECT = 64.5, 58, 26
CF_PITCH = 65.7         # Metal5 plates of the Cf units abut and merge
CC_PITCH = 59.2         # as for Cf
GAP = 0.5               # between fingers, room for a via pad beside each strip
BUS_PITCH = 1.0
TRUNK_PITCH = 1.2

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tia_core")
buses = {}              # (trunk x, y) -> rightmost stub x
trunk_points = {}       # trunk x -> y of every via onto it


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYER[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(metal, text, x, y):
    top.shapes(layout.layer(LAYER[metal][0], 25)).insert(db.DText(text, db.DTrans(x, y)))


def place(name, x, y, rotation=db.DTrans.R0, **parameters):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
    at = db.DTrans(db.DVector(x, y)) * rotation
    top.insert(db.DCellInstArray(cell.cell_index(), at))
    return cell, at


def pins(cell, at):
    """Metal1 pin boxes of a placed PCell, left to right."""
    flat = layout.create_cell("pins")
    flat.insert(db.DCellInstArray(cell.cell_index(), at))
    flat.flatten(True)
    found = sorted((shape.dbox for shape in flat.shapes(layout.layer(8, 2)).each()), key=lambda pin: pin.left)
    flat.delete()
    return found


def stack(x, y, bottom, upper):
    metals = METALS[METALS.index(bottom):METALS.index(upper) + 1]
    square(bottom, x, y, 0.4)
    for lower, metal in zip(metals, metals[1:]):
        cut, size = CUTS[lower]
        square(cut, x, y, size)
        pad = 1.64 if metal == "TopMetal1" else 0.62 if metal == "Metal5" and upper == "TopMetal1" else 0.4
        square(metal, x, y, pad)


def join(x, y):
    trunk_points.setdefault(x, []).append(y)


def wire(stubs, trunks):
    """Metal1 stubs (net, x, from y, to y), each ending in a via onto its net's bus."""
    for net, stub_x, stub_y, bus_y in stubs:
        box("Metal1", stub_x - 0.08, stub_y, stub_x + 0.08, bus_y)
        square("Metal1", stub_x, bus_y, 0.3)
        square("Via1", stub_x, bus_y, 0.19)
        key = trunks[net], bus_y
        buses[key] = max(buses.get(key, stub_x), stub_x)


# TRANSISTOR ROWS
# The ng=1 PCell has its gate from x 0.34 to 0.34 + l and its strips at 0.07 and l + 0.45, 0.16 wide.
def row(kind, x, y, w, fingers, above, below):
    """Fingers (l, gate, left, right) in a row from x, gate buses above and source and drain buses below.
    A finger with gate None is a dummy, its gate tied to its left strip."""
    stubs = []
    start = x
    for l, gate, left, right in fingers:
        place(kind, x, y, w=f"{w}u", l=f"{l}u", ng=1)
        centre = x + 0.34 + l / 2
        count = min(6, int((l - 0.3) / 0.4) + 1)
        first = centre - (count - 1) * 0.2
        half = max(l, 0.3) / 2      # a short gate gets a pad that holds its contact
        box("GatPoly", centre - half, y + w + (0.07 if l < 0.3 else 0), centre + half, y + w + 0.6)
        for k in range(count):
            square("Cont", first + 0.4 * k, y + w + 0.38, 0.16)
        box("Metal1", first - 0.13, y + w + 0.25, first + 0.4 * (count - 1) + 0.13, y + w + 0.51)
        if gate is None:
            box("Metal1", x + 0.07, y + w - 0.05, x + 0.23, y + w + 0.51)
            box("Metal1", x + 0.07, y + w + 0.25, first, y + w + 0.51)
        else:
            stubs.append((gate, centre, y + w + 0.51, y + w + 1.3 + BUS_PITCH * above.index(gate)))
        for net, strip in ((left, x + 0.15), (right, x + l + 0.53)):
            stubs.append((net, strip, y, y - 1.2 - BUS_PITCH * below.index(net)))
        x += l + 0.68 + GAP
    wire(stubs, TRUNK)
    upper = y + w + 1.3 + BUS_PITCH * (len(above) - 1) + 0.2
    return start, x - GAP, upper


def tap(kind, net, x, y, length):
    """A tie strip 1 um high from x, joined on Metal1 to its net's trunk."""
    place(kind, x + length, y, db.DTrans.R90, w="1u", l=f"{length}u")
    box("Metal1", TRUNK[net] - 0.2, y + 0.25, x + 0.5, y + 0.75)
    stack(TRUNK[net], y + 0.5, "Metal1", "Metal3")
    join(TRUNK[net], y + 0.5)


def zone(count):
    """Height of a zone of buses below a row, from its lowest bus edge to the active area."""
    return 1.2 + BUS_PITCH * (count - 1) + 0.2


def device(kind, x, y, w, l, fingers, gate, outer, inner, tie):
    """A device of equal fingers w wide, gates joined above it, the outer strips on outer and the
    others on inner, with a tap on tie beside it. Returns the top of its gate bus."""
    pitch = l + 0.38
    place(kind, x, y, w=f"{w * fingers}u", l=f"{l}u", ng=fingers)
    span = (fingers - 1) * pitch + l
    centre = x + 0.34 + span / 2
    count = min(6, int((span - 0.3) / 0.4) + 1)
    first = centre - (count - 1) * 0.2
    half = max(span, 0.3) / 2
    box("GatPoly", centre - half, y + w + 0.07, centre + half, y + w + 0.6)
    for k in range(count):
        square("Cont", first + 0.4 * k, y + w + 0.38, 0.16)
    box("Metal1", first - 0.13, y + w + 0.25, first + 0.4 * (count - 1) + 0.13, y + w + 0.51)
    below = [outer, inner] + ([tie] if tie not in (outer, inner) else [])
    stubs = [(gate, centre, y + w + 0.51, y + w + 1.3)]
    for k in range(fingers + 1):
        net = inner if k % 2 else outer
        stubs.append((net, x + 0.15 + pitch * k, y, y - 1.2 - BUS_PITCH * below.index(net)))
    tap_x = x + fingers * pitch + 1.3
    place("ntap1" if kind == "pmos" else "ptap1", tap_x, y, w="1u", l=f"{max(w, 1)}u")
    stubs.append((tie, tap_x + 0.5, y + 0.3, y - 1.2 - BUS_PITCH * below.index(tie)))
    if kind == "pmos":
        box("NWell", x - 0.31, y - 0.31, tap_x + 1.24, y + max(w, 1) + 0.31)
    wire(stubs, LOCAL)
    return y + w + 1.5


# FLOOR PLAN
# Cf on the left with Rf beside it, a lane for the range switch, Cf2, then a channel of Metal3
# trunks, then the OTA rows over Cc. The lane has trunks of its own beside Cf.
CF_SIDE = 3 * CF_PITCH + CF_UNIT
CF2_WIDTH = 2 * CF_PITCH + CF_UNIT
LOCAL_NETS = ["SUM", "f2", "tee", "range_bar", "RANGE", "INP", "VDD", "VSS"]
LOCAL = {net: round(CF_SIDE + 1.8 + TRUNK_PITCH * k, 3) for k, net in enumerate(LOCAL_NETS)}
LANE = CF_SIDE + 1.8 + TRUNK_PITCH * len(LOCAL_NETS) + 1.0
CF2_X = LANE + 8.5
CHANNEL = CF2_X + CF2_WIDTH + 0.6 + 1.8
NETS = ["OUT", "first_out", "VSS", "VDD", "mirror", "tail", "IBIAS", "INP", "INN", "middle", "middle_mirror",
        "range_sink", "RANGE"]
TRUNK = {net: round(CHANNEL + TRUNK_PITCH * k, 3) for k, net in enumerate(NETS)}
COLUMN = CHANNEL + TRUNK_PITCH * len(NETS) + 2.0

# CF
for i in range(4):
    for j in range(4):
        place("cmim", CF_PITCH * i, CF_PITCH * j, w=f"{CF_UNIT}u", l=f"{CF_UNIT}u")
box("TopMetal1", 0.12, 0.12, CF_SIDE - 0.12, CF_SIDE - 0.12)
label("TopMetal1", "SUM", CF_SIDE / 2, CF_SIDE / 2)

# RF
# Its left end goes up to TopMetal1 and into the Cf top plates, its right end to Metal5 and the bottom plates.
sum_end, out_end = pins(*place("rhigh", -20, 10, w="1u", l="66.54u", b=9))
sum_x, out_x = round(sum_end.center().x, 2), round(out_end.center().x, 2)
box("Metal1", sum_end.left, 4.8, sum_end.right, sum_end.top)
stack(sum_x, 5.0, "Metal1", "TopMetal1")
box("TopMetal1", sum_x - 0.82, 4.18, 1.0, 5.82)
box("Metal1", out_end.left, 8.3, out_end.right, out_end.top)
stack(out_x, 8.5, "Metal1", "Metal5")
box("Metal5", out_x - 0.3, 8.0, 0.0, 9.0)

# CF2
# Twelve units drawn as Cf's, top plates on tee. Cf's bottom plates reach them by the Metal5 strip to Cc.
for i in range(3):
    for j in range(4):
        place("cmim", CF2_X + CF_PITCH * i, CF_PITCH * j, w=f"{CF_UNIT}u", l=f"{CF_UNIT}u")
box("TopMetal1", CF2_X + 0.12, 0.12, CF2_X + CF2_WIDTH - 0.12, CF_SIDE - 0.12)

# RANGE SWITCH
# S7's halves, the tie of its middle node and the RANGE inverter, one above another in the lane.
switch = [("nmos", 0.5, L_SWITCH, 1, "RANGE", "VSS", "range_bar", "VSS"),
          ("pmos", 2, 0.5, 1, "RANGE", "VDD", "range_bar", "VDD"),
          ("nmos", 1, L_SWITCH, 1, "range_bar", "INP", "tee", "VSS"),
          ("nmos", 4, L_SWITCH, 4, "RANGE", "tee", "f2", "VSS"),
          ("pmos", 4, L_SWITCH, 8, "range_bar", "tee", "f2", "VDD"),
          ("nmos", 4, L_SWITCH, 4, "RANGE", "tee", "SUM", "VSS"),
          ("pmos", 4, L_SWITCH, 1, "range_bar", "tee", "SUM", "tee")]
upper = 10.5
for kind, w, l, fingers, gate, outer, inner, tie in switch:
    device_y = upper + 1.0 + zone(2 if tie in (outer, inner) else 3)
    upper = device(kind, LANE, device_y, w, l, fingers, gate, outer, inner, tie)

# Rf2 above them, f2 to its bus and OUT on Metal5 into Cf2's bottom plates.
rf2_y = upper + 1.0 + zone(1)
f2_end, out_end = pins(*place("rhigh", LANE, rf2_y, w="1u", l="36.7u", b=1))
f2_x, out_x = round(f2_end.center().x, 2), round(out_end.center().x, 2)
wire([("f2", f2_x, f2_end.bottom, rf2_y - 1.2)], LOCAL)
box("Metal1", out_end.left, rf2_y - 1.2, out_end.right, out_end.top)
stack(out_x, rf2_y - 1.0, "Metal1", "Metal5")
box("Metal5", out_x - 0.31, rf2_y - 1.5, CF2_X, rf2_y - 0.5)

# SUM into Cf's top plates and tee into Cf2's on TopMetal1; the rest from the channel on Metal2.
stack(LOCAL["SUM"], 20.0, "Metal3", "TopMetal1")
box("TopMetal1", CF_SIDE - 1.0, 19.18, LOCAL["SUM"] + 0.82, 20.82)
join(LOCAL["SUM"], 20.0)
stack(LOCAL["tee"], 30.0, "Metal3", "TopMetal1")
box("TopMetal1", LOCAL["tee"] - 0.82, 29.18, CF2_X + 1.0, 30.82)
join(LOCAL["tee"], 30.0)
for k, net in enumerate(["RANGE", "INP", "VDD", "VSS"]):
    y = 2.0 + BUS_PITCH * k
    box("Metal2", LOCAL[net] - 0.3, y - 0.2, TRUNK[net] + 0.3, y + 0.2)
    for x in (LOCAL[net], TRUNK[net]):
        square("Via2", x, y, 0.19)
        join(x, y)

# CC
# Two units with merged plates, top plates on the pair's middle node and bottom plates on OUT.
cc_x, cc_y = COLUMN + 2.0, 2.0
for k in range(2):
    place("cmim", cc_x + CC_PITCH * k, cc_y, w=f"{CC_SIZE}u", l=f"{CC_SIZE}u")
box("TopMetal1", cc_x + 0.02, cc_y + 0.02, cc_x + CC_PITCH + CC_SIZE - 0.02, cc_y + CC_SIZE - 0.02)
box("Metal5", CF_SIDE, 9.5, cc_x + 1.0, 10.5)
stack(TRUNK["OUT"], 10.0, "Metal3", "Metal5")
join(TRUNK["OUT"], 10.0)
box("TopMetal1", TRUNK["middle"] - 0.82, 29.18, cc_x + 1.0, 30.82)
stack(TRUNK["middle"], 30.0, "Metal3", "TopMetal1")
join(TRUNK["middle"], 30.0)

# CC2 AND ITS NULLING RESISTOR
# The resistor runs from OUT on Cc's bottom plates to Cc2's bottom plate; Cc2's top plate reaches
# first_out by a TopMetal1 strip under Cc, clear of Cc's top plates.
cc_right = cc_x + CC_PITCH + CC_SIZE + 0.6
out_end, damping_end = pins(*place("rhigh", cc_right + 4.0, cc_y + 10.0, w="1u", l="33.27u", b=9))
out_x, damping_x = round(out_end.center().x, 2), round(damping_end.center().x, 2)
direct_x = damping_x + 5.0
place("cmim", direct_x, cc_y, w=f"{CC_DIRECT}u", l=f"{CC_DIRECT}u")
box("Metal1", out_end.left, cc_y + 6.3, out_end.right, out_end.top)
stack(out_x, cc_y + 6.5, "Metal1", "Metal5")
box("Metal5", cc_right - 1.0, cc_y + 6.0, out_x + 0.3, cc_y + 7.0)
box("Metal1", damping_end.left, cc_y + 2.8, damping_end.right, damping_end.top)
stack(damping_x, cc_y + 3.0, "Metal1", "Metal5")
box("Metal5", damping_x - 0.3, cc_y + 2.5, direct_x + 1.0, cc_y + 3.5)
box("TopMetal1", TRUNK["first_out"] - 0.82, -1.52, direct_x + CC_DIRECT / 2 + 0.82, 0.12)
box("TopMetal1", direct_x + CC_DIRECT / 2 - 0.82, -1.52, direct_x + CC_DIRECT / 2 + 0.82, cc_y + 2.0)
stack(TRUNK["first_out"], -0.7, "Metal3", "TopMetal1")
join(TRUNK["first_out"], -0.7)

# OTA ROWS
# Bias units: the diode in the middle, the three tail and thirteen sink units about it.
drain = {"S": "OUT", "T": "tail", "D": "IBIAS"}
order = "SSSSTSSSDTSTSSSSS"
bias = [(L_BIAS, None, "VSS", "VSS")]
for k, unit in enumerate(order):
    ends = ("VSS", drain[unit]) if k < len(order) // 2 else (drain[unit], "VSS")
    bias.append((L_BIAS, "IBIAS", *ends))
bias.append((L_BIAS, None, "VSS", "VSS"))

# Input pair in two rows, BAAB under ABBA, each unit a lower and an upper half on one gate, so
# that each half keeps the pattern. The right half of a row is the mirror image of the left.
pair_net = {"A": ("INN", "middle_mirror", "mirror"), "B": ("INP", "middle", "first_out")}
pair_rows = []
for pattern in ("BAAB", "ABBA"):
    fingers = [(L_LOWER, None, "tail", "tail")]
    for k, unit in enumerate(pattern):
        gate, middle, drain_net = pair_net[unit]
        halves = [(L_LOWER, gate, "tail", middle), (L_UPPER, gate, middle, drain_net)]
        fingers += halves if k < 2 else [(l, g, right, left) for l, g, left, right in reversed(halves)]
    fingers.append((L_LOWER, None, "tail", "tail"))
    pair_rows.append(fingers)

# Range units in two rows of fourteen above the bias row, between dummies; the second row ends in
# the switch that joins them to OUT, two fingers of half its width.
range_rows = []
for k in range(2):
    fingers = [(L_BIAS, None, "VSS", "VSS")]
    for j in range(14):
        fingers.append((L_BIAS, "IBIAS", *(("VSS", "range_sink") if j < 7 else ("range_sink", "VSS"))))
    fingers.append((L_BIAS, None, "VSS", "VSS"))
    range_rows.append(fingers)
range_rows[1] += [(L_SWITCH, "RANGE", "range_sink", "OUT"), (L_SWITCH, "RANGE", "OUT", "range_sink")]

# Mirror ABBA BAAB between dummies, the output PMOS beside it in the same well.
mirror_net = {"A": "mirror", "B": "first_out"}
pmos = [(L_MIRROR, None, "VDD", "VDD")]
for k, unit in enumerate("ABBABAAB"):
    pmos.append((L_MIRROR, "mirror", *(("VDD", mirror_net[unit]) if k < 4 else (mirror_net[unit], "VDD"))))
pmos.append((L_MIRROR, None, "VDD", "VDD"))
for k in range(8):
    pmos.append((L_DRIVE, "first_out", *(("VDD", "OUT") if k % 2 == 0 else ("OUT", "VDD"))))
pmos.append((L_DRIVE, None, "VDD", "VDD"))

# Substrate ties run under, between and over the NMOS rows, each within 20 um of every N+ area.
tie_y = [63.0]
below = ["VSS", "IBIAS", "tail", "OUT"]
bias_y = tie_y[-1] + 2.0 + zone(len(below))
left, right, upper = row("nmos", COLUMN, bias_y, W_BIAS, bias, ["IBIAS"], below)
longest = right - left
below = ["VSS", "range_sink", "OUT"]
for fingers in range_rows:
    tie_y.append(upper + 1.0)
    range_y = upper + 3.0 + zone(len(below))
    left, right, upper = row("nmos", COLUMN, range_y, W_BIAS, fingers, ["IBIAS", "RANGE"], below)
    longest = max(longest, right - left)
below = ["tail", "mirror", "first_out", "middle", "middle_mirror"]
pair_y = []
for fingers in pair_rows:
    tie_y.append(upper + 1.0)
    pair_y.append(upper + 3.0 + zone(len(below)))
    left, right, upper = row("nmos", COLUMN, pair_y[-1], W_PAIR, fingers, ["INN", "INP"], below)
    longest = max(longest, right - left)
tie_y.append(upper + 1.0)
for y in tie_y:
    tap("ptap1", "VSS", COLUMN, y, round(longest, 1))

below = ["VDD", "mirror", "first_out", "OUT"]
pmos_y = upper + 4.5 + zone(len(below))
left, right, upper = row("pmos", COLUMN, pmos_y, W_PMOS, pmos, ["mirror", "first_out"], below)
box("pSD", left - 0.18, pmos_y - 0.3, right + 0.18, pmos_y + W_PMOS + 0.3)
tap("ntap1", "VDD", COLUMN, upper + 0.8, round(right - left, 1))
box("NWell", left - 1.0, pmos_y - 1.0, right + 1.0, upper + 2.8)

# BUSES AND TRUNKS
# RANGE's trunk runs down to the block's lower edge for its port.
edge = top.dbbox().bottom
join(TRUNK["RANGE"], edge + 0.3)
for (x, y), stub_x in buses.items():
    box("Metal2", x - 0.3, y - 0.2, stub_x + 0.3, y + 0.2)
    square("Via2", x, y, 0.19)
    join(x, y)
for x, points in trunk_points.items():
    box("Metal3", x - 0.2, min(points) - 0.3, x + 0.2, max(points) + 0.3)

# PORTS
label("Metal2", "VSS", COLUMN + 1.0, bias_y - 1.2)
label("Metal2", "OUT", COLUMN + 1.0, bias_y - 4.2)
label("Metal2", "IBIAS", COLUMN + 8.0, bias_y + W_BIAS + 1.3)
label("Metal2", "INN", COLUMN + 20.0, pair_y[1] + W_PAIR + 1.3)
label("Metal2", "INP", COLUMN + 20.0, pair_y[1] + W_PAIR + 2.3)
label("Metal2", "VDD", COLUMN + 1.0, pmos_y - 1.2)
label("Metal3", "RANGE", TRUNK["RANGE"], edge + 0.3)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
bbox = top.dbbox()
print(f"tia_core: {bbox.width():.1f} x {bbox.height():.1f} um, {GDS}")

# PICTURE
# Only on request, so that a build leaves the committed picture alone.
if "--picture" not in sys.argv[1:]:
    sys.exit(0)
view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 800, 280)
print(f"picture: {PNG}")
