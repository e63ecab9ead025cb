# Lattice S-parameters

import sys

import numpy as np
import skrf

from .angles import wrap_360
from .errors import MeasurementError
from .wrdata import read_wrdata

Z0_OHM = 100.0
BAND_HZ = (0.5e9, 4.0e9)
SPOT_HZ = {"2g4": 2.4e9, "4g": 4.0e9}

# The files carry nine digits, so a perfect match can read as exactly zero.
# Magnitudes below this floor are reported at the floor (-240 dB).
MAGNITUDE_FLOOR = 1e-12


def sweep_name(state, port, prefix="sparam"):
    return f"{prefix}_s{state}_p{port}.txt"


def same_sweep(first, second):
    return len(first) == len(second) and np.allclose(first, second, rtol=1e-7, atol=0)


def read_state(folder, state, prefix="sparam"):
    """Two-port S-parameters of one state from its two driven-port sweeps."""
    port1 = read_wrdata(folder / sweep_name(state, 1, prefix), "frequency", phasors=("v1", "v2"))
    port2 = read_wrdata(folder / sweep_name(state, 2, prefix), "frequency", phasors=("v1", "v2"))

    frequency = port1["frequency"]
    if not same_sweep(frequency, port2["frequency"]):
        raise MeasurementError(f"state {state}: the two port sweeps have different frequencies")

    # form S from the port voltages
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * port1["v1"] - 1
    s[:, 1, 0] = 2 * port1["v2"]
    s[:, 0, 1] = 2 * port2["v1"]
    s[:, 1, 1] = 2 * port2["v2"] - 1
    return skrf.Network(
        frequency=skrf.Frequency.from_f(frequency, unit="hz"),
        s=s,
        z0=Z0_OHM,
        name=f"state {state}",
    )


def db(values):
    return 20 * np.log10(np.maximum(np.abs(values), MAGNITUDE_FLOOR))


def find_point(frequency, target):
    matches = np.flatnonzero(np.abs(frequency - target) <= 1e-6 * target)
    return int(matches[0]) if len(matches) else None


def band_mask(frequency):
    low, high = BAND_HZ
    for edge in (low, high):
        if find_point(frequency, edge) is None:
            raise MeasurementError(f"the sweep has no point at {edge / 1e9:g} GHz")
    return (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))


def transmissions(network):
    return network.s[:, 1, 0], network.s[:, 0, 1]


def phase_difference_deg(state0, state1):
    """Phase difference of S21 and of S12, one row each."""
    return np.array([
        wrap_360(np.degrees(np.angle(after) - np.angle(before)))
        for before, after in zip(transmissions(state0), transmissions(state1))
    ])


def insertion_loss_db(network):
    return np.maximum(*(-db(transmission) for transmission in transmissions(network)))


def match_db(network):
    return np.maximum(db(network.s[:, 0, 0]), db(network.s[:, 1, 1]))


def imbalance_db(state0, state1):
    return np.maximum(*(
        np.abs(db(after) - db(before))
        for before, after in zip(transmissions(state0), transmissions(state1))
    ))


def measure(folder):
    states = [read_state(folder, 0), read_state(folder, 1)]
    frequency = states[0].f
    if not same_sweep(frequency, states[1].f):
        raise MeasurementError("the two states have different frequencies")
    band = band_mask(frequency)

    # band figures, worst of S21 and S12
    # The device models make the core slightly non-reciprocal, so S12 can give
    # the extreme phase difference or imbalance where S21 does not.
    phase = phase_difference_deg(*states)[:, band]
    loss = np.maximum(insertion_loss_db(states[0]), insertion_loss_db(states[1]))
    match = np.maximum(match_db(states[0]), match_db(states[1]))
    figures = [
        ("phase_diff_deg", phase.min()),
        ("phase_diff_deg", phase.max()),
        ("insertion_loss_db", loss[band].max()),
        ("imbalance_db", imbalance_db(*states)[band].max()),
        ("match_db", match[band].max()),
    ]

    # spot figures for the model comparison
    for label, spot in SPOT_HZ.items():
        index = find_point(frequency, spot)
        if index is None:
            print(f"sparam: no point at {spot / 1e9:g} GHz, spot figures there left out", file=sys.stderr)
            continue
        if label == "2g4":
            figures.append(("s21_phase_ref_deg_2g4", np.degrees(np.angle(states[0].s[index, 1, 0]))))
        figures.append((f"insertion_loss_db_{label}", loss[index]))
    return figures


def measure_isolation(folder):
    """Least isolation over the band with the enable low, worst of S21 and S12 at both STATE levels."""
    networks = [read_state(folder, state, "isolation") for state in (0, 1)]
    frequency = networks[0].f
    if not same_sweep(frequency, networks[1].f):
        raise MeasurementError("the two STATE levels have different frequencies")
    band = band_mask(frequency)
    isolation = np.min([-db(transmission) for network in networks for transmission in transmissions(network)],
                       axis=0)
    worst = int(np.argmin(np.where(band, isolation, np.inf)))
    return [("isolation_db", isolation[worst]), ("isolation_ghz", frequency[worst] / 1e9)]
