#!/usr/bin/env python3
# Datasheet of bit180

import argparse
import csv
import itertools
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "scripts" / "datasheet_template.md"
TYPICAL = "tt"
BIT = "bit180"
CORE = "lattice_core"
MACRO = "bit180_macro"
RECORDS = ("spur_vs_ripple", "population", "loss_vs_q", "p1db")
TABLE_RECORDS = ("schematic", "silicon")
NOMINAL_Q = 10.0

# Drawn blocks with a configuration of their own, beside the core
DRAWN = ("gate_driver", "regulator")
AREA_LABELS = {
    MACRO: "Area of the drawn macro",
    CORE: "Area of the drawn switch core",
    "gate_driver": "Area of the drawn gate driver",
    "regulator": "Area of the drawn regulator",
}
BLOCK_NAMES = {CORE: "the switch core", "gate_driver": "the gate drivers", "regulator": "the regulator"}

# The locked labels of these two rows read as model figures. The model gives
# exactly 180 degrees at 2.4 GHz by symmetry, so the agreement row is the whole
# bit's own distance from 180 degrees, and the rejection is the transistors'
# transfer that the model takes as its input.
ROW_LABELS = {
    "model_agreement": "Whole bit's distance from 180 degrees of the phase difference at 2.4 GHz",
    "model_rejection": "Transistors' rejection from VDD to the on-gates at 20 MHz (AC transfer of the whole bit)",
}

# Benches that build their circuits from the blocks rather than from the macro,
# so they simulate the blocks' own extractions without the wiring between them
BLOCK_BENCHES = ("loopgain", "model")

# Model bench figures by what they compare
MODEL_SOURCES = {
    "agreement_deg": "{blocks}",
    "reference_phase_error_deg": "model against {blocks}",
    "loss_error_db": "model against {blocks}",
    "spur_error_db": "model against {blocks}",
    "spur_dbc": "model",
    "spur_worst_dbc": "model",
    "rejection_db": "{blocks}",
}

# Wiring estimates between the blocks in circuits/bit180.spice before the macro was drawn (fF)
WIRING_ESTIMATES_FF = {"S1": 20.0, "S2": 20.0, "VREG": 10.0, "ENB": 10.0}

# A pin rectangle counts as on an edge of the macro within this distance of it
EDGE_REACH_UM = 0.001
EDGES = ("bottom", "right", "top", "left")

# Mirror images in the LEF agree to this, in um
MIRROR_TOLERANCE_UM = 0.005

# The RFOUT ports count as wired alike within this
HALVES_ALIKE_F = 0.1e-15

# bit180meas reports an isolation above this floor at the floor
ISOLATION_FLOOR_DB = 240.0

# The rejection row's loads on VREG stand for the drivers' average current,
# at this charge for each edge of STATE (benches/rejection.sp), the largest over
# the corners with the blocks extracted (ff_cold).
EDGE_CHARGE_C = 0.86e-12

SOURCE_LINE = r"^\s*{name}\s+\S+\s+\S+\s+(?:dc\s+)?(\S+)"
STATE_PULSE = re.compile(r"^\s*vstate\s.*\bpulse\s*\(([^)]*)\)", re.IGNORECASE | re.MULTILINE)
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.IGNORECASE)
SPICE_SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

STRETCH_NOTE = re.compile(r"stretch row (?P<row>\w+), (?P<status>met|unmet|not met)\b")
SETTING_UNITS = {"iload": (1e6, "uA"), "temp": (1, "C"), "vdd": (1, "V"), "vref": (1, "V"),
                 "fripple": (1e-3, "kHz")}

PLACEHOLDER = re.compile(r"\{\{\s*([a-z][a-z0-9_]*)\s*\}\}")
FRAGMENT = re.compile(r"<!-- fragment ([a-z][a-z0-9_]*) -->\n(.*?)\n<!-- end \1 -->\n?", re.DOTALL)
PICTURE = re.compile(r"!\[[^\]]*\]\(([^)\s]+)\)")
LEF_SHAPE = re.compile(r"\b(LAYER|RECT|POLYGON)\b([^;]*);")
VERILOG_PORT = re.compile(r"\b(?:input|output|inout)\s+(?:wire\s+)?(\w+)")


class DatasheetError(Exception):
    pass


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


# Template

def unwrap(text):
    """Join the wrapped lines of each paragraph, and leave code, tables, headings and pictures as written."""
    lines, paragraph, fenced = [], [], False

    def flush():
        if paragraph:
            lines.append(" ".join(paragraph))
            paragraph.clear()

    for line in text.split("\n"):
        if line.startswith("```"):
            flush()
            fenced = not fenced
            lines.append(line)
        elif fenced or not line.strip() or line.startswith(("|", "#", "![", "- ", "<!--")):
            flush()
            lines.append(line)
        else:
            paragraph.append(line.strip())
    flush()
    return "\n".join(lines)


class Template:
    """The datasheet's text with {{name}} placeholders and named fragments that the script fills zero or more times."""

    def __init__(self, path):
        print(f"datasheet: reading {shown(path)}")
        if not path.is_file():
            raise DatasheetError(f"{shown(path)}: template not found")
        text = path.read_text()
        self.path = path
        self.fragments = {}
        for match in FRAGMENT.finditer(text):
            if match[1] in self.fragments:
                raise DatasheetError(f"{shown(path)}: fragment {match[1]} is defined twice")
            self.fragments[match[1]] = unwrap(match[2].strip("\n"))
        self.body = unwrap(FRAGMENT.sub("", text))
        stray = re.search(r"<!-- (fragment|end) [^>]*-->", self.body)
        if stray:
            raise DatasheetError(f"{shown(path)}: unmatched marker '{stray[0]}'")
        self.used = set()

    def fill(self, text, values, where):
        names = set(PLACEHOLDER.findall(text))
        problems = [f"placeholder {{{{{name}}}}} in {where} has no value" for name in sorted(names - set(values))]
        problems += [f"value {name} has no placeholder in {where}" for name in sorted(set(values) - names)]
        problems += [f"value {name} is not text" for name, value in sorted(values.items())
                     if not isinstance(value, str)]
        if problems:
            raise DatasheetError(f"{shown(self.path)}: {'; '.join(problems)}")
        return PLACEHOLDER.sub(lambda match: values[match[1]], text)

    def fragment(self, name, items):
        """The fragment filled once for each item, joined by blank lines."""
        if name not in self.fragments:
            raise DatasheetError(f"{shown(self.path)}: no fragment {name}")
        self.used.add(name)
        return "\n\n".join(self.fill(self.fragments[name], item, f"fragment {name}") for item in items)

    def choose(self, name, values, *others):
        """One fragment of a set of alternatives, filled once, the others left out."""
        for other in others:
            self.fragment(other, [])
        return self.fragment(name, [values])

    def table_column(self, heading):
        """First cells of the first table under a heading of the body, as written in the template."""
        section = self.body.split(f"\n{heading}\n", 1)
        if len(section) != 2:
            raise DatasheetError(f"{shown(self.path)}: no heading '{heading}'")
        rows = []
        for line in section[1].split("\n## ", 1)[0].splitlines():
            if line.startswith("|") and not line.startswith("|---"):
                rows.append([cell.strip() for cell in line.strip("|").split("|")])
        return rows[1:]

    def render(self, values):
        unused = sorted(set(self.fragments) - self.used)
        if unused:
            raise DatasheetError(f"{shown(self.path)}: fragment {', '.join(unused)} is never filled")
        text = self.fill(self.body, values, "the body")
        return re.sub(r"\n{3,}", "\n\n", text).strip() + "\n"


# Configurations

def load_config(root, path):
    """Corners and rows of a configuration with its includes."""
    file = root / path
    if not file.is_file():
        raise DatasheetError(f"{shown(file)}: configuration not found")
    data = tomllib.loads(file.read_text())
    config = {"corner": [], "spec": []}
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        more = load_config(root, included)
        for key in config:
            config[key] += more[key]
    for key in config:
        config[key] += data.get(key, [])
    return config


def spec_row(config, name):
    for row in config["spec"]:
        if row["name"] == name:
            return row
    raise DatasheetError(f"no row {name} in the configuration")


def subcircuit_ports(path, name):
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: netlist not found")
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", path.read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{shown(path)}: no .subckt {name}")
    return match.group(1).split()


