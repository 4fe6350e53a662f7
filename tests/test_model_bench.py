import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from tubcell import model, model_bench
from tubcell.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
TEMPERATURE = 343.15  # K, the recorded runs are at 70 C
RS = 10e3  # ohm, of the recorded runs
THERMAL = 4 * 1.380649e-23 * TEMPERATURE
# The files each block run writes, and the recorded file that stands in for each
WRITTEN = {
    "tia_block": {"tia_dc.txt": "model_tia_dc.txt", "tia_ac.txt": "model_tia_ac.txt",
                  "tia_noise.txt": "model_tia_noise.txt"},
    "control_block": {"control_dc.txt": "model_control_dc.txt", "control_noise.txt": "model_control_noise.txt"},
    "circuit_noise": {"circuit_noise.txt": "model_circuit_noise.txt"},
}
LOGS = {"circuit_noise": "model_noise_print.txt"}
# The range-2 records, RANGE high, at the same corner and Rs, stand in the same way.
RANGE2_PREFIX = "model_range2_"
NETLIST = """.subckt bias VDD VSS IREF BIAS_CONTROL BIAS_TIA
.ends
.subckt ctrl_ota VDD VSS INP INN OUT BIAS
.ends
.subckt tia_core VDD VSS INP INN SUM OUT BIAS
.ends
.subckt cell_switch VDD VSS HOLD SLEEP VSET VWE RE WE CE DRIVE SENSE PLUS
.ends
.subckt supply_switch VDD SLEEP VDDA
.ends
"""


def recorded_table(name):
    """A recorded table without its first line, which says what the file is."""
    lines = (CASES / name).read_text().splitlines()[1:]
    names = lines[0].split()
    data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    return {column: data[:, index] for index, column in enumerate(names)}


def recorded_name(source, level):
    return source if level == 0 else RANGE2_PREFIX + source.removeprefix("model_")


class Recorded:
    """Stands in for model_bench.run: writes the recorded files of the level of RANGE that it is
    called with, or of served where that is set, into the folder and returns the recorded log.
    edits maps a written file name to a function of its lines."""

    def __init__(self, served=None):
        self.calls = []
        self.edits = {}
        self.left_out = set()
        self.served = served
        self.logs = {level: {name: (CASES / recorded_name(file, level)).read_text() for name, file in LOGS.items()}
                     for level in (0, 1)}

    def __call__(self, name, folder, header, netlist, rs, level):
        self.calls.append((name, Path(folder), header, netlist, rs, level))
        served = level if self.served is None else self.served
        for written, source in WRITTEN[name].items():
            if written in self.left_out:
                continue
            lines = (CASES / recorded_name(source, served)).read_text().splitlines()[1:]
            if written in self.edits:
                lines = self.edits[written](lines)
            (Path(folder) / written).write_text("\n".join(lines) + "\n")
        return self.logs[served].get(name, "")


@pytest.fixture
def recorded(monkeypatch):
    stand_in = Recorded()
    monkeypatch.setattr(model_bench, "run", stand_in)
    return stand_in


@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    stand_in = Recorded()
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(model_bench, "run", stand_in)
        front_end, re_leakage = model_bench.characterise_blocks(folder, "header.spice", "netlist.spice",
                                                                TEMPERATURE, RS, 0)
        figures = model_bench.compare(front_end, folder, "header.spice", "netlist.spice", RS, 0)
    return front_end, re_leakage, figures, folder, stand_in


def remove_row_at(frequency):
    def edit(lines):
        kept = [line for line in lines[1:] if not math.isclose(float(line.split()[0]), frequency, rel_tol=1e-6)]
        assert len(kept) == len(lines) - 2
        return lines[:1] + kept
    return edit


def scale_row_at(frequency, factor):
    def edit(lines):
        scaled = []
        for line in lines:
            fields = line.split()
            if fields[0] != "frequency" and math.isclose(float(fields[0]), frequency, rel_tol=1e-6):
                line = f" {fields[0]}  {float(fields[1]) * factor:.10e}"
            scaled.append(line)
        return scaled
    return edit


# SPICE NUMBERS
@pytest.mark.parametrize("text, value", [
    ("10k", 1e4), ("10K", 1e4), ("1meg", 1e6), ("1MEG", 1e6), ("1Meg", 1e6), ("1m", 1e-3), ("1M", 1e-3),
    ("2.2u", 2.2e-6), ("1n", 1e-9), ("100p", 1e-10), ("3f", 3e-15), ("1g", 1e9),
    ("1nF", 1e-9), ("10kohm", 1e4), ("1megohm", 1e6), ("4.7", 4.7), ("1e3", 1e3), ("-4.7e-3", -4.7e-3),
    ("1.5e-9u", 1.5e-15), ("+5", 5.0), (".5k", 500.0),
])
def test_spice_number(text, value):
    assert model_bench.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "{rct}", "k10", "1 k", "--1", "1k0", "e5", "1e-3-2"])
