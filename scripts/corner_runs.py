# Bench runs at the locked corners

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/bit180.toml"
LIMITS = ROOT / "signoff" / "bit180.limits.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
MACRO = "bit180_macro"

FIGURE = re.compile(r"\w+=\S+")
CLOSING = re.compile(r"Not a sign-off\. (?P<netlists>.*?); runs in ")


def limits():
    return tomllib.loads(LIMITS.read_text())


def corner_table():
    """The locked corners by name, as the limits file states them."""
    corners = {corner["name"]: corner for corner in limits()["corner"]}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise KeyError(f"{LIMITS.name} has no corner {', '.join(missing)}")
    return corners


def describe(corner):
    """One line of a corner's conditions."""
    text = f"process {corner['process']}, VDD {corner['vdd']:g} V, {corner['temp']:g} C"
    if "res" in corner:
        text += f", res {corner['res']}, cap {corner['cap']}"
    else:
        text += ", typical res and cap"
    for name, value in corner.get("params", {}).items():
        text += f", {name} {value:g} V"
    return text


def macro_extracted(netlists, folder=None):
    """Whether signoff's closing line, or the run folder's netlists where every cell runs
    as configured, report the macro as extracted. The benches of the whole bit simulate
    the macro's flat extraction, which holds the switch core, the drivers and the regulator."""
    if netlists.startswith("Extracted"):
        return True
    if netlists.startswith("Configured") and folder is not None:
        path = Path(folder) / "netlists" / f"{MACRO}.spice"
        return path.is_file() and "extracted" in path.read_text(errors="replace").split("\n", 1)[0]
    match = re.match(r"Schematic of (.*)", netlists)
    return bool(match) and MACRO not in [cell.strip() for cell in match.group(1).split(",")]


def outcomes(bench, output, code, folder=None):
    """Each corner's failure as signoff printed it, or None for a run that printed its figures."""
    failures = {}
    netlists = None
    for line in output.splitlines():
        head, _, rest = line.partition(": ")
        words = head.split()
        if len(words) == 2 and words[0] == bench and words[1] in CORNERS:
            printed = all(FIGURE.fullmatch(item) for item in rest.split(", "))
            failures[words[1]] = None if printed else rest.strip()
        closing = CLOSING.match(line)
        if closing:
            netlists = closing["netlists"]

    # Fail every corner unless the run used the drawn macro, because the outputs say so.
    if netlists is None:
        drawn = f"signoff printed no closing line (exit {code})"
    elif not macro_extracted(netlists, folder):
        drawn = f"the run did not use the extracted {MACRO} ({netlists})"
    else:
        drawn = None
    for corner in CORNERS:
        if corner not in failures:
            failures[corner] = f"signoff printed nothing for this corner (exit {code})"
        elif failures[corner] is None and drawn:
            failures[corner] = drawn
    return failures


def simulate(bench, out, label):
    """Run bench at every corner into out, two at a time, and return each corner's failure or None."""
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)

    # Put this interpreter first, so the post scripts find numpy and scikit-rf
    environment = dict(os.environ)
    environment["PATH"] = f"{Path(sys.executable).parent}{os.pathsep}{environment['PATH']}"

    # Run the bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS), "--samples", "0",
               "-j", "2", "--out", os.path.relpath(out, ROOT)]
    print(f"{label}: {' '.join(command)}", flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        return {corner: "signoff is not on PATH" for corner in CORNERS}
    log = out / "signoff.log"
    log.write_text(result.stdout + result.stderr)
    print(f"{label}: signoff exited with {result.returncode}, its output is in {os.path.relpath(log, ROOT)}",
          flush=True)
    return outcomes(bench, result.stdout, result.returncode, out)
