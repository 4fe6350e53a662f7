import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "centroids.py"
spec = importlib.util.spec_from_file_location("centroids", SCRIPT)
centroids = importlib.util.module_from_spec(spec)
spec.loader.exec_module(centroids)

METAL1, VIA1, METAL2 = (8, 0), (19, 0), (10, 0)
PITCH = 3.0     # finger pitch of the sketches, um


# LAYOUT BUILDING
# Fingers 1 um wide with a 0.4 um gate, each terminal on a Metal1 stub down or up to its net's
# Metal2 bus, so that nets join as drawn and not by name.
class Sketch:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("top")
        self.buses = {}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def bus_y(self, net, above):
        if net not in self.buses:
            count = sum(1 for _, up in self.buses.values() if up == above)
            self.buses[net] = ((4.0 + count) if above else (-2.0 - count), above)
        return self.buses[net][0]

    def stub(self, net, x, y, above):
        bus = self.bus_y(net, above)
        self.box(centroids.CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box(METAL1, x - 0.1, min(y, bus) - 0.1, x + 0.1, max(y, bus) + 0.1)
        self.box(VIA1, x - 0.1, bus - 0.1, x + 0.1, bus + 0.1)

    def finger(self, x, gate, left, right, kind="nmos"):
        self.box(centroids.ACTIV, x, 0, x + 2, 1)
        self.box(centroids.GATPOLY, x + 0.8, -0.3, x + 1.2, 1.6)
        self.stub(gate, x + 1.0, 1.4, True)
        self.stub(left, x + 0.3, 0.5, False)
        self.stub(right, x + 1.7, 0.5, False)
        if kind == "pmos":
            self.box(centroids.PSD, x - 0.2, -0.2, x + 2.2, 1.2)
            self.box(centroids.NWELL, x - 0.5, -0.5, x + 2.5, 1.5)

    def row(self, pattern, nets, kind="nmos"):
        for k, unit in enumerate(pattern):
            self.finger(PITCH * k, *nets[unit], kind=kind)

    def write(self, path):
        for net, (y, _) in self.buses.items():
            self.box(METAL2, -5, y - 0.15, 100, y + 0.15)
            self.cell.shapes(self.layout.layer(METAL2[0], 25)).insert(db.DText(net, db.DTrans(-4.0, y)))
        self.layout.write(str(path))
        return path


PAIR = {"A": ("INP", "tail", "first"), "B": ("INN", "tail", "mirror"), "D": ("VSS", "VSS", "VSS")}


def measure(sketch, tmp_path):
    return centroids.distances(centroids.matched_sets(centroids.extract(sketch.write(tmp_path / "case.gds"))))


def run_script(*arguments):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60, env=environment)


# KNOWN CENTROIDS
def test_pair_abba_has_no_distance(tmp_path):
    sketch = Sketch()
    sketch.row("ABBA", PAIR)
    assert measure(sketch, tmp_path) == {"pair INP/INN": pytest.approx(0, abs=1e-6)}


def test_pair_aabb_is_two_pitches_apart(tmp_path):
    sketch = Sketch()
    sketch.row("AABB", PAIR)
    assert measure(sketch, tmp_path) == {"pair INP/INN": pytest.approx(2 * PITCH, abs=1e-6)}


def test_pair_bbaa_reads_the_same(tmp_path):
    sketch = Sketch()
    sketch.row("BBAA", PAIR)
    assert measure(sketch, tmp_path) == {"pair INP/INN": pytest.approx(2 * PITCH, abs=1e-6)}


def test_dummies_are_left_out(tmp_path):
    sketch = Sketch()
    sketch.row("DABBAD", PAIR)
    sets = centroids.matched_sets(centroids.extract(sketch.write(tmp_path / "case.gds")))
    assert [len(group) for group in sets["pair INP/INN"]] == [2, 2]


def test_unequal_dummies_do_not_move_the_centroid(tmp_path):
    sketch = Sketch()
    sketch.row("DDDABBA", PAIR)
    assert measure(sketch, tmp_path)["pair INP/INN"] == pytest.approx(0, abs=1e-6)


def test_mirror_groups_by_drain(tmp_path):
    sketch = Sketch()
    mirror = {"R": ("gate", "VDD", "gate"), "C": ("gate", "VDD", "copy"), "T": ("gate", "VDD", "other")}
    sketch.row("CRTTRC", mirror, kind="pmos")
    found = measure(sketch, tmp_path)
    assert list(found) == ["mirror on gate"]
    assert found["mirror on gate"] == pytest.approx(0, abs=1e-6)