def subcircuit_instances(path, name):
    """Instances of a subcircuit, each as its name, its nets and its cell."""
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: netlist not found")
    match = re.search(rf"^\.subckt\s+{name}\s.*?$(.*?)^\.ends\b", path.read_text(),
                      re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not match:
        raise DatasheetError(f"{shown(path)}: no .subckt {name} with its .ends")
    found = []
    for line in match[1].splitlines():
        tokens = [token for token in line.split() if "=" not in token]
        if len(tokens) > 2 and tokens[0][0] in "xX":
            found.append((tokens[0], tokens[1:-1], tokens[-1]))
    return found


# Sign-off runs

@dataclass
class Value:
    where: str
    value: float

    @property
    def corner(self):
        return self.where.split()[0]

    @property
    def sample(self):
        tokens = self.where.split()
        return int(tokens[2]) if len(tokens) > 2 and tokens[1] == "sample" else None

    @property
    def settings(self):
        return dict(token.split("=", 1) for token in self.where.split()[1:] if "=" in token)


@dataclass
class Run:
    name: str
    label: str
    config: dict
    verdict: str
    figures: dict
    statuses: dict
    values: dict
    values_path: Path
    extracted: set
    schematic: set
    date: str

    @property
    def report(self):
        return self.values_path.parent.parent / "report.json"

    @property
    def corners(self):
        return [corner["name"] for corner in self.config["corner"]]

    @property
    def netlists(self):
        return self.values_path.parent.parent / "netlists"

    def source(self, cell, extracted):
        """What the Source column calls a cell's netlist in this run, from the netlists that signoff wrote."""
        if cell in self.extracted:
            return extracted
        if cell in self.schematic:
            return "schematic"
        raise DatasheetError(f"run {self.name}: no netlist of {cell} in its netlists folder")

    def core_source(self):
        return self.source(CORE, "extracted core")

    def macro_source(self):
        return self.source(MACRO, "extracted macro")

    def block_source(self):
        """The blocks' own netlists, extracted when any of them is."""
        sources = {self.source(cell, "extracted blocks") for cell in (CORE, *DRAWN)}
        return "extracted blocks" if "extracted blocks" in sources else "schematic"

    def figure(self, key):
        if key not in self.figures:
            raise DatasheetError(f"{shown(self.report)}: no figure {key}")
        try:
            value = float(self.figures[key])
        except (TypeError, ValueError):
            raise DatasheetError(f"{shown(self.report)}: figure {key} is '{self.figures[key]}', not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{shown(self.report)}: figure {key} is {value}")
        return value


def read_values(path, hint):
    """Every value of every row in a values.csv of signoff, after any comment lines."""
    print(f"datasheet: reading {shown(path)}")
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: not found, {hint}")
    lines = path.read_text().splitlines()
    comments = [line.lstrip("#").strip() for line in lines if line.startswith("#")]
    reader = csv.DictReader(line for line in lines if line.strip() and not line.startswith("#"))
    missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or [])
    if missing:
        raise DatasheetError(f"{shown(path)}: no column {', '.join(sorted(missing))}")
    values = {}
    for line in reader:
        try:
            value = float(line["value"])
            if not math.isfinite(value):
                raise ValueError
        except (TypeError, ValueError):
            raise DatasheetError(f"{shown(path)}: row {line['row']} at {line['where']} has "
                                 f"value '{line['value']}', not a number") from None
        values.setdefault(line["row"], []).append(Value(line["where"], value))
    return comments, values


