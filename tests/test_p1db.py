# Compression measurement tests

import numpy as np
import pytest

from conftest import p1db_case


@pytest.mark.parametrize("p1db_dbm", [8.0, 2.0])
def test_cubic_compressor(tmp_path, run_bench, p1db_dbm):
    print(f"check: y = a1 x - a3 x^3 with its 1 dB point at {p1db_dbm:g} dBm available")
    p1db_case(tmp_path, p1db_dbm=p1db_dbm)
    run = run_bench("p1db", tmp_path)
    assert run.code == 0
    assert run.figure("input_p1db_dbm") == pytest.approx(p1db_dbm, abs=0.3)


def test_linear_response_fails(tmp_path, run_bench):
    print("check: a linear response never compresses and is refused")
    p1db_case(tmp_path, a3=0.0)
    run = run_bench("p1db", tmp_path)
    assert run.code != 0
    assert "never compresses" in run.stderr


def test_falling_levels_fail(tmp_path, run_bench):
    print("check: levels that do not rise file by file are refused")
    p1db_case(tmp_path, levels_dbm=np.arange(15.0, -20.0, -1.0))
    run = run_bench("p1db", tmp_path)
    assert run.code != 0


def test_gap_in_levels_fails(tmp_path, run_bench):
    print("check: p1db_05.txt missing from the series is refused")
    p1db_case(tmp_path)
    (tmp_path / "p1db_05.txt").unlink()
    run = run_bench("p1db", tmp_path)
    assert run.code != 0
    assert "05" in run.stderr


def test_window_of_part_periods_fails(tmp_path, run_bench):
    print("check: a 10.1 ns window, not whole carrier periods, is refused")
    p1db_case(tmp_path)
    run = run_bench("p1db", tmp_path, "--window", "10.1e-9")
    assert run.code != 0