def test_mirror_in_one_order_reads_its_spread(tmp_path):
    sketch = Sketch()
    mirror = {"R": ("gate", "VDD", "gate"), "C": ("gate", "VDD", "copy"), "T": ("gate", "VDD", "other")}
    sketch.row("RRCCTT", mirror, kind="pmos")
    # R at 0.5 pitch, C at 2.5, T at 4.5: the farthest two are four pitches apart.
    assert measure(sketch, tmp_path)["mirror on gate"] == pytest.approx(4 * PITCH, abs=1e-6)


def test_nmos_diode_is_no_mirror(tmp_path):
    sketch = Sketch()
    sketch.row("RC", {"R": ("bias", "VSS", "bias"), "C": ("bias", "VSS", "out")})
    assert measure(sketch, tmp_path) == {}


# THE SCRIPT
def test_script_prints_its_figures(tmp_path):
    sketch = Sketch()
    sketch.row("AABB", PAIR)
    result = run_script(sketch.write(tmp_path / "case.gds"), "--sets", 1)
    assert result.returncode == 0, result.stderr
    assert "sets = 1" in result.stdout
    assert f"distance_max_um = {2 * PITCH:.4f}" in result.stdout


def test_script_fails_on_a_missing_set(tmp_path):
    sketch = Sketch()
    sketch.row("ABBA", PAIR)
    result = run_script(sketch.write(tmp_path / "case.gds"), "--sets", 2)
    assert result.returncode != 0
    assert "distance_max_um" not in result.stdout


def test_script_fails_on_a_missing_gds(tmp_path):
    result = run_script(tmp_path / "absent.gds", "--sets", 1)
    assert result.returncode != 0
    assert "no layout" in result.stderr


def test_script_fails_on_an_empty_gds(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    result = run_script(empty, "--sets", 1)
    assert result.returncode != 0
    assert "no layout" in result.stderr


def test_script_fails_on_a_layout_without_gates(tmp_path):
    sketch = Sketch()
    sketch.box(METAL1, 0, 0, 1, 1)
    result = run_script(sketch.write(tmp_path / "case.gds"), "--sets", 1)
    assert result.returncode != 0
    assert "distance_max_um" not in result.stdout


def test_gate_with_one_diffusion_fails(tmp_path):
    sketch = Sketch()
    sketch.box(centroids.ACTIV, 0, 0, 1, 1)
    sketch.box(centroids.GATPOLY, 0.6, -0.3, 1.2, 1.3)
    with pytest.raises(centroids.CentroidError, match="1 diffusions"):
        centroids.extract(sketch.write(tmp_path / "case.gds"))


# THE GDS AGAINST ITS EXTRACTION
def netlist(path, fingers):
    lines = [".subckt case INP INN"]
    lines += [f"X{k} a b c VSS sg13_lv_nmos ad=0.3p pd=2.6u as=0.3p ps=2.6u w=1u l=0.4u pre_layout=0"
              for k in range(fingers)]
    path.write_text("\n".join(lines + [".ends"]) + "\n")
    return path


def test_script_holds_the_gds_to_its_netlist(tmp_path):
    sketch = Sketch()
    sketch.row("ABBA", PAIR)
    gds = sketch.write(tmp_path / "case.gds")
    result = run_script(gds, "--sets", 1, "--netlist", netlist(tmp_path / "case.spice", 4))
    assert result.returncode == 0, result.stderr
    assert "distance_max_um = 0.0000" in result.stdout


def test_script_fails_on_a_netlist_of_another_layout(tmp_path):
    sketch = Sketch()
    sketch.row("ABBA", PAIR)
    gds = sketch.write(tmp_path / "case.gds")
    result = run_script(gds, "--sets", 1, "--netlist", netlist(tmp_path / "case.spice", 3))
    assert result.returncode != 0
    assert "the GDS has 4 gates" in result.stderr


def test_script_fails_on_a_missing_netlist(tmp_path):
    sketch = Sketch()
    sketch.row("ABBA", PAIR)
    result = run_script(sketch.write(tmp_path / "case.gds"), "--sets", 1, "--netlist", tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "no netlist" in result.stderr


def test_multi_finger_lines_count_their_fingers(tmp_path):
    path = tmp_path / "case.spice"
    path.write_text(".subckt case A B\nxpair a b c d sg13_lv_nmos w=24u l=9u ng=2\n"
                    "xload a b c d sg13_lv_pmos w=16u l=16u ng=2 m=1\n.ends\n")
    count, area = centroids.netlist_gates(path, "case")
    assert count == 4
    assert area == pytest.approx(24 * 9 + 16 * 16)
