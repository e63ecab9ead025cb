# Carrier phase against time

import numpy as np

from .angles import wrap_180, wrap_360
from .errors import MeasurementError
from .wrdata import read_wrdata

POINTS_PER_PERIOD = 64
FUNCTION_TAIL = 0.4


def control_edges(time, vstate):
    """Times at which vstate crosses the middle of its range, either way.

    An edge counts only once the signal has gone past a quarter of its
    swing on the far side, so ringing about the middle gives one edge.
    """
    low_level, high_level = vstate.min(), vstate.max()
    swing = high_level - low_level
    if swing < 1e-3:
        raise MeasurementError("vstate has no edge")
    middle = low_level + swing / 2
    high = vstate > low_level + 0.75 * swing
    low = vstate < low_level + 0.25 * swing

    edges = []
    level = None
    last_crossing = None
    for index in range(1, len(time)):
        if (vstate[index - 1] - middle) * (vstate[index] - middle) <= 0 and vstate[index] != vstate[index - 1]:
            fraction = (middle - vstate[index - 1]) / (vstate[index] - vstate[index - 1])
            last_crossing = time[index - 1] + fraction * (time[index] - time[index - 1])
        if high[index]:
            settled = True
        elif low[index]:
            settled = False
        else:
            continue
        if level is not None and settled != level:
            edges.append(last_crossing)
        level = settled
    if not edges:
        raise MeasurementError("vstate has no edge")
    return np.array(edges)


def carrier_phasors(time, vout, carrier):
    """Complex carrier amplitude of vout over each whole carrier period.

    Returns the period centres and one phasor each (A exp(j phi) for
    A cos(w t + phi)), with t counted from the start of the record.
    """
    period = 1.0 / carrier
    count = int(np.floor((time[-1] - time[0]) / period + 1e-9))
    if count < 1:
        raise MeasurementError("record is shorter than one carrier period")

    # resample each period uniformly
    offsets = np.arange(count * POINTS_PER_PERIOD) * (period / POINTS_PER_PERIOD)
    grid = time[0] + offsets
    samples = np.interp(grid, time, vout).reshape(count, POINTS_PER_PERIOD)
    mixer = np.exp(-2j * np.pi * carrier * offsets).reshape(count, POINTS_PER_PERIOD)

    phasors = 2.0 / POINTS_PER_PERIOD * np.sum(samples * mixer, axis=1)
    centres = time[0] + (np.arange(count) + 0.5) * period
    return centres, phasors


def mean_phase_deg(phasors):
    if len(phasors) == 0 or np.any(phasors == 0):
        raise MeasurementError("no carrier to take a phase from")
    return float(np.degrees(np.angle(np.mean(phasors / np.abs(phasors)))))


def periods_within(centres, period, start, end):
    return (centres - period / 2 >= start - 1e-6 * period) & (centres + period / 2 <= end + 1e-6 * period)


def settle_time(centres, phase, edge, end, period, final, tolerance):
    """Time from edge until the phase stays within tolerance of its final value."""
    if end - edge <= final:
        raise MeasurementError(f"edge at {edge * 1e9:.3f} ns is followed by less than the final window")

    # take the final phase
    tail = periods_within(centres, period, end - final, end)
    if not tail.any():
        raise MeasurementError(f"final window after the edge at {edge * 1e9:.3f} ns holds no whole period")
    final_phase = np.degrees(np.angle(np.mean(np.exp(1j * np.radians(phase[tail])))))

    # check the final window is steady
    error = np.abs(wrap_180(phase - final_phase))
    if np.any(error[tail] > tolerance):
        raise MeasurementError(
            f"phase after the edge at {edge * 1e9:.3f} ns is still {error[tail].max():.2f} deg "
            "from final inside the final window"
        )

    # find the last time out of tolerance
    after = (centres > edge) & (centres < end)
    outside = np.flatnonzero(after & (error > tolerance))
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
    return centres[last] + fraction * period - edge


def settle_ns(time, vout, vstate, carrier, final, tolerance):
    edges = control_edges(time, vstate)
    centres, phasors = carrier_phasors(time, vout, carrier)
    if np.any(phasors == 0):
        raise MeasurementError("no carrier to take a phase from")
    phase = np.degrees(np.angle(phasors))
    ends = np.append(edges[1:], time[-1])
    times = [
        settle_time(centres, phase, edge, end, 1.0 / carrier, final, tolerance)
        for edge, end in zip(edges, ends)
    ]
    return max(times) * 1e9


def state_phases(time, vout, vstate, carrier):
    """Carrier phase of each state, the mean over the last part of its segment."""
    edges = control_edges(time, vstate)
    centres, phasors = carrier_phasors(time, vout, carrier)
    bounds = np.concatenate(([time[0]], edges, [time[-1]]))

    phases = []
    for start, end in zip(bounds[:-1], bounds[1:]):
        tail = periods_within(centres, 1.0 / carrier, end - FUNCTION_TAIL * (end - start), end)
        if not tail.any():
            raise MeasurementError(f"state ending at {end * 1e9:.3f} ns holds no whole carrier period")
        phases.append(mean_phase_deg(phasors[tail]))
    return phases


def flips_deg(time, vout, vstate, carrier):
    phases = state_phases(time, vout, vstate, carrier)
    return [float(wrap_360(after - before)) for before, after in zip(phases[:-1], phases[1:])]


def read_transient(folder, name):
    table = read_wrdata(folder / name, "time", real=("vout", "vstate"))
    return table["time"], table["vout"], table["vstate"]


def measure_switching(folder, carrier, final, tolerance):
    time, vout, vstate = read_transient(folder, "switching.txt")
    return [("settle_ns", settle_ns(time, vout, vstate, carrier, final, tolerance))]


def measure_function(folder, carrier):
    time, vout, vstate = read_transient(folder, "function.txt")
    return [("flip_deg", flip) for flip in flips_deg(time, vout, vstate, carrier)]