def test_spice_number_garbled_fails(text):
    with pytest.raises(MeasurementError, match="SPICE number"):
        model_bench.spice_number(text)


def test_spice_number_with_two_points_fails_as_a_measurement():
    with pytest.raises(MeasurementError):
        model_bench.spice_number("1.2.3")


@pytest.mark.parametrize("text, value", [("1t", 1e12), ("1mil", 25.4e-6)])
def test_spice_number_tera_and_mil(text, value):
    assert model_bench.spice_number(text) == pytest.approx(value, rel=1e-12)


# BENCH CELL
def bench_copy(tmp_path, edit):
    (tmp_path / "benches").mkdir()
    text = (ROOT / "benches" / "bench_cell.spice").read_text()
    (tmp_path / "benches" / "bench_cell.spice").write_text(edit(text))
    return tmp_path


def test_bench_cell():
    cell = model_bench.bench_cell()
    assert cell == model.Cell(rct=1e6, cdl=1e-9, reference_resistance=10e3)


def test_bench_cell_follows_the_file(tmp_path, monkeypatch):
    root = bench_copy(tmp_path, lambda text: re.sub(r"^(rct\s+RE\s+WE\s+)\S+", r"\g<1>4.7meg", text,
                                                    flags=re.MULTILINE))
    monkeypatch.setattr(model_bench, "ROOT", root)
    assert model_bench.bench_cell().rct == pytest.approx(4.7e6, rel=1e-12)


@pytest.mark.parametrize("name", ["rct", "cdl", "rsource"])
def test_bench_cell_missing_line_fails(tmp_path, monkeypatch, name):
    root = bench_copy(tmp_path, lambda text: re.sub(rf"^{name}\s.*$", "", text, flags=re.MULTILINE))
    monkeypatch.setattr(model_bench, "ROOT", root)
    with pytest.raises(MeasurementError, match=f"no {name} line"):
        model_bench.bench_cell()


def test_bench_cell_parameter_value_fails(tmp_path, monkeypatch):
    root = bench_copy(tmp_path, lambda text: re.sub(r"^(cdl\s+RE\s+WE\s+)\S+", r"\g<1>{cdl}", text,
                                                    flags=re.MULTILINE))
    monkeypatch.setattr(model_bench, "ROOT", root)
    with pytest.raises(MeasurementError, match="SPICE number"):
        model_bench.bench_cell()


def test_bench_cell_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    with pytest.raises(OSError):
        model_bench.bench_cell()


# DECKS
def test_decks():
    assert set(model_bench.DECKS) == {"tia_block", "control_block", "circuit_noise"}


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("name", list(model_bench.DECKS))
def test_compose(name, level):
    deck = model_bench.DECKS[name].read_text().splitlines()
    lines = model_bench.compose(name, "/run/header.spice", "/run/netlist.spice", 1000.0, level).splitlines()
    assert lines[0] == deck[0]
    assert lines[1:3] == [".include /run/header.spice", ".include /run/netlist.spice"]
    assert len(lines) == len(deck) + 2
    for original, composed in zip(deck[1:], lines[3:]):
        if original.lower().startswith(".include"):
            path = Path(composed.split()[1])
            assert path.is_absolute() and path.is_file(), composed
            assert path == ROOT / original.split()[1]
        elif original.lower().startswith(".param rs"):
            assert composed == f".param rs=1000 range={level}"
        elif original.lower().startswith(".param range"):
            assert composed == f".param range={level}"
        else:
            assert composed == original


@pytest.mark.parametrize("name, lines", [("tia_block", 0), ("control_block", 1), ("circuit_noise", 1)])
def test_compose_sets_rs_where_the_deck_has_a_cell(name, lines):
    # The TIA block has no cell and no Rs; the other two carry the decks' one .param rs.
    composed = model_bench.compose(name, "/run/header.spice", "/run/netlist.spice", 1000.0, 0).splitlines()
    assert len([line for line in composed if line.startswith(".param rs=1000 ")]) == lines
    assert not [line for line in composed if line.startswith(".param rs=10k")]


@pytest.mark.parametrize("name", list(model_bench.DECKS))
def test_compose_sets_the_range_in_every_deck(name):
    composed = model_bench.compose(name, "/run/header.spice", "/run/netlist.spice", 1000.0, 1)
    assert len(re.findall(r"\brange=1\b", composed)) == 1
    assert not re.search(r"\brange=0\b", composed)


