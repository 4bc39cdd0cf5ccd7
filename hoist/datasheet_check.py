"""Datasheet tables held against the signoff run that made them"""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("rhsp16t", "sense_amp", "sram8x8")

# a sheet figure may differ from the run's by this share of it
TOLERANCE = 0.01
# half a unit of a figure's last shown digit may be at most this share of it
COARSEST = 0.001

NUMBER = re.compile(r"(?<![\w.])[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?(?![\w.])")
LOG_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SAMPLED = re.compile(r"^(.+), (\S+) of (\d+) samples$")
AT_SUPPLY = re.compile(r"^(\S+) vdd=(\S+)$")
DECK_TITLE = re.compile(r"^\* run at (\w+), (\S+) V, (\S+) C(?:, res (\w+), cap (\w+))?\s*$")
LIST_TABLE = re.compile(r"^\.\. list-table::(.*)$")
OTHER_TABLE = re.compile(r"^\s*(\.\. (csv-)?table::|\+[-=+]+\+\s*$|=+( +=+)+\s*$)")
SPEC_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

EQM_TERMS = [
    ("least single-node critical charge", "seu", "qcrit_fc", min, "fC"),
    ("read static noise margin", "rsnm", "rsnm_mv", min, "mV"),
    ("word-line write-trip voltage", "wwtv", "wwtv_mv", min, "mV"),
    ("hold power", "hold", "hold_power_nw", max, "nW"),
    ("write access time", "wat", "wat_ps", max, "ps"),
    ("read access time", "rat", "rat_ps", max, "ps"),
]
QCRIT_CEILING = 1000.0
PATTERN_COLUMNS = [("least_split_mv", "Least split at sense enable (mV)"),
                   ("split_delay_ps", "RSEL to a 50 mV split (ps)"),
                   ("sense_delay_ps", "Sense-enable delay (ps)")]
NOT_HELD = ["commit and report date of the Run table, which change from run to run without the design",
            "plots and their captions"]


class CheckError(Exception):
    """Reports or a sheet that cannot be held."""


@dataclass
class Table:
    title: str
    header: list
    rows: list
    line: int = 0


@dataclass
class Expected:
    title: str
    header: list
    keys: int
    rows: list = field(default_factory=list)
    source: str = "the run"


# cells of an expected table: ("text", str), ("figure", float or None), ("mixed", str), ("free", None)

def text(value):
    return ("text", str(value))


def figure(value):
    return ("figure", None if value is None else float(value))


# the sheet

