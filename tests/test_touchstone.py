# Touchstone export tests

import numpy as np
import pytest
import skrf

import corner_runs
import touchstone
from bit180meas.errors import MeasurementError
from bit180meas.sparams import read_state
from conftest import lattice_s, sparam_case, sweep_hz


def lattice_states():
    frequency = sweep_hz()
    omega = 2 * np.pi * frequency
    za = 1j * omega * 11.3e-9
    zb = 1 / (1j * omega * 1.13e-12)
    return lattice_s(frequency, za, zb), lattice_s(frequency, zb, za)


def make_runs(runs):
    for corner in corner_runs.CORNERS:
        folder = runs / "spec" / "sparam" / corner
        folder.mkdir(parents=True)
        sparam_case(folder)


def pretend_simulation(monkeypatch, failures=None):
    failures = failures or {}
    monkeypatch.setattr(corner_runs, "simulate",
                        lambda bench, out, label: {corner: failures.get(corner) for corner in corner_runs.CORNERS})


def test_files_read_back(tmp_path):
    print("check: both states of an ideal lattice written as .s2p read back to the same S")
    make_runs(tmp_path / "runs")
    folder = tmp_path / "runs" / "spec" / "sparam" / "ss_hot"
    corner = corner_runs.corner_table()["ss_hot"]
    written = touchstone.export(folder, "ss_hot", corner, tmp_path)

    for state, (path, ideal) in enumerate(zip(written, lattice_states())):
        assert path.name == f"bit180_ss_hot_state{state}.s2p"
        network = skrf.Network(str(path))
        source = read_state(folder, state)
        print(f"    state {state}: largest difference {np.abs(network.s - source.s).max():.2e}")
        assert np.abs(network.s - source.s).max() < 1e-9
        assert np.abs(network.s - ideal).max() < 1e-6
        assert np.allclose(network.f, source.f, rtol=1e-12)
        assert np.all(network.z0 == 100)

        text = path.read_text()
        assert f"state {state}" in text
        assert "Corner ss_hot: process ss, VDD 1.62 V, 85 C" in text
        assert "make touchstone" in text
        assert "bit180_macro (switch core, gate drivers and regulator) as Magic's flat extraction" in text


def test_missing_file_is_refused(tmp_path):
    print("check: a run folder without sparam_s1_p2.txt is refused")
    sparam_case(tmp_path)
    (tmp_path / "sparam_s1_p2.txt").unlink()
    with pytest.raises(MeasurementError, match="sparam_s1_p2.txt"):
        touchstone.export(tmp_path, "tt", corner_runs.corner_table()["tt"], tmp_path)
    assert not list(tmp_path.glob("*.s2p"))


def test_missing_file_fails_the_target(tmp_path, monkeypatch, capsys):
    print("check: a corner with a missing file gets no .s2p and the export exits non-zero")
    runs, out = tmp_path / "runs", tmp_path / "out"
    make_runs(runs)
    (runs / "spec" / "sparam" / "ss_cold" / "sparam_s0_p1.txt").unlink()
    pretend_simulation(monkeypatch)

    code = touchstone.main(["--runs", str(runs), "--out", str(out)])
    error = capsys.readouterr().err
    print(f"    export said: {error.strip()}")
    assert code != 0
    assert "ss_cold" in error and "sparam_s0_p1.txt: file not found" in error
    assert sorted(path.name for path in out.glob("*.s2p")) == sorted(
        touchstone.file_name(corner, state) for corner in ("tt", "ss_hot", "ff_cold") for state in (0, 1))


def test_failed_run_fails_the_target(tmp_path, monkeypatch, capsys):
    print("check: a corner whose run failed gets no .s2p and the export exits non-zero")
    runs, out = tmp_path / "runs", tmp_path / "out"
    make_runs(runs)
    pretend_simulation(monkeypatch, {"ff_cold": "ngspice: timestep too small; see run.log"})

    code = touchstone.main(["--runs", str(runs), "--out", str(out)])
    error = capsys.readouterr().err
    assert code != 0
    assert "ff_cold: ngspice: timestep too small" in error
    assert not list(out.glob("bit180_ff_cold_*.s2p"))