def test_compose_any_case_of_include_and_param(tmp_path, monkeypatch):
    deck = tmp_path / "deck.spice"
    deck.write_text("a title\n.INCLUDE benches/bench_cell.spice\n* .include in a comment\n.PARAM RS = 10k\n"
                    ".param rsource=10k\n.Param Range=0\nr1 a 0 1k\n.end\n")
    monkeypatch.setitem(model_bench.DECKS, "tia_block", deck)
    lines = model_bench.compose("tia_block", "/run/header.spice", "/run/netlist.spice", 2200.0, 1).splitlines()
    assert lines == ["a title", ".include /run/header.spice", ".include /run/netlist.spice",
                     f".include {ROOT / 'benches' / 'bench_cell.spice'}", "* .include in a comment",
                     ".param rs=2200", ".param rsource=10k", ".param range=1", "r1 a 0 1k", ".end"]


def test_compose_keeps_the_other_parameters_of_a_line(tmp_path, monkeypatch):
    deck = tmp_path / "deck.spice"
    deck.write_text("a title\n.param cload=5p rs=10k range=0 rsense=1k\n.end\n")
    monkeypatch.setitem(model_bench.DECKS, "tia_block", deck)
    lines = model_bench.compose("tia_block", "/run/header.spice", "/run/netlist.spice", 1000.0, 1).splitlines()
    assert lines[3] == ".param cload=5p rs=1000 range=1 rsense=1k"


@pytest.mark.parametrize("text", ["a title\n.param rs=10k\n.end\n",
                                  "a title\n.param range=0\n.param range=1\n.end\n",
                                  "a title\n* .param range=0\nvrange RANGE 0 0\n.end\n"],
                         ids=["none", "two", "comment"])
def test_compose_without_one_range_fails(tmp_path, monkeypatch, text):
    # A deck that does not take the range would run range 1 whatever the row asks.
    deck = tmp_path / "deck.spice"
    deck.write_text(text)
    monkeypatch.setitem(model_bench.DECKS, "tia_block", deck)
    with pytest.raises(MeasurementError, match="'.param range=' lines"):
        model_bench.compose("tia_block", "/run/header.spice", "/run/netlist.spice", 1000.0, 1)


# SOURCE RESISTANCE
def test_rs_from_the_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_RS", "1000")
    assert model_bench.source_resistance() == 1000.0


def test_rs_from_the_deck_without_the_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RS", raising=False)
    assert model_bench.source_resistance() == 10e3


@pytest.mark.parametrize("text", ["", "abc", "0", "-1000"])
def test_garbled_rs_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_RS", text)
    with pytest.raises(MeasurementError):
        model_bench.source_resistance()


@pytest.mark.parametrize("lines", ["", ".param rs=10k\n.param rs=1k\n"])
def test_deck_without_one_rs_line_fails(tmp_path, monkeypatch, lines):
    monkeypatch.delenv("SIGNOFF_RS", raising=False)
    deck = tmp_path / "control_block.spice"
    deck.write_text(f"a title\n{lines}rs CE RE {{rs}}\n.end\n")
    monkeypatch.setitem(model_bench.DECKS, "control_block", deck)
    with pytest.raises(MeasurementError, match="'.param rs=' lines"):
        model_bench.source_resistance()


# LEVEL OF RANGE
@pytest.mark.parametrize("text, level", [("0", 0), ("1", 1), ("1.0", 1), (" 1 ", 1), ("0.0", 0)])
def test_range_from_the_environment(monkeypatch, text, level):
    monkeypatch.setenv("SIGNOFF_RANGE", text)
    assert model_bench.range_level() == level


def test_range_from_the_deck_without_the_environment(monkeypatch):
    # A row that names no range runs range 1, as the decks' own .param range=0 does.
    monkeypatch.delenv("SIGNOFF_RANGE", raising=False)
    assert model_bench.range_level() == 0


@pytest.mark.parametrize("text", ["", "2", "0.5", "-1", "high", "1k"])
def test_garbled_range_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_RANGE", text)
    with pytest.raises(MeasurementError):
        model_bench.range_level()


@pytest.mark.parametrize("lines", ["", ".param range=0\n.param range=1\n", ".param range=2\n"])
def test_deck_without_one_good_range_fails(tmp_path, monkeypatch, lines):
    monkeypatch.delenv("SIGNOFF_RANGE", raising=False)
    deck = tmp_path / "control_block.spice"
    deck.write_text(f"a title\n.param rs=10k\n{lines}vrange RANGE 0 {{range*vdd}}\n.end\n")
    monkeypatch.setitem(model_bench.DECKS, "control_block", deck)
    with pytest.raises(MeasurementError, match="'.param range=' lines|not 0 or 1"):
        model_bench.range_level()


# BLOCK PARAMETERS
def test_blocks_run_in_order(fitted):
    _, _, _, folder, stand_in = fitted
    assert [call[0] for call in stand_in.calls] == ["tia_block", "control_block", "circuit_noise"]
    assert {call[1:] for call in stand_in.calls} == {(folder, "header.spice", "netlist.spice", RS, 0)}