def parse_tables(path):
    """Every list-table of an RST file; any other table form cannot be held."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    tables, index = [], 0
    while index < len(lines):
        line = lines[index]
        if OTHER_TABLE.match(line):
            raise CheckError(f"{path}:{index + 1}: a table that is not a list-table cannot be held")
        match = LIST_TABLE.match(line)
        if not match:
            index += 1
            continue
        title = match.group(1).strip()
        if not title:
            raise CheckError(f"{path}:{index + 1}: a list-table without a title")
        start = index + 1
        index += 1
        options = {}
        while index < len(lines) and re.match(r"^   :[\w-]+:", lines[index]):
            name, _, value = lines[index].strip()[1:].partition(":")
            options[name] = value.strip()
            index += 1
        if options.get("header-rows") != "1":
            raise CheckError(f"{path}:{start}: table '{title}' must have :header-rows: 1")
        rows = []
        while index < len(lines) and (not lines[index].strip() or lines[index].startswith("   ")):
            body = lines[index]
            if not body.strip():
                index += 1
                continue
            if body.startswith("   * -"):
                rows.append([body[6:].strip()])
            elif body.startswith("     -") and rows and (len(body) == 6 or body[6] == " "):
                rows[-1].append(body[6:].strip())
            elif body.startswith("       ") and rows:
                rows[-1][-1] = f"{rows[-1][-1]} {body.strip()}".strip()
            else:
                raise CheckError(f"{path}:{index + 1}: table '{title}': unparsed line {body.strip()[:60]!r}")
            index += 1
        if not rows:
            raise CheckError(f"{path}:{start}: table '{title}' has no rows")
        header = rows[0]
        for number, row in enumerate(rows[1:], 1):
            if len(row) != len(header):
                raise CheckError(f"{path}: table '{title}', row {number}: {len(row)} cells under {len(header)} "
                                 "columns")
        if any(table.title == title for table in tables):
            raise CheckError(f"{path}: two tables titled '{title}'")
        tables.append(Table(title, header, rows[1:], start))
    return tables


# the run

def load_config(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: {error}") from None
    included = data.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, value in load_config(ROOT / name).items():
            if isinstance(value, list):
                data[key] = value + data.get(key, [])
            else:
                data.setdefault(key, value)
    data.setdefault("name", path.stem)
    return data


def load_report(run, name):
    path = run / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise CheckError(f"{path}: no such report") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CheckError(f"{path}: unreadable report ({error})") from None
    if not isinstance(report, dict):
        raise CheckError(f"{path}: not a report")
    for key in ("version", "name", "verdict", "not_run", "figures", "checks"):
        if key not in report:
            raise CheckError(f"{path}: no '{key}' in the report")
    if report["name"] != name:
        raise CheckError(f"{path}: a run of {report['name']}, not of {name}")
    if report["not_run"] or report["verdict"] not in ("PASS", "OPEN"):
        raise CheckError(f"{path}: not a whole run (verdict {report['verdict']}, not run: "
                         f"{', '.join(report['not_run']) or 'nothing'})")
    return report


def load_spec_table(run):
    path = run / "spec" / "table.md"
    if not path.is_file():
        raise CheckError(f"{path}: no such table")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        stripped = line.strip()
        if not (stripped.startswith("|") and stripped.endswith("|")):
            raise CheckError(f"{path}:{number}: unparsed line {stripped[:60]!r}")
        rows.append([cell.strip() for cell in stripped[1:-1].split("|")])
    if len(rows) < 2 or rows[0] != SPEC_HEADER or not all(set(cell) <= set(":-") and cell for cell in rows[1]):
        raise CheckError(f"{path}: header is not {' | '.join(SPEC_HEADER)} over a separator line")
    found = {}
    for row in rows[2:]:
        if len(row) != len(SPEC_HEADER):
            raise CheckError(f"{path}: row '{row[0]}' has {len(row)} cells, expected {len(SPEC_HEADER)}")
        found[row[0]] = dict(zip(SPEC_HEADER, row))
    return found


def load_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    found = {}
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise CheckError(f"{path}: header is not row,where,value,unit,netlist")
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != 5:
            raise CheckError(f"{path}:{number}: {len(fields)} fields, expected 5")
        try:
            value = float(fields[2])
        except ValueError:
            raise CheckError(f"{path}:{number}: {fields[2]!r} is not a figure") from None
        if not math.isfinite(value):
            raise CheckError(f"{path}:{number}: {fields[2]} is not a finite figure")
        found.setdefault(fields[0], []).append((fields[1], value))
    return found


def log_values(folder, name):
    """Every value printed as 'name = value' in the logs of one bench run."""
    logs = [folder / log for log in ("run.log", "post.log", "command.log") if (folder / log).is_file()]
    if not logs:
        raise CheckError(f"{folder}: no log of a bench run")
    found = []
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = LOG_LINE.match(line)
            if match and match.group(1) == name:
                try:
                    found.append(float(match.group(2)))
                except ValueError:
                    raise CheckError(f"{log}: {name} = {match.group(2)} is not a figure") from None
    if not found:
        raise CheckError(f"{folder}: no {name} in its logs")
    return found


def bounds(limit):
    """(least, greatest) from a Limit cell of table.md."""
    if limit == "no limit":
        return None, None
    least = re.search(r"at least (\S+?)(?:,|$)", limit)
    greatest = re.search(r"at most (\S+?)(?:,|$)", limit)
    if not least and not greatest:
        raise CheckError(f"table.md: unreadable limit {limit!r}")
    return (float(least.group(1)) if least else None), (float(greatest.group(1)) if greatest else None)


def worst_of(values, least, greatest):
    """(where, value) nearest its bound; the first of equals, and the first value when unbounded."""
    def room(value):
        spaces = []
        if least is not None:
            spaces.append(value - least)
        if greatest is not None:
            spaces.append(greatest - value)
        return min(spaces)

    if least is None and greatest is None:
        return values[0]
    found = values[0]
    for where, value in values[1:]:
        if room(value) < room(found[1]):
            found = (where, value)
    return found


class Run:
    def __init__(self, name, folder, config):
        self.name, self.folder, self.config = name, Path(folder), config
        if not self.folder.is_dir():
            raise CheckError(f"{self.folder}: no such run folder")
        self.report = load_report(self.folder, name)
        self.spec = load_spec_table(self.folder)
        self.values = load_values(self.folder)
        self.corners = [corner["name"] for corner in config.get("corner", [])]
        self.rows = config.get("spec", [])
        for row in self.rows:
            about = row.get("about", row["name"])
            if about not in self.spec:
                raise CheckError(f"{self.folder}/spec/table.md: no row '{about}' ({row['name']})")
            if row["name"] not in self.values:
                raise CheckError(f"{self.folder}/spec/values.csv: no row {row['name']}")
            if f"spec.{row['name']}" not in self.report["figures"]:
                raise CheckError(f"{self.folder}/report.json: no figure spec.{row['name']}")

    def line(self, row):
        return self.spec[row.get("about", row["name"])]

    def figure(self, key):
        if key not in self.report["figures"]:
            raise CheckError(f"{self.folder}/report.json: no figure {key}")
        return float(self.report["figures"][key])

    def rows_at(self, test):
        return [row for row in self.rows if all(test(where) for where, _ in self.values[row["name"]])]


# expected tables

def corners(run):
    expected = Expected("Corners", ["Corner", "Process", "Temperature (C)", "Supply (V)", "Res", "Cap"], 1,
                        source="the configuration and the run's decks")
    decks = 0
    for corner in run.config.get("corner", []):
        facts = (corner["process"], float(corner["vdd"]), float(corner["temp"]), corner.get("res", "typ"),
                 corner.get("cap", "typ"))
        for deck in sorted(run.folder.glob(f"spec/*/{corner['name']}/run.sp")):
            title = DECK_TITLE.match(deck.read_text().split("\n", 1)[0])
            if not title:
                raise CheckError(f"{deck}: title line does not name the corner")
            found = (title.group(1), float(title.group(2)), float(title.group(3)), title.group(4) or "typ",
                     title.group(5) or "typ")
            if found != facts:
                raise CheckError(f"{deck}: run at {found}, the configuration's {corner['name']} is {facts}")
            decks += 1
        expected.rows.append([text(corner["name"]), text(corner["process"]), figure(corner["temp"]),
                              figure(corner["vdd"]), text(facts[3]), text(facts[4])])
    if not decks:
        raise CheckError(f"{run.folder}/spec: no bench deck at any corner")
    return expected


def spec_rows(run, stretch):
    expected = Expected("Stretch rows" if stretch else "Binding rows",
                        ["Row", "Description", "Bound", "Worst", "Unit", "Where", "Status"], 1)
    for row in run.rows:
        line = run.line(row)
        if line["Status"].endswith("(stretch)") != bool(row.get("stretch", False)):
            raise CheckError(f"table.md: row {row['name']} has status '{line['Status']}', the configuration "
                             f"{'does' if row.get('stretch') else 'does not'} make it a stretch row")
        if bool(row.get("stretch", False)) != stretch:
            continue

        # cross-check the worst figure of each report
        worst = run.figure(f"spec.{row['name']}")
        where, value = worst_of(run.values[row["name"]], *bounds(line["Limit"]))
        if not math.isclose(value, worst, rel_tol=1e-6, abs_tol=1e-12):
            raise CheckError(f"row {row['name']}: worst of values.csv {value} at {where}, report.json {worst}")
        if where != line["Where"]:
            raise CheckError(f"row {row['name']}: worst of values.csv at {where}, table.md at {line['Where']}")
        shown = float(line["Worst"])
        if not math.isclose(shown, worst, rel_tol=1e-4, abs_tol=1e-12):
            raise CheckError(f"row {row['name']}: table.md gives {shown}, report.json {worst}")

        limit = "no bound" if line["Limit"] == "no limit" else line["Limit"]
        expected.rows.append([text(row["name"]), text(line["Row"]), ("mixed", limit), figure(worst),
                              text(line["Unit"]), text(line["Where"]), text(line["Status"])])
    return expected


def by_corner(run):
    expected = Expected("Figures by corner", ["Row", "Unit"] + run.corners, 1)
    for row in run.rows_at(lambda where: where in run.corners):
        found = dict(run.values[row["name"]])
        expected.rows.append([text(row["name"]), text(run.line(row)["Unit"])]
                             + [figure(found.get(corner)) for corner in run.corners])
    return expected


def by_supply(run):
    expected = Expected("Figures by corner and supply", ["Row", "Supply (V)", "Unit"] + run.corners, 2)

    def at_supply(where):
        match = AT_SUPPLY.match(where)
        return bool(match) and match.group(1) in run.corners

    for row in run.rows_at(at_supply):
        supplies = {}
        for where, value in run.values[row["name"]]:
            corner, supply = AT_SUPPLY.match(where).groups()
            supplies.setdefault(supply, {})[corner] = value
        for supply in sorted(supplies, key=float):
            expected.rows.append([text(row["name"]), text(supply), text(run.line(row)["Unit"])]
                                 + [figure(supplies[supply].get(corner)) for corner in run.corners])
    return expected


def sample_figures(run, row, place, count):
    bench, name = row["figure"].split(".", 1)
    match = AT_SUPPLY.match(place)
    stem = f"{match.group(1)}_vdd_{match.group(2)}" if match else place
    found = []
    for index in range(1, count + 1):
        values = log_values(run.folder / "spec" / bench / f"{stem}_sample_{index}", name)
        if len(values) != 1:
            raise CheckError(f"{run.folder}/spec/{bench}/{stem}_sample_{index}: {len(values)} values of {name}")
        found += values
    return found


def monte_carlo(run):
    expected = Expected("Monte Carlo rows", ["Row", "Where", "Samples", "Mean", "3 sigma", "Mean - 3 sigma",
                                             "Mean + 3 sigma", "Unit"], 2)
    for row in run.rows_at(lambda where: bool(SAMPLED.match(where))):
        places = {}
        for where, value in run.values[row["name"]]:
            places.setdefault(where, []).append(value)
        for where, ends in places.items():
            place, statistic, count = SAMPLED.match(where).groups()
            if statistic != "3sigma" or len(ends) != 2:
                raise CheckError(f"row {row['name']} at {where}: {len(ends)} values of {statistic}, expected the "
                                 "two 3sigma ends")
            low, high = min(ends), max(ends)
            mean, spread = (low + high) / 2, (high - low) / 2

            # recompute the ends from the sample logs
            samples = sample_figures(run, row, place, int(count))
            centre = sum(samples) / len(samples)
            sigma = math.sqrt(sum((value - centre) ** 2 for value in samples) / (len(samples) - 1))
            if abs(centre - mean) > 1e-6 * max(spread, 1e-9) + 1e-9 or not math.isclose(3 * sigma, spread,
                                                                                       rel_tol=1e-6):
                raise CheckError(f"row {row['name']} at {where}: samples give mean {centre:.6g} and 3 sigma "
                                 f"{3 * sigma:.6g}, values.csv {mean:.6g} and {spread:.6g}")
            expected.rows.append([text(row["name"]), text(where), figure(int(count)), figure(mean), figure(spread),
                                  figure(low), figure(high), text(run.line(row)["Unit"])])
    return expected


def layout(run):
    checks = Expected("Layout checks", ["Check", "Item", "Status", "Result"], 2)
    for name in ("drc", "lvs", "pex", "lef", "rebuilt"):
        for item in run.report["checks"].get(name, {}).get("items", []):
            checks.rows.append([text(name), text(item["name"]), text(item["status"]), text(item["text"])])
    if not any(row[0][1] == "lvs" for row in checks.rows):
        raise CheckError(f"{run.folder}/report.json: no LVS item")
    figures = Expected("Layout figures", ["Figure", "Value", "Unit"], 1)
    figures.rows.append([text("area"), figure(run.figure(f"{run.name}.area_um2")), text("um2")])
    figures.rows.append([text("wiring capacitance"), figure(run.figure(f"{run.name}.wiring_fF")), text("fF")])
    return [checks, figures]


def faults(run):
    expected = Expected("Planted faults", ["Fault", "Status", "Result", "Open item"], 1)
    items = run.report["checks"].get("faults", {}).get("items", [])
    if not items:
        raise CheckError(f"{run.folder}/report.json: the configuration plants faults, the run has no results")
    for item in items:
        expected.rows.append([text(item["name"]), text(item["status"]), text(item["text"]),
                              text(item.get("pending", ""))])
    return expected


def run_facts(run):
    expected = Expected("Run", ["Item", "Value"], 1)
    expected.rows = [[text("signoff version"), text(run.report["version"])],
                     [text("configuration"), text(run.report["name"])],
                     [text("commit"), ("free", None)],
                     [text("report date"), ("free", None)],
                     [text("verdict"), text(run.report["verdict"])]]
    return expected


def eqm(run, corner="tt_27"):
    expected = Expected(f"EQM at {corner}", ["Term", "Value", "Unit"], 1)
    terms = {}
    for label, bench, name, pick, unit in EQM_TERMS:
        terms[name] = pick(log_values(run.folder / "spec" / bench / corner, name))
        if name == "qcrit_fc" and terms[name] >= QCRIT_CEILING:
            cell = ("mixed", f"more than {QCRIT_CEILING:g}")
            terms[name] = QCRIT_CEILING
        else:
            cell = figure(terms[name])
        expected.rows.append([text(label), cell, text(unit)])
    area = run.figure(f"{run.name}.area_um2")
    expected.rows.append([text("area"), figure(area), text("um2")])
    if not all(value > 0 for value in list(terms.values()) + [area]):
        raise CheckError(f"EQM at {corner}: a term is not positive: {terms}, area {area}")
    value = (terms["qcrit_fc"] * terms["rsnm_mv"] * terms["wwtv_mv"]
             / (terms["hold_power_nw"] * terms["wat_ps"] * terms["rat_ps"] * area))
    expected.rows.append([text("EQM"), figure(value), text("fC mV mV / (nW ps ps um2)")])
    return expected


def least_read_split(path):
    """Least split towards the stored value (mV) over every read and column of pattern_reads.txt."""
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["select_ns", "row", "expected", "read", "split_mv"]:
        raise CheckError(f"{path}: unexpected header")
    least = None
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            bits, splits = fields[2], [float(value) for value in fields[4:]]
        except (IndexError, ValueError):
            raise CheckError(f"{path}:{number}: unparsed line {line[:60]!r}") from None
        if len(splits) != len(bits) or not set(bits) <= {"0", "1"}:
            raise CheckError(f"{path}:{number}: {len(splits)} splits for the word {bits}")
        for bit, split in zip(bits, splits):
            directed = split if bit == "1" else -split
            least = directed if least is None else min(least, directed)
    if least is None:
        raise CheckError(f"{path}: no read")
    return least


def pattern(run):
    expected = Expected("Pattern by corner", ["Corner"] + [label for _, label in PATTERN_COLUMNS], 1)
    for corner, _ in run.values.get("pattern", []):
        folder = run.folder / "spec" / "pattern" / corner
        cells = [text(corner)]
        for name, _ in PATTERN_COLUMNS:
            values = log_values(folder, name)
            if len(values) != 1:
                raise CheckError(f"{folder}: {len(values)} values of {name}")
            cells.append(figure(values[0]))
        least = least_read_split(folder / "pattern_reads.txt")
        if abs(least - cells[1][1]) > 0.06:
            raise CheckError(f"{folder}: pattern_reads.txt gives a least split of {least} mV, post.log "
                             f"{cells[1][1]} mV")
        expected.rows.append(cells)
    if not expected.rows:
        raise CheckError(f"{run.folder}/spec/values.csv: no pattern row")
    return expected


def expected_tables(run):
    tables = [corners(run), spec_rows(run, stretch=False)]
    if any(row.get("stretch") for row in run.rows):
        tables.append(spec_rows(run, stretch=True))
    for builder in (by_corner, by_supply, monte_carlo):
        table = builder(run)
        if table.rows:
            tables.append(table)
    tables += layout(run)
    if run.config.get("fault"):
        tables.append(faults(run))
    tables.append(run_facts(run))
    if run.name == "rhsp16t":
        tables.append(eqm(run))
    if run.name == "sram8x8":
        tables.append(pattern(run))
    return tables


def template_tables(path):
    found = []
    for table in parse_tables(path):
        source = Path(path).resolve()
        source = source.relative_to(ROOT) if source.is_relative_to(ROOT) else source
        expected = Expected(table.title, table.header, len(table.header), source=str(source))
        expected.rows = [[text(cell) for cell in row] for row in table.rows]
        found.append(expected)
    return found


# comparison

def numbers(cell):
    return [match.group(0) for match in NUMBER.finditer(cell)]


def coarse(shown, value):
    """True when the shown digits step by more than COARSEST of the value."""
    mantissa = shown.lower().split("e")[0]
    exponent = int(shown.lower().split("e")[1]) if "e" in shown.lower() else 0
    decimals = len(mantissa.split(".")[1]) if "." in mantissa else 0
    return 0.5 * 10.0 ** (exponent - decimals) > COARSEST * abs(value)


def held(shown, value):
    """None when a shown figure holds the run's value, else the reason."""
    sheet = float(shown)
    if value == 0:
        return None if sheet == 0 else "the run's figure is 0, which must be matched exactly"
    off = abs(sheet - value) / abs(value)
    if off > TOLERANCE:
        return f"{100 * off:.2f} % off, more than {100 * TOLERANCE:g} %"
    if sheet != value and coarse(shown, value):
        return f"rounded too coarsely for a {100 * TOLERANCE:g} % check"
    return None


