# Enable measurement tests: isolation, wake, disable and the isolated carrier

import numpy as np
import pytest

from conftest import (disable_case, function_case, good_regulator, isolated_s, isolation_case, logistic_step,
                      ngspice_time, phase_steps, sweep_hz, wake_case, write_transient)


# isolation

def test_flat_isolation(tmp_path, run_bench):
    print("check: -60 dB in both directions at both STATE levels reads 60 dB")
    isolation_case(tmp_path)
    run = run_bench("isolation", tmp_path)
    assert run.code == 0
    assert run.figure("isolation_db") == pytest.approx(60.0, abs=1e-3)


def notch(frequency, peak_hz, peak_db, floor_db=-80.0):
    """Transmission at floor_db with one point raised to peak_db."""
    values = np.full(len(frequency), floor_db)
    values[np.argmin(np.abs(frequency - peak_hz))] = peak_db
    return values


@pytest.mark.parametrize("worse", ["s21_state0", "s12_state0", "s21_state1", "s12_state1"])
def test_least_isolation_over_directions_and_states(tmp_path, run_bench, worse):
    print(f"check: {worse} rises to -45 dB at 3 GHz against -52 dB elsewhere, expect 45 dB at 3 GHz")
    frequency = sweep_hz()
    raised = {name: notch(frequency, 3e9, -45.0 if name == worse else -52.0)
              for name in ("s21_state0", "s12_state0", "s21_state1", "s12_state1")}
    isolation_case(tmp_path, isolated_s(frequency, raised["s21_state0"], raised["s12_state0"]),
                   isolated_s(frequency, raised["s21_state1"], raised["s12_state1"]))
    run = run_bench("isolation", tmp_path)
    assert run.code == 0
    assert run.figure("isolation_db") == pytest.approx(45.0, abs=1e-3)
    assert run.figure("isolation_ghz") == pytest.approx(3.0, abs=0.03)


def test_isolation_outside_the_band_does_not_count(tmp_path, run_bench):
    print("check: -10 dB at 5 GHz lies outside 0.5 to 4 GHz, so the isolation stays 60 dB")
    frequency = sweep_hz()
    leaky = isolated_s(frequency, notch(frequency, 5e9, -10.0, floor_db=-60.0))
    isolation_case(tmp_path, leaky, leaky)
    run = run_bench("isolation", tmp_path)
    assert run.code == 0
    assert run.figure("isolation_db") == pytest.approx(60.0, abs=1e-3)


def test_isolation_needs_both_state_levels(tmp_path, run_bench):
    print("check: isolation without the STATE-high sweeps is refused")
    isolation_case(tmp_path)
    for port in (1, 2):
        (tmp_path / f"isolation_s1_p{port}.txt").unlink()
    run = run_bench("isolation", tmp_path)
    assert run.code != 0


# wake

def test_good_wake(tmp_path, run_bench):
    expected = 3.0 + np.log(0.05 / 0.028)
    print(f"check: a wake that peaks 50 mV over 1.4 V and decays with tau 1 us settles in {expected:.3f} us")
    wake_case(tmp_path)
    run = run_bench("wake", tmp_path)
    assert run.code == 0
    assert run.figure("settle_us") == pytest.approx(expected, abs=0.02)
    assert run.figure("overshoot_mv") == pytest.approx(50.0, abs=0.1)
    assert run.figure("fall_mv") == pytest.approx(0.0, abs=1e-6)


def test_wake_that_never_settles(tmp_path, run_bench):
    print("check: a regulator that stays at 0 V after EN rises prints the time to the end, 20 us")
    wake_case(tmp_path, vreg=np.zeros(2101))
    run = run_bench("wake", tmp_path)
    assert run.code == 0
    assert run.figure("settle_us") == pytest.approx(20.0, abs=0.01)


