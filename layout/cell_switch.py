import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block, zone  # noqa: E402

# SIZES (um)
L_SWITCH, L_LOGIC_PMOS = 0.13, 0.5
W_LOGIC_NMOS, W_LOGIC_PMOS, W_SMALL = 0.5, 1, 2
TRUNK_PITCH = 1.2
STRIP = 32.0            # tie strips span the widest row

block = Block("cell_switch")

# FLOOR PLAN
# A channel of Metal3 trunks on the left. Beside it, from the bottom: S2's halves next to each
# other and to the ports, since S2 sits in series with Rs; the NMOS halves of S1 and S8, the small
# NMOS switches, the logic NMOS; then in one NWell the logic PMOS, the small PMOS switches and the
# PMOS halves of S8 and S1. Tie strips run between the rows.
PORTS = ["VDD", "VSS", "HOLD", "SLEEP", "VSET", "VWE", "RE", "WE", "CE", "DRIVE", "SENSE", "PLUS"]
LOGIC = ["run_request", "request_series", "hold_request", "run_raw", "run_series", "hold_raw", "hold_series",
         "run_b", "run_gate", "hold_b", "hold_gate"]
# CE and DRIVE take the trunks next to the devices, which keeps S2's buses short.
CHANNEL = [net for net in PORTS + LOGIC if net not in ("CE", "DRIVE")] + ["CE", "DRIVE"]
TRUNK = {net: round(1.0 + TRUNK_PITCH * k, 3) for k, net in enumerate(CHANNEL)}
COLUMN = 1.0 + TRUNK_PITCH * len(TRUNK) + 1.0

# LOGIC
# Wider logic devices are drawn as parallel fingers of the narrowest one, so that each row has one
# width; LVS merges them.
LOGIC_NMOS = [("HOLD", "run_request"), ("SLEEP", "run_request"), ("run_request", "hold_request"),
              ("hold_request", "run_raw"), ("hold_gate", "run_raw"), ("run_request", "hold_raw"),
              ("run_gate", "hold_raw"), ("run_raw", "run_b"), ("run_raw", "run_b"), ("run_b", "run_gate"),
              ("run_b", "run_gate"), ("hold_raw", "hold_b"), ("hold_b", "hold_gate")]
LOGIC_PMOS = [("HOLD", "VDD", "request_series")] * 2 + [("SLEEP", "request_series", "run_request")] * 2 \
    + [("run_request", "VDD", "hold_request")] \
    + [("hold_request", "VDD", "run_series")] * 2 + [("hold_gate", "run_series", "run_raw")] * 2 \
    + [("run_request", "VDD", "hold_series")] * 2 + [("run_gate", "hold_series", "hold_raw")] * 2 \
    + [("run_raw", "VDD", "run_b")] * 2 + [("run_b", "VDD", "run_gate")] * 2 \
    + [("hold_raw", "VDD", "hold_b")] + [("hold_b", "VDD", "hold_gate")]
GATES = ["HOLD", "SLEEP", "run_request", "hold_request", "hold_gate", "run_gate", "run_raw", "run_b",
         "hold_raw", "hold_b"]

# SMALL SWITCHES
# S3, S4, S5 and S6, one finger each. S4 has RE on one small diffusion.
SMALL = [("hold", "DRIVE", "SENSE"), ("run", "RE", "SENSE"), ("hold", "VWE", "PLUS"), ("run", "VSET", "PLUS")]
SMALL_BELOW = ["DRIVE", "SENSE", "RE", "VWE", "PLUS", "VSET"]
NMOS_GATE = {"hold": "hold_gate", "run": "run_gate"}
PMOS_GATE = {"hold": "hold_b", "run": "run_b"}

# BIG SWITCHES
# (phase, finger width, fingers, outer, inner). S1 has WE on its two inner diffusions and RE on
# the three others; S2 has CE outside and DRIVE inside.
BIG = [("run", 10, 18, "CE", "DRIVE"), ("hold", 8, 4, "RE", "WE"), ("hold", 4, 1, "VWE", "WE")]


