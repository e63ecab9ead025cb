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


def falling_edge(time, ven):
    """The one falling edge of the enable, which must end low."""
    edges = control_edges(time, ven)
    if len(edges) != 1 or ven[-1] > ven[0]:
        raise MeasurementError(f"en must fall once, and has {len(edges)} edge(s) ending at {ven[-1]:.3g} V")
    return edges[0]


def tail_amplitude(centres, phasors, period, start, end):
    tail = periods_within(centres, period, end - FUNCTION_TAIL * (end - start), end)
    if not tail.any():
        raise MeasurementError(f"segment ending at {end * 1e9:.3f} ns holds no whole carrier period")
    return float(np.mean(np.abs(phasors[tail])))


def isolated_db(time, vout, vstate, ven, carrier):
    """Carrier after the enable falls against the carrier of the state before it."""
    edge = falling_edge(time, ven)
    before = time <= edge
    state_edges = control_edges(time[before], vstate[before])
    centres, phasors = carrier_phasors(time, vout, carrier)
    period = 1.0 / carrier
    enabled = tail_amplitude(centres, phasors, period, state_edges[-1], edge)
    isolated = tail_amplitude(centres, phasors, period, edge, time[-1])
    if enabled <= 0:
        raise MeasurementError("no carrier before the enable falls")
    return 20 * np.log10(max(isolated, 1e-12 * enabled) / enabled)


def disable_ns(time, vout, ven, carrier, drop_db):
    """Time from the enable's falling edge until the carrier stays drop_db below its level before the edge.
    A carrier that is still above at the end prints the time from the edge to the end."""
    edge = falling_edge(time, ven)
    period = 1.0 / carrier
    centres, phasors = carrier_phasors(time, vout, carrier)
    amplitude = np.abs(phasors)

    # level before the edge
    before = periods_within(centres, period, time[0] + 0.5 * (edge - time[0]), edge)
    if not before.any():
        raise MeasurementError("no whole carrier period before the enable falls")
    threshold = np.mean(amplitude[before]) * 10 ** (-drop_db / 20)

    # last period above the threshold after the edge
    after = centres > edge
    if not after.any():
        raise MeasurementError("no carrier period after the enable falls")
    above = np.flatnonzero(after & (amplitude > threshold))
    if len(above) == 0:
        return 0.0
    last = above[-1]
    if last == len(centres) - 1:
        return (time[-1] - edge) * 1e9
    fraction = (amplitude[last] - threshold) / (amplitude[last] - amplitude[last + 1])
    return (centres[last] + fraction * period - edge) * 1e9


def read_transient(folder, name, columns=("vout", "vstate")):
    table = read_wrdata(folder / name, "time", real=columns)
    return [table["time"]] + [table[column] for column in columns]


def measure_switching(folder, carrier, final, tolerance):
    time, vout, vstate = read_transient(folder, "switching.txt")
    return [("settle_ns", settle_ns(time, vout, vstate, carrier, final, tolerance))]


def measure_function(folder, carrier):
    time, vout, vstate, ven = read_transient(folder, "function.txt", ("vout", "vstate", "ven"))
    enabled = time <= falling_edge(time, ven)
    figures = [("flip_deg", flip) for flip in flips_deg(time[enabled], vout[enabled], vstate[enabled], carrier)]
    return figures + [("isolated_db", isolated_db(time, vout, vstate, ven, carrier))]


def measure_disable(folder, carrier, drop_db):
    time, vout, ven = read_transient(folder, "disable.txt", ("vout", "ven"))
    return [("disable_ns", disable_ns(time, vout, ven, carrier, drop_db))]
