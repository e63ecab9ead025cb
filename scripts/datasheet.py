#!/usr/bin/env python3
# Datasheet of bit180

import argparse
import csv
import itertools
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = "tt"
BIT = "bit180"
CORE = "lattice_core"
RECORDS = ("spur_vs_ripple", "population", "loss_vs_q", "p1db")

# Drawn blocks with a configuration of their own, beside the core
DRAWN = {
    "gate_driver": ("Gate driver alone", "Area of the drawn gate driver",
                    "judges the drawn gate driver by itself (DRC, LVS, extraction and its LEF view) and simulates it "
                    "extracted, driving four switch gates behind 30 kohm on each line from a VREG source."),
    "regulator": ("Regulator alone", "Area of the drawn regulator",
                  "judges the drawn regulator by itself (DRC, LVS, extraction and its LEF view) and simulates its "
                  "loop extracted, loaded as bit180 loads it."),
}
NOMINAL_Q = 10.0

# Model bench figures by what they compare. The rejection is the AC transfer of
# the whole bit from VDD to an on-gate, a transistor figure that the model uses.
# Both spurs are the model's own, computed from that transfer at 20 MHz and at
# every point from 10 kHz to 300 MHz.
MODEL_SOURCES = {
    "agreement_deg": "model against {core}",
    "reference_phase_error_deg": "model against {core}",
    "loss_error_db": "model against {core}",
    "spur_error_db": "model against {core}",
    "spur_dbc": "model",
    "spur_worst_dbc": "model",
    "rejection_db": "{core}",
}

# The rejection row's loads on VREG stand for the drivers' average current,
# at this charge for each edge of STATE (benches/rejection.sp).
EDGE_CHARGE_C = 0.6e-12

STATE_PULSE = re.compile(r"^\s*vstate\s.*\bpulse\s*\(([^)]*)\)", re.IGNORECASE | re.MULTILINE)
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.IGNORECASE)
SPICE_SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

STRETCH_NOTE = re.compile(r"stretch row (?P<row>\w+), (?P<status>met|unmet|not met)\b")
SETTING_UNITS = {"iload": (1e6, "uA"), "temp": (1, "C"), "vdd": (1, "V"), "vref": (1, "V"),
                 "fripple": (1e-3, "kHz")}

PORTS = {
    "RFIN_P": ("RF", "Differential input with RFIN_N, 100 ohm. The core's bias resistors hold it at 0 V DC, "
                     "so you must not drive a DC level onto it."),
    "RFIN_N": ("RF", "Differential input with RFIN_P."),
    "RFOUT_P": ("RF", "Differential output with RFOUT_N, 100 ohm, biased as RFIN_P. The lattice is nearly "
                      "reciprocal, and both directions are verified."),
    "RFOUT_N": ("RF", "Differential output with RFOUT_P."),
    "STATE": ("input", "Low selects the reference state and high the inverted state, at CMOS levels of VDD."),
    "EN": ("input", "High runs the bit. Low turns every switch off, which isolates the RF path, and puts the "
                    "regulator to sleep, at CMOS levels of VDD."),
    "VREF": ("input", "Regulator reference, high impedance (the gate of the regulator's amplifier)."),
    "VDD": ("supply", "Shared digital supply."),
    "VSS": ("ground", "Substrate and RF ground."),
}
INDUCTOR_PINS = {
    "IND1": ("RFOUT_P", "series arm from RFIN_P"),
    "IND2": ("RFOUT_N", "series arm from RFIN_N"),
    "IND3": ("RFOUT_N", "cross arm from RFIN_P"),
    "IND4": ("RFOUT_P", "cross arm from RFIN_N"),
}

DIAGRAM = """\
 VDD (shared digital)                      VREF
      |                                      |
 +----v--------------------------------------v----+
 | regulator: cascoded 5T OTA, PMOS pass device,  |---- VREG, 7/6 of VREF
 | divider, output capacitor, sleep switches      |       |
 +------------------------------------------------+       |
 EN ------+---------------------------------------+       |
 STATE ---+-> gate_driver: S1 = NOR(STATE, ENB),  |       |
              S2 = NOR(S1, ENB), ENB on VDD  <----+-------+
                  | S1, S2
 +----------------v-------------------------------+
 | lattice_core: 8 nfet_01v8 switches,            |
 | 4 MIM capacitors, gate and bias resistors      |
 +---+-----------+-----------+--------------------+
     |           |           |
  RFIN_P/N   RFOUT_P/N   IND1 to IND4 --- four 11.3 nH inductors to RFOUT_P/N"""


class DatasheetError(Exception):
    pass


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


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

    def core_source(self):
        """The switch core's netlist in this run, from the netlists that signoff wrote."""
        if CORE in self.extracted:
            return "extracted core"
        if CORE in self.schematic:
            return "schematic"
        raise DatasheetError(f"run {self.name}: no netlist of {CORE} in its netlists folder")


