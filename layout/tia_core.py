import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import BUS_PITCH, GAP, Block, db, zone  # noqa: E402

# SIZES (um)
W_BIAS, L_BIAS = 2, 16
W_PAIR, L_LOWER, L_UPPER = 10, 30, 10
W_PMOS, L_MIRROR, L_DRIVE = 10, 10, 2
L_SWITCH = 0.13
CF_UNIT, CC_SIZE, CC_DIRECT = 64.5, 58, 26
CF_PITCH = 65.7         # Metal5 plates of the Cf units abut and merge
CC_PITCH = 59.2         # as for Cf
TRUNK_PITCH = 1.2

block = Block("tia_core")


# FLOOR PLAN
# Cf on the left, a lane for the range switch and Rf, Cf2, then a channel of Metal3 trunks, then
# one column of Cc under the OTA rows. The lane has trunks of its own beside Cf. Every port is a
# trunk that ends on the lower edge, INN beside SUM, where the macro joins them.
CF_SIDE = 3 * CF_PITCH + CF_UNIT
CF2_WIDTH = 2 * CF_PITCH + CF_UNIT
LOCAL_NETS = ["SUM", "INN", "f2", "tee", "range_bar", "RANGE", "INP", "VDD", "VSS"]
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
        block.place("cmim", CF_PITCH * i, CF_PITCH * j, w=f"{CF_UNIT}u", l=f"{CF_UNIT}u")
block.box("TopMetal1", 0.12, 0.12, CF_SIDE - 0.12, CF_SIDE - 0.12)
block.label("TopMetal1", "SUM", CF_SIDE / 2, CF_SIDE / 2)

# CF2
# Twelve units drawn as Cf's, top plates on tee. Cf's bottom plates reach them by the Metal5 strip to Cc.
for i in range(3):
    for j in range(4):
        block.place("cmim", CF2_X + CF_PITCH * i, CF_PITCH * j, w=f"{CF_UNIT}u", l=f"{CF_UNIT}u")
block.box("TopMetal1", CF2_X + 0.12, 0.12, CF2_X + CF2_WIDTH - 0.12, CF_SIDE - 0.12)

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
    upper = block.device(kind, LANE, device_y, w, l, fingers, gate, outer, inner, tie, LOCAL)

# Rf2 above them, f2 to its bus and OUT on Metal5 into Cf2's bottom plates.
rf2_y = upper + 1.0 + zone(1)
f2_end, out_end = block.pins(*block.place("rhigh", LANE, rf2_y, w="1u", l="36.7u", b=1))
f2_x, out_x = round(f2_end.center().x, 2), round(out_end.center().x, 2)
block.wire([("f2", f2_x, f2_end.bottom, rf2_y - 1.2)], LOCAL)
block.box("Metal1", out_end.left, rf2_y - 1.2, out_end.right, out_end.top)
block.stack(out_x, rf2_y - 1.0, "Metal1", "Metal5")
block.box("Metal5", out_x - 0.31, rf2_y - 1.5, CF2_X, rf2_y - 0.5)

# RF
# Above Rf2; its left end goes up to TopMetal1 and into Cf's top plates, its right end to Metal5
# and Cf2's bottom plates.
rf_y = rf2_y + 45.0
sum_end, out_end = block.pins(*block.place("rhigh", CF_SIDE + 2.5, rf_y, w="1u", l="66.54u", b=9))
sum_x, out_x = round(sum_end.center().x, 2), round(out_end.center().x, 2)
block.box("Metal1", sum_end.left, rf_y - 5.2, sum_end.right, sum_end.top)
block.stack(sum_x, rf_y - 5.0, "Metal1", "TopMetal1")
block.box("TopMetal1", CF_SIDE - 1.0, rf_y - 5.82, sum_x + 0.82, rf_y - 4.18)
block.box("Metal1", out_end.left, rf_y - 1.7, out_end.right, out_end.top)
block.stack(out_x, rf_y - 1.5, "Metal1", "Metal5")
block.box("Metal5", out_x - 0.31, rf_y - 2.0, CF2_X, rf_y - 1.0)

