# Supply rejection to the on-gates

import re

import numpy as np

from .errors import MeasurementError
from .wrdata import read_wrdata

BAND_HZ = (10e3, 300e6)
STATE_FILES = ("rejection_s0.txt", "rejection_s1.txt")
DC_FILES = ("rejection_s0_dc.txt", "rejection_s1_dc.txt")
PRINT_LINE = re.compile(r"^(?P<name>v\([\w.]+\)|\w+)\s*=\s*(?P<value>\S+)\s*$", re.IGNORECASE)

# Accept sweep ends that wrdata's rounding leaves a hair inside the band
EDGE_TOLERANCE = 1e-6


def band_minimum(frequency, transfer, low, high):
    """Least rejection in dB over low to high, and its frequency.

    The band edges take values interpolated against log frequency, so a
    sweep that runs past the band is read at the edge and not beyond it.
    """
    if frequency[0] <= 0:
        raise MeasurementError(f"sweep starts at {frequency[0]:.4g} Hz, not above zero")
    if frequency[0] > low * (1 + EDGE_TOLERANCE) or frequency[-1] < high * (1 - EDGE_TOLERANCE):
        raise MeasurementError(
            f"sweep from {frequency[0]:.6g} to {frequency[-1]:.6g} Hz does not cover {low:.6g} to {high:.6g} Hz"
        )
    magnitude = np.abs(transfer)
    if np.any(magnitude == 0):
        zero = frequency[np.argmax(magnitude == 0)]
        raise MeasurementError(f"transfer is zero at {zero:.4g} Hz")

    # add both band edges to the points inside
    rejection = -20 * np.log10(magnitude)
    inside = (frequency > low) & (frequency < high)
    edge_rejection = np.interp(np.log10([low, high]), np.log10(frequency), rejection)
    frequencies = np.concatenate(([low], frequency[inside], [high]))
    rejections = np.concatenate(([edge_rejection[0]], rejection[inside], [edge_rejection[1]]))

    index = np.argmin(rejections)
    return rejections[index], frequencies[index]


def read_print(path):
    """Values of an ngspice print of scalars, one 'v(node) = value' a line."""
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = PRINT_LINE.match(line)
        if not match:
            raise MeasurementError(f"{path}:{number}: '{line.strip()}' is not 'v(node) = value'")
        try:
            value = float(match.group("value"))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: '{match.group('value')}' is not a number") from None
        if not np.isfinite(value):
            raise MeasurementError(f"{path}:{number}: value is not finite")
        values[match.group("name").lower()] = value
    return values


def gate_error_pct(path, gate, ratio, tolerance_pct):
    """Operating-point error of the on-gate from ratio times vref, in %."""
    values = read_print(path)
    for name in (gate, "v(vref)"):
        if name not in values:
            raise MeasurementError(f"{path}: no line for {name}")
    target = ratio * values["v(vref)"]
    if not target > 0:
        raise MeasurementError(f"{path}: vref is {values['v(vref)']:.4g} V, so the target is not positive")

    # A latched regulator rejects every ripple, so its transfer means nothing
    error = 100 * abs(values[gate] - target) / target
    if error > tolerance_pct:
        raise MeasurementError(
            f"{path}: the on-gate sits at {values[gate]:.4g} V, {error:.3g} % from its target of "
            f"{target:.4g} V, so the regulator does not regulate"
        )
    return error


def measure(folder, ratio, tolerance_pct):
    worst = None
    errors = [gate_error_pct(folder / name, gate, ratio, tolerance_pct)
              for name, gate in zip(DC_FILES, ("gate", "gate"))]
    for name in STATE_FILES:
        path = folder / name
        table = read_wrdata(path, "frequency", phasors=("h",))
        try:
            found = band_minimum(table["frequency"], table["h"], *BAND_HZ)
        except MeasurementError as error:
            raise MeasurementError(f"{path}: {error}") from error
        if worst is None or found[0] < worst[0]:
            worst = found
    rejection_db, frequency = worst
    return [("rejection_min_db", rejection_db), ("rejection_min_khz", frequency / 1e3),
            ("gate_error_pct", max(errors))]