def compare_cell(kind, value, shown):
    """(figures held, reason or None) of one cell."""
    if kind == "free":
        return 0, None
    if kind == "text":
        return 0, None if shown == value else f"{shown!r}, the run gives {value!r}"
    if kind == "figure":
        if value is None:
            return 0, None if shown == "" else f"{shown!r} where the run has no figure"
        if not re.fullmatch(NUMBER, shown):
            return 0, f"{shown!r} is not a figure (the run gives {value:.6g})"
        reason = held(shown, value)
        return (0, f"{shown} against {value:.6g}: {reason}") if reason else (1, None)

    # compare words exactly and figures within tolerance
    expected, found = numbers(value), numbers(shown)
    if NUMBER.sub("#", value) != NUMBER.sub("#", shown) or len(expected) != len(found):
        return 0, f"{shown!r}, the run gives {value!r}"
    for run_figure, sheet_figure in zip(expected, found):
        reason = held(sheet_figure, float(run_figure))
        if reason:
            return 0, f"{sheet_figure} against {run_figure}: {reason}"
    return len(found), None


def compare(expected, table):
    """(figures held, errors) of one sheet table against its expected form."""
    errors = []
    where = f"table '{expected.title}'"
    if table.header != expected.header:
        return 0, [f"{where}: columns {table.header}, expected {expected.header}"]

    def key(cells):
        return " / ".join(cells[:expected.keys])

    wanted = {key([cell[1] if cell[0] == "text" else "" for cell in row]): row for row in expected.rows}
    found = {}
    for row in table.rows:
        name = key(row)
        if name in found:
            errors.append(f"{where}, row '{name}': given twice")
        found[name] = row
    for name in wanted:
        if name not in found:
            errors.append(f"{where}, row '{name}': missing from the sheet")
    for name in found:
        if name not in wanted:
            errors.append(f"{where}, row '{name}': not in {expected.source}")

    count = 0
    for name, row in wanted.items():
        if name not in found:
            continue
        for column, (kind, value), shown in zip(expected.header, row, found[name]):
            figures, reason = compare_cell(kind, value, shown)
            count += figures
            if reason:
                errors.append(f"{where}, row '{name}', column '{column}': {reason}")
    return count, errors