def test_fitted_rf_from_the_dc_slope(fitted):
    static = recorded_table("model_tia_dc.txt")
    through = static["current"] - static["gate"]
    slope = np.polyfit(through, static["out"] - static["inp"], 1)[0]
    assert slope == pytest.approx(-678.32e3, rel=1e-4)
    assert fitted[0].rf == pytest.approx(-slope, rel=1e-4)


def test_fitted_tia_offset(fitted):
    # Taken where the current through Rf is zero, not where the source current is: the 68 pA
    # gate current would add 46 uV.
    static = recorded_table("model_tia_dc.txt")
    through = static["current"] - static["gate"]
    at_zero = np.interp(0.0, through, static["out"] - static["inp"])
    assert at_zero == pytest.approx(45.7e-6, abs=0.1e-6)
    assert fitted[0].tia.offset == pytest.approx(at_zero, abs=0.5e-6)


def test_fitted_cf_from_the_top_frequency(fitted):
    transfer = recorded_table("model_tia_ac.txt")
    impedance = -(transfer["impedance_real"][-1] + 1j * transfer["impedance_imaginary"][-1])
    capacitance = (1 / impedance).imag / (2 * math.pi * transfer["frequency"][-1])
    assert capacitance == pytest.approx(92.05e-12, rel=1e-4)
    assert fitted[0].cf == pytest.approx(capacitance, rel=1e-3)


def two_point(frequency, density):
    """K and N of K/f + N through the first and the last point."""
    return np.linalg.solve([[1 / frequency[0], 1.0], [1 / frequency[-1], 1.0]], [density[0], density[-1]])


def test_fitted_tia_flicker_and_white(fitted):
    # The follower's output carries Rf's own noise, 4kT Re(Z), which the fit must take out.
    spectrum = recorded_table("model_tia_noise.txt")
    transfer = recorded_table("model_tia_ac.txt")
    density = spectrum["inoise_spectrum"] ** 2 + THERMAL * transfer["impedance_real"]
    flicker, white = two_point(spectrum["frequency"], density)
    assert (flicker, white) == pytest.approx((3.054e-12, 1.723e-14), rel=1e-3)
    assert fitted[0].tia.flicker == pytest.approx(flicker, rel=1e-2)
    assert fitted[0].tia.white == pytest.approx(white, rel=1e-2)


def test_fitted_control_flicker_and_white(fitted):
    spectrum = recorded_table("model_control_noise.txt")
    flicker, white = two_point(spectrum["frequency"], spectrum["inoise_spectrum"] ** 2)
    assert (flicker, white) == pytest.approx((5.910e-12, 1.515e-13), rel=1e-3)
    assert fitted[0].control.flicker == pytest.approx(flicker, rel=1e-2)
    assert fitted[0].control.white == pytest.approx(white, rel=1e-2)


def test_fitted_control_offset_and_shifts(fitted):
    control = recorded_table("model_control_dc.txt")
    offset = np.interp(0.0, control["current"], control["re"] - control["inp"])
    assert offset == pytest.approx(400.4e-6, abs=0.1e-6)
    assert fitted[0].control.offset == pytest.approx(offset, abs=0.1e-6)
    # RE falls and WE rises as the cell current rises
    control_shift = (control["re"][-1] - control["re"][0]) / 600e-9
    tia = recorded_table("model_tia_dc.txt")
    tia_shift = (tia["we"][-1] - tia["we"][0]) / 600e-9
    assert fitted[0].control.shift == pytest.approx(control_shift, rel=2e-2)
    assert fitted[0].tia.shift == pytest.approx(tia_shift, rel=2e-2)


def test_fitted_leakage_cell_and_temperature(fitted):
    # The gate currents where the swept current crosses zero, between the rows at +-10 nA: 68.15 pA
    # into the TIA's INN and -12.45 pA into the control OTA's, unequal so that a swap shows.
    front_end, re_leakage = fitted[:2]
    tia = recorded_table("model_tia_dc.txt")
    control = recorded_table("model_control_dc.txt")
    assert np.interp(0.0, tia["current"], tia["gate"]) == pytest.approx(68.1515e-12, rel=1e-5)
    assert np.interp(0.0, control["current"], control["gate"]) == pytest.approx(-12.4456e-12, rel=1e-5)
    assert front_end.leakage == pytest.approx(68.1515e-12, rel=1e-5)
    assert re_leakage == pytest.approx(-12.4456e-12, rel=1e-5)
    assert front_end.cell == model.Cell(rct=1e6, cdl=1e-9, reference_resistance=10e3)
    assert front_end.temperature == TEMPERATURE


def test_fitted_nonlinearity_is_small(fitted):
    # Rf at full scale within 0.1 % of Rf at zero
    front_end = fitted[0]
    for current in (-300e-9, 300e-9):
        assert abs(front_end.a2 * current + front_end.a3 * current**2) < 1e-3


