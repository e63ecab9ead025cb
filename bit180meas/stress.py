# Switch stress against input power

import sys

import numpy as np

from .compression import available_dbm, fundamental, level_files
from .errors import MeasurementError
from .wrdata import read_wrdata

JUNCTION_LIMIT_V = 0.4
TERMINAL_LIMIT_V = 1.98
NAMED_LEVEL_DBM = 6.0

# Drain, gate and source of each switch of circuits/lattice_core.spice. The body
# of every switch is VSS, the bench's ground.
SWITCHES = {
    "XML1": ("rfin_p", "gl1", "ind1"),
    "XMC1": ("rfin_p", "gc1", "b1"),
    "XML2": ("rfin_n", "gl2", "ind2"),
    "XMC2": ("rfin_n", "gc2", "b2"),
    "XML3": ("rfin_p", "gl3", "ind3"),
    "XMC3": ("rfin_p", "gc3", "b3"),
    "XML4": ("rfin_n", "gl4", "ind4"),
    "XMC4": ("rfin_n", "gc4", "b4"),
}
TERMINALS = ("drain", "gate", "source", "body")
JUNCTION_NETS = sorted({net for drain, _, source in SWITCHES.values() for net in (drain, source)})
NETS = sorted({net for terminals in SWITCHES.values() for net in terminals})


def level_stress(table, carrier, window):
    """Available power and the worst junction and terminal stress of one level."""
    time = table["time"]
    source = available_dbm(fundamental(time, table["vsrc"], carrier, window))
    inside = time >= time[-1] - window * (1 + 1e-9)

    # forward bias of every drain and source against the body
    forward = {net: -table[net][inside].min() for net in JUNCTION_NETS}

    # every pair of terminals of every switch, the body at 0 V
    pairs = {}
    body = np.zeros(np.count_nonzero(inside))
    for switch, nets in SWITCHES.items():
        voltages = [table[net][inside] for net in nets] + [body]
        for first in range(len(TERMINALS)):
            for second in range(first + 1, len(TERMINALS)):
                across = np.abs(voltages[first] - voltages[second]).max()
                pairs[f"{switch} {TERMINALS[first]} to {TERMINALS[second]}"] = across

    drain_source = max(value for name, value in pairs.items() if name.endswith("drain to source"))
    return {"dbm": source, "forward": forward, "pairs": pairs, "drain_source": drain_source}


def worst(values):
    name = max(values, key=values.get)
    return name, values[name]


def limit_dbm(power, values, limit, what):
    """Power at which values first exceed limit, linear between the last passing and first failing level."""
    failing = np.flatnonzero(values > limit)
    if len(failing) == 0:
        raise MeasurementError(f"{what} stays within {limit:g} V up to {power[-1]:.2f} dBm, so its limit is "
                               "not bracketed (raise the top level)")
    index = failing[0]
    if index == 0:
        raise MeasurementError(f"{what} is {values[0]:.3f} V, beyond {limit:g} V, already at the lowest level "
                               f"({power[0]:.2f} dBm), so no level passes (lower the first level)")
    fraction = (limit - values[index - 1]) / (values[index] - values[index - 1])
    return power[index - 1] + fraction * (power[index] - power[index - 1]), index


def at_dbm(power, values, level):
    if not power[0] <= level <= power[-1]:
        raise MeasurementError(f"levels run from {power[0]:.2f} to {power[-1]:.2f} dBm and miss {level:g} dBm")
    return np.interp(level, power, values)


def measure(folder, carrier, window):
    levels = []
    for path in level_files(folder, "stress"):
        table = read_wrdata(path, "time", real=("vsrc", *NETS))
        levels.append(level_stress(table, carrier, window))

    power = np.array([level["dbm"] for level in levels])
    if np.any(np.diff(power) <= 0):
        raise MeasurementError("input levels do not rise from one file to the next")
    forward = np.array([worst(level["forward"])[1] for level in levels])
    terminal = np.array([worst(level["pairs"])[1] for level in levels])
    drain_source = np.array([level["drain_source"] for level in levels])

    # power at which each limit is reached
    junction_dbm, junction_index = limit_dbm(power, forward, JUNCTION_LIMIT_V, "forward bias")
    terminal_dbm, terminal_index = limit_dbm(power, terminal, TERMINAL_LIMIT_V, "terminal voltage")

    # Name the junction and the pair of terminals that fail first, on stderr,
    # because the figures are numbers only.
    net, _ = worst(levels[junction_index]["forward"])
    pair, _ = worst(levels[terminal_index]["pairs"])
    print(f"stress: forward bias first exceeds {JUNCTION_LIMIT_V:g} V on {net}, terminals first exceed "
          f"{TERMINAL_LIMIT_V:g} V on {pair}", file=sys.stderr)

    return [
        ("power_handling_dbm", min(junction_dbm, terminal_dbm)),
        ("junction_limit_dbm", junction_dbm),
        ("terminal_limit_dbm", terminal_dbm),
        ("forward_bias_v_at_6dbm", at_dbm(power, forward, NAMED_LEVEL_DBM)),
        ("terminal_v_at_6dbm", at_dbm(power, terminal, NAMED_LEVEL_DBM)),
        ("drain_source_v_at_6dbm", at_dbm(power, drain_source, NAMED_LEVEL_DBM)),
    ]
