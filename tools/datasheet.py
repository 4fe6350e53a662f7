import argparse
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The whole circuit's configuration comes first; every other one is a drawn block's, whose report
# must hold its DRC and LVS.
WHOLE = "tubcell"
BLOCK_CHECKS = ("drc", "lvs")

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
LIMIT = re.compile(rf"^(?:at least (?P<least>{NUMBER}))?(?:, )?(?:at most (?P<most>{NUMBER}))?$")
WHERE = re.compile(r"^(?P<corner>[A-Za-z]\w*)(?P<changes>(?: \w+=[^\s,]+)*)"
                   r"(?:, (?P<statistic>3sigma|sigma/mean|sigma|mean) of (?P<samples>\d+) samples"
                   r"| sample (?P<sample>\d+))?$")
STATUS = re.compile(r"^(?P<state>met|missed|measured|not measured)(?: on the schematic)?(?P<stretch> \(stretch\))?$")
VERDICTS = ("PASS", "OPEN", "FAIL")

STATISTICS = {
    "3sigma": "|mean| + 3 sigma",
    "sigma": "sigma",
    "mean": "mean",
    "sigma/mean": "sigma / mean",
}
CHECKS = {
    "drc": ("DRC of the drawn {cell} with the kit's KLayout deck", "no violation"),
    "lvs": ("LVS of the drawn {cell} against its schematic (netgen)", "match"),
}


class DatasheetError(Exception):
    """A report or table that the datasheet cannot be made from."""


@dataclass
class Row:
    name: str
    figure: str
    kind: str
    limit: str
    worst: str
    unit: str
    corner: str
    condition: str
    source: str
    run: str
    status: str


# READING
def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def configuration_rows(root, name):
    """The configuration's settings and its [[spec]] rows in table order, each with its kind."""
    settings = read_toml(root / "signoff" / f"{name}.toml")
    included = settings.get("include", [])
    if isinstance(included, str):
        included = [included]
    rows = []
    for path in included:
        rows += [(row, "specification") for row in read_toml(root / path).get("spec", [])]
    rows += [(row, "project") for row in settings.get("spec", [])]
    if not rows:
        raise DatasheetError(f"signoff/{name}.toml: no [[spec]] row")
    for row, _ in rows:
        if "name" not in row or "figure" not in row:
            raise DatasheetError(f"signoff/{name}.toml: a [[spec]] row without name or figure")
    return settings, rows


