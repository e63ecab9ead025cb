# Input P1dB record tests

import csv

import matplotlib.pyplot as plt
import numpy as np
import pytest

import corner_runs
import record_p1db
from conftest import p1db_case

LEVELS_DBM = np.arange(-10.0, 16.0, 2.0)
SIGNOFF_OUTPUT = """\
p1db tt: input_p1db_dbm=13.2
p1db ss_cold: input_p1db_dbm=12.9
p1db ss_hot: ngspice: timestep too small; see build/records/p1db/spec/p1db/ss_hot/run.log
Not a sign-off. Schematic of regulator, gate_driver; runs in build/records/p1db/spec
"""


def make_runs(runs, p1db_dbm):
    for corner, level in p1db_dbm.items():
        folder = runs / "spec" / "p1db" / corner
        folder.mkdir(parents=True)
        if level is None:
            p1db_case(folder, levels_dbm=LEVELS_DBM, a3=0.0)
        else:
            p1db_case(folder, levels_dbm=LEVELS_DBM, p1db_dbm=level)


def run_record(tmp_path, monkeypatch, failures):
    monkeypatch.setattr(corner_runs, "simulate",
                        lambda bench, out, label: {corner: failures.get(corner) for corner in corner_runs.CORNERS})
    paths = {"runs": tmp_path / "runs", "csv": tmp_path / "p1db.csv", "png": tmp_path / "p1db.png"}
    code = record_p1db.main([f"--{key}={path}" for key, path in paths.items()])
    lines = paths["csv"].read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    rows = {row["corner"]: row for row in csv.DictReader(line for line in lines if not line.startswith("#"))}
    return code, comments, rows, paths["png"]


def test_outcomes_from_signoff_output():
    print("check: printed figures pass, a failure line and a missing corner fail")
    failures = corner_runs.outcomes("p1db", SIGNOFF_OUTPUT, 1)
    assert failures["tt"] is None and failures["ss_cold"] is None
    assert failures["ss_hot"].startswith("ngspice: timestep too small")
    assert "printed nothing" in failures["ff_cold"]


def test_schematic_macro_fails_every_corner():
    print("check: a run on the schematic macro is not taken for the extracted one")
    output = SIGNOFF_OUTPUT.replace("regulator, gate_driver", "bit180_macro")
    failures = corner_runs.outcomes("p1db", output, 0)
    assert all(failures.values())
    assert "did not use the extracted bit180_macro" in failures["tt"]


def test_record_of_every_corner(tmp_path, monkeypatch):
    print("check: compressors at 8, 2, 9 and 7 dBm are recorded against the 6 dBm goal")
    make_runs(tmp_path / "runs", {"tt": 8.0, "ss_cold": 2.0, "ss_hot": 9.0, "ff_cold": 7.0})
    code, comments, rows, png = run_record(tmp_path, monkeypatch, {})

    assert code == 0
    assert any("make record-p1db" in line for line in comments)
    assert list(rows) == corner_runs.CORNERS
    assert float(rows["tt"]["input_p1db_dbm"]) == pytest.approx(8.0, abs=0.3)
    assert [rows[corner]["status"] for corner in corner_runs.CORNERS] == ["met", "unmet", "met", "met"]
    assert rows["ss_hot"]["process"] == "ss" and rows["ss_hot"]["vdd"] == "1.62" and rows["ss_hot"]["temp"] == "85"
    assert plt.imread(png).shape[:2] == (400, 600)


def test_failed_run_is_recorded(tmp_path, monkeypatch):
    print("check: a corner whose run failed is written as failed and the record exits non-zero")
    make_runs(tmp_path / "runs", {"tt": 8.0, "ss_cold": 8.0, "ss_hot": 8.0, "ff_cold": 8.0})
    reason = "ngspice: timestep too small; see run.log"
    code, _, rows, png = run_record(tmp_path, monkeypatch, {"ss_hot": reason})

    assert code != 0
    assert rows["ss_hot"]["status"] == f"failed: {reason}"
    assert rows["ss_hot"]["input_p1db_dbm"] == ""
    assert rows["tt"]["status"] == "met"
    assert png.is_file()


def test_failed_measurement_is_recorded(tmp_path, monkeypatch):
    print("check: a run that never compresses and a run without files are written as failed")
    make_runs(tmp_path / "runs", {"tt": 8.0, "ss_cold": None, "ss_hot": 8.0})
    code, _, rows, _ = run_record(tmp_path, monkeypatch, {})

    assert code != 0
    assert rows["ss_cold"]["status"].startswith("failed: gain never compresses")
    assert rows["ff_cold"]["status"].startswith("failed:") and "0 p1db_NN.txt file(s)" in rows["ff_cold"]["status"]
    assert rows["tt"]["status"] == rows["ss_hot"]["status"] == "met"


@pytest.mark.parametrize("first_line, extracted", [("* bit180_macro, extracted by Magic", True),
                                                    ("* bit180 macro", False)])
def test_configured_netlists_read_from_the_run(tmp_path, first_line, extracted):
    print(f"check: 'Configured netlists' with a macro netlist '{first_line}' counts as extracted: {extracted}")
    output = SIGNOFF_OUTPUT.replace("Schematic of regulator, gate_driver", "Configured netlists")
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "bit180_macro.spice").write_text(first_line + "\n")
    failures = corner_runs.outcomes("p1db", output, 1, tmp_path)
    assert (failures["tt"] is None) == extracted
    if not extracted:
        assert "did not use the extracted bit180_macro" in failures["tt"]


@pytest.mark.parametrize("files", [{"lattice_core.spice": "* lattice_core, extracted by Magic"},
                                   {"bit180_macro.schematic.spice": "* bit180 macro"}],
                         ids=["blocks alone", "macro schematic"])
def test_configured_netlists_without_the_extracted_macro_fail(tmp_path, files):
    print(f"check: 'Configured netlists' whose run holds {', '.join(files)} and no extracted macro fails")
    output = SIGNOFF_OUTPUT.replace("Schematic of regulator, gate_driver", "Configured netlists")
    (tmp_path / "netlists").mkdir()
    for name, first_line in files.items():
        (tmp_path / "netlists" / name).write_text(first_line + "\n")
    failures = corner_runs.outcomes("p1db", output, 0, tmp_path)
    assert all(failures.values())
    assert "did not use the extracted bit180_macro" in failures["tt"]


def test_configured_netlists_without_a_folder_fail(tmp_path):
    print("check: 'Configured netlists' with no run folder to read is not taken for an extracted core")
    output = SIGNOFF_OUTPUT.replace("Schematic of regulator, gate_driver", "Configured netlists")
    failures = corner_runs.outcomes("p1db", output, 0)
    assert all(failures.values())
