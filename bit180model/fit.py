# Lattice fit to block simulations

import numpy as np
from scipy.optimize import least_squares

from .errors import ModelError
from .lattice import Arm, Lattice, single_ended_s

ARM_ELEMENTS = ("ron", "coff", "c_mim", "c_a", "c_b")
PORT_ELEMENTS = ("c_p_in", "c_p_out")

# Starting point near the drawn core at tt
START = {"ron": 15.0, "coff": 60e-15, "c_mim": 1.7e-12, "c_a": 60e-15, "c_b": 60e-15,
         "c_p_in": 100e-15, "c_p_out": 80e-15}


def check_data(frequency, measured):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2 or np.any(frequency <= 0) or not np.all(np.isfinite(frequency)):
        raise ModelError("fit frequencies must be two or more positive numbers")
    for state, s in measured.items():
        s = np.asarray(s)
        if s.shape != (len(frequency), 4, 4):
            raise ModelError(f"state {state}: S has shape {s.shape}, expected ({len(frequency)}, 4, 4)")
        if not np.all(np.isfinite(s)):
            raise ModelError(f"state {state}: S holds a value that is not finite")
    return frequency


def residual(lattice, frequency, measured):
    errors = [single_ended_s(lattice, frequency, state) - np.asarray(s) for state, s in measured.items()]
    errors = np.concatenate([error.ravel() for error in errors])
    return np.concatenate([errors.real, errors.imag])


def solve(unpack, start, frequency, measured):
    """Least squares in the logarithm of every element, so each stays positive."""
    result = least_squares(lambda x: residual(unpack(np.exp(x)), frequency, measured),
                           np.log(start), x_scale=1.0, xtol=1e-12, ftol=1e-12, gtol=1e-12,
                           max_nfev=2000)
    if not result.success:
        raise ModelError(f"fit did not converge: {result.message}")
    lattice = unpack(np.exp(result.x))
    return lattice, worst_error(lattice, frequency, measured)


def worst_error(lattice, frequency, measured):
    return max(np.abs(single_ended_s(lattice, frequency, state) - np.asarray(s)).max()
               for state, s in measured.items())


def fit_symmetric(frequency, measured, start=None):
    """One arm for all four, and the two port shunts, from both states.

    measured maps each state (0, 1) to its four-port S with 50 ohm ports.
    Returns the lattice and the largest error of any S entry.
    """
    frequency = check_data(frequency, measured)
    start = dict(START, **(start or {}))
    values = [start[name] for name in ARM_ELEMENTS + PORT_ELEMENTS]

    def unpack(x):
        arm = Arm(**dict(zip(ARM_ELEMENTS, x[:5])))
        return Lattice.symmetric(arm, c_p_in=x[5], c_p_out=x[6])

    return solve(unpack, values, frequency, measured)


def fit_per_arm(frequency, measured, start):
    """Every arm's own elements, starting from a symmetric fit."""
    frequency = check_data(frequency, measured)
    values = [getattr(arm, name) for arm in start.arms for name in ARM_ELEMENTS]
    values += [start.c_p_in, start.c_p_out]

    def unpack(x):
        arms = tuple(Arm(**dict(zip(ARM_ELEMENTS, x[5 * index:5 * index + 5])), inductance=arm.inductance)
                     for index, arm in enumerate(start.arms))
        return Lattice(arms=arms, c_p_in=x[20], c_p_out=x[21], lead=start.lead, q=start.q)

    return solve(unpack, values, frequency, measured)


def fit_on_resistance(frequency, s_reference, lattice):
    """Ron alone, every other element held, from the reference state."""
    frequency = check_data(frequency, {0: s_reference})
    ron = lattice.arms[0].ron

    def unpack(x):
        return lattice.with_arms(ron=x[0])

    fitted, _ = solve(unpack, [ron], frequency, {0: s_reference})
    return fitted.arms[0].ron
