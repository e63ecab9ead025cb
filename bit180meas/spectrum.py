# Ripple spur spectrum

import numpy as np

from .errors import MeasurementError
from .wrdata import read_wrdata


def uniform_step(time):
    step = (time[-1] - time[0]) / (len(time) - 1)
    if np.max(np.abs(np.diff(time) - step)) > 1e-3 * step:
        raise MeasurementError("time step is not uniform (write the record after linearize)")
    return step


def whole_count(value, what, tolerance=1e-3):
    count = round(value)
    if count < 1 or abs(value - count) > tolerance:
        raise MeasurementError(f"{what} is {value:.4f}, not a whole number")
    return int(count)


def spur_dbc(time, vout, window, carrier, ripple):
    step = uniform_step(time)

    # take the last window
    samples = whole_count(window / step, "window in time steps")
    if samples > len(time):
        raise MeasurementError(f"record is {time[-1] - time[0]:.4g} s long, shorter than the {window:.4g} s window")
    spectrum = np.abs(np.fft.rfft(vout[-samples:]))

    # locate carrier and sidebands
    carrier_bin = whole_count(carrier * window, "carrier in FFT bins")
    ripple_bin = whole_count(ripple * window, "ripple in FFT bins")
    lower, upper = carrier_bin - ripple_bin, carrier_bin + ripple_bin
    if lower < 1 or upper >= len(spectrum) - 1:
        raise MeasurementError("a sideband falls outside the spectrum")
    if spectrum[carrier_bin] == 0:
        raise MeasurementError("no carrier in the window")

    return 20 * np.log10(max(spectrum[lower], spectrum[upper]) / spectrum[carrier_bin])


def measure(folder, window, carrier, ripple):
    table = read_wrdata(folder / "ripple.txt", "time", real=("vout",))
    return [("spur_dbc", spur_dbc(table["time"], table["vout"], window, carrier, ripple))]