# COMPARISON WITH THE CIRCUIT
def test_compare_figures(fitted):
    figures = fitted[2]
    assert figures["transistor_noise_pa"] == pytest.approx(14.294446242, rel=1e-9)
    assert figures["transistor_control_share_pa"] == pytest.approx(7.6706, rel=1e-4)
    assert figures["input_noise_pa"] == pytest.approx(14.29, rel=5e-3)
    assert figures["noise_error_db"] < 0.05
    assert figures["control_share_error_db"] < 0.05
    assert figures["noise_error_db"] == pytest.approx(
        abs(20 * math.log10(figures["input_noise_pa"] / figures["transistor_noise_pa"])), rel=1e-9)


def test_compare_density_points(fitted):
    figures = fitted[2]
    names = {name for name in figures if name.startswith("density_error_")}
    assert names == {"density_error_0_1hz_db", "density_error_1hz_db", "density_error_10hz_db",
                     "density_error_100hz_db"}
    assert all(figures[name] < 0.05 for name in names)


def test_compare_writes_both_densities(fitted):
    front_end, _, _, folder, _ = fitted
    table = np.loadtxt(folder / "model_noise.txt", skiprows=1)
    circuit = recorded_table("model_circuit_noise.txt")
    assert (folder / "model_noise.txt").read_text().split("\n")[0].split() == [
        "frequency", "model_density", "transistor_density"]
    assert table[:, 0] == pytest.approx(circuit["frequency"], rel=1e-9)
    assert table[:, 2] == pytest.approx(circuit["inoise_spectrum"], rel=1e-9)
    assert table[:, 1] == pytest.approx(circuit["inoise_spectrum"], rel=2e-3)


def test_compare_density_point_is_its_own_frequency(fitted, recorded, tmp_path):
    # Doubling the circuit's density at 10 Hz moves that figure by 6.02 dB and no other.
    recorded.edits["circuit_noise.txt"] = scale_row_at(10.0, 2.0)
    figures = model_bench.compare(fitted[0], tmp_path, "header.spice", "netlist.spice", RS, 0)
    assert figures["density_error_10hz_db"] == pytest.approx(20 * math.log10(2), abs=0.02)
    for name in ("density_error_0_1hz_db", "density_error_1hz_db", "density_error_100hz_db"):
        assert figures[name] == pytest.approx(fitted[2][name], rel=1e-9)


def test_compare_noise_error_in_both_directions(fitted, recorded, tmp_path):
    for factor in (2.0, 0.5):
        recorded.logs[0]["circuit_noise"] = re.sub(
            r"^inoise_total = (\S+)$", lambda match: f"inoise_total = {float(match.group(1)) * factor:.10e}",
            (CASES / "model_noise_print.txt").read_text(), flags=re.MULTILINE)
        figures = model_bench.compare(fitted[0], tmp_path, "header.spice", "netlist.spice", RS, 0)
        signed = 20 * math.log10(fitted[2]["input_noise_pa"] / fitted[2]["transistor_noise_pa"])
        assert figures["noise_error_db"] == pytest.approx(abs(signed - 20 * math.log10(factor)), abs=1e-6)


def test_compare_missing_density_point_fails(fitted, recorded, tmp_path):
    recorded.edits["circuit_noise.txt"] = remove_row_at(1.0)
    with pytest.raises(MeasurementError, match="no single point at 1 Hz"):
        model_bench.compare(fitted[0], tmp_path, "header.spice", "netlist.spice", RS, 0)


def test_compare_missing_spectrum_fails(fitted, recorded, tmp_path):
    recorded.left_out.add("circuit_noise.txt")
    with pytest.raises(MeasurementError, match="circuit_noise.txt"):
        model_bench.compare(fitted[0], tmp_path, "header.spice", "netlist.spice", RS, 0)


def test_compare_log_without_device_noise_fails(fitted, recorded, tmp_path):
    recorded.logs[0]["circuit_noise"] = "Circuit: input-referred current noise of the whole circuit\n"
    with pytest.raises(MeasurementError, match="per-device"):
        model_bench.compare(fitted[0], tmp_path, "header.spice", "netlist.spice", RS, 0)