def read_run(root, runs, name):
    config_path = f"signoff/{name}.toml"
    config = load_config(root, config_path)
    folder = runs / name
    hint = f"run `signoff run {config_path}` first"

    # verdict, figures and row statuses
    report = folder / "report.json"
    print(f"datasheet: reading {shown(report)}")
    if not report.is_file():
        raise DatasheetError(f"{shown(report)}: not found, {hint}")
    try:
        data = json.loads(report.read_text())
        verdict = data["verdict"]
        if "spec" not in data["checks"]:
            raise DatasheetError(f"{shown(report)}: the SIGNOFF {verdict} run left out the spec check, {hint}")
        figures = data["figures"]
        statuses = {item["name"]: item["status"] for item in data["checks"]["spec"]["items"]}

        # A stretch row gates nothing, so the report gives it a note instead of an item.
        for note in data["checks"]["spec"].get("notes", []):
            match = STRETCH_NOTE.match(note)
            if match:
                statuses[match["row"]] = match["status"]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{shown(report)}: not a signoff report ({error})") from None
    date = datetime.fromtimestamp(report.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    # every value of every row
    values_path = folder / "spec" / "values.csv"
    _, values = read_values(values_path, hint)

    # Take each cell's netlist from the netlists folder, because values.csv
    # labels every row of a models run "schematic" even with a drawn core.
    extracted, schematic = set(), set()
    for path in sorted((folder / "netlists").glob("*.spice")):
        cell = path.name.split(".")[0]
        if path.name.endswith(".schematic.spice"):
            schematic.add(cell)
        elif "extracted" in path.read_text().split("\n", 1)[0]:
            extracted.add(cell)
    return Run(name, config_path, config, verdict, figures, statuses, values, values_path, extracted, schematic, date)


def checkout(runs):
    """Commit of the git checkout that holds the runs, and whether its tree is clean."""
    def git(*args):
        try:
            result = subprocess.run(["git", "-C", str(runs), *args], capture_output=True, text=True, check=True)
        except (OSError, subprocess.CalledProcessError) as error:
            detail = getattr(error, "stderr", "") or str(error)
            raise DatasheetError(f"{shown(runs)}: git {' '.join(args)} failed, so the runs cannot be tied to a "
                                 f"commit ({detail.strip()})") from None
        return result.stdout

    commit = git("rev-parse", "HEAD").strip()
    changed = [line for line in git("status", "--porcelain").splitlines() if line.strip()]
    if not changed:
        return commit, "clean tree"
    return commit, f"with uncommitted changes in {len(changed)} file{'s' if len(changed) > 1 else ''}"


# Rows

def number(value):
    magnitude = abs(value)
    if magnitude >= 1000:
        return f"{value:,.0f}"
    if magnitude >= 1 or value == 0:
        return f"{value:.2f}"
    return f"{value:.3g}"


def setting_text(key, value):
    if key not in SETTING_UNITS:
        return f"{key} {value}"
    scale, unit = SETTING_UNITS[key]
    return f"{key} {float(value) * scale:g} {unit}"


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    elif "max" in row:
        text = f"at most {row['max']:g}"
    else:
        text = "none"
    return text + (" (stretch)" if row.get("stretch") else "")


def conditions_text(row, corners, every):
    parts = []
    if row.get("samples"):
        parts.append(f"{row['samples']} mismatch samples at {TYPICAL}")
    elif row.get("corners"):
        parts.append(", ".join(row["corners"]) + " only")
    elif corners == every:
        parts.append("every corner")
    else:
        parts.append(", ".join(corners))
    for key, setting in row.get("at", {}).items():
        settings = setting if isinstance(setting, list) else [setting]
        scale, unit = SETTING_UNITS.get(key, (1, ""))
        parts.append(f"{key} " + " and ".join(f"{float(item) * scale:g}" for item in settings) + f" {unit}".rstrip())
    return ", ".join(parts)


@dataclass
class Figure:
    name: str
    about: str
    conditions: str
    least: str
    typical: str
    greatest: str
    limit: str
    unit: str
    source: str
    run: str
    status: str
    worst: str = ""
    worst_place: str = ""
    schematic: str = ""


def where_label(value, varying):
    parts = [f"sample {value.sample}" if value.sample is not None else value.corner]
    parts += [setting_text(key, value.settings[key]) for key in varying if key in value.settings]
    return ", ".join(parts)


def row_settings(row):
    return {key: setting if isinstance(setting, list) else [setting] for key, setting in row.get("at", {}).items()}


def expected_values(path, corners, row, values):
    """Fail unless every corner or sample that the row names has a value."""
    if row.get("samples"):
        count = int(row["samples"])
        found = {value.sample for value in values if value.sample is not None}
        missing = sorted(set(range(1, count + 1)) - found)
        if missing:
            raise DatasheetError(f"{shown(path)}: row {row['name']} has no value for "
                                 f"{len(missing)} of its {count} samples (first: sample {missing[0]})")
        return
    corners = row.get("corners") or corners
    found = {value.corner for value in values}
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise DatasheetError(f"{shown(path)}: row {row['name']} has no value at {', '.join(missing)}")

    # every corner holds every combination of the settings that the row lists
    settings = row_settings(row)
    for combination in itertools.product(*settings.values()):
        wanted = dict(zip(settings, combination))
        for corner in corners:
            if not any(value.corner == corner and all(setting_matches(value, key, item) for key, item in wanted.items())
                       for value in values):
                listing = ", ".join(setting_text(key, item) for key, item in wanted.items())
                raise DatasheetError(f"{shown(path)}: row {row['name']} has no value at {corner} with {listing}")


def setting_matches(value, key, item):
    try:
        return float(value.settings[key]) == float(item)
    except (KeyError, ValueError):
        return False


def row_source(run, row):
    if run.name in DRAWN:
        if run.name in run.extracted:
            return "extracted layout"
        raise DatasheetError(f"run {run.name}: its netlists folder holds no extracted {run.name}")
    if run.name == CORE:
        return run.core_source()
    if run.name == MACRO:
        return run.macro_source()
    bench, figure = row["figure"].split(".", 1)
    if bench not in BLOCK_BENCHES:
        return run.macro_source()
    blocks = run.block_source()
    if bench != "model":
        return blocks
    if figure not in MODEL_SOURCES:
        raise DatasheetError(f"row {row['name']}: no source is known for the model figure {figure}")
    return MODEL_SOURCES[figure].format(blocks=blocks)


def status_text(run, row):
    if row["name"] not in run.statuses:
        raise DatasheetError(f"{shown(run.report)}: no spec item for row {row['name']}")
    status = run.statuses[row["name"]]
    return {"pass": "met", "fail": "unmet"}.get(status, status)


def one_sided_worst(row, values):
    """The least value of a row with only a lower limit, else the greatest."""
    if "min" in row and "max" not in row:
        return min(values, key=lambda value: value.value)
    return max(values, key=lambda value: value.value)


def summarize(run, row, every):
    values = run.values.get(row["name"])
    if not values:
        raise DatasheetError(f"{shown(run.values_path)}: no value of row {row['name']}")
    expected_values(run.values_path, run.corners, row, values)

    # settings that differ between the row's values name their extremes
    keys = sorted({key for value in values for key in value.settings})
    varying = [key for key in keys if len({value.settings.get(key) for value in values}) > 1]
    least = min(values, key=lambda value: value.value)
    greatest = max(values, key=lambda value: value.value)
    worst = one_sided_worst(row, values)
    typical = [value.value for value in values if value.corner == TYPICAL]
    if not typical:
        typical_text = f"not run at {TYPICAL}"
    elif min(typical) == max(typical):
        typical_text = number(typical[0])
    else:
        typical_text = f"{number(min(typical))} to {number(max(typical))}"

    return Figure(
        name=row["name"],
        about=ROW_LABELS.get(row["name"], row.get("about", row["name"])),
        conditions=conditions_text(row, run.corners, every),
        least=f"{number(least.value)} ({where_label(least, varying)})",
        typical=typical_text,
        greatest=f"{number(greatest.value)} ({where_label(greatest, varying)})",
        limit=limit_text(row),
        unit=row.get("unit", ""),
        source=row_source(run, row),
        run=run.label,
        status=status_text(run, row),
        worst=f"{number(worst.value)} {row.get('unit', '')}".rstrip(),
        worst_place=where_label(worst, varying),
    )


def schematic_values(record, corners, row):
    """The schematic record's values over the row's own corners, settings and samples, none if it lacks the row."""
    values = record.values.get(row["name"])
    if not values:
        return []
    if row.get("samples"):
        chosen = [value for value in values if value.corner == TYPICAL and value.sample is not None
                  and value.sample <= int(row["samples"])]
    else:
        wanted = row.get("corners") or corners
        chosen = [value for value in values if value.sample is None and value.corner in wanted]
    settings = row_settings(row)
    chosen = [value for value in chosen
              if all(any(setting_matches(value, key, item) for item in items) for key, items in settings.items())]
    expected_values(record.path, corners, row, chosen)
    return chosen


def range_text(values):
    if not values:
        return "-"
    least = number(min(value.value for value in values))
    greatest = number(max(value.value for value in values))
    return least if least == greatest else f"{least} to {greatest}"


def netlist_text(run):
    """Which netlists the whole bit's benches and the block benches simulated, as whole sentences."""
    missing = [cell for cell in (MACRO, *BLOCK_NAMES) if cell not in run.extracted]
    if missing:
        raise DatasheetError(f"run {run.name}: its netlists folder holds no extraction of {listed(missing)}, so the "
                             "netlists of its figures cannot be named")
    blocks = listed(BLOCK_NAMES.values())
    return (f"the benches of the whole bit simulate Magic's flat extraction of {MACRO} (capacitance only), which "
            f"holds {blocks} with the wiring between them, and the Source column calls it extracted macro. The "
            f"{listed(BLOCK_BENCHES)} benches build their circuits from the blocks and simulate {blocks} extracted "
            "from their own layouts without the wiring of the macro, which the Source column calls extracted blocks.")


def area_figure(run, cell):
    area = number(run.figure(f"{cell}.area_um2"))
    return Figure(name="area", about=AREA_LABELS[cell], conditions="drawn block", least=area,
                  typical=area, greatest=area, limit="none", unit="um2", source="layout", run=run.label,
                  status="not judged")


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    return float(match[1]) * SPICE_SCALES.get((match[2] or "").lower(), 1)


def run_deck(run, bench, corner):
    deck = run.values_path.parent / bench / corner / "run.sp"
    print(f"datasheet: reading {shown(deck)}")
    if not deck.is_file():
        raise DatasheetError(f"{shown(deck)}: not found, run `signoff run {run.label}` first")
    return deck


def update_rate(run, row):
    """State updates a second in the decks that the row's bench ran, two edges to each STATE period."""
    bench = row["figure"].split(".", 1)[0]
    rates = {}
    for corner in row.get("corners") or run.corners:
        deck = run_deck(run, bench, corner)
        match = STATE_PULSE.search(deck.read_text())
        if not match:
            raise DatasheetError(f"{shown(deck)}: no pulse on VSTATE")
        fields = re.findall(r"\{[^}]*\}|[^\s,]+", match[1])
        try:
            period = spice_number(fields[6])
        except (IndexError, ValueError):
            raise DatasheetError(f"{shown(deck)}: the STATE pulse has no numeric period") from None
        if not period > 0:
            raise DatasheetError(f"{shown(deck)}: the STATE pulse has a period of {fields[6]}")
        rates[corner] = 2 / period
    if len(set(rates.values())) > 1:
        listing = ", ".join(f"{corner} {rate / 1e6:g} MHz" for corner, rate in rates.items())
        raise DatasheetError(f"row {row['name']}: the {bench} decks toggle STATE at different rates ({listing})")
    return next(iter(rates.values()))


def control_level(deck, name):
    """Whether a control source of a deck sits at VSS or at VDD, from its DC value."""
    match = re.search(SOURCE_LINE.format(name=name), deck.read_text(), re.IGNORECASE | re.MULTILINE)
    if not match:
        raise DatasheetError(f"{shown(deck)}: no source {name}")
    level = match[1].lower()
    if level == "{vdd}":
        return "high"
    try:
        volts = spice_number(level)
    except ValueError:
        raise DatasheetError(f"{shown(deck)}: {name} sits at '{match[1]}', neither 0 nor {{vdd}}") from None
    if volts == 0:
        return "low"
    raise DatasheetError(f"{shown(deck)}: {name} sits at '{match[1]}', neither 0 nor {{vdd}}")


def row_loads(row):
    loads = row.get("at", {}).get("iload")
    if loads is None:
        raise DatasheetError(f"row {row['name']}: no iload setting")
    return sorted(float(load) for load in (loads if isinstance(loads, list) else [loads]))


def load_text(load):
    return "no load on VREG" if load == 0 else f"{load * 1e6:g} uA drawn from VREG"


def updates_text(rate):
    if rate >= 10e6:
        return f"{rate / 1e6:.0f} million"
    return f"{rate / 1e6:.1f} million" if rate >= 1e6 else f"{rate:,.0f}"


def frequency_text(mhz):
    return f"{mhz:.3g} MHz" if mhz >= 1 else f"{mhz * 1e3:.3g} kHz"


# Records

def record_header(path, comments):
    """A record's comment lines as one sentence."""
    if not comments:
        raise DatasheetError(f"{shown(path)}: no comment line names the run that made the record")
    text = " ".join(comments)
    return text if text.endswith(".") else text + "."


@dataclass
class Record:
    name: str
    path: Path
    comments: list
    rows: list

    @property
    def header(self):
        return record_header(self.path, self.comments)

    def column(self, row, name):
        if name not in row:
            raise DatasheetError(f"{shown(self.path)}: no column {name}")
        return row[name]

    def number(self, row, name):
        text = self.column(row, name)
        try:
            value = float(text)
            if not math.isfinite(value):
                raise ValueError
        except (TypeError, ValueError):
            raise DatasheetError(f"{shown(self.path)}: {name} '{text}' is not a number") from None
        return value


def read_record(records, name, picture=True):
    path = records / f"{name}.csv"
    print(f"datasheet: reading {shown(path)}")
    for file in (path, records / f"{name}.png") if picture else (path,):
        if not file.is_file():
            raise DatasheetError(f"{shown(file)}: record not found, run `make records` first")
    lines = path.read_text().splitlines()
    comments = [line.lstrip("#").strip() for line in lines if line.startswith("#")]
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    rows = list(csv.DictReader(body))
    if not rows:
        raise DatasheetError(f"{shown(path)}: no rows")

    # refuse a record with a failed corner rather than quote around it
    failed = [row for row in rows if (row.get("status") or "").strip() == "failed"]
    if failed:
        where = failed[0].get("corner") or "a row"
        reason = failed[0].get("reason") or "no reason given"
        raise DatasheetError(f"{shown(path)}: {len(failed)} row(s) failed, first at {where} ({reason}); "
                             "repair the record before making the datasheet")
    return Record(name, path, comments, rows)


@dataclass
class ValuesRecord:
    path: Path
    comments: list
    values: dict

    @property
    def header(self):
        return record_header(self.path, self.comments)


def read_schematic(records):
    path = records / "schematic.csv"
    comments, values = read_values(path, "the schematic record is written from a schematic `signoff sim` run")
    if not values:
        raise DatasheetError(f"{shown(path)}: no rows")
    return ValuesRecord(path, comments, values)


def spur_values(record, limit):
    model = [row for row in record.rows if record.column(row, "source") == "model"]
    transistors = [row for row in record.rows if record.column(row, "source") == "transistors"]
    if not model or not transistors:
        raise DatasheetError(f"{shown(record.path)}: needs rows of both sources, model and transistors")
    worst = max(model, key=lambda row: record.number(row, "spur_dbc"))
    ripple = sorted(record.number(row, "ripple_mhz") for row in model)
    spurs = sorted(transistors, key=lambda row: record.number(row, "spur_dbc"))
    frequencies = sorted({record.number(row, "ripple_mhz") for row in transistors})
    return {
        "spur_band_low": frequency_text(ripple[0]),
        "spur_band_high": frequency_text(ripple[-1]),
        "spur_model_highest": number(record.number(worst, "spur_dbc")),
        "spur_model_place": f"{record.column(worst, 'corner')} at "
                            f"{frequency_text(record.number(worst, 'ripple_mhz'))}",
        "ripple_limit": limit_text(limit),
        "spur_transistors_least": number(record.number(spurs[0], "spur_dbc")),
        "spur_transistors_greatest": number(record.number(spurs[-1], "spur_dbc")),
        "spur_transistors_frequencies": " and ".join(f"{frequency:.3g}" for frequency in frequencies),
    }


# Margin kept under the spur limit by the allowed ripple
RIPPLE_MARGIN_DB = 1.0


def rounded_down(value, digits=2):
    """value cut to digits significant figures, so that a quoted ripple never lets the spur pass its limit."""
    scale = 10 ** (math.floor(math.log10(value)) - digits + 1)
    return math.floor(value / scale) * scale


def ripple_guidance(template, record, limit):
    """Where the model's spur for 100 mVpp passes the limit, and the ripple that keeps it under."""
    model = [row for row in record.rows if record.column(row, "source") == "model"]
    bound = float(limit["max"])
    worst = max(model, key=lambda row: record.number(row, "spur_dbc"))
    ripple = sorted({record.number(row, "ripple_mhz") for row in model})
    values = {"frequency": frequency_text(record.number(worst, "ripple_mhz")),
              "spur": number(record.number(worst, "spur_dbc")), "corner": record.column(worst, "corner"),
              "limit": f"{bound:g}"}

    # Find the samples where any corner is over the limit
    over = sorted({record.number(row, "ripple_mhz") for row in model if record.number(row, "spur_dbc") > bound})
    if not over:
        return template.choose("ripple_within_limit", values | {
            "band_low": frequency_text(ripple[0]), "band_high": frequency_text(ripple[-1])}, "ripple_over_limit")

    # Quote the band from the last passing sample on each side, or from the record's end
    below = [mhz for mhz in ripple if mhz < over[0]]
    above = [mhz for mhz in ripple if mhz > over[-1]]
    band_low = frequency_text(below[-1]) if below else frequency_text(ripple[0])
    band_high = frequency_text(above[0]) if above else frequency_text(ripple[-1])

    # Keep about 1 dB of margin under the limit, then round down
    allowed = rounded_down(100 * 10 ** ((bound - RIPPLE_MARGIN_DB - record.number(worst, "spur_dbc")) / 20))
    return template.choose("ripple_over_limit", values | {
        "over_low": band_low, "over_high": band_high, "allowed": f"{allowed:g}",
        "margin": f"{RIPPLE_MARGIN_DB:g}"}, "ripple_within_limit")


def population_value(record, section, name, statistic, source):
    for row in record.rows:
        if (record.column(row, "section"), record.column(row, "name"), record.column(row, "statistic"),
                record.column(row, "source")) == (section, name, statistic, source):
            return record.number(row, "value")
    raise DatasheetError(f"{shown(record.path)}: no row {section}, {name}, {statistic}, {source}")


def share_name(name):
    match = re.fullmatch(r"phase_diff_within_([\d.]+)_([\d.]+)_deg", name)
    if match:
        return f"with a phase difference within {match[1]} to {match[2]} degrees"
    match = re.fullmatch(r"imbalance_within_([\d.]+)_db", name)
    if match:
        return f"with an imbalance within {match[1]} dB"
    return name.replace("_", " ")


def population_values(record):
    """Model population: its range, its shares within the limits, and the transistor samples beside it."""
    shares = [row for row in record.rows if record.column(row, "section") == "share"]
    if not shares:
        raise DatasheetError(f"{shown(record.path)}: no share within the limits")
    return {
        "population_least": number(population_value(record, "population", "phase_diff_lowest_deg", "least", "model")),
        "population_greatest": number(population_value(record, "population", "phase_diff_highest_deg", "greatest",
                                                        "model")),
        "population_sigma": number(population_value(record, "population", "phase_diff_highest_deg", "sigma",
                                                    "model")),
        "population_imbalance": number(population_value(record, "population", "imbalance_db", "greatest", "model")),
        "population_shares": " and ".join(f"{100 * record.number(row, 'value'):g} % "
                                          f"{share_name(record.column(row, 'name'))}" for row in shares),
        "samples_least": number(population_value(record, "samples", "phase_diff_lowest_deg", "least",
                                                 "transistors")),
        "samples_greatest": number(population_value(record, "samples", "phase_diff_highest_deg", "greatest",
                                                    "transistors")),
    }


def inductor_tolerance(record):
    """The inductors' relative sigma that the population drew, in percent."""
    return f"{100 * population_value(record, 'spread', 'inductance', 'relative_sigma', 'tolerance'):g}"


def q_points(record):
    points = {}
    for row in record.rows:
        corner = record.column(row, "corner")
        points.setdefault(corner, []).append((record.number(row, "q"), record.number(row, "insertion_loss_db"),
                                              record.number(row, "match_db")))
    return {corner: sorted(rows) for corner, rows in points.items()}


def meets(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def q_limits(template, record, loss_row, match_row):
    """The lowest Q from which every corner meets the loss and match limits."""
    points = q_points(record)
    failures = []
    for corner, rows in points.items():
        for q, loss, match in rows:
            if not meets(loss_row, loss):
                failures.append((q, corner, "insertion loss", loss))
            elif not meets(match_row, match):
                failures.append((q, corner, "match", match))
    qs = sorted({q for rows in points.values() for q, _, _ in rows})
    if not failures:
        corner, loss = max(((corner, loss) for corner, rows in points.items() for q, loss, _ in rows
                            if q == qs[0]), key=lambda pair: pair[1])
        return template.choose("q_all_met", {"lowest_q": f"{qs[0]:g}", "highest_q": f"{qs[-1]:g}",
                                             "loss": number(loss), "corner": corner}, "q_met_from", "q_never_met")
    q, corner, figure, value = max(failures)
    above = [point for point in qs if point > q]
    if not above:
        return template.choose("q_never_met", {"corner": corner, "figure": figure}, "q_all_met", "q_met_from")
    return template.choose("q_met_from", {"q": f"{above[0]:g}", "corner": corner, "figure": figure,
                                          "value": number(value), "failing_q": f"{q:g}"}, "q_all_met", "q_never_met")


def q_cost_values(record, nominal_q):
    """What a lower Q costs at the typical corner."""
    points = q_points(record)
    if TYPICAL not in points:
        raise DatasheetError(f"{shown(record.path)}: no rows at {TYPICAL}")
    typical = {q: (loss, match) for q, loss, match in points[TYPICAL]}
    if nominal_q not in typical:
        raise DatasheetError(f"{shown(record.path)}: no row at {TYPICAL} with q = {nominal_q:g}")
    lowest = min(typical)
    (loss_nominal, match_nominal), (loss_lowest, match_lowest) = typical[nominal_q], typical[lowest]
    return {"q_nominal": f"{nominal_q:g}", "q_nominal_loss": number(loss_nominal),
            "q_nominal_match": number(match_nominal), "q_lowest": f"{lowest:g}",
            "q_lowest_loss": number(loss_lowest), "q_lowest_match": number(match_lowest)}


def p1db_values(record, goal):
    rows = sorted(record.rows, key=lambda row: record.number(row, "input_p1db_dbm"))
    low, high = rows[0], rows[-1]
    unmet = [record.column(row, "corner") for row in rows if record.column(row, "status") != "met"]
    return {"p1db_least": number(record.number(low, "input_p1db_dbm")),
            "p1db_least_corner": record.column(low, "corner"),
            "p1db_greatest": number(record.number(high, "input_p1db_dbm")),
            "p1db_greatest_corner": record.column(high, "corner"),
            "p1db_verdict": "meets" if not unmet else f"misses at {', '.join(unmet)}",
            "p1db_goal": limit_text(goal).replace(" (stretch)", "")}


def worst_item(row, items, value):
    """The item nearest to the row's limit: the least under a lower limit, the greatest under an upper one,
    and the one with the least margin to either limit of a range."""
    if "min" in row and "max" in row:
        return min(items, key=lambda item: min(value(item) - row["min"], row["max"] - value(item)))
    if "min" in row:
        return min(items, key=value)
    if "max" in row:
        return max(items, key=value)
    raise DatasheetError(f"row {row['name']}: no limit, so it has no worst value")


def silicon_table(record, configs):
    """Worst of each row on Magic's extraction and in the silicon estimate, each with its place."""
    by_row = {}
    for item in record.rows:
        by_row.setdefault(record.column(item, "row"), []).append(item)
    lines = []
    for name, items in by_row.items():
        rows = [row for config in configs for row in config["spec"] if row["name"] == name]
        if not rows:
            raise DatasheetError(f"{shown(record.path)}: row {name} is in no configuration")
        row = rows[0]
        units = {record.column(item, "unit") for item in items}
        if units != {row.get("unit", "")}:
            raise DatasheetError(f"{shown(record.path)}: row {name} is in {', '.join(sorted(units))}, "
                                 f"the configuration in {row.get('unit', 'no unit')}")

        def place(item):
            setting = record.column(item, "setting").strip()
            return record.column(item, "corner") + (f", {setting}" if setting else "")

        cells = [ROW_LABELS.get(name, row.get("about", name))]
        for column in ("magic", "silicon"):
            worst = worst_item(row, items, lambda item: record.number(item, column))
            cells.append(f"{number(record.number(worst, column))} ({place(worst)})")
        lines.append(cells + [limit_text(row), row.get("unit", "")])
    return table(["Parameter", "Magic's extraction, worst", "Silicon estimate, worst", "Limit", "Unit"], lines)


# Text of the Using section

def rejection_values(run, row):
    """Least rejection at each load on VREG, and the update rate that the largest load stands for."""
    loads = row_loads(row)
    parts = []
    for load in loads:
        values = [value for value in run.values[row["name"]] if setting_matches(value, "iload", load)]
        least = min(values, key=lambda value: value.value)
        parts.append(f"{number(least.value)} {row.get('unit', '')} ({least.corner}) with {load_text(load)}")
    return {"rejection_by_load": listed(parts), "rejection_load": f"{loads[-1] * 1e6:g}",
            "rejection_updates": updates_text(loads[-1] / EDGE_CHARGE_C)}


def large_ripple_values(template, run, row, small_signal):
    """The transient rejection of a large ripple against the AC rejection at the same corner and load."""
    loads = row_loads(row)
    values = run.values[row["name"]]
    least = min(values, key=lambda value: value.value)
    load = float(least.settings.get("iload", loads[0]))
    same = [value for value in run.values[small_signal["name"]]
            if value.corner == least.corner and setting_matches(value, "iload", load)]
    if not same:
        raise DatasheetError(f"row {small_signal['name']} has no value at {least.corner} with {load_text(load)}")
    alternating = min(value.value for value in same)
    ripples = sorted({float(value.settings["fripple"]) for value in values if "fripple" in value.settings})
    if not ripples:
        raise DatasheetError(f"row {row['name']}: no fripple setting in its values")
    shortfall = alternating - least.value
    if shortfall > 0:
        compared = template.choose("large_ripple_below_ac", {"shortfall": number(shortfall),
                                                             "ac": number(alternating)}, "large_ripple_not_below_ac")
    else:
        compared = template.choose("large_ripple_not_below_ac", {"ac": number(alternating)}, "large_ripple_below_ac")
    return {"large_ripple_frequencies": listed(frequency_text(hz / 1e6) for hz in ripples),
            "large_ripple_load": load_text(load), "large_ripple_least": number(least.value),
            "large_ripple_place": f"{least.corner}, {frequency_text(float(least.settings['fripple']) / 1e6)}",
            "large_ripple_against_ac": compared}


def worst_text(figure):
    return f"{figure.worst} ({figure.worst_place})"


# Tables

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def figure_table(figures, schematic=False):
    header = ["Parameter", "Conditions", "Least", "Typical (tt)", "Greatest"]
    header += ["Schematic"] if schematic else []
    header += ["Limit", "Unit", "Source", "Run", "Status"]
    rows = []
    for figure in figures:
        cells = [figure.about, figure.conditions, figure.least, figure.typical, figure.greatest]
        cells += [figure.schematic] if schematic else []
        rows.append(cells + [figure.limit, figure.unit, figure.source, figure.run, figure.status])
    return table(header, rows)


def corner_range(corners, key):
    values = [corner[key] for corner in corners]
    return min(values), max(values)


def reference(corners):
    nominal = [corner for corner in corners if corner["name"] == TYPICAL][0]["params"]["vref"]
    spread = max(abs(corner["params"]["vref"] - nominal) for corner in corners)
    return nominal, spread / nominal * 100


# LEF view of the macro

@dataclass
class Pin:
    name: str
    direction: str
    use: str
    shapes: list

    @property
    def layers(self):
        return sorted({layer for layer, _ in self.shapes})


@dataclass
class Lef:
    path: Path
    width: float
    height: float
    pins: dict
    obstructions: list

    def edge(self, box):
        """The one edge of the macro that a rectangle lies on, or None."""
        x0, y0, x1, y1 = box
        distances = {"bottom": y0, "right": self.width - x1, "top": self.height - y1, "left": x0}
        near = [edge for edge, distance in distances.items() if distance <= EDGE_REACH_UM]
        return near[0] if len(near) == 1 else None

    def edges(self, pin):
        found = set()
        for _, box in pin.shapes:
            edge = self.edge(box)
            if edge is None:
                raise DatasheetError(f"{shown(self.path)}: pin {pin.name} has a rectangle at "
                                     f"{' '.join(f'{value:g}' for value in box)}, which lies on no single edge of "
                                     f"the {self.width:g} by {self.height:g} um macro")
            found.add(edge)
        return [edge for edge in EDGES if edge in found]

    def mirrored(self, box):
        """A rectangle under the anti-diagonal mirror of the square macro."""
        x0, y0, x1, y1 = box
        return (self.width - y1, self.width - x1, self.width - y0, self.width - x0)

    def partner(self, pin):
        """The pin that the anti-diagonal mirror maps a pin onto, or None."""
        def same(first, second):
            return first[0] == second[0] and all(abs(a - b) <= MIRROR_TOLERANCE_UM
                                                 for a, b in zip(first[1], second[1]))

        wanted = [(layer, self.mirrored(box)) for layer, box in pin.shapes]
        for other in self.pins.values():
            if len(other.shapes) == len(wanted) and all(any(same(shape, image) for shape in other.shapes)
                                                        for image in wanted):
                return other.name
        return None

    def reach(self, pin):
        """Depth in um from the macro's edge that the wire from a pin of one rectangle reaches on the
        pin's layer, following the obstruction shapes joined to it."""
        if len(pin.shapes) != 1:
            raise DatasheetError(f"{shown(self.path)}: pin {pin.name} has {len(pin.shapes)} rectangles, not one")
        layer, box = pin.shapes[0]
        edge = self.edges(pin)[0]
        wire, others = [box], [shape for shape_layer, shape in self.obstructions if shape_layer == layer]

        # collect the shapes joined to the pin's wire
        grown = True
        while grown:
            joined = [shape for shape in others if any(touches(shape, part) for part in wire)]
            others = [shape for shape in others if shape not in joined]
            wire += joined
            grown = bool(joined)
        return {"bottom": max(part[3] for part in wire), "left": max(part[2] for part in wire),
                "top": self.height - min(part[1] for part in wire),
                "right": self.width - min(part[0] for part in wire)}[edge]


def touches(first, second):
    return first[0] <= second[2] and second[0] <= first[2] and first[1] <= second[3] and second[1] <= first[3]


def lef_shapes(path, text, where):
    """Each RECT and POLYGON of a LEF section as its layer and bounding box."""
    shapes, layer = [], None
    for keyword, rest in LEF_SHAPE.findall(text):
        tokens = rest.split()
        if keyword == "LAYER":
            layer = tokens[0] if tokens else None
            continue
        if tokens[:1] == ["MASK"]:
            tokens = tokens[2:]
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise DatasheetError(f"{shown(path)}: {where} has a {keyword} of '{rest.strip()}', not coordinates") \
                from None
        if layer is None or len(values) < 4 or len(values) % 2 or (keyword == "RECT" and len(values) != 4):
            raise DatasheetError(f"{shown(path)}: {where} has a {keyword} of '{rest.strip()}' with no layer or "
                                 "no whole rectangle")
        xs, ys = values[0::2], values[1::2]
        shapes.append((layer, (min(xs), min(ys), max(xs), max(ys))))
    return shapes


def read_lef(folder, name):
    path = folder / f"{name}.lef"
    print(f"datasheet: reading {shown(path)}")
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: LEF not found, run `make layout` first")
    macro = re.search(rf"^\s*MACRO\s+{name}\s*$(.*?)^\s*END\s+{name}\s*$", path.read_text(),
                      re.MULTILINE | re.DOTALL)
    if not macro:
        raise DatasheetError(f"{shown(path)}: no MACRO {name}")
    body = macro[1]

    # size, with the origin at the lower left corner
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.MULTILINE)
    origin = re.search(r"^\s*ORIGIN\s+(\S+)\s+(\S+)\s*;", body, re.MULTILINE)
    try:
        width, height = float(size[1]), float(size[2])
        shift = (float(origin[1]), float(origin[2])) if origin else (0.0, 0.0)
    except (TypeError, ValueError):
        raise DatasheetError(f"{shown(path)}: {name} has no numeric SIZE and ORIGIN") from None
    if shift != (0.0, 0.0):
        raise DatasheetError(f"{shown(path)}: the ORIGIN of {name} is {origin[1]} {origin[2]}, not 0 0, so its "
                             "pins cannot be placed against its SIZE")

    # pins in the LEF's order, and the obstructions
    pins = {}
    for match in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.MULTILINE | re.DOTALL):
        direction = re.search(r"\bDIRECTION\s+(\w+)", match[2])
        use = re.search(r"\bUSE\s+(\w+)", match[2])
        shapes = lef_shapes(path, match[2], f"pin {match[1]}")
        if not shapes:
            raise DatasheetError(f"{shown(path)}: pin {match[1]} has no rectangle")
        pins[match[1]] = Pin(match[1], direction[1] if direction else "-", use[1] if use else "-", shapes)
    obstructions = re.search(r"^\s*OBS\s*$(.*?)^\s*END\s*$", body, re.MULTILINE | re.DOTALL)
    lef = Lef(path, width, height, pins,
              lef_shapes(path, obstructions[1], "OBS") if obstructions else [])
    for pin in pins.values():
        lef.edges(pin)
    return lef


