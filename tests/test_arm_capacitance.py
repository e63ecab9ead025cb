# Arm-by-arm capacitance of the extracted core

import itertools
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "lattice_core.spice"
CASES = Path(__file__).resolve().parent / "cases" / "arm_capacitance"
TOLERANCE = 0.01

# Nets of each arm by role, as in circuits/lattice_core.spice
ROLES = ("rfin", "rfout", "ind", "b", "gate_l", "gate_c", "control_l", "control_c", "vss")
ARMS = {
    1: ("RFIN_P", "RFOUT_P", "IND1", "B1", "GL1", "GC1", "S1", "S2", "VSS"),
    2: ("RFIN_N", "RFOUT_N", "IND2", "B2", "GL2", "GC2", "S1", "S2", "VSS"),
    3: ("RFIN_P", "RFOUT_N", "IND3", "B3", "GL3", "GC3", "S2", "S1", "VSS"),
    4: ("RFIN_N", "RFOUT_P", "IND4", "B4", "GL4", "GC4", "S2", "S1", "VSS"),
}
SERIES = (1, 2)
CROSS = (3, 4)

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", re.IGNORECASE)


class NetlistError(Exception):
    pass


def parse_value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    suffix = match.group(2).lower()
    if suffix and suffix[0] not in SUFFIXES:
        raise NetlistError(f"unknown unit in {text!r}")
    return float(match.group(1)) * (SUFFIXES[suffix[0]] if suffix else 1.0)


def read_capacitances(path):
    """Sum the capacitors of a flat netlist by unordered net pair, net names in upper case."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path.name}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    pairs = {}
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends", ".end"):
            continue
        kind = words[0][0].upper()
        if kind == "X":
            continue
        if kind != "C" or len(words) != 4:
            raise NetlistError(f"{path.name}:{number}: cannot read {line.strip()!r}")
        first, second = words[1].upper(), words[2].upper()
        try:
            value = parse_value(words[3])
        except NetlistError as error:
            raise NetlistError(f"{path.name}:{number}: {error}") from None
        if first == second:
            continue
        key = frozenset((first, second))
        pairs[key] = pairs.get(key, 0.0) + value
    if not pairs:
        raise NetlistError(f"{path.name} holds no capacitor")
    return pairs


def arm_differences(pairs):
    """Each role pair's capacitance in every arm, and its largest relative difference
    between a series arm and a cross arm, worst first."""
    nets = {net for key in pairs for net in key}
    missing = sorted({net for arm in ARMS.values() for net in arm} - nets)
    if missing:
        raise NetlistError("no capacitance on " + ", ".join(missing))
    results = []
    for first, second in itertools.combinations(range(len(ROLES)), 2):
        values = {arm: pairs.get(frozenset((names[first], names[second])), 0.0) for arm, names in ARMS.items()}
        worst = 0.0
        for series, cross in itertools.product(SERIES, CROSS):
            larger = max(abs(values[series]), abs(values[cross]))
            if larger > 0:
                worst = max(worst, abs(values[series] - values[cross]) / larger)
        results.append((worst, f"{ROLES[first]}-{ROLES[second]}", values))
    return sorted(results, key=lambda result: -result[0])


def describe(result):
    worst, name, values = result
    arms = ", ".join(f"arm {arm} {value * 1e15:.4g} fF" for arm, value in values.items())
    return f"{name}: {100 * worst:.3f} % ({arms})"


def check(path):
    print(f"arm capacitance: reading {path}")
    pairs = read_capacitances(path)
    results = arm_differences(pairs)
    print(f"arm capacitance: {len(pairs)} net pairs, {len(results)} role pairs in each arm")
    failed = [result for result in results if result[0] > TOLERANCE]
    for result in failed:
        print("arm capacitance: over 1 %: " + describe(result))
    print("arm capacitance: worst " + describe(results[0]))
    return failed


# Extracted core

def test_extracted_arms_match():
    try:
        failed = check(EXTRACTED)
    except NetlistError as error:
        pytest.fail(f"{error} (run signoff extract signoff/lattice_core.toml lattice_core)")
    assert not failed, f"{len(failed)} role pairs differ by more than 1 % between series and cross arms"


# Known answers on small netlists

@pytest.mark.parametrize("name", ["equal.spice", "equal_reordered.spice"])
def test_equal_arms_pass(name):
    assert check(CASES / name) == []


# A series arm 2 % high, then a cross arm 2 % low, each against the larger value
@pytest.mark.parametrize("name, pair, difference", [("series_off.spice", "rfin-b", 0.02 / 1.02),
                                                    ("cross_off.spice", "gate_l-control_c", 0.02)])
def test_arm_two_percent_off_fails(name, pair, difference):
    failed = check(CASES / name)
    assert [result[1] for result in failed] == [pair]
    assert failed[0][0] == pytest.approx(difference, rel=1e-6)


@pytest.mark.parametrize("name, message", [("unreadable.spice", "cannot read"), ("no_such_file.spice", "missing"),
                                           ("bad_value.spice", "not a number"), ("missing_net.spice", "no capacitance on IND4")])
def test_unreadable_netlist_fails(name, message):
    with pytest.raises(NetlistError, match=message):
        check(CASES / name)
