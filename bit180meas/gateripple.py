# Large ripple from VDD to an on-gate

import numpy as np

from .errors import MeasurementError
from .wrdata import read_wrdata

PERIODS = 4
POINTS_PER_PERIOD = 256


def rising_crossings(time, values):
    """Times at which values rises through its mean, interpolated."""
    middle = values.mean()
    below = values[:-1] < middle
    above = values[1:] >= middle
    index = np.flatnonzero(below & above)
    fraction = (middle - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def fundamental(time, values, start, period):
    """Complex amplitude at 1/period over PERIODS whole periods from start."""
    grid = start + np.arange(PERIODS * POINTS_PER_PERIOD) * (period / POINTS_PER_PERIOD)
    samples = np.interp(grid, time, values)
    mixer = np.exp(-2j * np.pi * (grid - start) / period)
    return 2 * np.mean(samples * mixer)


def gate_ripple_figures(time, vdd, vref, gate, ratio, tolerance_pct):
    """Rejection from VDD to the gate over the last whole ripple periods, and the gate's error from its target."""
    crossings = rising_crossings(time, vdd)
    if len(crossings) < PERIODS + 1:
        raise MeasurementError(f"vdd has {len(crossings)} rising crossings, fewer than the {PERIODS + 1} needed")
    start, end = crossings[-PERIODS - 1], crossings[-1]
    period = (end - start) / PERIODS

    # A latched regulator rejects any ripple, so the gate must sit on its target
    window = (time >= start) & (time <= end)
    target = ratio * vref[window].mean()
    if not target > 0:
        raise MeasurementError(f"vref is {vref[window].mean():.4g} V, so the target is not positive")
    error = 100 * abs(gate[window].mean() - target) / target
    if error > tolerance_pct:
        raise MeasurementError(f"the on-gate sits at {gate[window].mean():.4g} V, {error:.3g} % from its target "
                               f"of {target:.4g} V, so the regulator does not regulate")

    supply = abs(fundamental(time, vdd, start, period))
    ripple = abs(fundamental(time, gate, start, period))
    if supply == 0 or ripple == 0:
        raise MeasurementError("no ripple at the fundamental")
    return 20 * np.log10(supply / ripple), supply * 2e3, 1e-3 / period, error


def measure(folder, ratio, tolerance_pct):
    table = read_wrdata(folder / "gate_ripple.txt", "time", real=("vdd", "vref", "gate"))
    rejection_db, supply_mvpp, ripple_khz, error = gate_ripple_figures(
        table["time"], table["vdd"], table["vref"], table["gate"], ratio, tolerance_pct)
    return [("rejection_db", rejection_db), ("ripple_mvpp", supply_mvpp), ("ripple_khz", ripple_khz),
            ("gate_error_pct", error)]