def check_pins(lef, circuit):
    """The LEF's pins against the ports of the macro's subcircuit."""
    ports = subcircuit_ports(circuit, MACRO)
    pins = {pin.upper() for pin in lef.pins}
    missing = [port for port in ports if port.upper() not in pins]
    if missing:
        raise DatasheetError(f"{shown(lef.path)}: no pin {', '.join(missing)}, which {MACRO} has in {shown(circuit)}")
    extra = [pin for pin in lef.pins if pin.upper() not in {port.upper() for port in ports}]
    if extra:
        raise DatasheetError(f"{shown(lef.path)}: pin {', '.join(extra)} is no port of {MACRO} in {shown(circuit)}")


def check_verilog(path, lef):
    """The Verilog view's ports against the LEF's order, with the supplies under USE_POWER_PINS."""
    print(f"datasheet: reading {shown(path)}")
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: Verilog view not found")
    module = re.search(rf"\bmodule\s+{MACRO}\s*\((.*?)\)\s*;", path.read_text(), re.DOTALL)
    if not module:
        raise DatasheetError(f"{shown(path)}: no module {MACRO}")
    ports = VERILOG_PORT.findall(module[1])
    if ports != list(lef.pins):
        raise DatasheetError(f"{shown(path)}: the ports {', '.join(ports)} differ from the pins of "
                             f"{shown(lef.path)} in their order ({', '.join(lef.pins)})")
    power = re.search(r"`ifdef\s+USE_POWER_PINS\b(.*?)`endif", module[1], re.DOTALL)
    supplies = [pin.name for pin in lef.pins.values() if pin.use in ("POWER", "GROUND")]
    guarded = VERILOG_PORT.findall(power[1]) if power else []
    if guarded != supplies:
        raise DatasheetError(f"{shown(path)}: USE_POWER_PINS holds {', '.join(guarded) or 'no port'}, the LEF's "
                             f"supplies are {', '.join(supplies) or 'none'}")
    return supplies


