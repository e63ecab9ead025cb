# Large-ripple rejection measurement tests

import numpy as np
import pytest

from conftest import gate_ripple_case


@pytest.mark.parametrize("gate_mv, expected_db", [(0.5, 40.0), (1.0, 33.98), (0.05, 60.0)])
def test_rejection_of_a_known_ripple(tmp_path, run_bench, gate_mv, expected_db):
    print(f"check: 50 mV on VDD and {gate_mv:g} mV on the gate read as {expected_db:g} dB")
    gate_ripple_case(tmp_path, gate_mv=gate_mv)
    run = run_bench("gate_ripple", tmp_path)
    assert run.code == 0
    assert run.figure("rejection_db") == pytest.approx(expected_db, abs=0.01)
    assert run.figure("ripple_mvpp") == pytest.approx(100.0, abs=0.01)
    assert run.figure("ripple_khz") == pytest.approx(647.0, abs=0.01)


@pytest.mark.parametrize("frequency", [200e3, 20e6])
def test_ripple_frequency_is_read_from_the_supply(tmp_path, run_bench, frequency):
    print(f"check: a ripple at {frequency / 1e3:g} kHz is found without being told")
    gate_ripple_case(tmp_path, frequency=frequency)
    run = run_bench("gate_ripple", tmp_path)
    assert run.code == 0
    assert run.figure("ripple_khz") == pytest.approx(frequency / 1e3, rel=1e-4)
    assert run.figure("rejection_db") == pytest.approx(40.0, abs=0.01)


def test_only_the_last_periods_count(tmp_path, run_bench):
    print("check: 5 mV of gate ripple in the first half of the record is settling, so 40 dB stands")
    gate_ripple_case(tmp_path, early_mv=5.0)
    run = run_bench("gate_ripple", tmp_path)
    assert run.code == 0
    assert run.figure("rejection_db") == pytest.approx(40.0, abs=0.01)


def test_gate_error_from_the_target(tmp_path, run_bench):
    print("check: a gate 1 % above 7/6 of 1.2 V passes and prints 1 %")
    gate_ripple_case(tmp_path, gate_dc=1.414)
    run = run_bench("gate_ripple", tmp_path)
    assert run.code == 0
    assert run.figure("gate_error_pct") == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("gate_dc", [0.0, 1.62])
def test_regulator_off_its_target_fails(tmp_path, run_bench, gate_dc):
    print(f"check: an on-gate at {gate_dc:g} V is a regulator that does not regulate, and is refused")
    gate_ripple_case(tmp_path, gate_dc=gate_dc)
    run = run_bench("gate_ripple", tmp_path)
    assert run.code != 0
    assert "does not regulate" in run.stderr


def test_too_few_periods_fail(tmp_path, run_bench):
    print("check: a record of three ripple periods is refused")
    gate_ripple_case(tmp_path, periods=3)
    run = run_bench("gate_ripple", tmp_path)
    assert run.code != 0
