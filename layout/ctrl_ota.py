import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block, zone  # noqa: E402

# SIZES (um)
W_UNIT, L_UNIT = 1, 16
W_PAIR, L_PAIR = 12, 9          # each half two fingers of 12/9
W_MIRROR, L_MIRROR, L_LOAD = 8, 16, 16
W_DRIVE, L_DRIVE = 10, 0.42
L_SWITCH = 0.13
CC_SIZE = 73
CC_PITCH = 74.2                 # Metal5 plates of the units abut and merge
TRUNK_PITCH = 1.2

block = Block("ctrl_ota")


# FLOOR PLAN
# A channel of Metal3 trunks on the left, every port at its lower end. Beside it the column:
# the NMOS units, the input pair, the PMOS row, and Cc's six units over them.
NETS = ["VSS", "INN", "INP", "VDD", "IBIAS", "RANGE", "range_sink", "tail", "middle_mirror", "mirror",
        "first", "middle", "OUT"]
TRUNK = {net: round(2.0 + TRUNK_PITCH * k, 3) for k, net in enumerate(NETS)}
COLUMN = 2.0 + TRUNK_PITCH * len(NETS) + 2.0
PORTS = ["VSS", "INN", "INP", "VDD", "IBIAS", "RANGE", "OUT"]

# NMOS UNITS
# Fifteen rows of eleven units between dummies, point-symmetric about the tail unit: the diode's
# four units around it, the 42 sink units next, the 112 range units outside, six spare units as
# dummies. The range switch ends the lowest row, four fingers of the unit's width.
UNITS = ["XRRRRXRRRRX",
         "RRRRRRRRRRR",
         "RRRRRRRRRRR",
         "RRRRRRRRRRR",
         "RRRRRRRRRRR",
         "RRSSSSSSSRR",
         "SSSSSDSSSSS",
         "SSSSDTDSSSS",
         "SSSSSDSSSSS",
         "RRSSSSSSSRR",
         "RRRRRRRRRRR",
         "RRRRRRRRRRR",
         "RRRRRRRRRRR",
         "RRRRRRRRRRR",
         "XRRRRXRRRRX"]
DRAIN = {"D": "IBIAS", "T": "tail", "S": "OUT", "R": "range_sink"}
DUMMY = (L_UNIT, None, "VSS", "VSS")

unit_rows = []
for pattern in UNITS:
    fingers = [DUMMY]
    for k, unit in enumerate(pattern):
        if unit == "X":
            fingers.append(DUMMY)
        else:
            ends = ("VSS", DRAIN[unit]) if k <= len(pattern) // 2 else (DRAIN[unit], "VSS")
            fingers.append((L_UNIT, "IBIAS", *ends))
    fingers.append(DUMMY)
    below = ["VSS"] + [DRAIN[unit] for unit in "DTSR" if unit in pattern]
    unit_rows.append((fingers, ["IBIAS"], below))
switch = [(L_SWITCH, "RANGE", *(("range_sink", "OUT") if k % 2 == 0 else ("OUT", "range_sink"))) for k in range(4)]
unit_rows[0] = (unit_rows[0][0] + switch, ["IBIAS", "RANGE"], ["VSS", "range_sink", "OUT"])

# Substrate ties under every second row, so that every N+ area is within 20 um of one.
tie_y = [0.0]
upper = tie_y[0] - 1.0
longest = 0
for k, (fingers, above, below) in enumerate(unit_rows):
    if k % 2 == 0:
        if k:
            tie_y.append(upper + 1.0)
        y = upper + 3.0 + zone(len(below))
    else:
        y = upper + 0.6 + zone(len(below))
    left, right, upper = block.row("nmos", COLUMN, y, W_UNIT, fingers, above, below, TRUNK)
    longest = max(longest, right - left)

# INPUT PAIR
# One row BAAB, each unit a lower and an upper half on one gate, so that each half keeps the
# pattern; the right half of the row is the mirror image of the left. Dummies on VSS.
pair_net = {"A": ("INN", "middle_mirror", "mirror"), "B": ("INP", "middle", "first")}
pair = [(L_PAIR, None, "VSS", "VSS")]
for k, unit in enumerate("BAAB"):
    gate, middle, drain = pair_net[unit]
    halves = [(L_PAIR, gate, "tail", middle), (L_PAIR, gate, middle, drain)]
    pair += halves if k < 2 else [(l, g, right, left) for l, g, left, right in reversed(halves)]