def pin_table(lef):
    return table(["Pin", "Direction", "Use", "Layer", "Edge"],
                 [[pin.name, pin.direction, pin.use, ", ".join(pin.layers), listed(lef.edges(pin))]
                  for pin in lef.pins.values()])


def edge_text(edges):
    return f"{listed(edges)} edge" + ("s" if len(edges) > 1 else "")


def layer_text(layers):
    """LEF layers in words, metal 5 for met5."""
    return listed(re.sub(r"^met(\d)$", r"metal \1", layer) for layer in sorted(layers))


# Wiring of the macro

def read_capacitors(path):
    """Every capacitor of an extracted netlist as its two nets, in lower case, and its value in farads."""
    print(f"datasheet: reading {shown(path)}")
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: netlist not found, run `signoff run signoff/{BIT}.toml` first")
    capacitors = []
    for index, line in enumerate(path.read_text().splitlines(), 1):
        tokens = line.split()
        if not tokens or tokens[0][0] not in "cC":
            continue
        try:
            capacitors.append((tokens[1].lower(), tokens[2].lower(), spice_number(tokens[3])))
        except (IndexError, ValueError):
            raise DatasheetError(f"{shown(path)}: line {index} is no capacitor with a value ({line.strip()})") \
                from None
    if not capacitors:
        raise DatasheetError(f"{shown(path)}: no capacitor, so it is no extraction with capacitance")
    return capacitors


