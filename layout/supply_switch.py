import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block, zone  # noqa: E402

# SIZES (um)
W_FINGER, L_HEADER, FINGERS = 5, 0.5, 2
TRUNK_PITCH = 1.2

block = Block("supply_switch")

# FLOOR PLAN
# Three Metal3 trunks on the left, the header in its NWell beside them with its ntap.
NETS = ["VDD", "SLEEP", "VDDA"]
TRUNK = {net: round(1.0 + TRUNK_PITCH * k, 3) for k, net in enumerate(NETS)}
COLUMN = 1.0 + TRUNK_PITCH * len(NETS) + 1.0

# HEADER
# VDDA on the inner diffusion, VDD on the two outer ones.
block.device("pmos", COLUMN, zone(2), W_FINGER, L_HEADER, FINGERS, "SLEEP", "VDD", "VDDA", "VDD", TRUNK)

# PORTS
block.ports_on_edge(TRUNK)

block.picture(block.write(), 200, 200)