def read_run(root, runs, name):
    config_path = f"signoff/{name}.toml"
    config = load_config(root, config_path)
    folder = runs / name
    hint = f"run `signoff run {config_path}` first"

    # verdict and row statuses
    report = folder / "report.json"
    print(f"datasheet: reading {shown(report)}")
    if not report.is_file():
        raise DatasheetError(f"{shown(report)}: not found, {hint}")
    try:
        data = json.loads(report.read_text())
        verdict = data["verdict"]
        figures = data["figures"]
        statuses = {item["name"]: item["status"] for item in data["checks"]["spec"]["items"]}

        # A stretch row gates nothing, so the report gives it a note instead of an item.
        for note in data["checks"]["spec"].get("notes", []):
            match = STRETCH_NOTE.match(note)
            if match:
                statuses[match["row"]] = match["status"]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{shown(report)}: not a signoff report ({error})") from None

    # every value of every row
    values_path = folder / "spec" / "values.csv"
    print(f"datasheet: reading {shown(values_path)}")
    if not values_path.is_file():
        raise DatasheetError(f"{shown(values_path)}: not found, {hint}")
    values = {}
    with values_path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or [])
        if missing:
            raise DatasheetError(f"{shown(values_path)}: no column {', '.join(sorted(missing))}")
        for line in reader:
            try:
                value = float(line["value"])
                if not math.isfinite(value):
                    raise ValueError
            except (TypeError, ValueError):
                raise DatasheetError(f"{shown(values_path)}: row {line['row']} at {line['where']} has "
                                     f"value '{line['value']}', not a number") from None
            values.setdefault(line["row"], []).append(Value(line["where"], value))

    # Take each cell's netlist from the netlists folder, because values.csv
    # labels every row of a models run "schematic" even with a drawn core.
    extracted, schematic = set(), set()
    for path in sorted((folder / "netlists").glob("*.spice")):
        cell = path.name.split(".")[0]
        if path.name.endswith(".schematic.spice"):
            schematic.add(cell)
        elif "extracted" in path.read_text().split("\n", 1)[0]:
            extracted.add(cell)
    return Run(name, config_path, config, verdict, figures, statuses, values, values_path, extracted, schematic)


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

    def cells(self):
        return [self.about, self.conditions, self.least, self.typical, self.greatest, self.limit,
                self.unit, self.source, self.run, self.status]


def where_label(value, varying):
    parts = [f"sample {value.sample}" if value.sample is not None else value.corner]
    parts += [setting_text(key, value.settings[key]) for key in varying if key in value.settings]
    return ", ".join(parts)


def expected_values(run, row, values):
    """Fail unless every corner or sample that the row names has a value."""
    name = run.values_path
    if row.get("samples"):
        count = int(row["samples"])
        found = {value.sample for value in values if value.sample is not None}
        missing = sorted(set(range(1, count + 1)) - found)
        if missing:
            raise DatasheetError(f"{shown(name)}: row {row['name']} has no value for "
                                 f"{len(missing)} of its {count} samples (first: sample {missing[0]})")
        return
    corners = row.get("corners") or [corner["name"] for corner in run.config["corner"]]
    found = {value.corner for value in values}
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise DatasheetError(f"{shown(name)}: row {row['name']} has no value at {', '.join(missing)}")

    # every corner holds every combination of the settings that the row lists
    settings = {key: setting if isinstance(setting, list) else [setting] for key, setting in row.get("at", {}).items()}
    for combination in itertools.product(*settings.values()):
        wanted = dict(zip(settings, combination))
        for corner in corners:
            if not any(value.corner == corner and all(setting_matches(value, key, item) for key, item in wanted.items())
                       for value in values):
                listed = ", ".join(setting_text(key, item) for key, item in wanted.items())
                raise DatasheetError(f"{shown(name)}: row {row['name']} has no value at {corner} with {listed}")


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
    bench, figure = row["figure"].split(".", 1)
    core = run.core_source()
    if bench != "model":
        return core
    if figure not in MODEL_SOURCES:
        raise DatasheetError(f"row {row['name']}: no source is known for the model figure {figure}")
    return MODEL_SOURCES[figure].format(core=core)


def status_text(run, row):
    if row["name"] not in run.statuses:
        raise DatasheetError(f"{shown(run.values_path.parent.parent / 'report.json')}: "
                             f"no spec item for row {row['name']}")
    status = run.statuses[row["name"]]
    return {"pass": "met", "fail": "unmet"}.get(status, status)


