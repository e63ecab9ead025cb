# Switching and function measurement tests

import numpy as np
import pytest

from conftest import ngspice_time, phase_steps, switching_case, write_transient


def settle_expected_ns(jump_deg, tau, tolerance=2.0):
    return tau * np.log(abs(jump_deg) / tolerance) * 1e9


@pytest.mark.parametrize("falling", [False, True])
def test_settle_time_of_one_step(tmp_path, run_bench, falling):
    expected = settle_expected_ns(180.0, 4e-9)
    edge = "falling" if falling else "rising"
    print(f"check: 180 deg step settling with tau 4 ns after a {edge} edge, expect {expected:.2f} ns")
    time = ngspice_time(100e-9, 10e-12)
    phase = phase_steps(time, 30.0, [(20e-9, 180.0, 4e-9)])
    write_transient(tmp_path / "switching.txt", time, phase, [20e-9], falling_first=falling)
    run = run_bench("switching", tmp_path)
    assert run.code == 0
    assert run.figure("settle_ns") == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("taus", [(2e-9, 4e-9), (4e-9, 2e-9)])
def test_settle_time_is_worst_edge(tmp_path, run_bench, taus):
    expected = settle_expected_ns(180.0, max(taus))
    print(f"check: two edges settling with tau {taus[0] * 1e9:g} then {taus[1] * 1e9:g} ns, expect {expected:.2f} ns")
    time = ngspice_time(120e-9, 10e-12)
    edges = [20e-9, 70e-9]
    phase = phase_steps(time, -100.0, [(edges[0], 180.0, taus[0]), (edges[1], -180.0, taus[1])])
    write_transient(tmp_path / "switching.txt", time, phase, edges)
    run = run_bench("switching", tmp_path)
    assert run.code == 0
    assert run.figure("settle_ns") == pytest.approx(expected, abs=0.3)


def test_settle_time_follows_tolerance(tmp_path, run_bench):
    expected = settle_expected_ns(180.0, 4e-9, tolerance=4.0)
    print(f"check: --tolerance 4 shortens the settle time to {expected:.2f} ns")
    switching_case(tmp_path)
    run = run_bench("switching", tmp_path, "--tolerance", "4")
    assert run.code == 0
    assert run.figure("settle_ns") == pytest.approx(expected, abs=0.3)


def test_phase_that_never_settles_fails(tmp_path, run_bench):
    print("check: a phase still ramping at 3 deg/ns at the end of the record is refused")
    time = ngspice_time(100e-9, 10e-12)
    phase = 30.0 + np.where(time > 20e-9, 180.0 + 3 * (time - 20e-9) * 1e9, 0.0)
    write_transient(tmp_path / "switching.txt", time, phase, [20e-9])
    run = run_bench("switching", tmp_path)
    assert run.code != 0
    assert "final window" in run.stderr


def test_record_without_edge_fails(tmp_path, run_bench):
    print("check: a record in which vstate never changes is refused")
    time = ngspice_time(100e-9, 10e-12)
    write_transient(tmp_path / "switching.txt", time, np.full_like(time, 30.0), [])
    run = run_bench("switching", tmp_path)
    assert run.code != 0
    assert "no edge" in run.stderr


def test_edge_too_close_to_end_fails(tmp_path, run_bench):
    print("check: an edge 3 ns before the end, inside the 5 ns final window, is refused")
    time = ngspice_time(100e-9, 10e-12)
    write_transient(tmp_path / "switching.txt", time, phase_steps(time, 0.0, [(97e-9, 180.0, 0.2e-9)]), [97e-9])
    run = run_bench("switching", tmp_path)
    assert run.code != 0


@pytest.mark.parametrize(
    "jumps, flips",
    [((180.0, -183.0), [180.0, 177.0]), ((181.0, -181.0), [181.0, 179.0]), ((179.0, 180.0), [179.0, 180.0])],
)
def test_function_flips(tmp_path, run_bench, jumps, flips):
    print(f"check: carrier phase steps of {jumps[0]:+g} and {jumps[1]:+g} deg read as flips {flips}")
    time = ngspice_time(120e-9, 10e-12)
    edges = [30e-9, 60e-9]
    phase = phase_steps(time, 30.0, [(edge, jump, 1e-9) for edge, jump in zip(edges, jumps)])
    write_transient(tmp_path / "function.txt", time, phase, edges, en_edge=90e-9)
    run = run_bench("function", tmp_path)
    assert run.code == 0
    assert run.figures["flip_deg"] == pytest.approx(flips, abs=0.05)


def test_function_state_too_short_fails(tmp_path, run_bench):
    print("check: a state that lasts 0.5 ns has no whole period in its tail and is refused")
    time = ngspice_time(90e-9, 10e-12)
    edges = [30e-9, 30.5e-9]
    phase = phase_steps(time, 30.0, [(30e-9, 180.0, 0.1e-9), (30.5e-9, -180.0, 0.1e-9)])
    write_transient(tmp_path / "function.txt", time, phase, edges, en_edge=60e-9)
    run = run_bench("function", tmp_path)
    assert run.code != 0