def net_capacitance(capacitors, net):
    """Capacitance on a net, every capacitor that touches it counted once."""

    # A block's capacitor between two ports that the macro joins (TAP and FB) is shorted, so it is left out.
    return sum(value for first, second, value in capacitors if net in (first, second) and first != second)


@dataclass
class Wiring:
    net: str
    flat: float
    blocks: float

    @property
    def added(self):
        return self.flat - self.blocks


def macro_wiring(circuit, netlists):
    """Capacitance on each net of the macro in its flat extraction and on the block ports that it joins."""
    flat_path = netlists / f"{MACRO}.spice"
    flat = read_capacitors(flat_path)
    ports = subcircuit_ports(circuit, MACRO)

    # the blocks' capacitors, their ports renamed to the macro's nets
    joined, internal = [], []
    for instance, nets, cell in subcircuit_instances(circuit, MACRO):
        path = netlists / f"{cell}.spice"
        cell_ports = subcircuit_ports(path, cell)
        if len(cell_ports) != len(nets):
            raise DatasheetError(f"{shown(circuit)}: {instance} joins {len(nets)} nets to the {len(cell_ports)} "
                                 f"ports of {cell} in {shown(path)}")
        renamed = {port.lower(): net.lower() for port, net in zip(cell_ports, nets)}
        for first, second, value in read_capacitors(path):
            joined.append((renamed.get(first, f"{instance}/{first}".lower()),
                           renamed.get(second, f"{instance}/{second}".lower()), value))
        for net in nets:
            if net.upper() not in {name.upper() for name in ports + internal}:
                internal.append(net)
    if not joined:
        raise DatasheetError(f"{shown(circuit)}: {MACRO} places no block")

    # nets between the blocks first, then the ports
    rows = []
    for net in internal + ports:
        total = net_capacitance(flat, net.lower())
        if total == 0:
            raise DatasheetError(f"{shown(flat_path)}: no capacitor on {net}, so the flat extraction names the net "
                                 "otherwise")
        rows.append(Wiring(net, total, net_capacitance(joined, net.lower())))
    unknown = sorted(set(WIRING_ESTIMATES_FF) - {row.net.upper() for row in rows})
    if unknown:
        raise DatasheetError(f"the wiring estimates name {', '.join(unknown)}, which is no net of {MACRO}")
    return rows


def femtofarads(value, sign=False):
    return f"{value * 1e15:{'+' if sign else ''},.2f}"


def wiring_table(rows):
    cells = []
    for row in rows:
        estimate = WIRING_ESTIMATES_FF.get(row.net.upper())
        cells.append([row.net, femtofarads(row.flat), femtofarads(row.blocks), femtofarads(row.added, sign=True),
                      "-" if estimate is None else f"{estimate:g}"])
    return table(["Net", "Flat extraction of the macro (fF)", "Block ports joined into it (fF)",
                  "Added by the macro (fF)", "Estimate before the macro (fF)"], cells)


# Inductors at the macro's edge

def inductors(root):
    """Each inductor of the whole bit as its instance, its IND pin and the RFOUT port that it returns to."""
    found = [(instance, nets[0], nets[1]) for instance, nets, cell in
             subcircuit_instances(root / "circuits" / f"{BIT}.spice", BIT)
             if cell.lower().startswith("inductor") and len(nets) == 2]
    if not found:
        raise DatasheetError(f"{shown(root / 'circuits' / f'{BIT}.spice')}: no inductor in {BIT}")
    return found


