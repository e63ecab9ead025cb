"""Q and inductance of the lumped inductor model in ngspice."""

import math
import pathlib
import subprocess

import numpy as np
import pytest

from bit180model.lattice import inductor_impedance

MODEL = pathlib.Path(__file__).resolve().parents[1] / "circuits" / "inductor_q10.spice"
L_NOMINAL = 5.1e-9
REPORT_FREQUENCIES = (0.5e9, 1.4e9, 2.4e9, 4e9)

DECK = """inductor_q10 alone
.include {model}
Vdrive A 0 dc 0 ac 1
Xind A 0 inductor_q10
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 100 0.2e9 10e9
let zind = v(a) / (-i(vdrive))
wrdata {data} zind
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def impedance(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inductor")
    deck = folder / "inductor.sp"
    data = folder / "inductor.txt"
    deck.write_text(DECK.format(model=MODEL, data=data))
    print(f"running ngspice on {deck}")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    assert data.exists(), run.stdout + run.stderr
    table = np.loadtxt(data, skiprows=1)
    frequency = table[:, 0]
    z = table[:, 1] + 1j * table[:, 2]
    assert np.all(np.isfinite(z))
    print(f"read {len(frequency)} points from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    return frequency, z


def quality(z):
    return z.imag / z.real


def test_q_at_report_frequencies(impedance):
    frequency, z = impedance
    q = quality(z)
    for target in REPORT_FREQUENCIES:
        value = np.interp(target, frequency, q)
        print(f"Q at {target / 1e9:.1f} GHz = {value:.3f}")
        assert abs(value / 10 - 1) <= 0.05


def test_q_flat_across_band(impedance):
    frequency, z = impedance
    band = (frequency >= 0.25e9 * 0.999) & (frequency <= 8e9 * 1.001)
    q = quality(z[band])
    print(f"Q from 0.25 to 8 GHz: {q.min():.3f} to {q.max():.3f}")
    assert band.sum() > 100
    assert q.min() >= 9.5 and q.max() <= 10.5


def test_inductance_at_centre(impedance):
    frequency, z = impedance
    inductance = np.interp(1.4e9, frequency, z.imag / (2 * math.pi * frequency))
    print(f"L at 1.4 GHz = {inductance * 1e9:.3f} nH")
    assert abs(inductance / L_NOMINAL - 1) <= 0.05


def test_model_ladder_matches_ngspice(impedance):
    frequency, z = impedance
    model = inductor_impedance(frequency)
    error = np.abs(model / z - 1)
    print(f"model ladder against ngspice: largest relative error {error.max():.2e}")
    assert error.max() < 1e-5
