# Gate droop under toggling measurement tests

import numpy as np
import pytest

from conftest import ngspice_time, write_wrdata

VDD = 1.8
EDGES_S = 2e-6 + 1e-6 * np.arange(10)
SAMPLE_S = 50e-9
RECOVERY_S = 200e-9

DROOPS = [1.1, 1.0, 1.2, 0.9, 1.05, 0.95, 1.15, 1.0, 0.9, 1.1]


def toggle_record(
    path, droops, edges=EDGES_S, falling_first=False, vref=1.2, ratio=7 / 6, stop=12e-6, off_tau=5e-9
):
    """A bench record whose on-gate sits droops[k] % below target 50 ns after edge k.

    Each newly on gate recovers onto its target with RECOVERY_S, and the gate
    turned off decays with off_tau from where it was.
    """
    time = np.union1d(ngspice_time(stop, 1e-9), np.concatenate((edges - 50e-12, edges + 50e-12)))
    time = time[time <= stop]

    # STATE, 100 ps linear edges
    level = VDD if falling_first else 0.0
    knots, levels = [0.0], [level]
    for edge in edges:
        knots += [edge - 50e-12, edge + 50e-12]
        levels += [level, VDD - level]
        level = VDD - level
    vstate = np.interp(time, knots, levels)

    # gates, STATE low puts gl1 on
    target = ratio * vref
    gates = {"gl1": np.zeros_like(time), "gc1": np.zeros_like(time)}
    on = "gc1" if falling_first else "gl1"
    gates[on][:] = target
    for edge, droop in zip(edges, droops):
        after = time > edge
        turned_on = "gl1" if on == "gc1" else "gc1"
        start = np.interp(edge, time, gates[on])
        gates[on][after] = start * np.exp(-(time[after] - edge) / off_tau)
        recovery = np.exp(-(time[after] - edge - SAMPLE_S) / RECOVERY_S)
        gates[turned_on][after] = target * (1 - droop / 100 * recovery)
        on = turned_on

    columns = {"vstate": vstate, "vref": np.full_like(time, vref), **gates}
    write_wrdata(path, "time", time, columns)


@pytest.mark.parametrize("worst", [1, 8], ids=["early_edge_worst", "late_edge_worst"])
def test_known_droops(tmp_path, run_bench, worst):
    droops = list(DROOPS)
    droops[worst] = 1.6
    print(f"check: droops {droops} %, expect 1.6 % on edge {worst + 1} and 1.1 % on the first")
    toggle_record(tmp_path / "toggle.txt", droops)
    run = run_bench("toggle", tmp_path)
    assert run.code == 0
    assert run.figure("droop_pct") == pytest.approx(1.6, abs=1e-4)
    assert run.figure("droop_first_pct") == pytest.approx(1.1, abs=1e-4)


def test_falling_first(tmp_path, run_bench):
    droops = [1.3, 0.8, 1.0, 0.9, 1.0, 0.9, 1.0, 0.9, 1.0, 0.9]
    print("check: STATE starts high, so edge 1 falls and turns gl1 on, expect 1.3 % first and worst")
    toggle_record(tmp_path / "toggle.txt", droops, falling_first=True)
    run = run_bench("toggle", tmp_path)
    assert run.code == 0
    assert run.figure("droop_pct") == pytest.approx(1.3, abs=1e-4)
    assert run.figure("droop_first_pct") == pytest.approx(1.3, abs=1e-4)


@pytest.mark.parametrize("falling_first", [False, True], ids=["rising_first", "falling_first"])
def test_gate_chosen_by_edge_direction(tmp_path, run_bench, falling_first):
    droops = [6.0, 8.0, 5.0, 6.0, 5.0, 7.0, 5.0, 6.0, 5.0, 6.0]
    print("check: the gate turned off still holds 97.5 % of target at 50 ns, above the on gate; expect 8 %, not 2.5 %")
    toggle_record(tmp_path / "toggle.txt", droops, falling_first=falling_first, off_tau=2e-6)
    run = run_bench("toggle", tmp_path)
    assert run.code == 0
    assert run.figure("droop_pct") == pytest.approx(8.0, abs=1e-4)
    assert run.figure("droop_first_pct") == pytest.approx(6.0, abs=1e-4)


def test_ratio_option_and_vref(tmp_path, run_bench):
    print("check: vref 1.23 and a gate built on --ratio 1.19 give the built droops, the default 7/6 does not")
    toggle_record(tmp_path / "toggle.txt", DROOPS, vref=1.23, ratio=1.19)
    run = run_bench("toggle", tmp_path, "--ratio", "1.19")
    assert run.code == 0
    assert run.figure("droop_pct") == pytest.approx(1.2, abs=1e-4)

    # the gate then sits 2 % above the default target
    expected = 100 * (1 - 1.19 / (7 / 6) * (1 - 0.012))
    run = run_bench("toggle", tmp_path)
    assert run.code == 0
    assert run.figure("droop_pct") == pytest.approx(expected, abs=1e-4)


