#!/usr/bin/env python3
# Schematic record

import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/bit180.toml"
BENCHES = ["sparam", "isolation", "ripple", "switching", "function", "disable", "idle", "sleep", "loopgain",
           "startup", "wake", "toggle", "rejection", "gate_ripple", "p1db", "stress"]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
JOBS = 3
RUNS = ROOT / "build" / "records" / "schematic"
TREE = ROOT / "build" / "records" / "schematic_tree"
LOG = ROOT / "build" / "records" / "schematic.log"
RECORD = ROOT / "doc" / "records" / "schematic.csv"
COLUMNS = ["row", "where", "value", "unit", "netlist"]

# Measured at three jobs on an 8-core machine shared with other runs
MINUTES = "5 minutes"

# Decks that probe nets inside the core or the regulator
PROBING = ["gate_ripple", "rejection", "stress", "toggle", "wake"]
MACRO = "bit180_macro"
TOP_LEFT_OUT = ["build", ".git"]
CACHES = ["__pycache__", ".pytest_cache"]


class RecordError(Exception):
    """A run or a values file that cannot be recorded."""


def progress(text):
    print(f"record-schematic: {text}", flush=True)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def command(out=None):
    return ["signoff", "sim", CONFIG, *BENCHES, "--schematic", "--corner", ",".join(CORNERS),
            "-j", str(JOBS), "--out", str(out or os.path.relpath(RUNS, ROOT))]


# Configuration

def row_benches(config=ROOT / CONFIG):
    """The bench of every [[spec]] row, from the configuration and the files it includes."""
    data = tomllib.loads(Path(config).read_text())
    benches = {}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        benches.update(row_benches(ROOT / include))
    for row in data.get("spec", []):
        benches[row["name"]] = row["figure"].split(".", 1)[0]
    return benches


def bench_decks(root=ROOT, config=CONFIG):
    """The deck of every bench, from the configuration and the files it includes."""
    data = tomllib.loads((Path(root) / config).read_text())
    decks = {}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        decks.update(bench_decks(root, include))
    for bench in data.get("bench", []):
        if "deck" in bench:
            decks[bench["name"]] = bench["deck"]
    return decks


# Source tree with hierarchical probes

def macro_instances(path):
    """The instance names inside the macro's schematic, in lower case."""
    names, inside = [], False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt":
            inside = len(words) > 1 and words[1].lower() == MACRO
        elif first == ".ends":
            inside = False
        elif inside and first.startswith("x"):
            names.append(first)
    if not names:
        raise RecordError(f"{shown(path)}: no instance inside subcircuit {MACRO}")
    return names


def hierarchical(text, instances):
    """A deck with the macro's flat net names (xdut.xmacro.xcore_gl1) written as the schematic's
    (xdut.xmacro.xcore.gl1), and the number of names changed."""
    flat = re.compile(rf"(?i)\b(xmacro\.)({'|'.join(map(re.escape, instances))})_(?=\w)")
    return flat.subn(r"\1\2.", text)


def flat_names(text):
    """Names that still reach into a block of the macro in the flat form."""
    return sorted(set(re.findall(r"(?i)\bxmacro\.x[a-z0-9]*_\w+", text)))


def make_tree(tree=TREE, root=ROOT):
    """A fresh copy of the sources in which the decks probe the macro's blocks hierarchically.

    The decks name nets inside the core and the regulator as the macro's flat extraction
    does, and those names do not exist when --schematic keeps the macro's hierarchy, so
    ngspice would stop on them. The copy changes nothing else.
    """
    def left_out(folder, names):
        top = Path(folder) == Path(root)
        return [name for name in names if name in CACHES or top and name in TOP_LEFT_OUT]

    if tree.exists():
        shutil.rmtree(tree)
    shutil.copytree(root, tree, symlinks=True, ignore=left_out)
    instances = macro_instances(tree / "circuits" / f"{MACRO}.spice")

    # Rewrite every deck of the record, and check each one
    decks = bench_decks(tree)
    missing = [bench for bench in BENCHES if bench not in decks]
    if missing:
        raise RecordError(f"{CONFIG} has no deck for bench {', '.join(missing)}")
    changed = {}
    for bench in BENCHES:
        path = tree / decks[bench]
        text, count = hierarchical(path.read_text(), instances)
        left = flat_names(text)
        if left:
            raise RecordError(f"{decks[bench]}: flat names left after the rewrite: {', '.join(left)}")
        if bench in PROBING and count == 0:
            raise RecordError(f"{decks[bench]}: no flat name inside {MACRO} to rewrite, "
                              "though the deck probes inside its blocks")
        path.write_text(text)
        changed[bench] = count
    return changed