def check(name, run_folder, sheet_path, config_path, template_path):
    """(figures held, lines to print, errors)."""
    config = load_config(config_path)
    if config["name"] != name:
        raise CheckError(f"{config_path}: configuration {config['name']}, not {name}")
    run = Run(name, run_folder, config)
    sheet = {table.title: table for table in parse_tables(sheet_path)}
    wanted = expected_tables(run)
    design = template_tables(template_path)
    clash = {table.title for table in wanted} & {table.title for table in design}
    if clash:
        raise CheckError(f"{template_path}: tables {sorted(clash)} take the titles of run tables")

    total, lines, errors = 0, [], []
    for expected in wanted + design:
        table = sheet.pop(expected.title, None)
        if table is None:
            errors.append(f"table '{expected.title}': missing from the sheet")
            continue
        count, found = compare(expected, table)
        errors += found
        total += count
        rows = f"{len(table.rows)} row" + ("s" if len(table.rows) != 1 else "")
        if found:
            lines.append(f"failed {expected.title}: {len(found)} errors")
        else:
            lines.append(f"held {expected.title}: {rows}, {count} figures, against {expected.source}")
    for title in sheet:
        errors.append(f"table '{title}': not in the run or the template, so its figures cannot be traced")
    lines += [f"not held: {reason}" for reason in NOT_HELD]
    return total, lines, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold a datasheet's tables against the signoff run.")
    parser.add_argument("name", choices=BLOCKS)
    parser.add_argument("--run", help="run folder (default build/signoff/NAME)")
    parser.add_argument("--sheet", help="datasheet (default doc/NAME.rst)")
    parser.add_argument("--config", help="configuration of the run (default signoff/NAME.toml)")
    parser.add_argument("--template", help="template of the sheet (default doc/src/NAME.rst)")
    args = parser.parse_args(argv)
    run = Path(args.run or ROOT / "build" / "signoff" / args.name)
    sheet = Path(args.sheet or ROOT / "doc" / f"{args.name}.rst")
    config = Path(args.config or ROOT / "signoff" / f"{args.name}.toml")
    template = Path(args.template or ROOT / "doc" / "src" / f"{args.name}.rst")

    print(f"datasheet {args.name}: {sheet} against {run}", flush=True)
    try:
        total, lines, errors = check(args.name, run, sheet, config, template)
    except CheckError as error:
        print(f"datasheet {args.name}: {error}", file=sys.stderr)
        return 1
    except (KeyError, TypeError, ValueError) as error:
        print(f"datasheet {args.name}: the run or configuration lacks or garbles an entry ({error!r})",
              file=sys.stderr)
        return 1
    for line in lines:
        print(line, flush=True)
    if errors:
        for error in errors:
            print(f"datasheet {args.name}: {error}", file=sys.stderr)
        print(f"datasheet {args.name}: {len(errors)} errors", file=sys.stderr)
        return 1
    print(f"datasheet {args.name}: {total} figures held within {100 * TOLERANCE:g} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
