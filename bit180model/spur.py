# Supply-to-phase conversion

from dataclasses import replace

import numpy as np

from .errors import ModelError
from .lattice import Lattice, differential_s

RIPPLE_AMPLITUDE_V = 0.05
GATE_STEP_V = 1e-3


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


def rejection_db(transfer):
    """Rejection from VDD to the on-gates, the inverse of the transfer."""
    magnitude = np.abs(np.asarray(transfer, dtype=complex))
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise ModelError("supply transfer must be finite and non-zero")
    return -20 * np.log10(magnitude)
