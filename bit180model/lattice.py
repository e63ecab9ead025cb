# Lattice network model

from dataclasses import dataclass, replace

import numpy as np
import skrf

from .errors import ModelError

Z0_DIFFERENTIAL_OHM = 100.0
Z0_PORT_OHM = 50.0
INDUCTANCE_H = 5.1e-9
LEAD_F = 30e-15
INDUCTOR_Q = 10.0

# Port nodes in the order of the core's ports
RFIN_P, RFIN_N, RFOUT_P, RFOUT_N = range(4)
PORT_NAMES = ("RFIN_P", "RFIN_N", "RFOUT_P", "RFOUT_N")

# Arms in the order of circuits/lattice_core.spice: two series arms, then two cross arms
ARM_ENDS = ((RFIN_P, RFOUT_P), (RFIN_N, RFOUT_N), (RFIN_P, RFOUT_N), (RFIN_N, RFOUT_P))
SERIES_ARMS = (0, 1)
CROSS_ARMS = (2, 3)

# Ladder of circuits/inductor_q10.spice, per henry of nominal inductance
LADDER_SERIES_L = 0.8044
LADDER_SERIES_R = 7.197e7
LADDER_SECTIONS = ((0.1134, 3.012e8), (0.09365, 1.1562e9), (0.1261, 8.517e9))


@dataclass(frozen=True)
class Arm:
    """One arm: the L path and the C path, each behind its switch."""

    ron: float          # on switch, ohm
    coff: float         # off switch, F
    c_mim: float        # MIM, F
    c_a: float          # node (a) to ground, F
    c_b: float          # node (b) to ground, F
    inductance: float = INDUCTANCE_H


@dataclass(frozen=True)
class Lattice:
    """Four arms, the port shunt capacitances and the inductor leads."""

    arms: tuple
    c_p_in: float       # each RFIN node to ground, F
    c_p_out: float      # each RFOUT node to ground, F
    lead: float = LEAD_F
    q: float = INDUCTOR_Q

    def __post_init__(self):
        if len(self.arms) != 4:
            raise ModelError(f"a lattice has 4 arms, not {len(self.arms)}")
        for value in self.values():
            if not np.isfinite(value) or value < 0:
                raise ModelError(f"lattice element {value!r} is not a finite, non-negative number")
        if not self.q > 0:
            raise ModelError(f"inductor Q {self.q!r} is not positive")

    def values(self):
        values = [self.c_p_in, self.c_p_out, self.lead]
        for arm in self.arms:
            values += [arm.ron, arm.coff, arm.c_mim, arm.c_a, arm.c_b, arm.inductance]
        return values

    @classmethod
    def symmetric(cls, arm, c_p_in, c_p_out, **options):
        return cls(arms=(arm,) * 4, c_p_in=c_p_in, c_p_out=c_p_out, **options)

    def with_arms(self, **changes):
        return replace(self, arms=tuple(replace(arm, **changes) for arm in self.arms))


def inductor_impedance(frequency, inductance=INDUCTANCE_H, q=INDUCTOR_Q):
    """Impedance of the inductor_q10 ladder, its resistance scaled for another Q."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    impedance = 1j * omega * LADDER_SERIES_L * inductance + LADDER_SERIES_R * inductance
    for l_per_h, r_per_h in LADDER_SECTIONS:
        l_section, r_section = l_per_h * inductance, r_per_h * inductance
        impedance = impedance + 1j * omega * l_section * r_section / (r_section + 1j * omega * l_section)
    return impedance.imag * 1j + impedance.real * INDUCTOR_Q / q


def arm_state(state, arm_index):
    """'L' where the arm's inductor path is selected, 'C' where its MIM path is."""
    if state not in (0, 1):
        raise ModelError(f"state must be 0 or 1, not {state!r}")
    series = arm_index in SERIES_ARMS
    return "L" if series == (state == 0) else "C"