# SUM into Cf's top plates and tee into Cf2's on TopMetal1; the rest from the channel on Metal2.
block.stack(LOCAL["SUM"], 20.0, "Metal3", "TopMetal1")
block.box("TopMetal1", CF_SIDE - 1.0, 19.18, LOCAL["SUM"] + 0.82, 20.82)
block.join(LOCAL["SUM"], 20.0)
block.stack(LOCAL["tee"], 30.0, "Metal3", "TopMetal1")
block.box("TopMetal1", LOCAL["tee"] - 0.82, 29.18, CF2_X + 1.0, 30.82)
block.join(LOCAL["tee"], 30.0)
for k, net in enumerate(["RANGE", "INP", "VDD", "VSS", "INN"]):
    y = 2.0 + BUS_PITCH * k
    block.box("Metal2", LOCAL[net] - 0.3, y - 0.2, TRUNK[net] + 0.3, y + 0.2)
    for x in (LOCAL[net], TRUNK[net]):
        block.square("Via2", x, y, 0.19)
        block.join(x, y)

# CC
# Two units with merged plates, top plates on the pair's middle node and bottom plates on OUT.
cc_x, cc_y = COLUMN + 2.0, 2.0
for k in range(2):
    block.place("cmim", cc_x + CC_PITCH * k, cc_y, w=f"{CC_SIZE}u", l=f"{CC_SIZE}u")
block.box("TopMetal1", cc_x + 0.02, cc_y + 0.02, cc_x + CC_PITCH + CC_SIZE - 0.02, cc_y + CC_SIZE - 0.02)
block.box("Metal5", CF_SIDE, 9.5, cc_x + 1.0, 10.5)
block.stack(TRUNK["OUT"], 10.0, "Metal3", "Metal5")
block.join(TRUNK["OUT"], 10.0)
block.box("TopMetal1", TRUNK["middle"] - 0.82, 29.18, cc_x + 1.0, 30.82)
block.stack(TRUNK["middle"], 30.0, "Metal3", "TopMetal1")
block.join(TRUNK["middle"], 30.0)

# CC2 AND ITS NULLING RESISTOR
# The resistor runs from OUT on Cc's bottom plates to Cc2's bottom plate; Cc2's top plate reaches
# first_out by a TopMetal1 strip under Cc, clear of Cc's top plates.
cc_right = cc_x + CC_PITCH + CC_SIZE + 0.6
out_end, damping_end = block.pins(*block.place("rhigh", cc_right + 4.0, cc_y + 10.0, w="1u", l="33.27u", b=9))
out_x, damping_x = round(out_end.center().x, 2), round(damping_end.center().x, 2)
direct_x = damping_x + 5.0
block.place("cmim", direct_x, cc_y, w=f"{CC_DIRECT}u", l=f"{CC_DIRECT}u")
block.box("Metal1", out_end.left, cc_y + 6.3, out_end.right, out_end.top)
block.stack(out_x, cc_y + 6.5, "Metal1", "Metal5")
block.box("Metal5", cc_right - 1.0, cc_y + 6.0, out_x + 0.3, cc_y + 7.0)
block.box("Metal1", damping_end.left, cc_y + 2.8, damping_end.right, damping_end.top)
block.stack(damping_x, cc_y + 3.0, "Metal1", "Metal5")
block.box("Metal5", damping_x - 0.3, cc_y + 2.5, direct_x + 1.0, cc_y + 3.5)
block.box("TopMetal1", TRUNK["first_out"] - 0.82, -1.52, direct_x + CC_DIRECT / 2 + 0.82, 0.12)
block.box("TopMetal1", direct_x + CC_DIRECT / 2 - 0.82, -1.52, direct_x + CC_DIRECT / 2 + 0.82, cc_y + 2.0)
block.stack(TRUNK["first_out"], -0.7, "Metal3", "TopMetal1")
block.join(TRUNK["first_out"], -0.7)