def test_wake_timed_from_the_enable(tmp_path, run_bench):
    print("check: EN rising at 3 us instead of 1 us, with VREG 2 us later, gives the same settling time")
    time = np.linspace(0, 21e-6, 2101)
    wake_case(tmp_path, vreg=good_regulator(time - 3e-6), en=logistic_step(time, 3e-6, 0.0, 1.8))
    run = run_bench("wake", tmp_path)
    assert run.code == 0
    assert run.figure("settle_us") == pytest.approx(3.0 + np.log(0.05 / 0.028), abs=0.02)


def test_wake_from_a_bit_that_was_not_asleep(tmp_path, run_bench):
    print("check: VREG already at 1.4 V before EN rises is refused")
    time = np.linspace(0, 21e-6, 2101)
    wake_case(tmp_path, vreg=np.full_like(time, 1.4))
    run = run_bench("wake", tmp_path)
    assert run.code != 0
    assert "not asleep" in run.stderr


@pytest.mark.parametrize("en", ["high", "falling"])
def test_wake_without_a_rising_enable(tmp_path, run_bench, en):
    print(f"check: an enable that is {en} throughout is refused")
    time = np.linspace(0, 21e-6, 2101)
    level = np.full_like(time, 1.8) if en == "high" else logistic_step(time, 1e-6, 1.8, 0.0)
    wake_case(tmp_path, en=level)
    run = run_bench("wake", tmp_path)
    assert run.code != 0


# disable

@pytest.mark.parametrize("tau, drop_db", [(2e-9, 20.0), (4e-9, 20.0), (2e-9, 40.0)])
def test_disable_time(tmp_path, run_bench, tau, drop_db):
    expected = tau * np.log(10 ** (drop_db / 20)) * 1e9
    print(f"check: a carrier decaying with tau {tau * 1e9:g} ns falls {drop_db:g} dB in {expected:.3f} ns")
    disable_case(tmp_path, tau=tau)
    run = run_bench("disable", tmp_path, "--drop-db", str(drop_db))
    assert run.code == 0
    assert run.figure("disable_ns") == pytest.approx(expected, abs=0.15)


def test_carrier_that_stays_prints_the_run(tmp_path, run_bench):
    print("check: a carrier that never falls prints the 80 ns from the edge to the end")
    disable_case(tmp_path, tau=1.0)
    run = run_bench("disable", tmp_path)
    assert run.code == 0
    assert run.figure("disable_ns") == pytest.approx(80.0, abs=0.05)


def test_disable_needs_a_falling_enable(tmp_path, run_bench):
    print("check: an enable that rises instead of falling is refused")
    time = ngspice_time(100e-9, 10e-12)
    disable_case(tmp_path, ven=logistic_step(time, 20e-9, 0.0, 1.8))
    run = run_bench("disable", tmp_path)
    assert run.code != 0


# isolated carrier of the function walk

@pytest.mark.parametrize("gain, expected_db", [(1e-3, -60.0), (1e-2, -40.0)])
def test_function_isolated_carrier(tmp_path, run_bench, gain, expected_db):
    print(f"check: the carrier falls by {gain:g} after EN falls, expect {expected_db:g} dB and flips 180, 177")
    time = ngspice_time(120e-9, 10e-12)
    edges = [30e-9, 60e-9]
    phase = phase_steps(time, 30.0, [(30e-9, 180.0, 1e-9), (60e-9, -183.0, 1e-9)])
    write_transient(tmp_path / "function.txt", time, phase, edges, en_edge=90e-9, isolated_gain=gain)
    run = run_bench("function", tmp_path)
    assert run.code == 0
    assert run.figure("isolated_db") == pytest.approx(expected_db, abs=0.05)
    assert run.figures["flip_deg"] == pytest.approx([180.0, 177.0], abs=0.05)


def test_function_walk_must_end_isolated(tmp_path, run_bench):
    print("check: a walk whose enable never falls is refused")
    time = ngspice_time(120e-9, 10e-12)
    phase = phase_steps(time, 30.0, [(30e-9, 180.0, 1e-9)])
    write_transient(tmp_path / "function.txt", time, phase, [30e-9], en_edge=200e-9)
    run = run_bench("function", tmp_path)
    assert run.code != 0