def test_delay_option(tmp_path, run_bench):
    expected = 1.2 * np.exp(-50e-9 / RECOVERY_S)
    print(f"check: --delay 100e-9 samples 50 ns further into the recovery, expect {expected:.4f} %")
    toggle_record(tmp_path / "toggle.txt", DROOPS)
    run = run_bench("toggle", tmp_path, "--delay", "100e-9")
    assert run.code == 0
    assert run.figure("droop_pct") == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("count", [9, 11])
def test_wrong_edge_count_fails(tmp_path, run_bench, count):
    print(f"check: {count} STATE edges are refused")
    edges = 2e-6 + 1e-6 * np.arange(count)
    toggle_record(tmp_path / "toggle.txt", [1.0] * count, edges=edges, stop=edges[-1] + 1e-6)
    run = run_bench("toggle", tmp_path)
    assert run.code != 0
    assert f"{count} STATE edges found" in run.stderr
    assert run.figures == {}


def test_flat_state_fails(tmp_path, run_bench):
    print("check: a STATE that never moves is refused")
    toggle_record(tmp_path / "toggle.txt", [], edges=np.array([]))
    run = run_bench("toggle", tmp_path)
    assert run.code != 0
    assert "no edges" in run.stderr
    assert run.figures == {}


@pytest.mark.parametrize("tail_ns, passes", [(30, False), (60, True)])
def test_record_must_hold_the_last_sample(tmp_path, run_bench, tail_ns, passes):
    print(f"check: a record ending {tail_ns} ns after the last edge is {'measured' if passes else 'refused'}")
    toggle_record(tmp_path / "toggle.txt", DROOPS, stop=EDGES_S[-1] + tail_ns * 1e-9)
    run = run_bench("toggle", tmp_path)
    if passes:
        assert run.code == 0
        assert run.figure("droop_pct") == pytest.approx(1.2, abs=1e-4)
    else:
        assert run.code != 0
        assert "record ends" in run.stderr
        assert run.figures == {}


def test_zero_vref_fails(tmp_path, run_bench):
    print("check: vref at 0 V leaves no target and is refused")
    toggle_record(tmp_path / "toggle.txt", DROOPS, vref=0.0)
    run = run_bench("toggle", tmp_path)
    assert run.code != 0
    assert "target is not positive" in run.stderr
    assert run.figures == {}


def test_missing_file_fails(tmp_path, run_bench):
    print("check: a run folder without toggle.txt is refused")
    run = run_bench("toggle", tmp_path)
    assert run.code != 0
    assert "not found" in run.stderr
    assert run.figures == {}


def test_garbled_number_fails(tmp_path, run_bench):
    print("check: a garbled number in toggle.txt is refused")
    path = tmp_path / "toggle.txt"
    toggle_record(path, DROOPS)
    lines = path.read_text().splitlines()
    fields = lines[5000].split()
    lines[5000] = lines[5000].replace(fields[3], fields[3][:3] + "#" + fields[3][4:], 1)
    path.write_text("\n".join(lines) + "\n")
    run = run_bench("toggle", tmp_path)
    assert run.code != 0
    assert "not a number" in run.stderr
    assert run.figures == {}


def test_non_finite_value_fails(tmp_path, run_bench):
    print("check: an inf in gc1 is refused")
    path = tmp_path / "toggle.txt"
    toggle_record(path, DROOPS)
    lines = path.read_text().splitlines()
    fields = lines[3000].split()
    fields[4] = "inf"
    lines[3000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    run = run_bench("toggle", tmp_path)
    assert run.code != 0
    assert "not finite" in run.stderr
    assert run.figures == {}


@pytest.mark.parametrize("dropped", ["vstate", "vref", "gl1", "gc1"])
def test_missing_vector_fails(tmp_path, run_bench, dropped):
    print(f"check: toggle.txt without {dropped} is refused")
    path = tmp_path / "toggle.txt"
    toggle_record(path, DROOPS)
    lines = [line.split() for line in path.read_text().splitlines()]
    column = lines[0].index(dropped)
    path.write_text("\n".join(" ".join(fields[:column] + fields[column + 1 :]) for fields in lines) + "\n")
    run = run_bench("toggle", tmp_path)
    assert run.code != 0
    assert f"no column '{dropped}'" in run.stderr
    assert run.figures == {}
