# Shared test helpers

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest
import skrf

from bit180meas.cli import main

Z0_OHM = 100.0
CARRIER_HZ = 2.4e9


# ngspice wrdata format

def write_wrdata(path, scale_name, scale, columns):
    """Write a table as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = [scale_name]
    data = [np.asarray(scale, dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values.astype(float))
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in np.column_stack(data):
        lines.append(" " + "".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


# bench runner

@dataclass
class Run:
    code: int
    figures: dict
    stdout: str
    stderr: str

    def figure(self, name):
        values = self.figures[name]
        assert len(values) == 1, f"{name} printed {len(values)} times"
        return values[0]


@pytest.fixture
def run_bench(capsys):
    def run(bench, folder, *options):
        capsys.readouterr()
        code = main([bench, "--dir", str(folder), *options])
        captured = capsys.readouterr()
        figures = {}
        for line in captured.out.splitlines():
            match = re.fullmatch(r"(\w+) = (\S+)", line)
            assert match, f"unexpected output line: {line!r}"
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
        if code:
            print(f"    {bench} refused: {captured.err.strip()}")
        else:
            print(f"    {bench} printed: {captured.out.strip().replace(chr(10), ', ')}")
        return Run(code, figures, captured.out, captured.err)

    return run


# lattice S-parameters

def sweep_hz():
    return np.linspace(0.1e9, 6e9, 119)


def lattice_s(frequency, za, zb):
    """S-parameters of a symmetric lattice from its series and cross arm impedances."""
    z = np.empty((len(frequency), 2, 2), dtype=complex)
    z[:, 0, 0] = z[:, 1, 1] = (za + zb) / 2
    z[:, 0, 1] = z[:, 1, 0] = (zb - za) / 2
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), z=z, z0=Z0_OHM)
    return network.s


def write_sparam_files(folder, frequency, state0, state1, prefix="sparam"):
    for state, s in enumerate((state0, state1)):
        driven = {
            1: {"v1": (1 + s[:, 0, 0]) / 2, "v2": s[:, 1, 0] / 2},
            2: {"v1": s[:, 0, 1] / 2, "v2": (1 + s[:, 1, 1]) / 2},
        }
        for port, columns in driven.items():
            write_wrdata(folder / f"{prefix}_s{state}_p{port}.txt", "frequency", frequency, columns)


# transient waveforms

def logistic_step(time, edge, low, high, rise=100e-12):
    """A control edge from low to high, centred at edge."""
    return low + (high - low) * 0.5 * (1 + np.tanh((time - edge) / (rise / 2.2)))


def ngspice_time(stop, step, seed=1):
    """A rising time axis with uneven steps, as a transient run writes it."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.6, 1.0, int(1.3 * stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def phase_steps(time, start_deg, steps):
    """Carrier phase with exponential approaches after edges.

    steps holds (edge, jump_deg, tau); each jump settles as 1 - exp(-t/tau).
    """
    phase = np.full_like(time, start_deg)
    for edge, jump, tau in steps:
        after = time > edge
        phase[after] += jump * (1 - np.exp(-(time[after] - edge) / tau))
    return phase


def carrier(time, phase_deg, amplitude=0.3):
    return amplitude * np.cos(2 * np.pi * CARRIER_HZ * time + np.radians(phase_deg))


def write_transient(path, time, phase_deg, edges, falling_first=False, en_edge=None, isolated_gain=1e-3):
    """A bench record with vout carrying phase_deg and vstate toggling at edges.
    With en_edge, ven falls there and the carrier drops by isolated_gain after it."""
    vstate = np.zeros_like(time)
    level = 1.365 if falling_first else 0.0
    vstate += level
    for edge in edges:
        target = 0.0 if level else 1.365
        vstate += logistic_step(time, edge, 0.0, target - level)
        level = target
    columns = {"vout": carrier(time, phase_deg), "vstate": vstate}
    if en_edge is not None:
        columns["vout"] = columns["vout"] * np.where(time > en_edge, isolated_gain, 1.0)
        columns["ven"] = logistic_step(time, en_edge, 1.8, 0.0)
    write_wrdata(path, "time", time, columns)


# good cases for every bench

def sparam_case(folder):
    frequency = sweep_hz()
    omega = 2 * np.pi * frequency
    za = 1j * omega * 11.3e-9
    zb = 1 / (1j * omega * 1.13e-12)
    write_sparam_files(folder, frequency, lattice_s(frequency, za, zb), lattice_s(frequency, zb, za))