def node_admittance(lattice, frequency, state):
    """Admittance matrices of the twelve nodes: four ports, then the (a) and the (b) nodes."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    y = np.zeros((len(omega), 12, 12), dtype=complex)

    def shunt(node, admittance):
        y[:, node, node] += admittance

    def series(first, second, admittance):
        y[:, first, first] += admittance
        y[:, second, second] += admittance
        y[:, first, second] -= admittance
        y[:, second, first] -= admittance

    # port shunts
    for node in (RFIN_P, RFIN_N):
        shunt(node, 1j * omega * lattice.c_p_in)
    for node in (RFOUT_P, RFOUT_N):
        shunt(node, 1j * omega * lattice.c_p_out)

    # arms
    for index, (arm, (rfin, rfout)) in enumerate(zip(lattice.arms, ARM_ENDS)):
        node_a, node_b = 4 + index, 8 + index
        on, off = 1 / arm.ron, 1j * omega * arm.coff
        selected_l = arm_state(state, index) == "L"
        series(rfin, node_a, on if selected_l else off)
        series(rfin, node_b, off if selected_l else on)

        # inductor path with its leads
        shunt(node_a, 1j * omega * (arm.c_a + lattice.lead))
        shunt(rfout, 1j * omega * lattice.lead)
        series(node_a, rfout, 1 / inductor_impedance(frequency, arm.inductance, lattice.q))

        # MIM path
        shunt(node_b, 1j * omega * arm.c_b)
        series(node_b, rfout, 1j * omega * arm.c_mim)
    return y


def port_admittance(lattice, frequency, state):
    """Four-port admittance at the core's ports, inner nodes eliminated."""
    y = node_admittance(lattice, frequency, state)
    ports, inner = slice(0, 4), slice(4, 12)
    return y[:, ports, ports] - y[:, ports, inner] @ np.linalg.solve(y[:, inner, inner], y[:, inner, ports])


def single_ended_s(lattice, frequency, state):
    """Four-port S with 50 ohm at each port, as the block bench drives it."""
    y = port_admittance(lattice, frequency, state)
    identity = np.eye(4)
    return np.linalg.solve((identity + Z0_PORT_OHM * y).transpose(0, 2, 1),
                           (identity - Z0_PORT_OHM * y).transpose(0, 2, 1)).transpose(0, 2, 1)


def differential_s(lattice, frequency, state):
    """Differential two-port S with 100 ohm ports, as a 50 ohm a leg balun sees it."""
    return differential_from_admittance(port_admittance(lattice, frequency, state))


def admittance_from_single_ended(s):
    """Four-port admittance from S with 50 ohm at each port."""
    identity = np.eye(s.shape[-1])
    return np.linalg.solve((identity + s).transpose(0, 2, 1),
                           (identity - s).transpose(0, 2, 1)).transpose(0, 2, 1) / Z0_PORT_OHM


def differential_from_admittance(y):
    """Differential two-port S of a four-port admittance at the core's ports."""
    load = np.eye(4) / Z0_PORT_OHM

    # drive each port with 1 V of differential EMF, split over its two legs
    excitation = np.zeros((4, 2))
    excitation[[RFIN_P, RFIN_N], 0] = 0.5, -0.5
    excitation[[RFOUT_P, RFOUT_N], 1] = 0.5, -0.5
    voltage = np.linalg.solve(y + load, (load @ excitation)[None, :, :])

    # form S from the differential port voltages
    port_voltage = np.stack([voltage[:, RFIN_P] - voltage[:, RFIN_N],
                             voltage[:, RFOUT_P] - voltage[:, RFOUT_N]], axis=1)
    return 2 * port_voltage - np.eye(2)


def network(lattice, frequency, state):
    """Differential two-port of one state as a scikit-rf Network."""
    frequency = np.asarray(frequency, dtype=float)
    return skrf.Network(
        frequency=skrf.Frequency.from_f(frequency, unit="hz"),
        s=differential_s(lattice, frequency, state),
        z0=Z0_DIFFERENTIAL_OHM,
        name=f"model state {state}",
    )


def ideal_lattice_s(z_series, z_cross, z0=Z0_DIFFERENTIAL_OHM):
    """S21 and S11 of a lattice of two-terminal arms, series Z_a and cross Z_b."""
    denominator = (z_series + z0) * (z_cross + z0)
    return z0 * (z_cross - z_series) / denominator, (z_series * z_cross - z0**2) / denominator
