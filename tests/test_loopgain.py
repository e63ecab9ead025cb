# Loop gain measurement tests

import numpy as np
import pytest

from conftest import loopgain_case, write_wrdata


def two_pole_margin(a0, f1, f2):
    # |T| = 1 is a quadratic in w^2
    p1, p2 = 2 * np.pi * f1, 2 * np.pi * f2
    a = 1 / (p1 * p2) ** 2
    b = 1 / p1**2 + 1 / p2**2
    c = 1 - a0**2
    crossover = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - np.degrees(np.arctan(crossover / p1) + np.arctan(crossover / p2))


@pytest.mark.parametrize("f2", [20e6, 5e6])
def test_two_pole_phase_margin(tmp_path, run_bench, f2):
    expected = two_pole_margin(1000.0, 10e3, f2)
    print(f"check: A0 1000, poles 10 kHz and {f2 / 1e6:g} MHz, expect {expected:.2f} deg")
    loopgain_case(tmp_path, f2=f2)
    run = run_bench("loopgain", tmp_path)
    assert run.code == 0
    assert run.figure("phase_margin_deg") == pytest.approx(expected, abs=1.0)


def piecewise_loop(gains_db, phases_deg):
    log_frequency = np.linspace(3, 7, 401)
    knots = np.arange(3, 8)
    gain = np.interp(log_frequency, knots, gains_db)
    phase = np.interp(log_frequency, knots, phases_deg)
    return 10**log_frequency, 10 ** (gain / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize(
    "phases, expected",
    [([0, -120, -100, -150, -170], 55.0), ([0, -250, -120, -100, -110], 55.0)],
    ids=["second_crossing_worse", "first_crossing_worse"],
)
def test_worst_of_several_crossings(tmp_path, run_bench, phases, expected):
    print(f"check: |T| crosses 1 down, up and down again, phases {phases}, expect {expected} deg")
    frequency, loop = piecewise_loop([20, -20, 20, -20, -40], phases)
    write_wrdata(tmp_path / "loopgain.txt", "frequency", frequency, {"loop": loop})
    run = run_bench("loopgain", tmp_path)
    assert run.code == 0
    assert run.figure("phase_margin_deg") == pytest.approx(expected, abs=1e-3)


def test_loop_below_unity_fails(tmp_path, run_bench):
    print("check: A0 of 0.5 never crosses 1 and is refused")
    loopgain_case(tmp_path, a0=0.5)
    run = run_bench("loopgain", tmp_path)
    assert run.code != 0


def test_loop_that_never_crosses_fails(tmp_path, run_bench):
    print("check: a sweep ending at 1 MHz, before the crossover, is refused")
    loopgain_case(tmp_path, stop=1e6)
    run = run_bench("loopgain", tmp_path)
    assert run.code != 0
    assert "never crosses" in run.stderr


def test_inverted_loop_fails(tmp_path, run_bench):
    print("check: a loop gain of the wrong sign is refused, not read as 180 deg more margin")
    loopgain_case(tmp_path, sign=-1.0)
    run = run_bench("loopgain", tmp_path)
    assert run.code != 0
    assert "sign" in run.stderr


def test_unstable_three_pole_loop(tmp_path, run_bench):
    # |1 + jx|^3 = 20 puts the crossover at x = sqrt(20^(2/3) - 1)
    x = np.sqrt(20 ** (2 / 3) - 1)
    expected = 180 - 3 * np.degrees(np.arctan(x))
    print(f"check: 20/(1 + s/p)^3 crosses past -180 deg, expect {expected:.2f} deg (negative)")
    frequency = np.logspace(3, 9, 121)
    loop = 20 / (1 + 1j * frequency / 1e6) ** 3
    write_wrdata(tmp_path / "loopgain.txt", "frequency", frequency, {"loop": loop})
    run = run_bench("loopgain", tmp_path)
    assert run.code == 0
    assert expected < -20
    assert run.figure("phase_margin_deg") == pytest.approx(expected, abs=1.0)
