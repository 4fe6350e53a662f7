import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block, zone  # noqa: E402

# SIZES (um)
W_UNIT = 4
L_MIRROR, L_CASCODE = 8, 2
TRUNK_PITCH = 1.2

block = Block("bias")

# FLOOR PLAN
# A channel of Metal3 trunks on the left, then the mirror row with the cascode row above it in one
# NWell, between two ntap strips, so that every P+ area lies within 20 um of a tie (LU.a). A ptap
# strip under the well ties the substrate to VSS.
NETS = ["VSS", "VDD", "gate", "control_source", "tia_source", "IREF", "IB_CTRL", "IB_TIA"]
TRUNK = {net: round(1.0 + TRUNK_PITCH * k, 3) for k, net in enumerate(NETS)}
COLUMN = TRUNK_PITCH * len(NETS) + 2.0

# PLACEMENT
# Both rows CTRL R TIA TIA R CTRL between dummies; the right half is the mirror image of the left.
PATTERN = ["control", "reference", "tia", "tia", "reference", "control"]
MIRROR_DRAIN = {"reference": "gate", "control": "control_source", "tia": "tia_source"}
CASCODE_NETS = {"reference": ("gate", "IREF"), "control": ("control_source", "IB_CTRL"),
                "tia": ("tia_source", "IB_TIA")}


def fingers(length, gate, nets):
    row = [(length, None, "VDD", "VDD")]
    for k, device in enumerate(PATTERN):
        left, right = nets(device)
        row.append((length, gate, *((left, right) if k < 3 else (right, left))))
    row.append((length, None, "VDD", "VDD"))
    return row


mirror = fingers(L_MIRROR, "gate", lambda device: ("VDD", MIRROR_DRAIN[device]))
cascode = fingers(L_CASCODE, "IREF", lambda device: CASCODE_NETS[device])

# ROWS
tie_y = 0.0
block.tap("ptap1", "VSS", COLUMN, tie_y, 20.0, TRUNK["VSS"])
well_bottom = tie_y + 2.5
well_tie_y = well_bottom + 1.0
below = ["VDD", "gate", "control_source", "tia_source"]
mirror_y = well_tie_y + 2.0 + zone(len(below))
left, right, upper = block.row("pmos", COLUMN, mirror_y, W_UNIT, mirror, ["gate"], below, TRUNK)
width = right - left
block.box("pSD", left - 0.18, mirror_y - 0.3, right + 0.18, mirror_y + W_UNIT + 0.3)

# The cascode row sits in the middle of the mirror row's width.
below = ["gate", "control_source", "tia_source", "IREF", "IB_CTRL", "IB_TIA", "VDD"]
cascode_width = len(cascode) * (L_CASCODE + 1.18) - 0.5
cascode_x = round(left + (width - cascode_width) / 2, 2)
cascode_y = upper + 1.0 + zone(len(below))
start, end, upper = block.row("pmos", cascode_x, cascode_y, W_UNIT, cascode, ["IREF"], below, TRUNK)
block.box("pSD", start - 0.18, cascode_y - 0.3, end + 0.18, cascode_y + W_UNIT + 0.3)
for y in (well_tie_y, upper + 0.8):
    block.tap("ntap1", "VDD", COLUMN, y, round(width, 1), TRUNK["VDD"])
block.box("NWell", left - 1.0, well_bottom, right + 1.0, upper + 2.8)

# PORTS
block.ports_on_edge({net: TRUNK[net] for net in ["VDD", "VSS", "IREF", "IB_CTRL", "IB_TIA"]})

block.picture(block.write(), 400, 300)
