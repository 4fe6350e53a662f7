import importlib.util
import json
import shutil
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "datasheet.py"
spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

KNOWN = Path(__file__).resolve().parent / "cases" / "datasheet_known"


@pytest.fixture
def root(tmp_path):
    """A copy of the known root that a test may damage."""
    copy = tmp_path / "root"
    shutil.copytree(KNOWN, copy)
    return copy


def make(root):
    return datasheet.datasheet(root, root / "runs")


def cells(text, name):
    """The eleven cells of the table's row NAME, in order."""
    lines = text.splitlines()
    start = lines.index(f"   * - ``{name}``")
    row = [lines[start][len("   * - "):]]
    for line in lines[start + 1:start + 11]:
        assert line.startswith("     -"), line
        row.append(line[len("     - "):])
    return row


def table(root, name):
    return root / "runs" / "signoff" / name / "spec" / "table.md"


def report(root, name):
    return root / "runs" / "signoff" / name / "report.json"


def edit_report(root, name, change):
    path = report(root, name)
    content = json.loads(path.read_text())
    change(content)
    path.write_text(json.dumps(content))


def replace_line(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# KNOWN TABLE
def test_known_rows_render_to_known_lines():
    text = make(KNOWN)
    assert cells(text, "noise") == ["``noise``", "input noise, 0.1 to 100 Hz", "specification", "at most 30",
                                    "14.294", "pA", "fast", "Rs 10 kOhm", "extracted leaves", "sign-off run", "met"]
    assert cells(text, "readout_mismatch") == [
        "``readout_mismatch``", "readout error on every mismatch sample", "project", "at most 0.5", "0.011297",
        "%", "slow", "mismatch sample 7 of 10", "extracted leaves", "sign-off run", "met"]
    assert cells(text, "core_bandwidth") == [
        "``core_bandwidth``", "bandwidth of tia\\_core alone", "project", "at least 500", "1150.7", "Hz", "slow",
        "", "drawn layout", "tia_core run", "met"]
    assert "The sign-off run's verdict is FAIL. The tia_core run's verdict is PASS." in text.splitlines()


def test_every_configured_row_appears_once_in_table_order():
    names = [line[len("   * - ``"):-2] for line in make(KNOWN).splitlines() if line.startswith("   * - ``")]
    assert names == ["noise", "potential_error", "supply_current", "supply_current_stretch",
                     "function_potential_typical", "function_potential", "model_noise_agreement",
                     "readout_mismatch", "model_potential", "core_bandwidth", "drc", "lvs"]


def test_worst_keeps_its_sign():
    row = cells(make(KNOWN), "potential_error")
    assert row[3:8] == ["within ±15", "-2.4812", "mV", "slow", "\\|mean\\| + 3 sigma of 30 mismatch samples"]


def add_magnitude_row(root, values):
    """A row from 0 to 20, as a current whose sign is checked, with its table line and figures."""
    with open(root / "signoff" / "tubcell.toml", "a") as handle:
        handle.write('\n[[spec]]\nname = "sleep_current"\nfigure = "supply.idd_sleep_na"\nmin = 0\nmax = 20\n'
                     'unit = "nA"\nabout = "supply current in sleep"\nat = { rs = [1000, 10000] }\n')
    with open(table(root, "tubcell"), "a") as handle:
        handle.write("| supply current in sleep | at least 0, at most 20 | 0.12905 | nA | slow rs=10000 | 0.12905 | "
                     "9.648 | met on the schematic |\n")
    if values is not None:
        (root / "runs" / "signoff" / "tubcell" / "spec" / "values.csv").write_text(values)


MAGNITUDE_VALUES = ("noise,fast rs=10000,14.294,pA,schematic\n"
                    "sleep_current,typical rs=1000,0.742,nA,schematic\n"
                    "sleep_current,slow rs=10000,0.12905,nA,schematic\n"
                    "sleep_current,fast rs=10000,9.64801,nA,schematic\n")


def test_magnitude_row_gives_its_largest_figure_and_its_place(root):
    add_magnitude_row(root, MAGNITUDE_VALUES)
    assert cells(make(root), "sleep_current")[3:8] == ["0 to 20", "9.648", "nA", "fast", "Rs 10 kOhm"]


def test_magnitude_row_without_figures_fails(root, capsys):
    add_magnitude_row(root, None)
    with pytest.raises(datasheet.DatasheetError, match="values.csv: cannot be read"):
        make(root)


def test_magnitude_row_whose_figures_disagree_with_the_table_fails(root):
    add_magnitude_row(root, MAGNITUDE_VALUES.replace("9.64801", "8.1"))
    with pytest.raises(datasheet.DatasheetError, match="largest figure of row sleep_current is 8.1"):
        make(root)


def test_magnitude_row_with_a_garbled_figure_fails(root):
    add_magnitude_row(root, MAGNITUDE_VALUES.replace("0.742", "low"))
    with pytest.raises(datasheet.DatasheetError, match="not a figure of row sleep_current"):
        make(root)


def test_twin_rows_take_their_own_lines():
    text = make(KNOWN)
    assert cells(text, "function_potential_typical")[4:7] == ["0.34334", "mV", "typical"]
    assert cells(text, "function_potential")[4:7] == ["0.9994", "mV", "fast"]


def test_stretch_row_borrows_words_and_is_marked():
    row = cells(make(KNOWN), "supply_current_stretch")
    assert row[1:5] == ["supply current", "specification, stretch", "at most 4", "4.5"]
    assert row[-1] == "missed"


def test_row_with_its_own_words_keeps_them_beside_a_row_of_the_same_figure(root):
    with open(root / "signoff" / "tubcell.limits.toml", "a") as handle:
        handle.write('\n[[spec]]\nname = "function_readout"\nfigure = "function.readout_error_pct"\nmax = 0.5\n'
                     'unit = "%"\nabout = "whole circuit, readout error"\n')
    with open(table(root, "tubcell"), "a") as handle:
        handle.write("| whole circuit, readout error | at most 0.5 | 0.010184 | % | slow | 0.0050155 | 0.010184 "
                     "| met on the schematic |\n")
    text = make(root)
    assert cells(text, "function_readout")[1:5] == ["whole circuit, readout error", "specification", "at most 0.5",
                                                    "0.010184"]
    assert cells(text, "readout_mismatch")[1] == "readout error on every mismatch sample"


def test_missed_row_reads_missed():
    assert cells(make(KNOWN), "model_potential")[-1] == "missed"


def test_pending_row_gives_its_reason():
    text = make(KNOWN)
    row = cells(text, "model_noise_agreement")
    assert row[4] == "" and row[6] == "" and row[-1] == "not measured, pending"
    assert text.splitlines()[-1] == ("- ``model_noise_agreement``: the Python model of the front end and its bench "
                                     "are not built yet")
    assert text.count("Pending rows") == 1


def test_pending_reason_on_a_schematic_item(root):
    def pend(content):
        items = content["checks"]["spec"]["items"]
        items[0]["name"] = "core_bandwidth/schematic"
        items[0]["pending"] = "the layout is not drawn yet"
    edit_report(root, "tia_core", pend)
    text = make(root)
    assert cells(text, "core_bandwidth")[-1] == "met, pending"
    assert "- ``core_bandwidth``: the layout is not drawn yet" in text.splitlines()


def test_no_pending_section_without_pending_rows(root):
    edit_report(root, "tubcell", lambda content: content["checks"]["spec"]["items"][5].pop("pending"))
    text = make(root)
    assert "Pending rows" not in text
    assert cells(text, "model_noise_agreement")[-1] == "not measured"


# SOURCES
def test_source_for_each_kind():
    text = make(KNOWN)
    assert cells(text, "model_potential")[8] == "model"
    assert cells(text, "noise")[8] == "extracted leaves"
    assert cells(text, "core_bandwidth")[8] == "drawn layout"
    assert cells(text, "drc")[8] == "drawn layout"


def test_source_is_schematic_without_a_drawn_core(root):
    path = root / "signoff" / "tubcell.toml"
    replace_line(path, 'layout = "build/gds/tia_core.gds"', 'layout = ""')
    text = make(root)
    assert cells(text, "noise")[8] == "schematic"
    assert cells(text, "model_potential")[8] == "model"


@pytest.mark.parametrize("instance", ["xtia VDDA 0 VWE WE WE OUT bias_tia tia_core",
                                      "XDUT VDD 0 IREF VWE VSET RE CE WE OUT HOLD SLEEP TUBCELL"])
def test_source_is_extracted_where_the_deck_holds_the_core(root, instance):
    (root / "benches" / "noise.spice").write_text(f"noise\n{instance}\n.end\n")
    assert cells(make(root), "noise")[8] == "extracted leaves"


@pytest.mark.parametrize("instance", ["xswitch VDD 0 RUN RUN VSET VWE RE WE CE DRIVE SENSE PLUS cell_switch",
                                      "* xdut VDD 0 IREF VWE VSET RE CE WE OUT HOLD SLEEP tubcell"])
def test_source_is_schematic_where_the_deck_holds_no_core(root, instance):
    # The row of a bench of other blocks reads schematic even with the core drawn; a comment is no instance.
    (root / "benches" / "noise.spice").write_text(f"noise\n{instance}\n.end\n")
    text = make(root)
    assert cells(text, "noise")[8] == "schematic"
    assert cells(text, "supply_current")[8] == "extracted leaves"


def test_missing_deck_fails(root, capsys):
    (root / "benches" / "noise.spice").unlink()
    with pytest.raises(datasheet.DatasheetError, match="noise.spice: cannot be read"):
        make(root)


def test_bench_missing_from_the_configuration_fails(root):
    replace_line(root / "signoff" / "tubcell.toml", 'name = "offset"', 'name = "offset_renamed"')
    with pytest.raises(datasheet.DatasheetError, match="0 benches offset"):
        make(root)


def test_source_is_schematic_where_the_core_run_has_no_layout(root):
    replace_line(table(root, "tia_core"), "| met |", "| met on the schematic |")
    assert cells(make(root), "core_bandwidth")[8] == "schematic"


# CONDITIONS
@pytest.mark.parametrize("where, corner, condition", [
    ("fast rs=10000", "fast", "Rs 10 kOhm"),
    ("slow rs=1000", "slow", "Rs 1 kOhm"),
    ("typical rs=1000 temp=70", "typical", "Rs 1 kOhm, 70 C"),
    ("slow, 3sigma of 30 samples", "slow", "|mean| + 3 sigma of 30 mismatch samples"),
    ("fast sample 3", "fast", "mismatch sample 3 of 10"),
    ("typical", "typical", ""),
    ("fast range=1.0 rs=1000 source=-3e-06", "fast", "range 2, Rs 1 kOhm, source -3 uA"),
    ("slow range=0 rs=10000 source=0.0", "slow", "range 1, Rs 10 kOhm, source 0 uA"),
    ("typical setpoint=-0.2", "typical", "setpoint -0.2"),
])
def test_place(where, corner, condition):
    assert datasheet.place(where, 10) == (corner, condition)


@pytest.mark.parametrize("limit, text", [
    ("at least -15, at most 15", "within ±15"),
    ("at least 1, at most 15", "1 to 15"),
    ("at most 30", "at most 30"),
    ("at least 500", "at least 500"),
])
def test_limit_text(limit, text):
    assert datasheet.limit_text(limit) == text


# FAILURES
def fails(root, words, capsys):
    assert datasheet.main(["--root", str(root), "--build", str(root / "runs"),
                           "--output", str(root / "out.rst")]) == 1
    assert words in capsys.readouterr().err
    assert not (root / "out.rst").exists()


def test_known_root_writes_its_output(root, capsys):
    assert datasheet.main(["--root", str(root), "--build", str(root / "runs"), "--output", str(root / "out.rst")]) == 0
    assert (root / "out.rst").read_text() == make(KNOWN)


def test_missing_report_fails(root, capsys):
    report(root, "tubcell").unlink()
    fails(root, "report.json: cannot be read", capsys)


def test_report_that_is_not_json_fails(root, capsys):
    report(root, "tia_core").write_text('{"verdict": "PASS",')
    fails(root, "not JSON", capsys)


def test_report_without_spec_check_fails(root, capsys):
    edit_report(root, "tubcell", lambda content: content["checks"].pop("spec"))
    fails(root, "no spec check", capsys)


def test_report_without_verdict_fails(root, capsys):
    edit_report(root, "tubcell", lambda content: content.pop("verdict"))
    fails(root, "no verdict", capsys)


def test_partial_run_fails(root, capsys):
    def partial(content):
        content["verdict"] = "PARTIAL"
        content["not_run"] = ["lvs"]
    edit_report(root, "tia_core", partial)
    fails(root, "checks not run: lvs", capsys)


def test_report_without_drc_fails(root, capsys):
    edit_report(root, "tia_core", lambda content: content["checks"].pop("drc"))
    fails(root, "no drc check", capsys)


def test_missing_table_fails(root, capsys):
    table(root, "tia_core").unlink()
    fails(root, "table.md: cannot be read", capsys)


def test_missing_configuration_fails(root, capsys):
    (root / "signoff" / "tubcell.limits.toml").unlink()
    fails(root, "tubcell.limits.toml: cannot be read", capsys)


def test_garbled_worst_fails(root, capsys):
    replace_line(table(root, "tubcell"), "| 14.294 | pA |", "| 14.2.94 | pA |")
    fails(root, "line 3: Worst '14.2.94' is not a number", capsys)


def test_garbled_least_fails(root, capsys):
    replace_line(table(root, "tubcell"), "| 10.918 |", "| nan |")
    fails(root, "line 3: Least 'nan' is not a number", capsys)


def test_measured_row_without_worst_fails(root, capsys):
    replace_line(table(root, "tia_core"), "| 1150.7 | Hz |", "|  | Hz |")
    fails(root, "Worst '' is not a number", capsys)


def test_unread_status_fails(root, capsys):
    replace_line(table(root, "tia_core"), "| met |", "| fine |")
    fails(root, "status 'fine' cannot be read", capsys)


def test_unread_place_fails(root, capsys):
    replace_line(table(root, "tubcell"), "| fast rs=10000 |", "| at fast |")
    fails(root, "place 'at fast' cannot be read", capsys)


def test_short_line_fails(root, capsys):
    replace_line(table(root, "tia_core"), "| 3018.2 | met |", "| met |")
    fails(root, "line 3: not a row of 8 cells", capsys)


def test_row_missing_from_table_fails(root, capsys):
    path = table(root, "tubcell")
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("| supply current |")))
    fails(root, "no line for row supply_current of signoff/tubcell.toml", capsys)