pair.append((L_PAIR, None, "VSS", "VSS"))
below = ["VSS", "tail", "middle", "middle_mirror", "mirror", "first"]
tie_y.append(upper + 1.0)
pair_y = upper + 3.0 + zone(len(below))
left, right, upper = block.row("nmos", COLUMN, pair_y, W_PAIR, pair, ["INN", "INP"], below, TRUNK)
longest = max(longest, right - left)
tie_y.append(upper + 1.0)
for y in tie_y:
    block.tap("ptap1", "VSS", COLUMN, y, round(longest, 1), TRUNK["VSS"])

# PMOS ROW
# The mirror ABBA between dummies, xdrive's four fingers beside it in the same well. Both rows
# share one list of buses, so that no two nets meet at one height.
mirror_net = {"A": ("mirror", L_MIRROR), "B": ("first", L_LOAD)}
mirror = [(L_MIRROR, None, "VDD", "VDD")]
for k, unit in enumerate("ABBA"):
    drain, length = mirror_net[unit]
    mirror.append((length, "mirror", *(("VDD", drain) if k < 2 else (drain, "VDD"))))
mirror.append((L_MIRROR, None, "VDD", "VDD"))
drive = [(L_DRIVE, "first", *(("VDD", "OUT") if k % 2 == 0 else ("OUT", "VDD"))) for k in range(4)]
drive.append((L_DRIVE, None, "VDD", "VDD"))
below = ["VDD", "mirror", "first", "OUT"]
pmos_y = upper + 4.5 + zone(len(below))
left, middle_x, mirror_upper = block.row("pmos", COLUMN, pmos_y, W_MIRROR, mirror, ["mirror"], below, TRUNK)
drive_x, right, drive_upper = block.row("pmos", middle_x + 1.5, pmos_y, W_DRIVE, drive, ["mirror", "first"], below,
                                        TRUNK)
block.box("pSD", left - 0.18, pmos_y - 0.3, middle_x + 0.18, pmos_y + W_MIRROR + 0.3)
block.box("pSD", drive_x - 0.18, pmos_y - 0.3, right + 0.18, pmos_y + W_DRIVE + 0.3)
upper = max(mirror_upper, drive_upper)
block.tap("ntap1", "VDD", COLUMN, upper + 0.8, round(right - left, 1), TRUNK["VDD"])
block.box("NWell", left - 1.0, pmos_y - 1.0, right + 1.0, upper + 2.8)

# CC
# Three by two units over the column, top plates on the pair's middle node by TopMetal1 and
# bottom plates on OUT by Metal5, both from the right end of the channel.
cc_x, cc_y = COLUMN + 1.0, upper + 5.0
for i in range(3):
    for j in range(2):
        block.place("cmim", cc_x + CC_PITCH * i, cc_y + CC_PITCH * j, w=f"{CC_SIZE}u", l=f"{CC_SIZE}u")
# The plate over the gaps is flush with the units' own, which leaves no notch.
block.box("TopMetal1", cc_x - 0.04, cc_y - 0.04, cc_x + 2 * CC_PITCH + CC_SIZE + 0.04, cc_y + CC_PITCH + CC_SIZE + 0.04)
block.stack(TRUNK["OUT"], cc_y + 10.0, "Metal3", "Metal5")
block.join(TRUNK["OUT"], cc_y + 10.0)
block.box("Metal5", TRUNK["OUT"] - 0.3, cc_y + 9.5, cc_x + 1.0, cc_y + 10.5)
block.stack(TRUNK["middle"], cc_y + 30.0, "Metal3", "TopMetal1")
block.join(TRUNK["middle"], cc_y + 30.0)
block.box("TopMetal1", TRUNK["middle"] - 0.82, cc_y + 29.18, cc_x + 1.0, cc_y + 30.82)

# PORTS
block.ports_on_edge({net: TRUNK[net] for net in PORTS})

block.picture(block.write(), 400, 600)