def spacing(lef, pin, other, edge):
    """Distance along an edge between the centres of two pins' rectangles on it, or None."""
    axis = 0 if edge in ("bottom", "top") else 1

    def centres(item):
        return [(box[axis] + box[axis + 2]) / 2 for _, box in item.shapes if lef.edge(box) == edge]

    pairs = [abs(first - second) for first in centres(pin) for second in centres(other)]
    return min(pairs) if pairs else None


def inductor_values(template, root, lef, wiring, macro, rf_names):
    """The inductors' pins and leads, the mirror that pairs them, and the macro run's phase difference."""
    pins = {name.upper(): pin for name, pin in lef.pins.items()}
    added = {row.net.upper(): row.added for row in wiring}

    def pin(name):
        if name.upper() not in pins:
            raise DatasheetError(f"{shown(lef.path)}: no pin {name}")
        return pins[name.upper()]

    # one row for each inductor
    connections = inductors(root)
    rows, reach = [], {}
    for instance, start, end in connections:
        first, second = pin(start), pin(end)
        edge = lef.edges(first)[0]
        distance = spacing(lef, first, second, edge)
        reach[first.name] = lef.reach(first)
        rows.append([instance, first.name, edge, second.name, listed(lef.edges(second)),
                     "-" if distance is None else f"{distance:.2f}", f"{reach[first.name]:.2f}"])
    layers = layer_text({layer for name in reach for layer in pins[name.upper()].layers})

    # pins that the anti-diagonal mirror exchanges or keeps
    if abs(lef.width - lef.height) > MIRROR_TOLERANCE_UM:
        raise DatasheetError(f"{shown(lef.path)}: the macro is {lef.width:g} by {lef.height:g} um, so it has no "
                             "anti-diagonal mirror")
    exchanged, kept = [], []
    for item in sorted(map(pin, rf_names), key=lambda item: list(lef.pins).index(item.name)):
        partner = lef.partner(item)
        if partner is None:
            raise DatasheetError(f"{shown(lef.path)}: pin {item.name} has no mirror image under the core's "
                                 "anti-diagonal mirror, so the macro's symmetry cannot be stated")
        if partner == item.name:
            kept.append(item.name)
        elif (partner, item.name) not in exchanged:
            exchanged.append((item.name, partner))
    pairs = [pair for pair in exchanged if pair[0] in reach and pair[1] in reach]
    if not pairs:
        raise DatasheetError(f"{shown(lef.path)}: the mirror pairs no two inductor pins")
    moved = [f"{first} with {second}" for first, second in exchanged if (first, second) not in pairs]
    others = [f"exchanges {listed(moved)}"] if moved else []
    if kept:
        others.append(f"maps {listed(kept)} each onto itself" if len(kept) > 1 else f"maps {kept[0]} onto itself")
    if not others:
        raise DatasheetError(f"{shown(lef.path)}: the mirror moves no RF pin but the inductor pins")

    # leads of the mirror pairs of inductor pins
    for first, second in pairs:
        if abs(reach[first] - reach[second]) > MIRROR_TOLERANCE_UM:
            raise DatasheetError(f"{shown(lef.path)}: the leads of {first} and {second} reach {reach[first]:g} and "
                                 f"{reach[second]:g} um into the macro, although the mirror pairs them")
    pairs.sort(key=lambda pair: reach[pair[0]])
    if len(pairs) < 2 or reach[pairs[-1][0]] - reach[pairs[0][0]] < 1.0:
        leads = template.choose("leads_equal", {"layer": layers}, "leads_unequal")
    else:
        short, long = pairs[0], pairs[-1]
        leads = template.choose("leads_unequal", {
            "layer": layers, "long": listed(long), "short": listed(short),
            "difference": f"{reach[long[0]] - reach[short[0]]:.0f}",
            "long_added": femtofarads(added[long[0].upper()]), "short_added": femtofarads(added[short[0].upper()])},
            "leads_equal")

    # the macro run's phase difference as the evidence
    row = spec_row(macro.config, "macro_phase_difference")
    outputs = sorted({pin(end).name for _, _, end in connections}, key=list(lef.pins).index)
    return {
        "inductor_table": table(["Inductor", "From", "Edge", "To", "Edges of the return pin",
                                 "Spacing on the edge (um)", "Lead inside the macro (um)"], rows),
        "inductor_leads": leads,
        "output_wiring": listed(f"{femtofarads(added[name.upper()])} fF to {name}" for name in outputs),
        "output_halves": "differ in wiring" if max(added[name.upper()] for name in outputs) - min(
            added[name.upper()] for name in outputs) > HALVES_ALIKE_F else "are wired alike",
        "inductor_pairs": listed(f"{first} matches {second}" for first, second in pairs),
        "mirror_pins": " and ".join(others),
        "macro_phase": range_text(macro.values[row["name"]]),
        "macro_phase_corners": listed(row.get("corners") or macro.corners),
    }


# Document

def check_ports(root, template):
    """The ports table of the template against the netlists of the bit and of its macro, and the names of
    its RF and inductor ports."""
    ports = subcircuit_ports(root / "circuits" / f"{BIT}.spice", BIT)
    macro_ports = subcircuit_ports(root / "circuits" / f"{MACRO}.spice", MACRO)
    rows = template.table_column("## Ports")
    written = [row[0] for row in rows if row[1] != "inductor"]
    if sorted(ports) != sorted(written):
        raise DatasheetError(f"the ports of {BIT} ({', '.join(ports)}) differ from the ports table "
                             f"({', '.join(written)})")
    missing = [row[0] for row in rows if row[1] == "inductor" and row[0] not in macro_ports]
    if missing:
        raise DatasheetError(f"{MACRO} has no pin {', '.join(missing)}")

    # each inductor pin sends its inductor where the whole bit's netlist does
    described = {row[0]: row[2] for row in rows}
    for instance, start, end in inductors(root):
        if f"to {end}." not in described.get(start, ""):
            raise DatasheetError(f"{shown(template.path)}: the ports table does not connect the inductor of "
                                 f"{start} to {end}, as {instance} of circuits/{BIT}.spice does")
    return [row[0] for row in rows if row[1] in ("RF", "inductor")]


def check_pictures(text, doc):
    """Every picture that the datasheet shows, relative to the doc folder."""
    for link in PICTURE.findall(text):
        path = doc / link
        print(f"datasheet: picture {shown(path)}")
        if not path.is_file():
            raise DatasheetError(f"{shown(path)}: picture not found, run `make plots` (or `make records`, "
                                 "`make layout-plot`) first")