def summarize(run, row, every):
    values = run.values.get(row["name"])
    if not values:
        raise DatasheetError(f"{shown(run.values_path)}: no value of row {row['name']}")
    expected_values(run, row, values)

    # settings that differ between the row's values name their extremes
    keys = sorted({key for value in values for key in value.settings})
    varying = [key for key in keys if len({value.settings.get(key) for value in values}) > 1]
    least = min(values, key=lambda value: value.value)
    greatest = max(values, key=lambda value: value.value)
    worst = least if "min" in row and "max" not in row else greatest
    typical = [value.value for value in values if value.corner == TYPICAL]
    if not typical:
        typical_text = f"not run at {TYPICAL}"
    elif min(typical) == max(typical):
        typical_text = number(typical[0])
    else:
        typical_text = f"{number(min(typical))} to {number(max(typical))}"

    return Figure(
        name=row["name"],
        about=row.get("about", row["name"]),
        conditions=conditions_text(row, [corner["name"] for corner in run.config["corner"]], every),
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


BLOCK_NAMES = {CORE: "the switch core", "gate_driver": "the gate drivers", "regulator": "the regulator"}


def listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def netlist_text(run):
    if run.core_source() == "schematic":
        return "on the schematic of every block, which the Source column calls schematic"
    order = list(BLOCK_NAMES)
    extracted = [BLOCK_NAMES.get(cell, cell) for cell in sorted(run.extracted, key=lambda cell: (
        order.index(cell) if cell in order else len(order), cell))]
    schematic = [BLOCK_NAMES.get(cell, cell) for cell in sorted(run.schematic)]
    layouts = "its layout" if len(extracted) == 1 else "their layouts"
    text = f"on {listed(extracted)} extracted from {layouts} (capacitance only)"
    if schematic:
        text += f", with {listed(schematic)} as schematic transistors"
    return text + ", which the Source column calls extracted core"


def area_figure(run, cell, about):
    key = f"{cell}.area_um2"
    if key not in run.figures:
        raise DatasheetError(f"{shown(run.values_path.parent.parent / 'report.json')}: no figure {key}")
    area = number(float(run.figures[key]))
    return Figure(name="area", about=about, conditions="drawn block", least=area,
                  typical=area, greatest=area, limit="none", unit="um2", source="layout", run=run.label,
                  status="not judged")


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    return float(match[1]) * SPICE_SCALES.get((match[2] or "").lower(), 1)


def update_rate(run, row):
    """State updates a second in the decks that the row's bench ran, two edges to each STATE period."""
    bench = row["figure"].split(".", 1)[0]
    corners = row.get("corners") or [corner["name"] for corner in run.config["corner"]]
    rates = {}
    for corner in corners:
        deck = run.values_path.parent / bench / corner / "run.sp"
        print(f"datasheet: reading {shown(deck)}")
        if not deck.is_file():
            raise DatasheetError(f"{shown(deck)}: not found, run `signoff run {run.label}` first")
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
        listed = ", ".join(f"{corner} {rate / 1e6:g} MHz" for corner, rate in rates.items())
        raise DatasheetError(f"row {row['name']}: the {bench} decks toggle STATE at different rates ({listed})")
    return next(iter(rates.values()))


def row_loads(row):
    loads = row.get("at", {}).get("iload")
    if loads is None:
        raise DatasheetError(f"row {row['name']}: no iload setting")
    return sorted(float(load) for load in (loads if isinstance(loads, list) else [loads]))


def load_text(load):
    return "no load on VREG" if load == 0 else f"{load * 1e6:g} uA drawn from VREG"


def updates_text(rate):
    return f"{rate / 1e6:.0f} million" if rate >= 1e6 else f"{rate:,.0f}"


def rejection_text(run, row):
    """Least rejection at each load on VREG, and the update rate that the largest load stands for."""
    loads = row_loads(row)
    parts = []
    for load in loads:
        values = [value for value in run.values[row["name"]] if setting_matches(value, "iload", load)]
        least = min(values, key=lambda value: value.value)
        parts.append(f"{number(least.value)} {row.get('unit', '')} ({least.corner}) with {load_text(load)}")
    listed = parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + " and " + parts[-1]
    held = updates_text(loads[-1] / EDGE_CHARGE_C)
    return (f"From 10 kHz to 300 MHz, the rejection from VDD to the gates of the on switches is at least {listed}, "
            f"from the AC transfer of the whole bit in both states on the {run.core_source()}. The drivers draw "
            f"{loads[-1] * 1e6:g} uA on average at {held} state updates a second, and the rejection is specified "
            "only up to that load.")


def large_ripple_text(run, row, small_signal):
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
    listed = [frequency_text(hz / 1e6) for hz in ripples]
    listed = listed[0] if len(listed) == 1 else ", ".join(listed[:-1]) + " and " + listed[-1]
    shortfall = alternating - least.value
    compared = (f"{number(shortfall)} dB less than the least AC rejection at that corner and load "
                f"({number(alternating)} dB)" if shortfall > 0 else
                f"no less than the least AC rejection at that corner and load ({number(alternating)} dB)")
    return (f"These rejection figures are small-signal (AC). A transient run of the whole bit on the "
            f"{run.core_source()}, with 100 mVpp of ripple at {listed} and {load_text(load)}, gives at least "
            f"{number(least.value)} dB ({least.corner}, {frequency_text(float(least.settings['fripple']) / 1e6)}), "
            f"{compared}. The troughs of a large ripple at the low supply nearly take the pass device out of "
            "saturation, which is why the transient figure can be lower.")


def enable_text(by_name, config):
    """The enable's isolation, sleep current, disable and wake, each at its worst place."""
    def worst(name):
        figure = by_name[spec_row(config, name)["name"]]
        return f"{figure.worst} ({figure.worst_place})"

    return (f"While EN is low, every switch of the lattice is off and the bridge of off switches is balanced, so "
            f"the isolation from 0.5 to 4 GHz in both directions is at least {worst('isolation')}, and at least "
            f"{worst('isolation_mismatch')} over mismatch. It rests on the arms being alike, so your four "
            "inductors and their leads must match for it as they do for the phase difference. Both RF ports "
            f"reflect almost fully in this mode. The regulator sleeps, and the bit draws at most "
            f"{worst('sleep_current')} with VREF present. After EN falls, the carrier is 20 dB down at most "
            f"{worst('disable_time')} later, and after EN rises, VREG is within 2 % of its target at most "
            f"{worst('wake_time')} later, with at most {worst('wake_overshoot')} of overshoot. The bit holds "
            "its figures only after the wake.\n")


# Records

@dataclass
class Record:
    name: str
    path: Path
    comments: list
    rows: list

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


def read_record(records, name):
    path = records / f"{name}.csv"
    picture = records / f"{name}.png"
    print(f"datasheet: reading {shown(path)}")
    for file in (path, picture):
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


def frequency_text(mhz):
    return f"{mhz:.3g} MHz" if mhz >= 1 else f"{mhz * 1e3:.3g} kHz"


def spur_text(record, limit):
    model = [row for row in record.rows if record.column(row, "source") == "model"]
    transistors = [row for row in record.rows if record.column(row, "source") == "transistors"]
    if not model or not transistors:
        raise DatasheetError(f"{shown(record.path)}: needs rows of both sources, model and transistors")
    worst = max(model, key=lambda row: record.number(row, "spur_dbc"))
    ripple = sorted(record.number(row, "ripple_mhz") for row in model)
    spurs = sorted(transistors, key=lambda row: record.number(row, "spur_dbc"))
    frequencies = sorted({record.number(row, "ripple_mhz") for row in transistors})
    return (f"The model's spur at a 2.4 GHz carrier, for 100 mVpp of ripple from {frequency_text(ripple[0])} to "
            f"{frequency_text(ripple[-1])}, is at most {number(record.number(worst, 'spur_dbc'))} dBc "
            f"({record.column(worst, 'corner')} at {frequency_text(record.number(worst, 'ripple_mhz'))}), against a "
            f"limit of {limit_text(limit)} dBc. The transistors give "
            f"{number(record.number(spurs[0], 'spur_dbc'))} to {number(record.number(spurs[-1], 'spur_dbc'))} dBc "
            f"at {' and '.join(f'{frequency:.3g}' for frequency in frequencies)} MHz over the corners.")


def rounded_down(value, digits=2):
    """value cut to digits significant figures, so that a quoted ripple never lets the spur pass its limit."""
    scale = 10 ** (math.floor(math.log10(value)) - digits + 1)
    return math.floor(value / scale) * scale


def ripple_guidance(record, limit):
    """Where the model's spur for 100 mVpp passes the limit, and the ripple that keeps it under."""
    model = [row for row in record.rows if record.column(row, "source") == "model"]
    bound = float(limit["max"])
    over = sorted(record.number(row, "ripple_mhz") for row in model if record.number(row, "spur_dbc") > bound)
    worst = max(model, key=lambda row: record.number(row, "spur_dbc"))
    ripple = sorted(record.number(row, "ripple_mhz") for row in model)
    if not over:
        return (f"In records/spur_vs_ripple.csv, the model's spur for 100 mVpp is highest near "
                f"{frequency_text(record.number(worst, 'ripple_mhz'))}, at "
                f"{number(record.number(worst, 'spur_dbc'))} dBc ({record.column(worst, 'corner')}), and stays "
                f"below the {bound:g} dBc that the specification sets at 20 MHz at every ripple frequency from "
                f"{frequency_text(ripple[0])} to {frequency_text(ripple[-1])}.")
    allowed = rounded_down(100 * 10 ** ((bound - record.number(worst, "spur_dbc")) / 20))
    return (f"The regulator rejects least near {frequency_text(record.number(worst, 'ripple_mhz'))}, where the "
            f"model's spur for 100 mVpp reaches {number(record.number(worst, 'spur_dbc'))} dBc "
            f"({record.column(worst, 'corner')}). From {frequency_text(over[0])} to {frequency_text(over[-1])} it is "
            f"above the {bound:g} dBc that the specification sets at 20 MHz, so keep supply ripple in that range below "
            f"{allowed:g} mVpp.")


def population_text(record):
    """Model population: its range, its shares within the limits, and the transistor samples beside it."""
    def value(section, name, statistic, source):
        for row in record.rows:
            if (record.column(row, "section"), record.column(row, "name"), record.column(row, "statistic"),
                    record.column(row, "source")) == (section, name, statistic, source):
                return record.number(row, "value")
        raise DatasheetError(f"{shown(record.path)}: no row {section}, {name}, {statistic}, {source}")

    shares = [row for row in record.rows if record.column(row, "section") == "share"]
    if not shares:
        raise DatasheetError(f"{shown(record.path)}: no share within the limits")
    def share_name(name):
        match = re.fullmatch(r"phase_diff_within_([\d.]+)_([\d.]+)_deg", name)
        if match:
            return f"with a phase difference within {match[1]} to {match[2]} degrees"
        match = re.fullmatch(r"imbalance_within_([\d.]+)_db", name)
        if match:
            return f"with an imbalance within {match[1]} dB"
        return name.replace("_", " ")

    share_text = " and ".join(f"{100 * record.number(row, 'value'):g} % {share_name(record.column(row, 'name'))}"
                              for row in shares)
    return (f"The model's phase difference over the population runs from "
            f"{number(value('population', 'phase_diff_lowest_deg', 'least', 'model'))} to "
            f"{number(value('population', 'phase_diff_highest_deg', 'greatest', 'model'))} degrees, with a sigma "
            f"of {number(value('population', 'phase_diff_highest_deg', 'sigma', 'model'))} degrees, mostly from "
            f"the 1 % inductor tolerance, and its imbalance is at most "
            f"{number(value('population', 'imbalance_db', 'greatest', 'model'))} dB. The shares of samples are "
            f"{share_text}. The 30 transistor samples themselves give "
            f"{number(value('samples', 'phase_diff_lowest_deg', 'least', 'transistors'))} to "
            f"{number(value('samples', 'phase_diff_highest_deg', 'greatest', 'transistors'))} degrees.")


def q_points(record):
    points = {}
    for row in record.rows:
        corner = record.column(row, "corner")
        points.setdefault(corner, []).append((record.number(row, "q"), record.number(row, "insertion_loss_db"),
                                              record.number(row, "match_db")))
    return {corner: sorted(rows) for corner, rows in points.items()}


def meets(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def q_limit_text(record, loss_row, match_row):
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
        return (f"Every corner meets the loss and match limits over the whole record, from Q = {qs[0]:g} "
                f"to {qs[-1]:g}, and the highest loss at Q = {qs[0]:g} is {number(loss)} dB ({corner}).")
    q, corner, figure, value = max(failures)
    above = [point for point in qs if point > q]
    if not above:
        return f"No Q in the record meets both limits at every corner ({corner} fails on {figure})."
    return (f"Every corner meets the loss and match limits from Q = {above[0]:g} upwards, and below that "
            f"{corner} fails first, on {figure} ({number(value)} dB at Q = {q:g}).")


def q_cost_text(record, nominal_q):
    """What a lower Q costs at the typical corner."""
    points = q_points(record)
    if TYPICAL not in points:
        raise DatasheetError(f"{shown(record.path)}: no rows at {TYPICAL}")
    typical = {q: (loss, match) for q, loss, match in points[TYPICAL]}
    if nominal_q not in typical:
        raise DatasheetError(f"{shown(record.path)}: no row at {TYPICAL} with q = {nominal_q:g}")
    lowest = min(typical)
    (loss_nominal, match_nominal), (loss_lowest, match_lowest) = typical[nominal_q], typical[lowest]
    return (f"At {TYPICAL}, the worse state's insertion loss is {number(loss_nominal)} dB with Q = "
            f"{nominal_q:g} and {number(loss_lowest)} dB with Q = {lowest:g}, and the worst match moves from "
            f"{number(match_nominal)} to {number(match_lowest)} dB.")


def p1db_text(record, goal):
    rows = sorted(record.rows, key=lambda row: record.number(row, "input_p1db_dbm"))
    low, high = rows[0], rows[-1]
    unmet = [record.column(row, "corner") for row in rows if record.column(row, "status") != "met"]
    verdict = "meets" if not unmet else f"misses at {', '.join(unmet)}"
    return (f"The input P1dB at 2.4 GHz is {number(record.number(low, 'input_p1db_dbm'))} dBm "
            f"({record.column(low, 'corner')}) to {number(record.number(high, 'input_p1db_dbm'))} dBm "
            f"({record.column(high, 'corner')}) over the corners, which {verdict} the stretch goal of "
            f"{limit_text(goal).replace(' (stretch)', '')} dBm.")


# Document

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def figure_table(figures):
    header = ["Parameter", "Conditions", "Least", "Typical (tt)", "Greatest", "Limit", "Unit", "Source", "Run",
              "Status"]
    return table(header, [figure.cells() for figure in figures])


def corner_range(corners, key):
    values = [corner[key] for corner in corners]
    return min(values), max(values)


def reference(corners):
    nominal = [corner for corner in corners if corner["name"] == TYPICAL][0]["params"]["vref"]
    spread = max(abs(corner["params"]["vref"] - nominal) for corner in corners)
    return nominal, spread / nominal * 100


def write(root, runs, records_folder, out):
    bit = read_run(root, runs, BIT)
    core = read_run(root, runs, CORE)
    records = {name: read_record(records_folder, name) for name in RECORDS}

    # ports against the netlists
    ports = subcircuit_ports(root / "circuits" / f"{BIT}.spice", BIT)
    core_ports = subcircuit_ports(root / "circuits" / f"{CORE}.spice", CORE)
    if sorted(ports) != sorted(PORTS):
        raise DatasheetError(f"the ports of {BIT} ({', '.join(ports)}) differ from the ports table")
    missing = [pin for pin in INDUCTOR_PINS if pin not in core_ports]
    if missing:
        raise DatasheetError(f"{CORE} has no pin {', '.join(missing)}")

    # figures of every row
    print(f"datasheet: {len(bit.config['spec'])} rows of {bit.label}, {len(core.config['spec'])} of {core.label}")
    model_rows = [row for row in bit.config["spec"] if row["figure"].startswith("model.")]
    main_rows = [row for row in bit.config["spec"] if row not in model_rows]
    every = [corner["name"] for corner in bit.config["corner"]]
    main = [summarize(bit, row, every) for row in main_rows]
    model = [summarize(bit, row, every) for row in model_rows]
    alone = [summarize(core, row, every) for row in core.config["spec"]] + [
        area_figure(core, CORE, "Area of the drawn switch core")]
    drawn = {}
    for cell, (title, about, description) in DRAWN.items():
        if not (root / "signoff" / f"{cell}.toml").is_file():
            continue
        block = read_run(root, runs, cell)
        drawn[cell] = (title, description, block, [summarize(block, row, every) for row in block.config["spec"]]
                       + [area_figure(block, cell, about)])
    by_name = {figure.name: figure for figure in main + model}

    # conditions
    corners = bit.config["corner"]
    vdd_low, vdd_high = corner_range(corners, "vdd")
    temp_low, temp_high = corner_range(corners, "temp")
    vref, vref_percent = reference(corners)
    core_source = bit.core_source()
    settle = spec_row(bit.config, "state_change")
    ripple = spec_row(bit.config, "ripple_spur")
    current = spec_row(bit.config, "supply_current")
    startup = spec_row(bit.config, "startup_time")
    rejection = spec_row(bit.config, "supply_rejection")
    droop = spec_row(bit.config, "toggle_droop")
    rate = update_rate(bit, droop)

    text = []
    add = text.append
    add(f"# {BIT} datasheet\n")
    labels = [bit.label, core.label] + [block.label for _, _, block, _ in drawn.values()]
    add(f"This file is generated by `make datasheet` (scripts/datasheet.py) from the last `signoff run` of "
        f"{listed(labels)} and from the records in doc/records, and must not be edited by hand.\n")

    add(f"{BIT} is a wideband 180-degree phase-shifter bit for the beam-steering front end of a SKY130 "
        "phased-array radio. It carries a 100 ohm differential signal from 0.5 to 4 GHz through a balanced "
        "symmetric lattice of four identical switched arms, and it contains the gate drivers of the switches "
        "and a regulator that supplies them. STATE selects the reference state or the inverted state.\n")
    add("Each arm of the lattice holds an inductor path and a MIM capacitor path, each behind an nfet_01v8 "
        "series switch. In the reference state the series arms select the inductor and the cross arms the "
        "capacitor, and the inverted state swaps them. Because the four arms are the same structure, the swap "
        "inverts S21 at every frequency, so only mismatch and asymmetry between the arms can move the phase "
        "difference away from 180 degrees. A switched high-pass/low-pass bit, by contrast, holds 180 degrees "
        "only near its centre frequency.\n")

    add("## Block diagram\n")
    add("```\n" + DIAGRAM + "\n```\n")
    add("The regulator makes VREG from the shared digital supply, so that ripple from nearby logic reaches the "
        "switch gates, and through them the carrier, only after the regulator's rejection. While EN is high, "
        "the two NOR gates of the gate driver set S1 and S2 in opposite senses from STATE. While EN is low, "
        "ENB, which an inverter on VDD makes from EN, holds both low, so every switch is off, and the regulator "
        "sleeps with VREG at 0 V.\n")

    add("## Ports\n")
    port_rows = [[port, *PORTS[port]] for port in ports]
    port_rows += [[pin, "inductor", f"Pin of the switch core for the inductor of the {arm}. Connect its "
                   f"inductor from here to {output}."] for pin, (output, arm) in INDUCTOR_PINS.items()]
    add(table(["Port", "Kind", "Description"], port_rows) + "\n")
    add("The inductor pins leave the core's edge on metal 4 at the same place in each arm, and the RF ports are "
        "labelled on metal 5 at the core's corners. Keep the four inductors and their leads identical, because "
        "any difference between the arms moves the phase difference.\n")

    add("## Operating conditions\n")
    add(table(["Condition", "Range"], [
        ["VDD", f"{vdd_low:g} to {vdd_high:g} V, the shared digital supply"],
        ["Temperature", f"{temp_low:g} to {temp_high:g} C"],
        ["VREF", f"{vref:g} V within {vref_percent:g} %"],
        ["STATE and EN", "CMOS levels of VDD (low at VSS, high at VDD)"],
        ["STATE update rate", f"up to {rate / 1e6:g} MHz, one update to each edge"],
        ["RF source and load", "100 ohm differential"],
        ["Inductors", "11.3 nH, Q = 10"],
    ]) + "\n")
    add("The figures below are simulated at these corners. VREF is moved by its tolerance towards the side "
        "that hurts each corner.\n")
    add(table(["Corner", "Transistors", "Resistors and capacitors", "VDD (V)", "Temperature (C)", "VREF (V)"],
              [[corner["name"], corner["process"], corner.get("res", "typical"), f"{corner['vdd']:g}",
                f"{corner['temp']:g}", f"{corner['params']['vref']:g}"] for corner in corners]) + "\n")

    add("## Electrical characteristics\n")
    verdicts = [f"SIGNOFF {run.verdict} for {run.label}"
                for run in [bit, core] + [block for _, _, block, _ in drawn.values()]]
    add(f"The Run column names the configuration whose last `signoff run` gave each figure. The runs ended "
        f"{listed(verdicts)}. "
        f"In the {bit.label} run every transistor figure was simulated {netlist_text(bit)}. Least and greatest are taken over every corner, setting and "
        f"sample of the row, with the place of each in parentheses, and typical is the {TYPICAL} corner. "
        "Phase differences are taken modulo 360 and give their lowest and highest value over 0.5 to 4 GHz, "
        "so each corner contributes two values.\n")
    add(figure_table(main) + "\n")
    add(f"The mismatch row holds the range over its {spec_row(bit.config, 'phase_difference_mismatch')['samples']} "
        f"samples at {TYPICAL}. Input P1dB is a stretch goal, which is reported but gates nothing.\n")

    add("### Switch core alone\n")
    add(f"The {core.label} run judges the drawn core by itself (DRC, LVS and extraction) and simulates it "
        "extracted with its four inductors and ideal gate drive.\n")
    add(figure_table(alone) + "\n")
    for title, description, run, figures in drawn.values():
        add(f"### {title}\n")
        add(f"The {run.label} run {description}\n")
        add(figure_table(figures) + "\n")

    add("### Model of the lattice\n")
    add("bit180model is a lumped model of the lattice, which is fitted at each corner to block simulations of "
        "the extracted core with its inductors. The agreement rows compare it with the whole bit at the same "
        "corner, in AC and in the ripple transient. The rejection is the AC transfer of the whole bit from VDD "
        "to an on-gate, which the model takes from the transistors as its input. The model's spurs are its own "
        "figures, which it computes from that transfer at 20 MHz and at every point from 10 kHz to 300 MHz.\n")
    add(figure_table(model) + "\n")

    add("## Main curves\n")
    add(f"![S-parameters of both states over the corners](sparam.png)\n")
    add(f"The magnitudes of S21, S11 and S22 of both states and the phase difference at the four corners come "
        f"from the sparam runs of the {bit.label} run on the {core_source}.\n")
    add("![Phase difference of the mismatch samples](phase_mismatch.png)\n")
    add(f"The phase difference of each mismatch sample at {TYPICAL} is drawn against frequency, from the same "
        "run.\n")
    add("![Spur against ripple frequency](records/spur_vs_ripple.png)\n")
    add("The spur against ripple frequency is the model's, with the transistor spur at 20 MHz marked. "
        "It is described under Records.\n")
    add("![Regulator start-up](startup.png)\n")
    add(f"VREG after a 1 us ramp of VDD at the four corners comes from the startup runs of the {bit.label} "
        "run.\n")
    add("![Layout of the switch core](lattice_core.png)\n")
    add("The drawn switch core is one arm placed four times, as drawn, mirrored and turned, so that the RF "
        "wiring of the four arms is equal.\n")

    add("## Records\n")
    add("The records are made outside CI by `make records`, and each is a CSV with its plot in doc/records.\n")
    add(f"Spur against ripple frequency (records/spur_vs_ripple.csv and .png). "
        f"{spur_text(records['spur_vs_ripple'], ripple)}\n")
    add("Population (records/population.csv and .png), 10,000 model samples at "
        f"{TYPICAL} with every arm element drawn on its own. The spread of each element is fitted so that the "
        "model's spread of the phase difference and the imbalance at each frequency matches that of the 30 "
        f"transistor mismatch samples of the core, and each inductor has a 1 % (one sigma) tolerance. "
        f"{population_text(records['population'])}\n")
    add("Loss and match against inductor Q (records/loss_vs_q.csv and .png), from the model at each corner. "
        f"{q_limit_text(records['loss_vs_q'], spec_row(bit.config, 'insertion_loss'), spec_row(bit.config, 'return_loss'))}\n")
    add("Input P1dB over the corners (records/p1db.csv and .png), from the p1db bench on the extracted core. "
        f"{p1db_text(records['p1db'], spec_row(bit.config, 'input_p1db'))}\n")

    add("## Using bit180\n")
    add(f"Figures in this section come from the {bit.label} run in the tables above, unless a record is "
        "named.\n")
    add("### Inductors\n")
    add("You place the four inductors outside the switch core, 11.3 nH each with a Q of 10. The figures "
        "above include 30 fF of lead capacitance at each end of every inductor. A lower Q adds the inductor's "
        f"series resistance to the selected path of the arms. {q_cost_text(records['loss_vs_q'], NOMINAL_Q)} "
        "The Records section gives the loss and match from Q = 6 to 15 at every corner.\n")
    add("### RF ports\n")
    add("The RF ports are 100 ohm differential. A single-ended system needs a balun on each side, off chip or "
        "on your side of the ports, and the figures above assume ideal baluns (50 ohm a leg). Any imbalance "
        "of your baluns adds to the amplitude and phase error of the bit.\n")
    add("### STATE\n")
    settle_figure = by_name[settle["name"]]
    add(f"The phase is within 2 degrees of its final value at most {settle_figure.worst} after an edge of "
        f"STATE ({settle_figure.worst_place}), with STATE driven through 2 kohm with 100 ps edges as in the "
        "testbenches. STATE must swing from VSS to VDD. The first NOR gate of the driver runs from VREG, which "
        "sits below VDD, and a STATE high more than a threshold below VREG turns its PMOS partly on, so S1 is not "
        "pulled fully low and the driver draws current from VREG.\n")
    droop_figure = by_name[droop["name"]]
    add(f"The bit is specified at up to {rate / 1e6:g} MHz of STATE updates, one update to each edge. At that "
        f"rate the gate that an edge turns on is at most {droop_figure.worst} below its target of 7/6 of VREF "
        f"50 ns after the edge ({droop_figure.worst_place}), over the ten edges of the toggle bench. Each edge "
        "draws its charge from VREG, and faster updates load the regulator more. The supply rejection below holds "
        f"up to {updates_text(row_loads(rejection)[-1] / EDGE_CHARGE_C)} updates a second.\n")
    add("### Enable\n")
    add(enable_text(by_name, bit.config))
    add("### Supply and reference\n")
    ripple_figure, startup_figure = by_name[ripple["name"]], by_name[startup["name"]]
    large = spec_row(bit.config, "supply_rejection_large")
    add(f"VDD is the shared digital supply. {rejection_text(bit, rejection)} "
        f"{large_ripple_text(bit, large, rejection)}\n")
    add(f"With 100 mVpp of ripple at 20 MHz on VDD, the spur at a 2.4 GHz "
        f"carrier is at most {ripple_figure.worst} ({ripple_figure.worst_place}). "
        f"{ripple_guidance(records['spur_vs_ripple'], ripple)} "
        f"The supply current is {by_name[current['name']].typical} "
        f"{current.get('unit', '')} at {TYPICAL}. VREF is a high-impedance reference of {vref:g} V within "
        f"{vref_percent:g} %. Noise on VREF appears on VREG, multiplied by 7/6 within the regulator's loop "
        "bandwidth, and moves the switch gates as supply ripple would. After VDD ramps, VREG is within 2 % of "
        f"its target at most {startup_figure.worst} later ({startup_figure.worst_place}), and the bit holds its "
        "figures only after that.\n")
    add("### S-parameter files\n")
    add("`make touchstone` runs the sparam bench at the four corners and writes "
        "build/touchstone/bit180_CORNER_stateK.s2p, where K is 0 for the reference state and 1 for the "
        "inverted state. The files hold differential two-ports with a 100 ohm reference (port 1 RFIN_P and "
        "RFIN_N, port 2 RFOUT_P and RFOUT_N) on the extracted core, for your array simulations. They are "
        "never committed, so make them in your own checkout.\n")

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text))
    print(f"datasheet: wrote {shown(out)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from the last signoff runs and the records.")
    parser.add_argument("--root", type=Path, default=ROOT, help="project root with signoff/ and circuits/")
    parser.add_argument("--runs", type=Path, default=None, help="signoff's output folder (ROOT/build/signoff)")
    parser.add_argument("--records", type=Path, default=None, help="records folder (ROOT/doc/records)")
    parser.add_argument("--out", type=Path, default=None, help="datasheet to write (ROOT/doc/datasheet.md)")
    args = parser.parse_args(argv)
    runs = args.runs or args.root / "build" / "signoff"
    records = args.records or args.root / "doc" / "records"
    out = args.out or args.root / "doc" / "datasheet.md"
    try:
        write(args.root, runs, records, out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
