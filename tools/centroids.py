import argparse
import itertools
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
POLYRES = (128, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
LABEL_DATATYPE = 25

PROBE = 0.05  # um beside a gate edge, inside its diffusion
AREA_TOLERANCE = 1e-3
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class CentroidError(Exception):
    pass


@dataclass
class Gate:
    kind: str
    gate: str
    diffusions: frozenset
    area: float
    x: float
    y: float


def net_name(net):
    return net.expanded_name() if net is not None else None


def extract(path):
    """Every MOS gate of the GDS with its kind, its gate and diffusion nets, area and centre."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise CentroidError(f"no layout at {path}")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CentroidError(f"{path}: {len(tops)} top cells, one expected")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, tops[0], []))
    dbu = layout.dbu

    def layer(spec):
        return l2n.make_layer(layout.layer(*spec))

    activ, poly, psd, nwell, cont = (layer(spec) for spec in (ACTIV, GATPOLY, PSD, NWELL, CONT))
    polyres = layer(POLYRES)
    metals = [layer(spec) for spec in METALS]
    vias = [layer(spec) for spec in VIAS]
    labels = [l2n.make_text_layer(layout.layer(spec[0], LABEL_DATATYPE)) for spec in METALS]

    gates = activ & poly
    wire_poly = poly - polyres    # a resistor body would join its two ends
    diffusion = activ - poly
    for region in (wire_poly, diffusion):
        l2n.register(region)
    for conductor in [wire_poly, diffusion, cont] + metals + vias:
        l2n.connect(conductor)
    l2n.connect(wire_poly, cont)
    l2n.connect(diffusion, cont)
    l2n.connect(cont, metals[0])
    for lower, via, upper in zip(metals, vias, metals[1:]):
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    for metal, text in zip(metals, labels):
        l2n.connect(metal, text)
    l2n.extract_netlist()

    found = []
    pmos_area = nwell & psd
    for polygon in gates.merged().each():
        box = polygon.bbox()
        centre = box.center()
        inside = db.Region(polygon)
        kind = "pmos" if not (inside & pmos_area).is_empty() else "nmos"
        gate_net = l2n.probe_net(wire_poly, db.DPoint(centre.x * dbu, centre.y * dbu))
        left, right, bottom, top = (value * dbu for value in (box.left, box.right, box.bottom, box.top))
        x, y = centre.x * dbu, centre.y * dbu
        sides = [(left - PROBE, y), (right + PROBE, y), (x, bottom - PROBE), (x, top + PROBE)]
        nets = [net for net in (l2n.probe_net(diffusion, db.DPoint(*side)) for side in sides) if net is not None]
        if gate_net is None or len(nets) != 2:
            raise CentroidError(f"{path}: the gate at ({x:.3f}, {y:.3f}) um has {len(nets)} diffusions"
                                f"{'' if gate_net else ' and no gate net'}, a gate with two expected")
        area = polygon.area() * dbu * dbu
        found.append(Gate(kind, net_name(gate_net), frozenset(net_name(net) for net in nets), area, x, y))
    return found


def centroid(gates):
    area = sum(gate.area for gate in gates)
    return (sum(gate.x * gate.area for gate in gates) / area, sum(gate.y * gate.area for gate in gates) / area)


def matched_sets(gates):
    """The input pair and every PMOS mirror, each as groups of gates whose centroids must coincide.
    A gate whose two diffusions share one net is a dummy and is left out."""
    working = [gate for gate in gates if len(gate.diffusions) == 2]
    sets = {}
    pair = {net: [gate for gate in working if gate.gate == net] for net in ("INP", "INN")}
    if all(pair.values()):
        sets["pair INP/INN"] = list(pair.values())
    diodes = sorted({gate.gate for gate in working if gate.kind == "pmos" and gate.gate in gate.diffusions})
    for net in diodes:
        groups = {}
        for gate in working:
            if gate.kind == "pmos" and gate.gate == net:
                groups.setdefault(gate.diffusions, []).append(gate)
        if len(groups) > 1:
            sets[f"mirror on {net}"] = list(groups.values())
    return sets


def distances(sets):
    """Largest distance between the centroids of any two groups of each set, in um."""
    result = {}
    for name, groups in sets.items():
        points = [centroid(group) for group in groups]
        result[name] = max(math.dist(a, b) for a, b in itertools.combinations(points, 2))
    return result


def netlist_gates(path, cell):
    """Gate count and gate area in um2 of the MOS devices of one subcircuit of a SPICE netlist."""
    path = Path(path)
    if not path.is_file():
        raise CentroidError(f"no netlist at {path}")
    count, area, inside = 0, 0.0, False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xXmM" and any(re.fullmatch(r"sg13_(lv|hv)_[np]mos", word) for word in words):
            values = {}
            for word in words:
                match = re.fullmatch(r"(\w+)=([0-9.eE+-]+)([munp]?)", word)
                if match:
                    values[match.group(1).lower()] = float(match.group(2)) * SCALE[match.group(3)]
            if "w" not in values or "l" not in values:
                raise CentroidError(f"{path}: a device without w or l: {line.strip()}")
            fingers = values.get("ng", 1) * values.get("m", 1)
            count += int(fingers)
            area += values["w"] * values["l"] * values.get("m", 1) * 1e12
    if count == 0:
        raise CentroidError(f"{path}: no MOS device in subcircuit {cell}")
    return count, area


def agree(gates, netlist, cell):
    """The GDS measured must be the layout that was extracted: same gates, same gate area."""
    count, area = netlist_gates(netlist, cell)
    drawn = sum(gate.area for gate in gates)
    if count != len(gates) or abs(drawn - area) > AREA_TOLERANCE * area:
        raise CentroidError(f"the GDS has {len(gates)} gates of {drawn:.2f} um2, the netlist {netlist} "
                            f"{count} of {area:.2f} um2")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--sets", type=int, required=True, help="matched sets the block must have")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist to hold the GDS to (default $SIGNOFF_NETLIST)")
    arguments = parser.parse_args(argv)
    try:
        gates = extract(arguments.gds)
        if arguments.netlist:
            agree(gates, arguments.netlist, Path(arguments.gds).stem)
        sets = matched_sets(gates)
    except CentroidError as error:
        print(f"centroids: {error}", file=sys.stderr)
        return 1
    found = distances(sets)
    for name, groups in sets.items():
        sizes = "+".join(str(len(group)) for group in groups)
        print(f"{name}: {sizes} gates, centroids {found[name]:.4f} um apart")
    if len(sets) != arguments.sets:
        print(f"centroids: {len(sets)} matched sets in {arguments.gds}, {arguments.sets} expected", file=sys.stderr)
        return 1
    print(f"sets = {len(sets)}")
    print(f"distance_max_um = {max(found.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
