import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

RULES = {rule.name: rule for rule in rules.SPACING_RULES}


# LAYOUT BUILDING
class Sketch:
    def __init__(self, name="top"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def tie(self, x1, y1, x2, y2, contact=True):
        self.box(rules.ACTIV, x1, y1, x2, y2)
        self.box(rules.PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        if contact:
            x, y = (x1 + x2) / 2, (y1 + y2) / 2
            self.box(rules.CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def nplus(self, x1, y1, x2, y2):
        self.box(rules.ACTIV, x1, y1, x2, y2)

    def write(self, path):
        self.layout.write(str(path))
        return path


def latchup(sketch, tmp_path):
    layout, cell = rules.load(sketch.write(tmp_path / "case.gds"))
    return rules.latchup(layout, cell)


def spacing(sketch, tmp_path, name):
    layout, cell = rules.load(sketch.write(tmp_path / "case.gds"))
    return rules.wide_spacing(layout, cell, RULES[name])


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


# LU.B
def test_island_25_um_from_tie_reads_25(tmp_path):
    sketch = Sketch()
    sketch.tie(-1, -50, 0, 50)
    sketch.nplus(24, -0.5, 25, 0.5)
    figure = latchup(sketch, tmp_path)
    assert figure.value == pytest.approx(25, abs=0.1)
    assert figure.margin == pytest.approx(-5, abs=0.1)
    assert not figure.passed
    assert figure.place[0] == pytest.approx(25, abs=0.1)


def test_tie_10_um_away_reads_10(tmp_path):
    sketch = Sketch()
    sketch.tie(-1, -50, 0, 50)
    sketch.nplus(9, -0.5, 10, 0.5)
    figure = latchup(sketch, tmp_path)
    assert figure.value == pytest.approx(10, abs=0.1)
    assert figure.passed


def test_distance_is_euclidean(tmp_path):
    # The far corner sits 15 um across and 20 um up from the tie's corner: 25 um, not 20 or 35.
    sketch = Sketch()
    sketch.tie(-1, -1, 0, 0)
    sketch.nplus(14, 19, 15, 20)
    assert latchup(sketch, tmp_path).value == pytest.approx(25, abs=0.1)


def test_far_end_of_long_area_counts(tmp_path):
    sketch = Sketch()
    sketch.tie(-1, -1, 0, 0)
    sketch.nplus(1, -0.5, 30, 0.5)
    assert latchup(sketch, tmp_path).value == pytest.approx(30, abs=0.1)


def test_abutted_tie_splits_activ_by_psd(tmp_path):
    sketch = Sketch()
    sketch.box(rules.ACTIV, 0, 0, 1, 30)
    sketch.box(rules.PSD, -0.2, -0.2, 1.2, 1)
    sketch.box(rules.CONT, 0.42, 0.42, 0.58, 0.58)
    assert latchup(sketch, tmp_path).value == pytest.approx(29, abs=0.1)


def test_uncontacted_p_plus_is_no_tie(tmp_path):
    sketch = Sketch()
    sketch.tie(-1, -50, 0, 50)
    sketch.tie(20, -50, 21, 50, contact=False)
    sketch.nplus(24, -0.5, 25, 0.5)
    assert latchup(sketch, tmp_path).value == pytest.approx(25, abs=0.1)


def test_wells_are_left_out(tmp_path):
    sketch = Sketch()
    sketch.tie(-1, -50, 0, 50)
    sketch.nplus(9, -0.5, 10, 0.5)
    sketch.nplus(60, -0.5, 61, 0.5)
    sketch.box(rules.NWELL, 59, -2, 62, 2)
    sketch.nplus(80, -0.5, 81, 0.5)
    sketch.box(rules.PWELL_BLOCK, 79, -2, 82, 2)
    sketch.tie(70, 10, 71, 11)
    sketch.box(rules.NWELL, 69, 9, 72, 12)
    assert latchup(sketch, tmp_path).value == pytest.approx(10, abs=0.1)


@pytest.mark.parametrize("first, second", [(8, 15), (15, 8)])
def test_worst_island_found_in_either_order(tmp_path, first, second):
    sketch = Sketch()
    sketch.tie(-1, -50, 0, 50)
    sketch.nplus(first - 1, -20, first, -19)
    sketch.nplus(second - 1, 19, second, 20)
    figure = latchup(sketch, tmp_path)
    assert figure.value == pytest.approx(15, abs=0.1)
    assert figure.place[1] == pytest.approx(-19.5 if first == 15 else 19.5, abs=0.6)


def test_no_tie_fails(tmp_path):
    sketch = Sketch()
    sketch.nplus(0, 0, 1, 1)
    figure = latchup(sketch, tmp_path)
    assert not figure.passed
    assert figure.value is None
    assert "no substrate tie" in figure.line


def test_no_nplus_cannot_run(tmp_path):
    sketch = Sketch()
    sketch.tie(0, 0, 1, 1)
    with pytest.raises(rules.RuleError, match="no N\\+ area"):
        latchup(sketch, tmp_path)


def test_pmos_only_block_without_nplus_passes(tmp_path):
    sketch = Sketch()
    sketch.tie(0, 0, 1, 1)
    layout, cell = rules.load(sketch.write(tmp_path / "case.gds"))
    figure = rules.latchup(layout, cell, pmos_only=True)
    assert figure.passed
    assert "no N+ area outside a well" in figure.line


def test_pmos_only_block_with_nplus_fails(tmp_path):
    sketch = Sketch()
    sketch.tie(-1, -5, 0, 5)
    sketch.nplus(3, -1, 4, 1)
    layout, cell = rules.load(sketch.write(tmp_path / "case.gds"))
    figure = rules.latchup(layout, cell, pmos_only=True)
    assert not figure.passed
    assert figure.place == pytest.approx((3.5, 0.0), abs=0.01)


# SPACING BESIDE WIDE LINES
@pytest.mark.parametrize("gap, passed", [(0.2, False), (0.25, True)])
def test_wide_metal1_neighbour(tmp_path, gap, passed):
    sketch = Sketch()
    sketch.box(rules.METAL1, 0, 0, 1, 10)
    sketch.box(rules.METAL1, 1 + gap, 2, 1.2 + gap, 8)
    figure = spacing(sketch, tmp_path, "M1.e")
    assert figure.value == pytest.approx(gap, abs=0.0005)
    assert figure.passed is passed


# Each case: rule, layer, wide line width, run, and two gaps with the smaller one second.
CASES = [
    ("M1.e", rules.METAL1, 1.0, 5.0, 0.3, 0.2),
    ("M2.e", rules.METAL2, 1.0, 5.0, 0.3, 0.22),
    ("M3.e", rules.METAL3, 1.0, 5.0, 0.3, 0.22),
    ("M4.e", rules.METAL4, 1.0, 5.0, 0.3, 0.22),
    ("M5.e", rules.METAL5, 1.0, 5.0, 0.3, 0.22),
    ("M1.f", rules.METAL1, 12.0, 20.0, 0.8, 0.5),
    ("M2.f", rules.METAL2, 12.0, 20.0, 0.8, 0.5),
    ("M3.f", rules.METAL3, 12.0, 20.0, 0.8, 0.5),
    ("M4.f", rules.METAL4, 12.0, 20.0, 0.8, 0.5),
    ("M5.f", rules.METAL5, 12.0, 20.0, 0.8, 0.5),
    ("TM2.bR", rules.TOPMETAL2, 6.0, 60.0, 6.0, 4.0),
]


@pytest.mark.parametrize("name, layer, width, run, large, small", CASES)
@pytest.mark.parametrize("swap", [False, True])
def test_least_gap_found_in_either_order(tmp_path, name, layer, width, run, large, small, swap):
    left, right = (small, large) if swap else (large, small)
    sketch = Sketch()
    neighbours = [(-left - 2, 0, -left, run), (width + right, 0, width + right + 2, run)]
    for box in (neighbours[::-1] if swap else neighbours):
        sketch.box(layer, *box)
    sketch.box(layer, 0, 0, width, run)
    figure = spacing(sketch, tmp_path, name)
    assert figure.value == pytest.approx(small, abs=0.0005)
    assert not figure.passed
    expected_x = -small / 2 if swap else width + small / 2
    assert figure.place[0] == pytest.approx(expected_x, abs=0.01)


def test_narrow_lines_are_not_judged(tmp_path):
    sketch = Sketch()
    sketch.box(rules.METAL1, 0, 0, 0.25, 10)
    sketch.box(rules.METAL1, 0.45, 0, 0.7, 10)
    sketch.box(rules.METAL2, 0, 0, 0.39, 10)
    sketch.box(rules.METAL2, 0.61, 0, 1.0, 10)
    assert "no Metal1 line wider than 0.3 um" in spacing(sketch, tmp_path, "M1.e").line
    assert "no Metal2 line wider than 0.39 um" in spacing(sketch, tmp_path, "M2.e").line


def test_gap_between_two_wide_lines_is_found(tmp_path):
    sketch = Sketch()
    sketch.box(rules.METAL4, 0, 0, 1, 10)
    sketch.box(rules.METAL4, 1.2, 0, 2.2, 10)
    figure = spacing(sketch, tmp_path, "M4.e")
    assert figure.value == pytest.approx(0.2, abs=0.0005)
    assert not figure.passed


def test_touching_shapes_form_one_wide_line(tmp_path):
    sketch = Sketch()
    sketch.box(rules.METAL1, 0, 0, 0.2, 10)
    sketch.box(rules.METAL1, 0.2, 0, 0.4, 10)
    sketch.box(rules.METAL1, 0.6, 0, 0.8, 10)
    figure = spacing(sketch, tmp_path, "M1.e")
    assert figure.value == pytest.approx(0.2, abs=0.0005)
    assert not figure.passed


def test_short_run_is_not_judged(tmp_path):
    sketch = Sketch()
    sketch.box(rules.METAL1, 0, 0, 1, 10)
    sketch.box(rules.METAL1, 1.2, 2, 1.4, 2.9)
    figure = spacing(sketch, tmp_path, "M1.e")
    assert figure.value is None
    assert figure.passed
    assert figure.line.startswith("M1.e    least > 0.660 um")


# Each case: rule, layer, gap to the neighbour, wide line width and neighbour run, and the figure
# or the words expected. M3.f and TM2.bR judge a line only past both its width and its run.
@pytest.mark.parametrize("name, layer, gap, width, run, expected", [
    ("M3.f", rules.METAL3, 0.4, 12.0, 20.0, 0.4),  # both pass 10 um
    ("M3.f", rules.METAL3, 0.4, 9.0, 20.0, "no Metal3 line wider than 10 um"),
    ("M3.f", rules.METAL3, 0.4, 12.0, 9.0, "least >"),
    ("TM2.bR", rules.TOPMETAL2, 4.0, 6.0, 60.0, 4.0),  # wider than 5 um over more than 50 um
    ("TM2.bR", rules.TOPMETAL2, 4.0, 4.9, 60.0, "no TopMetal2 line wider than 5 um"),
    ("TM2.bR", rules.TOPMETAL2, 4.0, 6.0, 49.0, "least >"),
])
def test_wide_rule_needs_width_and_run(tmp_path, name, layer, gap, width, run, expected):
    sketch = Sketch()
    sketch.box(layer, 0, 0, width, run + 10)
    sketch.box(layer, width + gap, 0, width + gap + 4, run)
    wide = spacing(sketch, tmp_path, name)
    if name == "M3.f":
        assert spacing(sketch, tmp_path, "M3.e").passed
    if isinstance(expected, float):
        assert wide.value == pytest.approx(expected, abs=0.0005)
        assert not wide.passed
    else:
        assert expected in wide.line
        assert wide.passed


def test_inductor_area_is_not_judged_on_topmetal2(tmp_path):
    sketch = Sketch()
    sketch.box(rules.TOPMETAL2, 0, 0, 6, 60)
    sketch.box(rules.TOPMETAL2, 10, 0, 13, 60)
    sketch.box(rules.IND, -1, -1, 7, 61)
    assert "no TopMetal2 line wider than 5 um" in spacing(sketch, tmp_path, "TM2.bR").line


def test_notch_of_one_line_counts(tmp_path):
    sketch = Sketch()
    sketch.box(rules.METAL2, 0, 0, 1, 10)
    sketch.box(rules.METAL2, 1, 0, 1.5, 1)
    sketch.box(rules.METAL2, 1.5, 0, 2.5, 10)
    assert spacing(sketch, tmp_path, "M2.e").value == pytest.approx(0.5, abs=0.0005)


def test_branch_of_wide_line_is_no_neighbour(tmp_path):
    sketch = Sketch()
    sketch.box(rules.METAL1, 0, 0, 10, 1)
    sketch.box(rules.METAL1, 4, 1, 4.2, 6)
    sketch.box(rules.METAL1, 0, -1, 1, 0)
    assert spacing(sketch, tmp_path, "M1.e").value is None


# COMMAND LINE
def test_script_prints_every_figure_and_fails_on_negative_margin(tmp_path):
    sketch = Sketch("tia_core")
    sketch.tie(-1, -50, 0, 50)
    sketch.nplus(24, -0.5, 25, 0.5)
    sketch.box(rules.METAL1, 0, 0, 1, 10)
    sketch.box(rules.METAL1, 1.3, 0, 1.5, 10)
    result = run_script(sketch.write(tmp_path / "tia_core.gds"))
    lines = result.stdout.splitlines()
    assert result.returncode == 1
    assert lines[0].startswith("LU.b    worst 25.0")
    assert "limit 20 um  margin -5.0" in lines[0]
    assert lines[1] == "M1.e    least 0.300 um  limit 0.22 um  margin 0.080 um  at (1.150, 5.000)"
    assert len(lines) == 2 + len(rules.SPACING_RULES)
    assert lines[-1] == "rules fail: LU.b"


def test_script_passes_clean_layout(tmp_path):
    sketch = Sketch()
    sketch.tie(-1, -50, 0, 50)
    sketch.nplus(9, -0.5, 10, 0.5)
    result = run_script(sketch.write(tmp_path / "clean.gds"))
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "rules pass"


def test_missing_gds_fails(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no layout at" in result.stderr
    assert "pass" not in result.stdout


def test_empty_gds_fails(tmp_path):
    result = run_script(Sketch().write(tmp_path / "empty.gds"))
    assert result.returncode == 2
    assert "has no shapes" in result.stderr
    assert "pass" not in result.stdout


def test_layout_without_nplus_fails(tmp_path):
    sketch = Sketch()
    sketch.box(rules.METAL1, 0, 0, 1, 10)
    result = run_script(sketch.write(tmp_path / "metal.gds"))
    assert result.returncode == 2
    assert "no N+ area outside a well" in result.stderr


def test_layout_without_tie_fails(tmp_path):
    sketch = Sketch()
    sketch.nplus(0, 0, 1, 1)
    result = run_script(sketch.write(tmp_path / "untied.gds"))
    assert result.returncode == 1
    assert result.stdout.splitlines()[0].startswith("LU.b    no substrate tie")


def test_top_cell_is_chosen_or_given(tmp_path):
    sketch = Sketch("first")
    sketch.tie(-1, -1, 0, 0)
    sketch.nplus(1, 0, 2, 1)
    other = sketch.layout.create_cell("second")
    other.shapes(sketch.layout.layer(*rules.METAL1)).insert(db.DBox(0, 0, 1, 1))
    path = sketch.write(tmp_path / "two.gds")
    result = run_script(path)
    assert result.returncode == 2
    assert "cannot choose a top cell" in result.stderr
    assert run_script(path, "--cell", "first").returncode == 0
