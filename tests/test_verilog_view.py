# Verilog view of bit180_macro against its subcircuit and LEF

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VERILOG = ROOT / "verilog" / "bit180_macro.v"
SUBCIRCUIT = ROOT / "circuits" / "bit180_macro.spice"
LEF = ROOT / "build" / "lef" / "bit180_macro.lef"
CASES = ROOT / "tests" / "cases" / "verilog"
CASE_SUBCIRCUIT = CASES / "bit180_macro_ports.spice"

MODULE = "bit180_macro"
POWER_PINS = ("VDD", "VSS")
INPUTS = ("STATE", "EN", "VREF")
DIRECTIONS = ("input", "output", "inout")

SETTINGS = pytest.mark.parametrize("power_pins", [False, True], ids=["signal_pins", "power_pins"])


# readers

def iverilog(*arguments):
    binary = shutil.which("iverilog")
    if binary is None:
        pytest.fail("iverilog is not on PATH")
    return subprocess.run([binary, *arguments], capture_output=True, text=True)


def defines(power_pins):
    return ["-DUSE_POWER_PINS"] if power_pins else []


def compile_verilog(path, power_pins, folder):
    return iverilog(*defines(power_pins), "-o", str(folder / "view.vvp"), str(path))


def verilog_ports(path, power_pins, folder):
    """(name, direction) of each port of the module, in header order, after preprocessing."""
    preprocessed = folder / "preprocessed.v"
    run = iverilog("-E", *defines(power_pins), "-o", str(preprocessed), str(path))
    assert run.returncode == 0, run.stderr

    # drop comments and attributes
    text = re.sub(r"//[^\n]*|/\*.*?\*/|\(\*.*?\*\)", " ", preprocessed.read_text(), flags=re.S)
    match = re.search(rf"\bmodule\s+{MODULE}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    assert match, f"no module {MODULE} in {path}"
    header, body = match.groups()

    # take directions from body declarations where the header has none
    declared = {}
    for direction, names in re.findall(r"\b(input|output|inout)\b([^;]*);", body):
        for name in names.split(","):
            declared[name.split()[-1]] = direction

    ports = []
    direction = None
    for item in header.split(","):
        words = item.split()
        if not words:
            continue
        if words[0] in DIRECTIONS:
            direction = words[0]
        ports.append((words[-1], declared.get(words[-1], direction)))
    return ports


def subcircuit_ports(path):
    """Ports of .subckt bit180_macro in upper case, with continuation lines joined."""
    lines = []
    for line in path.read_text().splitlines():
        line = re.sub(r"[;$].*", "", line)
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    for line in lines:
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1].lower() != MODULE:
            continue
        ports = []
        for word in words[2:]:
            if "=" in word or word.lower() == "params:":
                break
            ports.append(word.upper())
        return ports
    pytest.fail(f"no .subckt {MODULE} in {path}")


def lef_pins(path):
    match = re.search(rf"^\s*MACRO\s+{MODULE}\s*$(.*?)^\s*END\s+{MODULE}\s*$", path.read_text(), re.M | re.S)
    assert match, f"no MACRO {MODULE} in {path}"
    return re.findall(r"^\s*PIN\s+(\S+)", match.group(1), re.M)


# comparison

def order_problems(names, expected):
    problems = [f"missing {name}" for name in expected if name not in names]
    problems += [f"extra {name}" for name in names if name not in expected]
    if not problems and names != expected:
        problems.append(f"order {' '.join(names)} differs from {' '.join(expected)}")
    return problems


def port_problems(ports, subcircuit, power_pins):
    """Differences between the Verilog ports and the subcircuit ports, one message each."""
    expected = [name for name in subcircuit if power_pins or name not in POWER_PINS]
    problems = order_problems([name for name, _ in ports], expected)
    for name, direction in ports:
        wanted = "input" if name in INPUTS else "inout"
        if name in expected and direction != wanted:
            problems.append(f"{name} is {direction}, not {wanted}")
    return problems


# view

@SETTINGS
def test_view_compiles(tmp_path, power_pins):
    print(f"check: iverilog compiles {VERILOG.name} with power_pins={power_pins}")
    run = compile_verilog(VERILOG, power_pins, tmp_path)
    assert run.returncode == 0, run.stderr


@SETTINGS
def test_view_matches_subcircuit(tmp_path, power_pins):
    print(f"check: ports of {VERILOG.name} follow {SUBCIRCUIT.name} with power_pins={power_pins}")
    assert SUBCIRCUIT.exists(), f"{SUBCIRCUIT.relative_to(ROOT)} is missing"
    problems = port_problems(verilog_ports(VERILOG, power_pins, tmp_path), subcircuit_ports(SUBCIRCUIT), power_pins)
    assert not problems, "; ".join(problems)


def test_lef_pin_order():
    print(f"check: PIN order of {LEF.name} follows {SUBCIRCUIT.name}")
    if not LEF.exists():
        pytest.fail(f"{LEF.relative_to(ROOT)} is missing, run `make layout` first")
    problems = order_problems(lef_pins(LEF), subcircuit_ports(SUBCIRCUIT))
    assert not problems, "; ".join(problems)


# checker

def test_subcircuit_reader(tmp_path):
    print("check: lower case, comments, continuations and parameters in a .subckt line")
    deck = tmp_path / "ports.spice"
    deck.write_text("* ports\n.SUBCKT Bit180_Macro rfin_p RFIN_N ; inline\n* note\n+ state\n+ vdd vss params: w=1\n")
    assert subcircuit_ports(deck) == ["RFIN_P", "RFIN_N", "STATE", "VDD", "VSS"]


@SETTINGS
def test_view_matches_case_subcircuit(tmp_path, power_pins):
    print(f"check: {VERILOG.name} against {CASE_SUBCIRCUIT.name} has no problems, power_pins={power_pins}")
    problems = port_problems(verilog_ports(VERILOG, power_pins, tmp_path), subcircuit_ports(CASE_SUBCIRCUIT), power_pins)
    assert problems == []


@SETTINGS
@pytest.mark.parametrize("case, problem", [
    ("missing_port", "missing IND3"),
    ("extra_port", "extra IND5"),
    ("swapped_ports", "order"),
    ("wrong_direction", "STATE is inout, not input"),
])
def test_comparison_catches(tmp_path, power_pins, case, problem):
    print(f"check: {case}.v reports '{problem}' with power_pins={power_pins}")
    path = CASES / f"{case}.v"

    # keep the edit legal, so only the comparison can catch it
    run = compile_verilog(path, power_pins, tmp_path)
    assert run.returncode == 0, run.stderr

    problems = port_problems(verilog_ports(path, power_pins, tmp_path), subcircuit_ports(CASE_SUBCIRCUIT), power_pins)
    assert len(problems) == 1 and problem in problems[0], problems


@SETTINGS
def test_garbled_view_fails_to_compile(tmp_path, power_pins):
    print(f"check: garbled.v does not compile with power_pins={power_pins}")
    assert compile_verilog(CASES / "garbled.v", power_pins, tmp_path).returncode != 0
