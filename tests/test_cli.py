# Command line tests for every bench

import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES

ROOT = Path(__file__).resolve().parents[1]

FIRST_FILE = {
    "sparam": "sparam_s1_p2.txt",
    "ripple": "ripple.txt",
    "switching": "switching.txt",
    "function": "function.txt",
    "startup": "startup.txt",
    "loopgain": "loopgain.txt",
    "p1db": "p1db_00.txt",
    "gate_ripple": "gate_ripple.txt",
    "isolation": "isolation_s1_p2.txt",
    "wake": "wake.txt",
    "disable": "disable.txt",
    "stress": "stress_00.txt",
}

FIGURES = {
    "sparam": {"phase_diff_deg", "insertion_loss_db", "imbalance_db", "match_db"},
    "ripple": {"spur_dbc"},
    "switching": {"settle_ns"},
    "function": {"flip_deg", "isolated_db"},
    "startup": {"settle_us", "overshoot_mv", "fall_mv"},
    "loopgain": {"phase_margin_deg"},
    "p1db": {"input_p1db_dbm"},
    "gate_ripple": {"rejection_db", "ripple_mvpp", "ripple_khz", "gate_error_pct"},
    "isolation": {"isolation_db", "isolation_ghz"},
    "wake": {"settle_us", "overshoot_mv", "fall_mv"},
    "disable": {"disable_ns"},
    "stress": {"power_handling_dbm", "junction_limit_dbm", "terminal_limit_dbm", "forward_bias_v_at_6dbm",
               "terminal_v_at_6dbm", "drain_source_v_at_6dbm"},
}


def garble_field(path):
    """Replace one number in the middle of the data with text."""
    lines = path.read_text().splitlines(keepends=True)
    middle = len(lines) // 2
    fields = lines[middle].split()
    lines[middle] = lines[middle].replace(fields[-1], fields[-1][:4] + "x" + fields[-1][5:], 1)
    path.write_text("".join(lines))


def drop_last_column(path):
    """Remove the last vector, header and data, as if it was never written."""
    lines = path.read_text().splitlines()
    header = lines[0].split()
    width = 2 if header[-1] == header[-2] else 1
    kept = [" ".join(line.split()[:-width]) for line in lines]
    path.write_text("\n".join(kept) + "\n")


@pytest.mark.parametrize("bench", CASES)
def test_good_case_prints_every_figure(tmp_path, run_bench, bench):
    print(f"check: {bench} on a good record prints {sorted(FIGURES[bench])}")
    CASES[bench](tmp_path)
    run = run_bench(bench, tmp_path)
    assert run.code == 0
    assert FIGURES[bench] <= set(run.figures)


@pytest.mark.parametrize("bench", CASES)
def test_missing_file_fails(tmp_path, run_bench, bench):
    print(f"check: {bench} without {FIRST_FILE[bench]} is refused")
    CASES[bench](tmp_path)
    (tmp_path / FIRST_FILE[bench]).unlink()
    run = run_bench(bench, tmp_path)
    assert run.code != 0
    assert run.figures == {}


@pytest.mark.parametrize("bench", CASES)
def test_non_numeric_field_fails(tmp_path, run_bench, bench):
    print(f"check: {bench} with a garbled number in {FIRST_FILE[bench]} is refused")
    CASES[bench](tmp_path)
    garble_field(tmp_path / FIRST_FILE[bench])
    run = run_bench(bench, tmp_path)
    assert run.code != 0
    assert "not a number" in run.stderr
    assert run.figures == {}


@pytest.mark.parametrize("bench", CASES)
def test_missing_column_fails(tmp_path, run_bench, bench):
    print(f"check: {bench} with the last column of {FIRST_FILE[bench]} dropped is refused")
    CASES[bench](tmp_path)
    drop_last_column(tmp_path / FIRST_FILE[bench])
    run = run_bench(bench, tmp_path)
    assert run.code != 0
    assert "no column" in run.stderr
    assert run.figures == {}


def test_run_folder_from_environment(tmp_path):
    print("check: python3 -m bit180meas startup reads $SIGNOFF_DIR and exits 0")
    CASES["startup"](tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(
        [sys.executable, "-m", "bit180meas", "startup"], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    print(f"    printed: {result.stdout.strip()}")
    assert result.returncode == 0
    assert result.stdout.splitlines()[0].startswith("settle_us = ")


def test_no_run_folder_fails(tmp_path):
    print("check: no --dir and no $SIGNOFF_DIR exits non-zero")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, "-m", "bit180meas", "loopgain"], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    print(f"    stderr: {result.stderr.strip()}")
    assert result.returncode != 0
    assert result.stdout == ""


def test_unknown_bench_fails(tmp_path, run_bench):
    print("check: an unknown bench name exits non-zero")
    with pytest.raises(SystemExit) as exit_info:
        run_bench("idle", tmp_path)
    assert exit_info.value.code != 0