def big(kind, y, phase, w, fingers, outer, inner):
    gate = (NMOS_GATE if kind == "nmos" else PMOS_GATE)[phase]
    tie = "VSS" if kind == "nmos" else "VDD"
    return block.device(kind, COLUMN, y, w, L_SWITCH, fingers, gate, outer, inner, tie, TRUNK)


# S2
y = 0.0
block.tap("ptap1", "VSS", COLUMN, y, STRIP, TRUNK["VSS"])
upper = big("pmos", y + 2.0 + zone(3), *BIG[0])
upper = big("nmos", upper + 4.0 + zone(3), *BIG[0])
s2_top = upper

# NMOS
for switch in BIG[1:]:
    upper = big("nmos", upper + 1.0 + zone(3), *switch)
small = [(L_SWITCH, NMOS_GATE[phase], left, right) for phase, left, right in SMALL]
small_y = upper + 1.0 + zone(len(SMALL_BELOW))
left, right, upper = block.row("nmos", COLUMN, small_y, W_SMALL, small, ["hold_gate", "run_gate"], SMALL_BELOW, TRUNK)
block.tap("ptap1", "VSS", COLUMN, upper + 1.0, STRIP, TRUNK["VSS"])
below = ["VSS", "run_request", "hold_request", "run_raw", "hold_raw", "run_b", "run_gate", "hold_b", "hold_gate"]
logic = [(L_SWITCH, gate, "VSS", drain) for gate, drain in LOGIC_NMOS]
logic_y = upper + 3.0 + zone(len(below))
left, right, upper = block.row("nmos", COLUMN, logic_y, W_LOGIC_NMOS, logic, GATES, below, TRUNK)
block.tap("ptap1", "VSS", COLUMN, upper + 1.0, STRIP, TRUNK["VSS"])

# PMOS
well_bottom = upper + 3.0
block.tap("ntap1", "VDD", COLUMN, well_bottom + 1.0, STRIP, TRUNK["VDD"])
below = ["VDD", "request_series", "run_request", "hold_request", "run_series", "run_raw", "hold_series", "hold_raw",
         "run_b", "run_gate", "hold_b", "hold_gate"]
logic = [(L_LOGIC_PMOS, gate, source, drain) for gate, source, drain in LOGIC_PMOS]
logic_y = well_bottom + 3.0 + zone(len(below))
left, right, upper = block.row("pmos", COLUMN, logic_y, W_LOGIC_PMOS, logic, GATES, below, TRUNK)
block.box("pSD", left - 0.18, logic_y - 0.3, right + 0.18, logic_y + W_LOGIC_PMOS + 0.3)
small = [(L_SWITCH, PMOS_GATE[phase], left, right) for phase, left, right in SMALL]
small_y = upper + 1.0 + zone(len(SMALL_BELOW))
left, right, upper = block.row("pmos", COLUMN, small_y, W_SMALL, small, ["hold_b", "run_b"], SMALL_BELOW, TRUNK)
block.box("pSD", left - 0.18, small_y - 0.3, right + 0.18, small_y + W_SMALL + 0.3)
for switch in reversed(BIG[1:]):
    upper = big("pmos", upper + 1.0 + zone(3), *switch)
block.tap("ntap1", "VDD", COLUMN, upper + 0.8, STRIP, TRUNK["VDD"])
block.box("NWell", COLUMN - 1.0, well_bottom, COLUMN + STRIP + 1.0, upper + 2.8)

# S2'S JUNCTIONS
# Each of S2's buses meets its trunk through three Via2 cuts in a row instead of one, since one cut
# is 9 Ohm in the kit's extraction.
for net in ("CE", "DRIVE"):
    x = TRUNK[net]
    for trunk_x, y in list(block.buses):
        if trunk_x == x and y < s2_top:
            block.box("Metal2", x - 0.62, y - 0.2, x + 0.62, y + 0.2)
            block.box("Metal3", x - 0.62, y - 0.2, x + 0.62, y + 0.2)
            for offset in (-0.41, 0.41):
                block.square("Via2", x + offset, y, 0.19)

# PORTS
block.ports_on_edge({net: TRUNK[net] for net in PORTS})

block.picture(block.write(), 300, 600)
