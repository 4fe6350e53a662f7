import atexit
import os
import shutil
import sys
import tempfile

# The kit's PCell library writes its preprocessed modules under fixed names in the temporary
# folder, so two builds at once race there; each build gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="pcells.")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import klayout.lay as lay  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# LAYERS
LAYER = {"GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
         "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
         "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
         "TopVia1": (125, 0), "TopMetal1": (126, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {"Metal1": ("Via1", 0.19), "Metal2": ("Via2", 0.19), "Metal3": ("Via3", 0.19),
        "Metal4": ("Via4", 0.19), "Metal5": ("TopVia1", 0.42)}

# PITCHES (um)
GAP = 0.5               # between fingers, room for a via pad beside each strip
BUS_PITCH = 1.0


def zone(count):
    """Height of a zone of buses below a row, from its lowest bus edge to the active area."""
    return 1.2 + BUS_PITCH * (count - 1) + 0.2


class Block:
    """One top cell of PCells, boxes and labels, with Metal2 buses onto Metal3 trunks."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.buses = {}             # (trunk x, y) -> (leftmost, rightmost) stub x
        self.trunk_points = {}      # trunk x -> y of every via onto it

    # SHAPES
    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layout.layer(*LAYER[layer])).insert(shape)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, metal, text, x, y):
        self.top.shapes(self.layout.layer(LAYER[metal][0], 25)).insert(db.DText(text, db.DTrans(x, y)))

    def place(self, name, x, y, rotation=db.DTrans.R0, **parameters):
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
        at = db.DTrans(db.DVector(x, y)) * rotation
        self.top.insert(db.DCellInstArray(cell.cell_index(), at))
        return cell, at

    def pins(self, cell, at):
        """Metal1 pin boxes of a placed PCell, left to right."""
        flat = self.layout.create_cell("pins")
        flat.insert(db.DCellInstArray(cell.cell_index(), at))
        flat.flatten(True)
        found = sorted((shape.dbox for shape in flat.shapes(self.layout.layer(8, 2)).each()),
                       key=lambda pin: pin.left)
        flat.delete()
        return found

    def stack(self, x, y, bottom, upper):
        metals = METALS[METALS.index(bottom):METALS.index(upper) + 1]
        self.square(bottom, x, y, 0.4)
        for lower, metal in zip(metals, metals[1:]):
            cut, size = CUTS[lower]
            self.square(cut, x, y, size)
            pad = 1.64 if metal == "TopMetal1" else 0.62 if metal == "Metal5" and upper == "TopMetal1" else 0.4
            self.square(metal, x, y, pad)

    # WIRING
    def join(self, x, y):
        self.trunk_points.setdefault(x, []).append(y)

    def wire(self, stubs, trunks):
        """Metal1 stubs (net, x, from y, to y), each ending in a via onto its net's bus."""
        for net, stub_x, stub_y, bus_y in stubs:
            self.box("Metal1", stub_x - 0.08, stub_y, stub_x + 0.08, bus_y)
            self.square("Metal1", stub_x, bus_y, 0.3)
            self.square("Via1", stub_x, bus_y, 0.19)
            key = trunks[net], bus_y
            left, right = self.buses.get(key, (stub_x, stub_x))
            self.buses[key] = min(left, stub_x), max(right, stub_x)

    def finish(self):
        """Buses from their trunk to their farthest stub, and trunks over all their vias."""
        for (x, y), (left, right) in self.buses.items():
            self.box("Metal2", min(x, left) - 0.3, y - 0.2, max(x, right) + 0.3, y + 0.2)
            self.square("Via2", x, y, 0.19)
            self.join(x, y)
        self.buses = {}
        for x, points in self.trunk_points.items():
            self.box("Metal3", x - 0.2, min(points) - 0.3, x + 0.2, max(points) + 0.3)
        self.trunk_points = {}

    def ports_on_edge(self, ports):
        """Each port's trunk (net -> x) runs down to the block's lower edge and is labelled there
        on Metal3; then the buses and trunks are drawn."""
        edge = self.top.dbbox().bottom
        for x in ports.values():
            self.join(x, edge + 0.3)
        self.finish()
        for net, x in ports.items():
            self.label("Metal3", net, x, edge + 0.3)

    # TRANSISTORS
    # The ng=1 PCell has its gate from x 0.34 to 0.34 + l and its strips at 0.07 and l + 0.45, 0.16 wide.
    def gate_bus(self, x, y, w, span, lift):
        """Poly over the gates of a device from x, lift above its active area, and its contact row;
        returns the centre and the first contact."""
        centre = x + 0.34 + span / 2
        count = min(6, int((span - 0.3) / 0.4) + 1)
        first = centre - (count - 1) * 0.2
        half = max(span, 0.3) / 2      # a short gate gets a pad that holds its contact
        self.box("GatPoly", centre - half, y + w + lift, centre + half, y + w + 0.6)
        for k in range(count):
            self.square("Cont", first + 0.4 * k, y + w + 0.38, 0.16)
        self.box("Metal1", first - 0.13, y + w + 0.25, first + 0.4 * (count - 1) + 0.13, y + w + 0.51)
        return centre, first

    def row(self, kind, x, y, w, fingers, above, below, trunks):
        """Fingers (l, gate, left, right) in a row from x, gate buses above and source and drain
        buses below. A finger with gate None is a dummy, its gate tied to its left strip."""
        stubs = []
        start = x
        for l, gate, left, right in fingers:
            self.place(kind, x, y, w=f"{w}u", l=f"{l}u", ng=1)
            centre, first = self.gate_bus(x, y, w, l, 0.07 if l < 0.3 else 0)
            if gate is None:
                self.box("Metal1", x + 0.07, y + w - 0.05, x + 0.23, y + w + 0.51)
                self.box("Metal1", x + 0.07, y + w + 0.25, first, y + w + 0.51)
            else:
                stubs.append((gate, centre, y + w + 0.51, y + w + 1.3 + BUS_PITCH * above.index(gate)))
            for net, strip in ((left, x + 0.15), (right, x + l + 0.53)):
                stubs.append((net, strip, y, y - 1.2 - BUS_PITCH * below.index(net)))
            x += l + 0.68 + GAP
        self.wire(stubs, trunks)
        upper = y + w + 1.3 + BUS_PITCH * (len(above) - 1) + 0.2
        return start, x - GAP, upper

    def tap(self, kind, net, x, y, length, trunk):
        """A tie strip 1 um high from x, joined on Metal1 to the trunk at x trunk."""
        self.place(kind, x + length, y, db.DTrans.R90, w="1u", l=f"{length}u")
        self.box("Metal1", trunk - 0.2, y + 0.25, x + 0.5, y + 0.75)
        self.stack(trunk, y + 0.5, "Metal1", "Metal3")
        self.join(trunk, y + 0.5)

    def device(self, kind, x, y, w, l, fingers, gate, outer, inner, tie, trunks):
        """A device of equal fingers w wide, gates joined above it, the outer strips on outer and
        the others on inner, with a tap on tie beside it. Returns the top of its gate bus."""
        pitch = l + 0.38
        self.place(kind, x, y, w=f"{w * fingers}u", l=f"{l}u", ng=fingers)
        centre, first = self.gate_bus(x, y, w, (fingers - 1) * pitch + l, 0.07)
        below = [outer, inner] + ([tie] if tie not in (outer, inner) else [])
        stubs = [(gate, centre, y + w + 0.51, y + w + 1.3)]
        for k in range(fingers + 1):
            net = inner if k % 2 else outer
            stubs.append((net, x + 0.15 + pitch * k, y, y - 1.2 - BUS_PITCH * below.index(net)))
        tap_x = x + fingers * pitch + 1.3
        self.place("ntap1" if kind == "pmos" else "ptap1", tap_x, y, w="1u", l=f"{max(w, 1)}u")
        stubs.append((tie, tap_x + 0.5, y + 0.3, y - 1.2 - BUS_PITCH * below.index(tie)))
        if kind == "pmos":
            self.box("NWell", x - 0.31, y - 0.31, tap_x + 1.24, y + max(w, 1) + 0.31)
        self.wire(stubs, trunks)
        return y + w + 1.5

    # OUTPUT
    def write(self):
        gds = os.path.join(ROOT, "build", "gds", f"{self.name}.gds")
        os.makedirs(os.path.dirname(gds), exist_ok=True)
        self.layout.write(gds)
        bbox = self.top.dbbox()
        print(f"{self.name}: {bbox.width():.1f} x {bbox.height():.1f} um, {gds}")
        return gds

    def picture(self, gds, width, height):
        """A PNG of the built GDS in doc/, only on request, so that a build leaves it alone."""
        if "--picture" not in sys.argv[1:]:
            return
        png = os.path.join(ROOT, "doc", f"{self.name}_layout.png")
        view = lay.LayoutView()
        view.load_layout(gds, True)
        view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.max_hier()
        view.zoom_fit()
        view.save_image(png, width, height)
        print(f"picture: {png}")