# OTA ROWS
# Bias units in three rows about the diode, the middle row one unit longer at each end, so that the
# tail and sink units share the diode's centroid. The right half of a row is the mirror image of
# the left.
drain = {"S": "OUT", "T": "tail", "D": "IBIAS"}
UNIT_PITCH = L_BIAS + 0.68 + GAP
bias_rows = []
for shift, order in ((1, "STSSS"), (0, "SSSDSTS"), (1, "STSSS")):
    fingers = [(L_BIAS, None, "VSS", "VSS")]
    for k, unit in enumerate(order):
        ends = ("VSS", drain[unit]) if k < len(order) // 2 else (drain[unit], "VSS")
        fingers.append((L_BIAS, "IBIAS", *ends))
    fingers.append((L_BIAS, None, "VSS", "VSS"))
    bias_rows.append((COLUMN + shift * UNIT_PITCH, fingers))

# Input pair in two rows, BAAB under ABBA, each unit a lower and an upper half on one gate, so
# that each half keeps the pattern. The right half of a row is the mirror image of the left. The
# dummies sit on VSS, off the tail.
pair_net = {"A": ("INN", "middle_mirror", "mirror"), "B": ("INP", "middle", "first_out")}
pair_rows = []
for pattern in ("BAAB", "ABBA"):
    fingers = [(L_LOWER, None, "VSS", "VSS")]
    for k, unit in enumerate(pattern):
        gate, middle, drain_net = pair_net[unit]
        halves = [(L_LOWER, gate, "tail", middle), (L_UPPER, gate, middle, drain_net)]
        fingers += halves if k < 2 else [(l, g, right, left) for l, g, left, right in reversed(halves)]
    fingers.append((L_LOWER, None, "VSS", "VSS"))
    pair_rows.append(fingers)

# Range units in three rows above the bias rows, between dummies; the last row ends in the switch
# that joins them to OUT, two fingers of half its width.
range_rows = []
for count in (10, 9, 9):
    fingers = [(L_BIAS, None, "VSS", "VSS")]
    for j in range(count):
        fingers.append((L_BIAS, "IBIAS", *(("VSS", "range_sink") if j < count // 2 else ("range_sink", "VSS"))))
    fingers.append((L_BIAS, None, "VSS", "VSS"))
    range_rows.append((COLUMN, fingers))
range_rows[-1][1].extend([(L_SWITCH, "RANGE", "range_sink", "OUT"), (L_SWITCH, "RANGE", "OUT", "range_sink")])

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
tie_y = []
upper = 62.0
longest = 0.0
rows = [(bias_rows, ["IBIAS"], ["VSS", "IBIAS", "tail", "OUT"]),
        (range_rows, ["IBIAS", "RANGE"], ["VSS", "range_sink", "OUT"])]
for placed, above, below in rows:
    for x, fingers in placed:
        tie_y.append(upper + 1.0)
        row_y = upper + 3.0 + zone(len(below))
        left, right, upper = block.row("nmos", x, row_y, W_BIAS, fingers, above, below, TRUNK)
        longest = max(longest, right - COLUMN)
below = ["VSS", "tail", "mirror", "first_out", "middle", "middle_mirror"]
for fingers in pair_rows:
    tie_y.append(upper + 1.0)
    pair_y = upper + 3.0 + zone(len(below))
    left, right, upper = block.row("nmos", COLUMN, pair_y, W_PAIR, fingers, ["INN", "INP"], below, TRUNK)
    longest = max(longest, right - COLUMN)
tie_y.append(upper + 1.0)
for y in tie_y:
    block.tap("ptap1", "VSS", COLUMN, y, round(longest, 1), TRUNK["VSS"])

below = ["VDD", "mirror", "first_out", "OUT"]
pmos_y = upper + 4.5 + zone(len(below))
left, right, upper = block.row("pmos", COLUMN, pmos_y, W_PMOS, pmos, ["mirror", "first_out"], below, TRUNK)
block.box("pSD", left - 0.18, pmos_y - 0.3, right + 0.18, pmos_y + W_PMOS + 0.3)
block.tap("ntap1", "VDD", COLUMN, upper + 0.8, round(right - left, 1), TRUNK["VDD"])
block.box("NWell", left - 1.0, pmos_y - 1.0, right + 1.0, upper + 2.8)

# PORTS
ports = {"SUM": LOCAL["SUM"], "INN": LOCAL["INN"]}
ports.update({net: TRUNK[net] for net in ("OUT", "VSS", "VDD", "IBIAS", "INP", "RANGE")})
block.ports_on_edge(ports)

block.picture(block.write(), 800, 280)
