# Datasheet plot tests

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


@pytest.fixture
def empty_run(tmp_path, monkeypatch):
    """A run folder with an extracted core and no bench runs, with the plots written to tmp_path."""
    run = tmp_path / "bit180"
    (run / "netlists").mkdir(parents=True)
    (run / "netlists" / "lattice_core.spice").write_text("* lattice_core, extracted by Magic\n")
    (run / "spec").mkdir()
    monkeypatch.setattr(plots, "RUN", run)
    monkeypatch.setattr(plots, "RUNS", run / "spec")
    monkeypatch.setattr(plots, "OUT", tmp_path)
    return run


def test_plots_without_a_bench_run_fail(empty_run, capsys):
    code = plots.main()
    error = capsys.readouterr().err
    print(error, end="")
    assert code == 1
    assert "no sparam run at tt" in error


def test_plots_of_a_schematic_core_fail(empty_run, capsys):
    (empty_run / "netlists" / "lattice_core.spice").write_text("* lattice_core, schematic\n")
    code = plots.main()
    error = capsys.readouterr().err
    print(error, end="")
    assert code == 1
    assert "no extracted lattice_core" in error


def test_limits_come_from_the_configuration():
    rows = plots.spec_rows()
    print(f"supply_rejection min {plots.limit(rows, 'supply_rejection', 'min')}, "
          f"isolation min {plots.limit(rows, 'isolation', 'min')}, "
          f"phase_difference {plots.limit(rows, 'phase_difference', 'min')} to "
          f"{plots.limit(rows, 'phase_difference', 'max')}")
    assert plots.limit(rows, "supply_rejection", "min") == 20
    assert plots.limit(rows, "isolation", "min") == 40
    assert plots.limit(rows, "wake_time", "max") == 10
    assert (plots.limit(rows, "phase_difference", "min"), plots.limit(rows, "phase_difference", "max")) == (176, 184)