def write(root, runs, records_folder, doc, lef_folder, template_path, out):
    template = Template(template_path)
    rf_names = check_ports(root, template)

    # runs and records
    bit = read_run(root, runs, BIT)
    macro = read_run(root, runs, MACRO)
    core = read_run(root, runs, CORE)
    blocks = {cell: read_run(root, runs, cell) for cell in DRAWN if (root / "signoff" / f"{cell}.toml").is_file()}
    commit, tree = checkout(runs)
    records = {name: read_record(records_folder, name) for name in RECORDS}
    schematic = read_schematic(records_folder)
    silicon = read_record(records_folder, "silicon", picture=False)

    # views of the macro and the capacitance of its wiring
    circuit = root / "circuits" / f"{MACRO}.spice"
    lef = read_lef(lef_folder, MACRO)
    check_pins(lef, circuit)
    supplies = check_verilog(root / "verilog" / f"{MACRO}.v", lef)
    drawn_area = macro.figure(f"{MACRO}.area_um2")
    if abs(lef.width * lef.height - drawn_area) > 1.0:
        raise DatasheetError(f"{shown(lef.path)}: its SIZE gives {lef.width * lef.height:g} um2 and the "
                             f"{macro.label} run {drawn_area:g} um2, so one of them is stale")
    nets = macro_wiring(circuit, bit.netlists)

    # figures of every row
    print(f"datasheet: {len(bit.config['spec'])} rows of {bit.label}, {len(macro.config['spec'])} of {macro.label}, "
          f"{len(core.config['spec'])} of {core.label}")
    model_rows = [row for row in bit.config["spec"] if row["figure"].startswith("model.")]
    main_rows = [row for row in bit.config["spec"] if row not in model_rows]
    every = bit.corners
    main = [summarize(bit, row, every) for row in main_rows]
    floored = []
    for figure, row in zip(main, main_rows):
        chosen = schematic_values(schematic, every, row)
        figure.schematic = range_text(chosen)
        if row["figure"].startswith("isolation.") and any(value.value >= ISOLATION_FLOOR_DB for value in chosen):
            floored.append(figure.about)
    absent = [row["name"] for row in main_rows if row["name"] not in schematic.values]
    if absent:
        print(f"datasheet: {shown(schematic.path)} holds no value of {', '.join(absent)}, shown as a dash")
    model = [summarize(bit, row, every) for row in model_rows]
    alone = [summarize(core, row, every) for row in core.config["spec"]] + [area_figure(core, CORE)]
    macro_alone = [summarize(macro, row, every) for row in macro.config["spec"]] + [area_figure(macro, MACRO)]
    by_name = {figure.name: figure for figure in main + model}

    def worst(name):
        return worst_text(by_name[spec_row(bit.config, name)["name"]])

    # conditions
    corners = bit.config["corner"]
    vdd_low, vdd_high = corner_range(corners, "vdd")
    temp_low, temp_high = corner_range(corners, "temp")
    vref, vref_percent = reference(corners)
    rate = update_rate(bit, spec_row(bit.config, "toggle_droop"))
    ripple = spec_row(bit.config, "ripple_spur")
    current = by_name[spec_row(bit.config, "supply_current")["name"]]

    # modes, with the supply current of the state that the idle deck holds
    idle = run_deck(bit, "idle", TYPICAL)
    if control_level(idle, "ven") != "high":
        raise DatasheetError(f"{shown(idle)}: EN is low, so the idle current is no running mode's")
    idle_state = control_level(idle, "vstate")
    running = f"supply current {current.typical} {current.unit} at {TYPICAL}"
    modes = {"low": ("reference", "inverted"), "high": ("inverted", "reference")}[idle_state]

    controls = {edge for pin in lef.pins.values() if pin.name not in rf_names for edge in lef.edges(pin)}
    values = {
        "run_labels": listed([bit.label, macro.label, core.label] + [block.label for block in blocks.values()]),
        "bit_label": bit.label,
        "macro_label": macro.label,
        "core_label": core.label,
        "macro_source": bit.macro_source(),
        "rf_layers": layer_text({layer for name in rf_names for layer in lef.pins[name].layers}),
        "control_edges": edge_text([edge for edge in EDGES if edge in controls]),
        "typical": TYPICAL,
        "commit": commit,
        "tree_state": tree,
        "netlist_text": netlist_text(bit),
        f"{modes[0]}_figures": running,
        f"{modes[1]}_figures": "-",
        "isolated_figures": f"isolation at least {worst('isolation')}, supply current at most "
                            f"{worst('sleep_current')}",
        "idle_state": idle_state,
        "idle_other_mode": modes[1],
        "vdd_range": f"{vdd_low:g} to {vdd_high:g}",
        "temp_range": f"{temp_low:g} to {temp_high:g}",
        "vref": f"{vref:g}",
        "vref_tolerance": f"{vref_percent:g}",
        "update_rate": f"{rate / 1e6:g}",
        "inductor_tolerance": inductor_tolerance(records["population"]),
        "corner_table": table(
            ["Corner", "Transistors", "Resistors and capacitors", "VDD (V)", "Temperature (C)", "VREF (V)"],
            [[corner["name"], corner["process"], corner.get("res", "typical"), f"{corner['vdd']:g}",
              f"{corner['temp']:g}", f"{corner['params']['vref']:g}"] for corner in corners]),
        "runs_table": table(["Configuration", "Verdict", "Date of the run"],
                            [[run.label, f"SIGNOFF {run.verdict}", run.date]
                             for run in [bit, macro, core, *blocks.values()]]),
        "main_table": figure_table(main, schematic=True),
        "mismatch_samples": str(spec_row(bit.config, "phase_difference_mismatch")["samples"]),
        "schematic_header": schematic.header,
        "schematic_floor": template.fragment("schematic_floor", [
            {"floor": f"{ISOLATION_FLOOR_DB:g}", "rows": listed(floored)}] if floored else []),
        "macro_table": figure_table(macro_alone),
        "core_table": figure_table(alone),
        "silicon_header": silicon.header,
        "silicon_table": silicon_table(silicon, [bit.config, core.config]),
        "model_table": figure_table(model),
        "macro_width": f"{lef.width:.2f}",
        "macro_height": f"{lef.height:.2f}",
        "macro_area": number(lef.width * lef.height),
        "lef_path": shown(lef.path),
        "pin_table": pin_table(lef),
        "verilog_path": shown(root / "verilog" / f"{MACRO}.v"),
        "power_pins": listed(supplies),
        "wiring_table": wiring_table(nets),
        "core_area": number(core.figure(f"{CORE}.area_um2")),
        "core_wiring": number(core.figure(f"{CORE}.wiring_fF")),
        "settle_worst": by_name[spec_row(bit.config, "state_change")["name"]].worst,
        "settle_place": by_name[spec_row(bit.config, "state_change")["name"]].worst_place,
        "droop_worst": by_name[spec_row(bit.config, "toggle_droop")["name"]].worst,
        "droop_place": by_name[spec_row(bit.config, "toggle_droop")["name"]].worst_place,
        "isolation_worst": worst("isolation"),
        "isolation_mismatch_worst": worst("isolation_mismatch"),
        "sleep_worst": worst("sleep_current"),
        "disable_worst": worst("disable_time"),
        "power_handling_worst": worst("power_handling"),
        "wake_worst": worst("wake_time"),
        "wake_overshoot_worst": worst("wake_overshoot"),
        "ripple_worst": by_name[ripple["name"]].worst,
        "ripple_place": by_name[ripple["name"]].worst_place,
        "supply_current": f"{current.typical} {current.unit}".rstrip(),
        "startup_worst": by_name[spec_row(bit.config, "startup_time")["name"]].worst,
        "startup_place": by_name[spec_row(bit.config, "startup_time")["name"]].worst_place,
    }

    # drawn blocks, each from its own configuration's run
    drawn_rows = [[cell, run.label, number(run.figure(f"{cell}.area_um2")), number(run.figure(f"{cell}.wiring_fF"))]
                  for cell, run in ((MACRO, macro), (CORE, core))]
    for cell in DRAWN:
        block = blocks.get(cell)
        if block is None:
            print(f"datasheet: no signoff/{cell}.toml, so {cell} has no section of its own")
        alone_items, drawn_items = [], []
        if block is not None:
            figures = [summarize(block, row, every) for row in block.config["spec"]] + [area_figure(block, cell)]
            area, wiring = number(block.figure(f"{cell}.area_um2")), number(block.figure(f"{cell}.wiring_fF"))
            alone_items = [{"label": block.label, "table": figure_table(figures)}]
            drawn_items = [{"label": block.label, "area": area, "wiring": wiring}]
            drawn_rows.append([cell, block.label, area, wiring])
        values[f"{cell}_alone"] = template.fragment(f"{cell}_alone", alone_items)
        values[f"{cell}_drawn"] = template.fragment(f"{cell}_drawn", drawn_items)
    values["drawn_table"] = table(["Block", "Run", "Area (um2)", "Wiring capacitance (fF)"], drawn_rows)

    # inductors at the macro's edge
    values |= inductor_values(template, root, lef, nets, macro, rf_names)

    # records
    values |= spur_values(records["spur_vs_ripple"], ripple)
    values |= population_values(records["population"])
    values["q_limits"] = q_limits(template, records["loss_vs_q"], spec_row(bit.config, "insertion_loss"),
                                  spec_row(bit.config, "return_loss"))
    values |= p1db_values(records["p1db"], spec_row(bit.config, "input_p1db"))
    values |= q_cost_values(records["loss_vs_q"], NOMINAL_Q)
    values["ripple_guidance"] = ripple_guidance(template, records["spur_vs_ripple"], ripple)
    values |= rejection_values(bit, spec_row(bit.config, "supply_rejection"))
    values |= large_ripple_values(template, bit, spec_row(bit.config, "supply_rejection_large"),
                                  spec_row(bit.config, "supply_rejection"))

    text = template.render(values)
    check_pictures(text, doc)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"datasheet: wrote {shown(out)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from the last signoff runs and the records.")
    parser.add_argument("--root", type=Path, default=ROOT, help="project root with signoff/ and circuits/")
    parser.add_argument("--runs", type=Path, default=None, help="signoff's output folder (ROOT/build/signoff)")
    parser.add_argument("--records", type=Path, default=None, help="records folder (ROOT/doc/records)")
    parser.add_argument("--doc", type=Path, default=None, help="folder of the pictures (ROOT/doc)")
    parser.add_argument("--lef", type=Path, default=None, help="folder of the LEF views (ROOT/build/lef)")
    parser.add_argument("--template", type=Path, default=TEMPLATE, help="the datasheet's text with placeholders")
    parser.add_argument("--out", type=Path, default=None, help="datasheet to write (ROOT/doc/datasheet.md)")
    args = parser.parse_args(argv)
    runs = args.runs or args.root / "build" / "signoff"
    doc = args.doc or args.root / "doc"
    records = args.records or doc / "records"
    out = args.out or doc / "datasheet.md"
    lef = args.lef or args.root / "build" / "lef"
    try:
        write(args.root, runs, records, doc, lef, args.template, out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
