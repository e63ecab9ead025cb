# Input 1 dB compression

import re

import numpy as np

from .errors import MeasurementError
from .spectrum import whole_count
from .wrdata import read_wrdata

PORT_OHM = 100.0
POINTS_PER_PERIOD = 64


def level_files(folder, prefix="p1db"):
    """The PREFIX_NN.txt files in order, which must run from 00 without a gap."""
    pattern = re.compile(rf"{prefix}_(\d+)\.txt")
    numbered = {}
    for path in folder.glob(f"{prefix}_*.txt"):
        match = pattern.fullmatch(path.name)
        if match:
            numbered[int(match.group(1))] = path
    if len(numbered) < 2:
        raise MeasurementError(f"{folder}: {len(numbered)} {prefix}_NN.txt file(s), at least 2 are needed")
    missing = sorted(set(range(max(numbered) + 1)) - set(numbered))
    if missing:
        raise MeasurementError(f"{folder}: {prefix} level file {missing[0]:02d} is missing")
    return [numbered[index] for index in sorted(numbered)]


def fundamental(time, values, carrier, window):
    """Carrier amplitude of values over the last window, by one DFT bin."""
    periods = whole_count(window * carrier, "window in carrier periods", tolerance=1e-6)
    start = time[-1] - window
    if start < time[0] - 1e-6 * window:
        raise MeasurementError(f"record is shorter than the {window:.4g} s window")
    offsets = np.arange(periods * POINTS_PER_PERIOD) * (window / (periods * POINTS_PER_PERIOD))
    samples = np.interp(start + offsets, time, values)
    return abs(2.0 / len(offsets) * np.sum(samples * np.exp(-2j * np.pi * carrier * offsets)))


def dbm(watts):
    if watts <= 0:
        raise MeasurementError("no carrier power")
    return 10 * np.log10(watts / 1e-3)


def available_dbm(source_amplitude):
    return dbm(source_amplitude**2 / (8 * PORT_OHM))


def output_dbm(output_amplitude):
    return dbm(output_amplitude**2 / (2 * PORT_OHM))


def input_p1db_dbm(input_dbm, gain_db):
    input_dbm = np.asarray(input_dbm)
    gain_db = np.asarray(gain_db)
    if np.any(np.diff(input_dbm) <= 0):
        raise MeasurementError("input levels do not rise from one file to the next")

    # interpolate where the gain first falls 1 dB
    target = gain_db[0] - 1.0
    compressed = np.flatnonzero(gain_db <= target)
    if len(compressed) == 0:
        raise MeasurementError(f"gain never compresses by 1 dB (lowest {gain_db.min() - gain_db[0]:+.2f} dB)")
    index = compressed[0]
    fraction = (gain_db[index - 1] - target) / (gain_db[index - 1] - gain_db[index])
    return input_dbm[index - 1] + fraction * (input_dbm[index] - input_dbm[index - 1])


def gain_curve(folder, carrier, window):
    """Available input power (dBm) and gain (dB) at each level file."""
    input_dbm, gain_db = [], []
    for path in level_files(folder):
        table = read_wrdata(path, "time", real=("vsrc", "vout"))
        source = available_dbm(fundamental(table["time"], table["vsrc"], carrier, window))
        output = output_dbm(fundamental(table["time"], table["vout"], carrier, window))
        input_dbm.append(source)
        gain_db.append(output - source)
    return np.array(input_dbm), np.array(gain_db)


def measure(folder, carrier, window):
    return [("input_p1db_dbm", input_p1db_dbm(*gain_curve(folder, carrier, window)))]