def test_twin_missing_from_table_fails(root, capsys):
    path = table(root, "tubcell")
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if "| 0.9994 |" not in line))
    fails(root, "no line for row function_potential of signoff/tubcell.toml", capsys)


def test_extra_table_line_fails(root, capsys):
    path = table(root, "tia_core")
    path.write_text(path.read_text() + "| gain of tia_core | at least 1 | 2 | V/V | slow | 2 | 3 | met |\n")
    fails(root, "line 4: not a row of signoff/tia_core.toml", capsys)


def test_changed_header_fails(root, capsys):
    replace_line(table(root, "tubcell"), "| Worst |", "| Value |")
    fails(root, "the first line is not the header", capsys)


def test_missing_separator_fails(root, capsys):
    replace_line(table(root, "tia_core"), "|---|---|---|---|---|---|---|---|\n", "")
    fails(root, "line 2: not the header's separator", capsys)


def test_table_without_rows_fails(root, capsys):
    path = table(root, "tia_core")
    path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n")
    fails(root, "no rows", capsys)


# DRAWN LEAVES
def test_bench_of_a_drawn_switch_reads_extracted(root):
    path = root / "signoff" / "tubcell.toml"
    path.write_text(path.read_text() + '\n[[cell]]\nname = "cell_switch"\nlayout = "build/gds/cell_switch.gds"\n')
    (root / "benches" / "noise.spice").write_text(
        "noise\nxswitch VDD 0 RUN RUN VSET VWE RE WE CE DRIVE SENSE PLUS cell_switch\n.end\n")
    text = make(root)
    assert cells(text, "noise")[8] == "extracted leaves"
    assert "In the sign-off run the extracted leaves are cell_switch, tia_core; any other leaf" in text


def test_known_table_names_its_extracted_leaves():
    assert "In the sign-off run the extracted leaves are tia_core; any other leaf" in make(KNOWN)


def test_every_block_configuration_needs_its_run(root, capsys):
    shutil.copy(root / "signoff" / "tia_core.toml", root / "signoff" / "bias.toml")
    fails(root, "bias", capsys)


def test_missing_whole_circuit_configuration_fails(root, capsys):
    (root / "signoff" / "tubcell.toml").unlink()
    fails(root, "no tubcell.toml", capsys)
