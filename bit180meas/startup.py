# Regulator start-up

from fractions import Fraction

import numpy as np

from .errors import MeasurementError
from .wrdata import read_wrdata

START_FRACTION = 0.01
# VREG counts as asleep below this fraction of its target
ASLEEP_FRACTION = 0.05


def parse_ratio(text):
    """Divider ratio from a number or a fraction string such as 7/6."""
    try:
        ratio = float(Fraction(text.strip()))
    except (ValueError, ZeroDivisionError) as error:
        raise ValueError(f"'{text}' is not a ratio") from error
    if ratio <= 0:
        raise ValueError(f"ratio {text} is not positive")
    return ratio


def crossing_time(time, values, level):
    """First time values rises above level, interpolated."""
    above = np.flatnonzero(values > level)
    if len(above) == 0:
        return None
    index = above[0]
    if index == 0:
        return time[0]
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def settle_from(time, error, limit, start):
    """Time from start after which error stays within limit to the end."""
    outside = np.flatnonzero((time >= start) & (error > limit))
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        return time[-1] - start
    fraction = (error[last] - limit) / (error[last] - error[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last]) - start


def fall_before_band(time, vreg, target, limit, start):
    """Largest fall of vreg below its own running peak, from start until it first
    comes within limit of target (to the end if it never does)."""
    inside = np.flatnonzero((time >= start) & (np.abs(vreg - target) <= limit))
    end = inside[0] + 1 if len(inside) else len(time)
    rising = vreg[:end][time[:end] >= start]
    if len(rising) == 0:
        return 0.0
    return float(np.max(np.maximum.accumulate(rising) - rising))


def settling_figures(time, vreg, target, tolerance_pct, start):
    limit = tolerance_pct / 100 * target
    settle = settle_from(time, np.abs(vreg - target), limit, start)
    overshoot = max(0.0, vreg.max() - target)
    fall = fall_before_band(time, vreg, target, limit, start)
    return settle * 1e6, overshoot * 1e3, fall * 1e3


def target_of(vref, ratio):
    target = ratio * vref[-1]
    if target <= 0:
        raise MeasurementError(f"vref ends at {vref[-1]:.4g} V, so the target is not positive")
    return target


def startup_figures(time, vdd, vref, vreg, ratio, tolerance_pct):
    target = target_of(vref, ratio)
    if vdd[-1] <= 0:
        raise MeasurementError(f"vdd ends at {vdd[-1]:.4g} V")
    start = crossing_time(time, vdd, START_FRACTION * vdd[-1])
    return settling_figures(time, vreg, target, tolerance_pct, start)


def wake_figures(time, en, vref, vreg, ratio, tolerance_pct):
    """Start-up from sleep, timed from EN's rising edge at half its final level."""
    target = target_of(vref, ratio)
    if en[-1] <= 0 or en[0] >= en[-1] / 2:
        raise MeasurementError("en does not rise from low to high in the record")
    start = crossing_time(time, en, en[-1] / 2)

    # refuse a bit that was not asleep before the edge
    asleep = vreg[time < start]
    if len(asleep) == 0:
        raise MeasurementError("the record holds no time before en rises")
    if np.abs(asleep).max() > ASLEEP_FRACTION * target:
        raise MeasurementError(f"vreg reaches {np.abs(asleep).max():.4g} V before en rises, so the bit was not asleep")
    return settling_figures(time, vreg, target, tolerance_pct, start)


def figures(settle_us, overshoot_mv, fall_mv):
    return [("settle_us", settle_us), ("overshoot_mv", overshoot_mv), ("fall_mv", fall_mv)]


def measure(folder, ratio, tolerance_pct):
    table = read_wrdata(folder / "startup.txt", "time", real=("vdd", "vref", "vreg"))
    return figures(*startup_figures(table["time"], table["vdd"], table["vref"], table["vreg"], ratio, tolerance_pct))


def measure_wake(folder, ratio, tolerance_pct):
    table = read_wrdata(folder / "wake.txt", "time", real=("en", "vref", "vreg"))
    return figures(*wake_figures(table["time"], table["en"], table["vref"], table["vreg"], ratio, tolerance_pct))