# Run

def simulate():
    """Run the schematic benches at the four corners from the rewritten tree and return
    signoff's exit status."""
    shutil.rmtree(RUNS, ignore_errors=True)
    RUNS.parent.mkdir(parents=True, exist_ok=True)

    # Copy the sources with the decks' probes rewritten
    changed = make_tree()
    progress(f"copied the sources to {shown(TREE)}, probe names rewritten: "
             + ", ".join(f"{bench} {count}" for bench, count in changed.items() if count))

    # Put this interpreter first, so the post scripts find numpy and scikit-rf
    environment = dict(os.environ)
    environment["PATH"] = f"{Path(sys.executable).parent}{os.pathsep}{environment['PATH']}"

    arguments = command(RUNS)
    progress(f"starting {' '.join(arguments)} in {shown(TREE)}")
    progress(f"{len(BENCHES)} benches at {len(CORNERS)} corners with mismatch samples, "
             f"{JOBS} at a time, about {MINUTES}; signoff's output goes to {shown(LOG)}")
    try:
        process = subprocess.Popen(arguments, cwd=TREE, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise RecordError("signoff is not on PATH") from None
    with LOG.open("w") as stream:
        for line in process.stdout:
            stream.write(line)
            print(f"  {line}", end="", flush=True)
    return process.wait()


# Values

def read_values(path, benches, row_bench):
    """The lines of a values.csv, after checking that every value is a finite number from
    the schematic and that every bench gave at least one row."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{shown(path)}: file not found")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split(",") != COLUMNS:
        raise RecordError(f"{shown(path)}: first line is not {','.join(COLUMNS)}")

    # check each row
    seen = set()
    for number, row in enumerate(csv.reader(lines[1:]), start=2):
        if len(row) != len(COLUMNS):
            raise RecordError(f"{shown(path)}:{number}: {len(row)} fields, expected {len(COLUMNS)}")
        name, where, value, netlist = row[0], row[1], row[2], row[4]
        try:
            finite = math.isfinite(float(value))
        except ValueError:
            finite = False
        if not finite:
            raise RecordError(f"{shown(path)}:{number}: row {name} at {where} has '{value}', not a finite number")
        if netlist != "schematic":
            raise RecordError(f"{shown(path)}:{number}: row {name} at {where} ran on the {netlist} netlist, "
                              "not the schematic")
        if name not in row_bench:
            raise RecordError(f"{shown(path)}:{number}: row {name} is not in {CONFIG}")
        seen.add(row_bench[name])

    # every bench of the command
    missing = [bench for bench in benches if bench not in seen]
    if missing:
        raise RecordError(f"{shown(path)}: no row of bench {', '.join(missing)}")
    return lines


def header(arguments, commit, date):
    return [
        "Generated by `make record-schematic` (scripts/record_schematic.py), do not edit. "
        "Run the target again to renew it.",
        f"Command: {' '.join(arguments)}",
        f"Commit: {commit}",
        f"Date: {date}",
        f"Sources: a copy of the work tree in {shown(TREE)}, in which the decks' flat names for nets inside "
        f"{MACRO} (xdut.xmacro.xcore_gl1) are written as the schematic's (xdut.xmacro.xcore.gl1), "
        f"with the runs in {shown(RUNS)}.",
    ]


def write_record(lines, path, comments):
    """Write the record through a temporary file, so that a failure leaves the old one."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = "".join(f"# {comment}\n" for comment in comments) + "\n".join(lines) + "\n"
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)


def commit_text():
    """HEAD, and whether the worktree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"git cannot name the commit ({error})") from None
    text = head.stdout.strip()
    return f"{text} with uncommitted changes" if status.stdout.strip() else text


def main():
    start = time.monotonic()
    try:
        commit = commit_text()
        status = simulate()
        if status != 0:
            raise RecordError(f"signoff sim exited with {status}, see {shown(LOG)}")
        values = RUNS / "spec" / "values.csv"
        lines = read_values(values, BENCHES, row_benches())
        date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        write_record(lines, RECORD, header(command(), commit, date))
    except RecordError as error:
        print(f"record-schematic: failed, no record written: {error}", file=sys.stderr)
        return 1
    minutes = (time.monotonic() - start) / 60
    progress(f"wrote {shown(RECORD)}, {len(lines) - 1} rows, in {minutes:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