def read_report(folder):
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: cannot be read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a report")
    for key in ("verdict", "checks", "not_run"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    if report["not_run"]:
        raise DatasheetError(f"{path}: checks not run: {', '.join(map(str, report['not_run']))}")
    if report["verdict"] not in VERDICTS:
        raise DatasheetError(f"{path}: verdict {report['verdict']!r} is not that of a whole run")
    return report


def check_items(report, check, path):
    entry = report["checks"].get(check)
    if not isinstance(entry, dict) or not isinstance(entry.get("items"), list):
        raise DatasheetError(f"{path}: no {check} check with items")
    for item in entry["items"]:
        if not isinstance(item, dict) or not all(isinstance(item.get(key), str) for key in ("name", "status")):
            raise DatasheetError(f"{path}: an item of the {check} check without name or status")
    return entry["items"]


def split_line(line):
    if not (line.startswith("|") and line.endswith("|")):
        return None
    cells = re.split(r"(?<!\\)\|", line[1:-1])
    return [cell.strip().replace("\\|", "|") for cell in cells]


def read_table(path):
    """The lines of a spec/table.md as dictionaries keyed by the header, with their line numbers."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot be read ({error.strerror})") from None
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or split_line(lines[0]) != HEADER:
        raise DatasheetError(f"{path}: the first line is not the header {' | '.join(HEADER)}")
    if len(lines) < 2 or split_line(lines[1]) != ["---"] * len(HEADER):
        raise DatasheetError(f"{path}, line 2: not the header's separator")

    table = []
    for number, line in enumerate(lines[2:], start=3):
        cells = split_line(line)
        if cells is None or len(cells) != len(HEADER):
            raise DatasheetError(f"{path}, line {number}: not a row of {len(HEADER)} cells: {line!r}")
        entry = dict(zip(HEADER, cells), line=number)
        if not entry["Row"]:
            raise DatasheetError(f"{path}, line {number}: no row name")
        if entry["Limit"] != "no limit" and not (entry["Limit"] and LIMIT.match(entry["Limit"])):
            raise DatasheetError(f"{path}, line {number}: limit {entry['Limit']!r} cannot be read")
        if not STATUS.match(entry["Status"]):
            raise DatasheetError(f"{path}, line {number}: status {entry['Status']!r} cannot be read")
        measured = STATUS.match(entry["Status"])["state"] != "not measured"
        if measured and not WHERE.match(entry["Where"]):
            raise DatasheetError(f"{path}, line {number}: place {entry['Where']!r} cannot be read")
        for column in ("Worst", "Least", "Greatest"):
            text = entry[column]
            if not measured:
                if text:
                    raise DatasheetError(f"{path}, line {number}: {column} {text!r} on a row not measured")
                continue
            if not re.fullmatch(NUMBER, text) or not math.isfinite(float(text)):
                raise DatasheetError(f"{path}, line {number}: {column} {text!r} is not a number")
        table.append(entry)
    if not table:
        raise DatasheetError(f"{path}: no rows")
    return table


# FORMATTING
def limit_text(text):
    match = LIMIT.match(text)
    if match is None:
        return text
    least, most = match["least"], match["most"]
    if least is not None and most is not None:
        if float(least) == -float(most):
            return f"within ±{most}"
        return f"{least} to {most}"
    return text


def condition_text(name, value):
    if name == "rs":
        try:
            return f"Rs {float(value) / 1000:g} kOhm"
        except ValueError:
            return f"Rs {value}"
    if name == "temp":
        return f"{value} C"
    if name == "vdd":
        return f"VDD {value} V"
    try:
        number = float(value)
    except ValueError:
        return f"{name} {value}"
    # The range parameter is the RANGE level: 0 is range 1, 1 is range 2.
    if name == "range" and number in (0, 1):
        return f"range {int(number) + 1}"
    if name == "source":
        return f"source {number * 1e6:g} uA"
    return f"{name} {value}"


def place(where, samples):
    """The corner and the condition of a table's Where."""
    if not where:
        return "", ""
    match = WHERE.match(where)
    conditions = [condition_text(*change.split("=", 1)) for change in match["changes"].split()]
    if match["statistic"]:
        conditions.append(f"{STATISTICS[match['statistic']]} of {match['samples']} mismatch samples")
    if match["sample"]:
        total = f" of {samples}" if samples else ""
        conditions.append(f"mismatch sample {match['sample']}{total}")
    return match["corner"], ", ".join(conditions)


def drawn_leaves(settings):
    """The leaves that a configuration simulates from their layout."""
    return sorted(cell["name"] for cell in settings.get("cell", []) if cell.get("layout"))


def holds_drawn(root, settings, bench, drawn):
    """Whether the deck of the bench instantiates a drawn leaf, alone or inside the top level."""
    entries = [entry for entry in settings.get("bench", []) if entry.get("name") == bench]
    if len(entries) != 1 or "deck" not in entries[0]:
        raise DatasheetError(f"the configuration has {len(entries)} benches {bench} with a deck, where one was expected")
    path = root / entries[0]["deck"]
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot be read ({error})") from None
    names = "|".join(re.escape(name) for name in [WHOLE] + drawn)
    instance = re.compile(rf"^x\S*(?:\s+\S+)+?\s+(?:{names})\s*$", re.IGNORECASE | re.MULTILINE)
    return bool(instance.search(text))


def source_of(root, name, settings, row, status):
    if name != WHOLE:
        # A kind analog run reads "on the schematic" only where the layout is missing.
        return "schematic" if "on the schematic" in status else "drawn layout"
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model"
    # A bench of undrawn blocks alone simulates their schematics, whatever the configuration draws.
    drawn = drawn_leaves(settings)
    return "extracted leaves" if drawn and holds_drawn(root, settings, bench, drawn) else "schematic"


# ROWS OF ONE RUN
def pending_reason(items, row_name):
    """The reason of the first pending item of the row, on the layout or on the schematic."""
    for item in items:
        if (item["name"] == row_name or item["name"].startswith(f"{row_name}/")) and item.get("pending"):
            return item["pending"]
    return None


def greatest_entry(path, row_name, greatest):
    """Where the row's largest figure, the table's Greatest, was made, from a spec/values.csv."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot be read ({error.strerror})") from None
    found = []
    for number, line in enumerate(lines, start=1):
        cells = line.split(",")
        if cells[0] != row_name:
            continue
        if len(cells) != 5 or not re.fullmatch(NUMBER, cells[2]):
            raise DatasheetError(f"{path}, line {number}: not a figure of row {row_name}: {line!r}")
        found.append((float(cells[2]), cells[1], cells[2]))
    if not found:
        raise DatasheetError(f"{path}: no figure of row {row_name}")
    value, where, text = max(found)
    if not math.isclose(value, float(greatest), rel_tol=1e-4, abs_tol=0):
        raise DatasheetError(f"{path}: the largest figure of row {row_name} is {text}, "
                             f"where the table gives {greatest}")
    if not WHERE.match(where):
        raise DatasheetError(f"{path}: place {where!r} of row {row_name} cannot be read")
    return where


def run_rows(root, build, name, label, checks):
    settings, configured = configuration_rows(root, name)
    folder = build / "signoff" / name
    report = read_report(folder)
    report_path = folder / "report.json"
    items = check_items(report, "spec", report_path)
    table_path = folder / "spec" / "table.md"
    table = read_table(table_path)

    # Rows with the same words (a row at typical alone and its every-corner twin) are taken in
    # configuration order, which is the table's.
    unused = list(table)
    rows = []
    pending = []
    for row, kind in configured:
        row_name = row["name"]
        words = row.get("about", row_name)
        line = next((entry for entry in unused if entry["Row"] == words), None)
        if line is None:
            raise DatasheetError(f"{table_path}: no line for row {row_name} of signoff/{name}.toml")
        unused.remove(line)

        state = STATUS.match(line["Status"])["state"]
        reason = pending_reason(items, row_name)
        if reason:
            pending.append((row_name, reason))

        # A row without words of its own, such as a stretch limit, borrows those of its figure's first row.
        twin = row if "about" in row else next(
            (other for other, _ in configured if other["figure"] == row["figure"] and "about" in other), row)
        # A row from 0 to a positive limit holds a magnitude whose sign is checked, so its worst is
        # its largest figure, not the one nearest 0 that the table gives.
        worst, where = line["Worst"], line["Where"]
        if state != "not measured" and row.get("min") == 0 and row.get("max", 0) > 0:
            worst = line["Greatest"]
            where = greatest_entry(folder / "spec" / "values.csv", row_name, worst)
        corner, condition = place(where, row.get("samples"))
        rows.append(Row(
            name=row_name,
            figure=twin.get("about", row_name),
            kind=kind + (", stretch" if row.get("stretch") else ""),
            limit=limit_text(line["Limit"]),
            worst=worst,
            unit=line["Unit"],
            corner=corner,
            condition=condition,
            source=source_of(root, name, settings, row, line["Status"]),
            run=label,
            status=f"{state}, pending" if reason else state,
        ))
    if unused:
        raise DatasheetError(f"{table_path}, line {unused[0]['line']}: not a row of signoff/{name}.toml")

    for check in checks:
        entries = check_items(report, check, report_path)
        if not entries:
            raise DatasheetError(f"{report_path}: the {check} check has no item")
        words, limit = CHECKS[check]
        for item in entries:
            reason = item.get("pending")
            if reason:
                pending.append((f"{check} {item['name']}", reason))
            state = "met" if item["status"] == "pass" else "missed"
            rows.append(Row(name=check, figure=words.format(cell=item["name"]), kind="specification",
                            limit=limit, worst=item.get("text", ""), unit="", corner="", condition="",
                            source="drawn layout", run=label, status=f"{state}, pending" if reason else state))
    return rows, pending, report["verdict"]


# OUTPUT
def escape(text):
    return re.sub(r"([\\`*|_])", r"\\\1", text)


def render(rows, pending, verdicts, drawn):
    columns = ["Row", "Figure", "Kind", "Limit", "Worst", "Unit", "Corner", "Condition", "Source", "Run", "Status"]
    lines = [
        ".. Generated by tools/datasheet.py from the sign-off runs' reports and tables.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 12 30 9 8 8 4 6 11 8 7 7",
        "",
    ]
    for index, column in enumerate(columns):
        lines.append(f"   {'*' if index == 0 else ' '} - {column}")
    for row in rows:
        cells = [f"``{row.name}``", escape(row.figure), row.kind, escape(row.limit), escape(row.worst), row.unit,
                 row.corner, escape(row.condition), row.source, row.run, row.status]
        for index, cell in enumerate(cells):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}".rstrip())
    lines.append("")
    lines.append(" ".join(f"The {label}'s verdict is {verdict}." for label, verdict in verdicts))
    lines += ["", f"In the sign-off run the extracted leaves are {', '.join(drawn) or 'none'}; any other leaf "
              "is simulated from its schematic."]
    if pending:
        lines += ["", "Pending rows, each with its reason:", ""]
        lines += [f"- ``{name}``: {escape(reason)}" for name, reason in pending]
    return "\n".join(lines) + "\n"


def runs(root):
    """Every configuration in signoff/, the whole circuit's first, with its label and checks."""
    names = sorted(path.stem for path in (root / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
    if WHOLE not in names:
        raise DatasheetError(f"{root / 'signoff'}: no {WHOLE}.toml")
    names.remove(WHOLE)
    return [(WHOLE, "sign-off run", ())] + [(name, f"{name} run", BLOCK_CHECKS) for name in names]


def datasheet(root, build):
    rows, pending, verdicts = [], [], []
    for name, label, checks in runs(root):
        run, waiting, verdict = run_rows(root, build, name, label, checks)
        rows += run
        pending += waiting
        verdicts.append((label, verdict))
    settings, _ = configuration_rows(root, WHOLE)
    return render(rows, pending, verdicts, drawn_leaves(settings))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's table of figures from the sign-off runs.")
    parser.add_argument("--root", type=Path, default=ROOT, help="checkout whose signoff/ configurations ran")
    parser.add_argument("--build", type=Path, help="build folder of the runs (default: ROOT/build)")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "datasheet_figures.rst")
    options = parser.parse_args(arguments)
    build = options.build or options.root / "build"
    try:
        text = datasheet(options.root, build)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    options.output.write_text(text)
    print(f"datasheet: wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
