# On-gate droop under state toggling

import numpy as np

from .errors import MeasurementError
from .wrdata import read_wrdata

EDGE_COUNT = 10


def find_edges(time, vstate):
    """Crossings of half the STATE swing as (time, rising), interpolated."""
    low, high = vstate.min(), vstate.max()
    if not high > low:
        raise MeasurementError(f"STATE stays at {low:.4g} V, so it has no edges")
    middle = (low + high) / 2
    above = vstate > middle

    edges = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        fraction = (middle - vstate[index]) / (vstate[index + 1] - vstate[index])
        edge = time[index] + fraction * (time[index + 1] - time[index])
        edges.append((edge, bool(above[index + 1])))
    return edges


def edge_droops(time, vstate, vref, gl1, gc1, ratio, delay):
    """Droop in % of the gate that each edge turned on, delay after the edge."""
    edges = find_edges(time, vstate)
    if len(edges) != EDGE_COUNT:
        raise MeasurementError(f"{len(edges)} STATE edges found, expected {EDGE_COUNT}")

    droops = []
    for number, (edge, rising) in enumerate(edges, start=1):
        sample = edge + delay
        if sample > time[-1]:
            raise MeasurementError(
                f"edge {number} at {edge * 1e6:.4f} us: the record ends {(time[-1] - edge) * 1e9:.1f} ns "
                f"after it, before the sample at {delay * 1e9:.4g} ns"
            )

        # take gc1 after a rising edge, since STATE high reaches S2 through both inverters
        gate = gc1 if rising else gl1
        target = ratio * np.interp(sample, time, vref)
        if not target > 0:
            raise MeasurementError(f"vref is {target / ratio:.4g} V after edge {number}, so the target is not positive")
        droops.append(100 * (target - np.interp(sample, time, gate)) / target)
    return droops


def measure(folder, ratio, delay):
    table = read_wrdata(folder / "toggle.txt", "time", real=("vstate", "vref", "gl1", "gc1"))
    droops = edge_droops(
        table["time"], table["vstate"], table["vref"], table["gl1"], table["gc1"], ratio, delay
    )
    return [("droop_pct", max(droops)), ("droop_first_pct", droops[0])]