# RANGE 2
@pytest.fixture(scope="module")
def fitted_range2(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_range2")
    stand_in = Recorded()
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(model_bench, "run", stand_in)
        front_end, re_leakage = model_bench.characterise_blocks(folder, "header.spice", "netlist.spice",
                                                                TEMPERATURE, RS, 1)
        figures = model_bench.compare(front_end, folder, "header.spice", "netlist.spice", RS, 1)
    return front_end, re_leakage, figures, stand_in


def test_range2_blocks_run_with_range_high(fitted_range2):
    assert [(call[0], call[5]) for call in fitted_range2[3].calls] == [
        ("tia_block", 1), ("control_block", 1), ("circuit_noise", 1)]


def test_range2_rf_is_the_whole_feedback(fitted_range2, fitted):
    # Rf || (Rf2 + S7) from the slope over +-3 uA, a tenth of Rf within the corner's spread
    static = recorded_table("model_range2_tia_dc.txt")
    assert (static["current"][0], static["current"][-1]) == (-3e-6, 3e-6)
    through = static["current"] - static["gate"]
    slope = np.polyfit(through, static["out"] - static["inp"], 1)[0]
    assert slope == pytest.approx(-67.60e3, rel=1e-3)
    assert fitted_range2[0].rf == pytest.approx(-slope, rel=1e-3)
    assert fitted[0].rf / fitted_range2[0].rf == pytest.approx(10.0, rel=0.05)


def test_range2_cf_holds_both_capacitors(fitted_range2):
    # Cf + Cf2 with the loop's finite-gain share: 187 pF against 92 pF in range 1
    transfer = recorded_table("model_range2_tia_ac.txt")
    impedance = -(transfer["impedance_real"][-1] + 1j * transfer["impedance_imaginary"][-1])
    capacitance = (1 / impedance).imag / (2 * math.pi * transfer["frequency"][-1])
    assert capacitance == pytest.approx(187.25e-12, rel=1e-3)
    assert fitted_range2[0].cf == pytest.approx(capacitance, rel=1e-3)


def test_range2_leakages(fitted_range2):
    # 85.72 pA into the TIA's INN and -11.77 pA into the control OTA's, where the sweep crosses zero
    front_end, re_leakage = fitted_range2[:2]
    assert front_end.leakage == pytest.approx(85.7158e-12, rel=1e-5)
    assert re_leakage == pytest.approx(-11.7664e-12, rel=1e-4)


def test_range2_noise_agreement(fitted_range2):
    figures = fitted_range2[2]
    assert figures["transistor_noise_pa"] == pytest.approx(76.000021764, rel=1e-9)
    assert figures["input_noise_pa"] == pytest.approx(76.0, rel=5e-3)
    assert figures["noise_error_db"] < 0.05
    assert figures["control_share_error_db"] < 0.05
    assert all(figures[name] < 0.05 for name in figures if name.startswith("density_error_"))


def test_range2_noise_is_not_range1s(fitted_range2, fitted):
    # Rf2 across the TIA's input noise raises the noise about five times.
    assert fitted_range2[2]["input_noise_pa"] / fitted[2]["input_noise_pa"] == pytest.approx(5.3, rel=0.05)


@pytest.mark.parametrize("served, level, full_scale", [(0, 1, "3000"), (1, 0, "300")])
def test_block_run_in_the_other_range_fails(tmp_path, monkeypatch, served, level, full_scale):
    monkeypatch.setattr(model_bench, "run", Recorded(served=served))
    with pytest.raises(MeasurementError, match=f"tia_block: .* full scale of \\+-{full_scale} nA"):
        model_bench.characterise_blocks(tmp_path, "header.spice", "netlist.spice", TEMPERATURE, RS, level)


def test_control_run_in_the_other_range_fails(tmp_path, monkeypatch):
    stand_in = Recorded()
    stand_in.edits["control_dc.txt"] = lambda lines: [lines[0]] + [
        " ".join([f"{float(line.split()[0]) / 10:.10e}", *line.split()[1:]]) for line in lines[1:]]
    monkeypatch.setattr(model_bench, "run", stand_in)
    with pytest.raises(MeasurementError, match="control_block: .* full scale of \\+-3000 nA"):
        model_bench.characterise_blocks(tmp_path, "header.spice", "netlist.spice", TEMPERATURE, RS, 1)


# STATIC FIGURES
def with_amplifiers(front_end, tia_offset, tia_shift, control_offset, control_shift):
    return model.FrontEnd(
        temperature=front_end.temperature, cell=front_end.cell,
        tia=model.Amplifier(flicker=0.0, white=0.0, offset=tia_offset, shift=tia_shift),
        control=model.Amplifier(flicker=0.0, white=0.0, offset=control_offset, shift=control_shift),
        rf=1e6, cf=100e-12, a2=0.0, a3=0.0, leakage=0.0)


@pytest.mark.parametrize("control_offset, control_shift, worst", [
    (1e-3, 2000.0, 1.5e-3),     # +1.5 mV at +300 nA against +0.3 mV at -300 nA
    (1e-3, -2000.0, 1.5e-3),    # the same at -300 nA
    (-1e-3, 2000.0, 1.7e-3),    # -1.7 mV at -300 nA against -0.5 mV at +300 nA
    (-1e-3, -2000.0, 1.7e-3),
])
def test_static_potential_worst(fitted, control_offset, control_shift, worst):
    # WE sits 0.1 mV above INP and does not move
    front_end = with_amplifiers(fitted[0], 0.1e-3, 0.0, control_offset, control_shift)
    assert model_bench.static_figures(front_end)["potential_error_mv"] == pytest.approx(worst * 1e3, rel=1e-9)


@pytest.mark.parametrize("a3_sign", [1.0, -1.0])
def test_static_readout_worst(fitted, a3_sign):
    # Calibrated error (a2 (I^2 - c^2) + a3 (I^3 - c^2 I)) / (1 + a3 c^2) is 3 a2 c^2 +- 6 a3 c^3 at
    # +-2c over 1 + a3 c^2; the a3 sign moves the worst end.
    a2, a3, c = 1e5, a3_sign * 1e11, 150e-9
    front_end = with_amplifiers(fitted[0], 0.0, 0.0, 0.0, 0.0)
    front_end = model.FrontEnd(**{**vars(front_end), "a2": a2, "a3": a3})
    worst = (3 * a2 * c**2 + 6 * abs(a3) * c**3) / (1 + a3 * c**2) / 300e-9 * 100
    assert model_bench.static_figures(front_end)["readout_error_pct"] == pytest.approx(worst, rel=1e-9)


def test_static_readout_worst_negative(fitted):
    # With a2 < 0 the worst is a negative error; its magnitude is the figure.
    a2, c = -1e5, 150e-9
    front_end = with_amplifiers(fitted[0], 0.0, 0.0, 0.0, 0.0)
    front_end = model.FrontEnd(**{**vars(front_end), "a2": a2})
    assert model_bench.static_figures(front_end)["readout_error_pct"] == pytest.approx(
        3 * abs(a2) * c**2 / 300e-9 * 100, rel=1e-9)


@pytest.mark.parametrize("full_scale, worst", [(3e-6, 2.25), (300e-9, 0.225)])
def test_static_readout_over_the_range(fitted, full_scale, worst):
    # 3 a2 c^2 at +-2c over the full scale, c half the full scale: ten times apart
    front_end = with_amplifiers(fitted[0], 0.0, 0.0, 0.0, 0.0)
    front_end = model.FrontEnd(**{**vars(front_end), "a2": 1e4})
    assert model_bench.static_figures(front_end, full_scale)["readout_error_pct"] == pytest.approx(worst, rel=1e-9)


def test_static_potential_over_the_range(fitted):
    # The control OTA's shift of 2000 V/A reaches 6 mV at 3 uA and 0.6 mV at 300 nA.
    front_end = with_amplifiers(fitted[0], 0.0, 0.0, 0.0, 2000.0)
    assert model_bench.static_figures(front_end, 3e-6)["potential_error_mv"] == pytest.approx(6.0, rel=1e-9)
    assert model_bench.static_figures(front_end)["potential_error_mv"] == pytest.approx(0.6, rel=1e-9)


# FAILURES OF THE BLOCK RUNS
@pytest.mark.parametrize("written", ["tia_dc.txt", "tia_ac.txt", "tia_noise.txt", "control_dc.txt",
                                     "control_noise.txt"])
def test_missing_file_fails(recorded, tmp_path, written):
    recorded.left_out.add(written)
    with pytest.raises(MeasurementError, match=written):
        model_bench.characterise_blocks(tmp_path, "header.spice", "netlist.spice", TEMPERATURE, RS, 0)


@pytest.mark.parametrize("written, damage", [("tia_dc.txt", "garbled"), ("control_dc.txt", "0.5.5"),
                                             ("control_noise.txt", "nan")])
def test_garbled_line_fails(recorded, tmp_path, written, damage):
    def edit(lines):
        fields = lines[12].split()
        fields[1] = damage
        return lines[:12] + [" ".join(fields)] + lines[13:]
    recorded.edits[written] = edit
    with pytest.raises(MeasurementError, match=f"{written}, line 13"):
        model_bench.characterise_blocks(tmp_path, "header.spice", "netlist.spice", TEMPERATURE, RS, 0)


def test_noise_off_the_transimpedance_grid_fails(recorded, tmp_path):
    recorded.edits["tia_noise.txt"] = lambda lines: lines[:5] + lines[6:] + [lines[-1]]
    with pytest.raises(MeasurementError, match="different frequency grids"):
        model_bench.characterise_blocks(tmp_path, "header.spice", "netlist.spice", TEMPERATURE, RS, 0)


@pytest.mark.parametrize("written", ["tia_dc.txt", "control_dc.txt"])
def test_record_without_gate_current_fails(recorded, tmp_path, written):
    def edit(lines):
        index = lines[0].split().index("gate")
        return [" ".join(field for number, field in enumerate(line.split()) if number != index) for line in lines]
    recorded.edits[written] = edit
    with pytest.raises(MeasurementError, match=f"{written}: missing columns gate"):
        model_bench.characterise_blocks(tmp_path, "header.spice", "netlist.spice", TEMPERATURE, RS, 0)


def test_control_sweep_short_of_zero_fails(recorded, tmp_path):
    # A sweep that stops short of zero current leaves neither offset nor leakage to read.
    recorded.edits["control_dc.txt"] = lambda lines: lines[:20]
    with pytest.raises(MeasurementError, match="rise through zero"):
        model_bench.characterise_blocks(tmp_path, "header.spice", "netlist.spice", TEMPERATURE, RS, 0)


# MAIN
@pytest.fixture
def environment(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "header.spice").write_text("* models\n")
    (tmp_path / "netlist.spice").write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    monkeypatch.setenv("SIGNOFF_CORNER", "fast")
    monkeypatch.delenv("SIGNOFF_RS", raising=False)
    monkeypatch.delenv("SIGNOFF_RANGE", raising=False)
    return tmp_path


def printed(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        values[name] = float(value)
    return values


def test_main(environment, recorded, capsys):
    assert model_bench.main() == 0
    figures = printed(capsys.readouterr().out)
    assert figures["rf_mohm"] == pytest.approx(0.67833, rel=1e-4)
    assert figures["cf_pf"] == pytest.approx(92.05, rel=1e-3)
    assert figures["tia_offset_mv"] == pytest.approx(0.0456, rel=1e-2)
    assert figures["control_offset_mv"] == pytest.approx(0.4004, rel=1e-3)
    assert figures["leakage_we_pa"] == pytest.approx(68.1515, rel=1e-5)
    assert figures["leakage_re_pa"] == pytest.approx(-12.4456, rel=1e-5)
    assert figures["noise_error_db"] < 0.05
    assert {"potential_error_mv", "readout_error_pct", "density_error_1hz_db"} <= set(figures)
    parameters = json.loads((environment / "run" / "parameters.json").read_text())
    assert parameters["corner"] == "fast"
    assert parameters["temperature"] == pytest.approx(TEMPERATURE, rel=1e-12)
    assert parameters["rf"] == pytest.approx(figures["rf_mohm"] * 1e6, rel=1e-5)
    assert parameters["cell"] == {"rct": 1e6, "cdl": 1e-9, "reference_resistance": 10e3}
    assert parameters["rs"] == 10e3
    assert {call[4] for call in recorded.calls} == {10e3}


def test_main_at_the_rs_of_the_row(environment, recorded, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_RS", "1000")
    assert model_bench.main() == 0
    assert [call[4] for call in recorded.calls] == [1000.0] * 3
    assert json.loads((environment / "run" / "parameters.json").read_text())["rs"] == 1000.0


def test_main_garbled_rs_fails(environment, recorded, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_RS", "1 k")
    assert model_bench.main() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "SPICE number" in output.err
    assert recorded.calls == []


def test_main_netlist_without_tia_core_fails(environment, recorded, capsys):
    (environment / "netlist.spice").write_text(NETLIST.replace("tia_core", "tia_spare"))
    assert model_bench.main() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "tia_core" in output.err
    assert recorded.calls == []


def test_main_block_failure_fails(environment, recorded, capsys):
    recorded.left_out.add("control_noise.txt")
    assert model_bench.main() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "control_noise.txt" in output.err
    assert not (environment / "run" / "parameters.json").exists()


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"])
def test_main_incomplete_environment_fails(environment, recorded, monkeypatch, capsys, name):
    monkeypatch.delenv(name)
    assert model_bench.main() == 1
    assert "incomplete" in capsys.readouterr().err
    assert recorded.calls == []


def test_main_garbled_temperature_fails(environment, recorded, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    assert model_bench.main() == 1
    assert "incomplete" in capsys.readouterr().err
    assert recorded.calls == []


def test_main_without_a_range_runs_range_1(environment, recorded, capsys):
    assert model_bench.main() == 0
    assert [call[5] for call in recorded.calls] == [0] * 3
    parameters = json.loads((environment / "run" / "parameters.json").read_text())
    assert (parameters["range"], parameters["full_scale"]) == (0, 300e-9)


def test_main_in_range_2(environment, recorded, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_RANGE", "1")
    assert model_bench.main() == 0
    figures = printed(capsys.readouterr().out)
    assert [call[5] for call in recorded.calls] == [1] * 3
    assert figures["rf_mohm"] == pytest.approx(0.06760, rel=1e-3)
    assert figures["cf_pf"] == pytest.approx(187.25, rel=1e-3)
    assert figures["transistor_noise_pa"] == pytest.approx(76.0, rel=1e-4)
    assert figures["noise_error_db"] < 0.05
    parameters = json.loads((environment / "run" / "parameters.json").read_text())
    assert (parameters["range"], parameters["full_scale"]) == (1, 3e-6)
    assert parameters["rf"] == pytest.approx(figures["rf_mohm"] * 1e6, rel=1e-5)


@pytest.mark.parametrize("text", ["2", "", "high"])
def test_main_garbled_range_fails(environment, recorded, monkeypatch, capsys, text):
    monkeypatch.setenv("SIGNOFF_RANGE", text)
    assert model_bench.main() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "model:" in output.err
    assert recorded.calls == []