def ripple_case(folder, am_index=0.0, pm_deg=0.0, tones=(), stop=250e-9, step=10e-12):
    time = np.arange(round(stop / step) + 1) * step
    ripple = 2 * np.pi * 20e6 * time
    envelope = 1 + am_index * np.cos(ripple)
    phase = np.radians(pm_deg) * np.sin(ripple)
    vout = 0.3 * envelope * np.cos(2 * np.pi * CARRIER_HZ * time + phase)
    for frequency, amplitude in tones:
        vout += amplitude * np.cos(2 * np.pi * frequency * time)
    write_wrdata(folder / "ripple.txt", "time", time, {"vout": vout})


def switching_case(folder, tau=4e-9):
    time = ngspice_time(100e-9, 10e-12)
    write_transient(folder / "switching.txt", time, phase_steps(time, 30.0, [(20e-9, 180.0, tau)]), [20e-9])


def function_case(folder, start_deg=30.0, jumps=(180.0, -183.0)):
    time = ngspice_time(120e-9, 10e-12)
    edges = [30e-9, 60e-9]
    steps = [(edge, jump, 1e-9) for edge, jump in zip(edges, jumps)]
    write_transient(folder / "function.txt", time, phase_steps(time, start_deg, steps), edges, en_edge=90e-9)


def startup_supplies(time):
    vdd = np.clip((time - 1e-6) / 1e-6, 0, 1) * 1.8
    vref = np.minimum(vdd, 1.2)
    return vdd, vref


def startup_case(folder, vreg=None):
    time = np.linspace(0, 20e-6, 2001)
    vdd, vref = startup_supplies(time)
    if vreg is None:
        vreg = good_regulator(time)
    write_wrdata(folder / "startup.txt", "time", time, {"vdd": vdd, "vref": vref, "vreg": vreg})


def good_regulator(time, target=1.4, peak=0.05, tau=1e-6):
    """Ramp from 2 us to target + peak at 3 us, then decay onto target."""
    ramp = np.clip((time - 2e-6) / 1e-6, 0, 1) * (target + peak)
    decay = target + peak * np.exp(-(time - 3e-6) / tau)
    return np.where(time < 3e-6, ramp, decay)


def two_pole_loop(frequency, a0, f1, f2):
    s = 2j * np.pi * frequency
    return a0 / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2)))


def loopgain_case(folder, a0=1000.0, f1=10e3, f2=20e6, stop=10e9, sign=1.0):
    frequency = np.logspace(1, np.log10(stop), int(20 * (np.log10(stop) - 1)) + 1)
    write_wrdata(folder / "loopgain.txt", "frequency", frequency, {"loop": sign * two_pole_loop(frequency, a0, f1, f2)})


def cubic(vsrc, a1, a3):
    return a1 * vsrc - a3 * vsrc**3


def p1db_case(folder, levels_dbm=np.arange(-20.0, 16.0), a1=0.5, a3=None, p1db_dbm=8.0):
    if a3 is None:
        a3 = cubic_a3(a1, p1db_dbm)
    time = np.arange(1201) * 10e-12
    for index, level in enumerate(levels_dbm):
        amplitude = np.sqrt(8 * Z0_OHM * 1e-3 * 10 ** (level / 10))
        vsrc = amplitude * np.cos(2 * np.pi * CARRIER_HZ * time)
        write_wrdata(folder / f"p1db_{index:02d}.txt", "time", time, {"vsrc": vsrc, "vout": cubic(vsrc, a1, a3)})


def cubic_a3(a1, p1db_dbm):
    """a3 that puts the 1 dB point of a1 x - a3 x^3 at p1db_dbm of available power.

    The fundamental of the cubic is a1 A - (3/4) a3 A^3, so the gain falls
    by 1 dB where (3/4) (a3/a1) A^2 = 1 - 10^(-1/20).
    """
    amplitude_squared = 8 * Z0_OHM * 1e-3 * 10 ** (p1db_dbm / 10)
    return (4 / 3) * a1 * (1 - 10 ** (-1 / 20)) / amplitude_squared


def gate_ripple_case(folder, gate_mv=0.5, frequency=647e3, periods=10, gate_dc=1.4, early_mv=None):
    """50 mV of ripple on VDD and gate_mv on the gate, 30 degrees behind, with a second harmonic.
    early_mv replaces the gate ripple over the first half of the record."""
    time = np.linspace(0, periods / frequency, periods * 400 + 1)
    phase = 2 * np.pi * frequency * time
    vdd = 1.62 + 0.05 * np.sin(phase)
    amplitude = np.full_like(time, gate_mv * 1e-3)
    if early_mv is not None:
        amplitude[time < time[-1] / 2] = early_mv * 1e-3
    gate = gate_dc + amplitude * np.sin(phase - np.radians(30)) + 0.2e-3 * np.sin(2 * phase)
    write_wrdata(folder / "gate_ripple.txt", "time", time, {"vdd": vdd, "vref": np.full_like(time, 1.2), "gate": gate})
