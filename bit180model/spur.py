# Supply-to-phase conversion

from dataclasses import replace

import numpy as np

from .errors import ModelError
from .lattice import Lattice, differential_s

RIPPLE_AMPLITUDE_V = 0.05
GATE_STEP_V = 1e-3
BAND_TOLERANCE = 1e-6


def with_gate_moved(lattice, ron_slope, volts):
    """Every on switch with its gate moved by volts, through dRon/dVg."""
    arms = tuple(replace(arm, ron=arm.ron + ron_slope * volts) for arm in lattice.arms)
    return Lattice(arms=arms, c_p_in=lattice.c_p_in, c_p_out=lattice.c_p_out, lead=lattice.lead, q=lattice.q)


def s21_slope(lattice, carrier, state, ron_slope):
    """dS21/dVg with every on-gate moving together, by central difference."""
    up = differential_s(with_gate_moved(lattice, ron_slope, GATE_STEP_V), [carrier], state)[0, 1, 0]
    down = differential_s(with_gate_moved(lattice, ron_slope, -GATE_STEP_V), [carrier], state)[0, 1, 0]
    return (up - down) / (2 * GATE_STEP_V)


def spur_dbc(lattice, carrier, state, ron_slope, transfer, amplitude=RIPPLE_AMPLITUDE_V):
    """Either sideband against the carrier: the ripple on the gates moves S21, half into each sideband."""
    transfer = np.abs(np.asarray(transfer, dtype=complex))
    if not np.all(np.isfinite(transfer)):
        raise ModelError("supply transfer is not finite")
    s21 = differential_s(lattice, [carrier], state)[0, 1, 0]
    sideband = np.abs(s21_slope(lattice, carrier, state, ron_slope)) * transfer * amplitude / 2
    with np.errstate(divide="ignore"):
        return 20 * np.log10(sideband / np.abs(s21))


def in_band(frequency, low, high):
    """Points from low to high, either end within 1 ppm."""
    frequency = np.asarray(frequency, dtype=float)
    return (frequency >= low * (1 - BAND_TOLERANCE)) & (frequency <= high * (1 + BAND_TOLERANCE))


def band_spur(lattice, carrier, state, ron_slope, frequency, transfer, low, high, amplitude=RIPPLE_AMPLITUDE_V):
    """Spur at every transfer point from low to high, in rising frequency."""
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.shape != transfer.shape or frequency.ndim != 1:
        raise ModelError("supply transfer and its frequencies differ in shape")

    # keep the band, in rising frequency
    inside = np.flatnonzero(in_band(frequency, low, high))
    if not len(inside):
        raise ModelError(f"supply transfer has no point from {low / 1e3:g} kHz to {high / 1e6:g} MHz")
    order = inside[np.argsort(frequency[inside], kind="stable")]

    values = spur_dbc(lattice, carrier, state, ron_slope, transfer[order], amplitude=amplitude)
    return frequency[order], np.atleast_1d(values)


def worst_spur(lattice, carrier, state, ron_slope, frequency, transfer, low, high, amplitude=RIPPLE_AMPLITUDE_V):
    """Highest spur over the ripple band from low to high, and the ripple frequency where it occurs."""
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.shape != transfer.shape or frequency.ndim != 1 or not len(frequency):
        raise ModelError("supply transfer is empty or differs in shape from its frequencies")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(transfer)):
        raise ModelError("supply transfer is not finite")

    # refuse a sweep that stops short of either end
    if frequency.min() > low * (1 + BAND_TOLERANCE):
        raise ModelError(f"supply transfer starts at {frequency.min() / 1e3:g} kHz, above {low / 1e3:g} kHz")
    if frequency.max() < high * (1 - BAND_TOLERANCE):
        raise ModelError(f"supply transfer ends at {frequency.max() / 1e6:g} MHz, below {high / 1e6:g} MHz")

    frequency, values = band_spur(lattice, carrier, state, ron_slope, frequency, transfer, low, high, amplitude)
    if not np.all(np.isfinite(values)):
        raise ModelError("the model gives a spur that is not finite in the ripple band")
    worst = int(np.argmax(values))
    return float(values[worst]), float(frequency[worst])


def rejection_db(transfer):
    """Rejection from VDD to the on-gates, the inverse of the transfer."""
    magnitude = np.abs(np.asarray(transfer, dtype=complex))
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise ModelError("supply transfer must be finite and non-zero")
    return -20 * np.log10(magnitude)
