# Regulator loop gain

import numpy as np

from .errors import MeasurementError
from .wrdata import read_wrdata


def crossings(frequency, loop):
    """Unity-gain crossings going down, with the unwrapped phase there.

    Magnitude and phase are interpolated linearly against log frequency.
    """
    gain_db = 20 * np.log10(np.abs(loop))
    phase_deg = np.degrees(np.unwrap(np.angle(loop)))
    log_frequency = np.log10(frequency)

    found = []
    for index in np.flatnonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0)):
        fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
        log_crossing = log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index])
        phase = phase_deg[index] + fraction * (phase_deg[index + 1] - phase_deg[index])
        found.append((10**log_crossing, phase))
    return found


def phase_margin_deg(frequency, loop):
    if np.any(loop == 0):
        raise MeasurementError("loop gain is zero at some frequency")
    if abs(loop[0]) < 1:
        raise MeasurementError(f"|T| is {abs(loop[0]):.3g} at the lowest frequency, below 1")

    # A loop gain with the wrong sign starts near 180 degrees and would read
    # as 180 degrees of extra margin.
    start_deg = np.degrees(np.angle(loop[0]))
    if abs(start_deg) > 90:
        raise MeasurementError(
            f"loop gain phase is {start_deg:.1f} deg at the lowest frequency, not near 0 "
            "(check its sign, or start the sweep lower)"
        )

    found = crossings(frequency, loop)
    if not found:
        raise MeasurementError("|T| never crosses 1")
    return min(180.0 + phase for _, phase in found)


def measure(folder):
    table = read_wrdata(folder / "loopgain.txt", "frequency", phasors=("loop",))
    return [("phase_margin_deg", phase_margin_deg(table["frequency"], table["loop"]))]