def isolated_s(frequency, s21_db=-60.0, s12_db=-60.0):
    """A two-port that reflects almost fully and passes s21_db and s12_db."""
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = s[:, 1, 1] = 0.999
    s[:, 1, 0] = 10 ** (np.asarray(s21_db) / 20) * np.exp(1j * 0.3)
    s[:, 0, 1] = 10 ** (np.asarray(s12_db) / 20) * np.exp(1j * 0.3)
    return s


def isolation_case(folder, state0=None, state1=None):
    frequency = sweep_hz()
    state0 = isolated_s(frequency) if state0 is None else state0
    state1 = isolated_s(frequency) if state1 is None else state1
    write_sparam_files(folder, frequency, state0, state1, prefix="isolation")


def wake_case(folder, vreg=None, en=None):
    """EN rises at 1 us and VREG wakes as good_regulator does one microsecond later."""
    time = np.linspace(0, 21e-6, 2101)
    en = logistic_step(time, 1e-6, 0.0, 1.8) if en is None else en
    vref = np.full_like(time, 1.2)
    vreg = good_regulator(time - 1e-6) if vreg is None else vreg
    write_wrdata(folder / "wake.txt", "time", time, {"en": en, "vref": vref, "vreg": vreg})


def disable_case(folder, tau=2e-9, edge=20e-9, stop=100e-9, ven=None):
    """Carrier that decays with tau after the enable falls at edge."""
    time = ngspice_time(stop, 10e-12)
    envelope = np.where(time > edge, np.exp(-(time - edge) / tau), 1.0)
    ven = logistic_step(time, edge, 1.8, 0.0) if ven is None else ven
    write_wrdata(folder / "disable.txt", "time", time,
                 {"vout": carrier(time, np.full_like(time, 30.0)) * envelope, "ven": ven})


# switch terminals under a large input

STRESS_NETS = ["rfin_p", "rfin_n"] + [f"{kind}{arm}" for kind in ("ind", "b", "gl", "gc") for arm in range(1, 5)]


def source_amplitude(dbm):
    """Open-circuit differential amplitude of the bench source for an available power in dBm."""
    return np.sqrt(8 * Z0_OHM * 1e-3 * 10 ** (dbm / 10))


def junction_net(dbm, dc=0.0):
    """(dc, gain) of a net whose forward bias reaches 0.4 V at dbm."""
    return dc, -(0.4 + dc) / source_amplitude(dbm)


def gate_net(dbm, dc=1.4):
    """(dc, gain) of a gate that reaches 1.98 V against the body at dbm.

    The gate swings in phase with the nets of junction_net, as an on-gate follows
    its channel, so that it stays closer to them than to the body.
    """
    return dc, -(1.98 - dc) / source_amplitude(dbm)


def stress_case(folder, network=None, levels_dbm=np.arange(-2.0, 13.0), periods=24, early_v=0.0):
    """Switch terminals that follow the source in phase, each as dc + gain * vsrc.

    network maps a net to (dc, gain), and the nets it leaves out stay at 0 V. The
    default has 0.4 V of forward bias on ind4 at 5.3 dBm and 1.98 V from gl2 to the
    body at 9.6 dBm, which every other pair of terminals stays below. early_v is
    added to every net over the first 40 % of each record, before the window.
    """
    if network is None:
        network = {"ind4": junction_net(5.3, dc=0.1), "gl2": gate_net(9.6)}
    unknown = set(network) - set(STRESS_NETS)
    assert not unknown, f"no such net {unknown}"
    time = np.arange(periods * 100 + 1) / (100 * CARRIER_HZ)
    for index, level in enumerate(levels_dbm):
        vsrc = source_amplitude(level) * np.cos(2 * np.pi * CARRIER_HZ * time)
        columns = {"vsrc": vsrc}
        for net in STRESS_NETS:
            dc, gain = network.get(net, (0.0, 0.0))
            columns[net] = dc + gain * vsrc + np.where(time < 0.4 * time[-1], early_v, 0.0)
        write_wrdata(folder / f"stress_{index:02d}.txt", "time", time, columns)


CASES = {
    "sparam": sparam_case,
    "ripple": ripple_case,
    "switching": switching_case,
    "function": function_case,
    "startup": startup_case,
    "loopgain": loopgain_case,
    "p1db": p1db_case,
    "gate_ripple": gate_ripple_case,
    "isolation": isolation_case,
    "wake": wake_case,
    "disable": disable_case,
    "stress": stress_case,
}


@pytest.fixture
def cases():
    return CASES
