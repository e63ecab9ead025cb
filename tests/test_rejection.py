# Supply rejection measurement tests

import numpy as np
import pytest

from conftest import write_wrdata

STATE_FILES = ("rejection_s0.txt", "rejection_s1.txt")
DC_FILES = ("rejection_s0_dc.txt", "rejection_s1_dc.txt")
GATES = ("gate", "gate")


def log_sweep(start=10e3, stop=300e6):
    """An ac dec 20 sweep with both end points, as ngspice writes it."""
    points = int(20 * np.log10(stop / start)) + 1
    return np.logspace(np.log10(start), np.log10(stop), points)


def band_pass(frequency, gain, centre, quality=0.7):
    """Second-order band-pass whose peak is gain, exactly at centre."""
    s = 1j * frequency / centre
    return gain * (s / quality) / (1 + s / quality + s * s)


def high_pass(frequency, gain, pole):
    s = 1j * frequency / pole
    return gain * s / (1 + s)


def rejection_db(transfer):
    return -20 * np.log10(np.abs(transfer))


def write_dc(folder, state, gate, vref=1.2):
    """Operating point as the deck's print writes it."""
    (folder / DC_FILES[state]).write_text(f"{GATES[state]} = {gate:.6e}\nv(vref) = {vref:.6e}\n")


def write_states(folder, frequency, state0, state1):
    for name, transfer in zip(STATE_FILES, (state0, state1)):
        write_wrdata(folder / name, "frequency", frequency, {"h": transfer})
    for state in (0, 1):
        write_dc(folder, state, 1.4)


def good_case(folder):
    frequency = log_sweep()
    write_states(folder, frequency, band_pass(frequency, 0.01, frequency[30]), band_pass(frequency, 0.008, frequency[40]))


@pytest.mark.parametrize(
    "gains, worse",
    [((0.01, 0.004), 0), ((0.004, 0.01), 1)],
    ids=["state0_worse", "state1_worse"],
)
def test_band_pass_minimum(tmp_path, run_bench, gains, worse):
    frequency = log_sweep()
    centres = (frequency[30], frequency[55])
    print(
        f"check: band-pass peaks {gains} at {centres[0] / 1e3:.1f} and {centres[1] / 1e3:.1f} kHz, "
        f"expect 40 dB at state {worse}'s {centres[worse] / 1e3:.1f} kHz"
    )
    write_states(
        tmp_path, frequency, band_pass(frequency, gains[0], centres[0]), band_pass(frequency, gains[1], centres[1])
    )
    run = run_bench("rejection", tmp_path)
    assert run.code == 0
    assert run.figure("rejection_min_db") == pytest.approx(40.0, abs=1e-3)
    assert run.figure("rejection_min_khz") == pytest.approx(centres[worse] / 1e3, rel=1e-6)


def test_rising_transfer_read_at_the_top_edge(tmp_path, run_bench):
    expected = rejection_db(high_pass(300e6, 0.1, 1e9))
    print(f"check: one pole at 1 GHz swept to 1 GHz, expect {expected:.3f} dB at 300 MHz, not beyond it")
    frequency = log_sweep(1e3, 1e9)
    transfer = high_pass(frequency, 0.1, 1e9)
    write_states(tmp_path, frequency, transfer, transfer / 2)
    run = run_bench("rejection", tmp_path)
    assert run.code == 0
    assert run.figure("rejection_min_db") == pytest.approx(expected, abs=0.01)
    assert run.figure("rejection_min_khz") == pytest.approx(300e3, rel=1e-9)


def test_resonance_below_the_band_is_left_out(tmp_path, run_bench):
    expected = rejection_db(band_pass(10e3, 0.1, 3e3, quality=5))
    print(f"check: a 20 dB resonance at 3 kHz, swept from 1 kHz, expect {expected:.3f} dB at 10 kHz")
    frequency = log_sweep(1e3, 1e9)
    transfer = band_pass(frequency, 0.1, 3e3, quality=5)
    write_states(tmp_path, frequency, transfer / 2, transfer)
    run = run_bench("rejection", tmp_path)
    assert run.code == 0
    assert expected > 40
    assert run.figure("rejection_min_db") == pytest.approx(expected, abs=1e-3)
    assert run.figure("rejection_min_khz") == pytest.approx(10.0, rel=1e-9)


@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("start, stop", [(20e3, 300e6), (10e3, 200e6), (10e3, 299.99e6)], ids=["late", "short", "hair_short"])
def test_sweep_not_covering_the_band_fails(tmp_path, run_bench, state, start, stop):
    print(f"check: state {state} swept from {start / 1e3:g} kHz to {stop / 1e6:g} MHz is refused")
    good_case(tmp_path)
    frequency = log_sweep(start, stop)
    write_wrdata(tmp_path / STATE_FILES[state], "frequency", frequency, {"h": band_pass(frequency, 0.01, 1e6)})
    run = run_bench("rejection", tmp_path)
    assert run.code != 0
    assert "does not cover" in run.stderr
    assert run.figures == {}


@pytest.mark.parametrize("state", [0, 1])
def test_zero_transfer_fails(tmp_path, run_bench, state):
    print(f"check: state {state} with a transfer of exactly zero at one point is refused")
    frequency = log_sweep()
    transfer = band_pass(frequency, 0.01, 1e6)
    transfer[20] = 0
    good_case(tmp_path)
    write_wrdata(tmp_path / STATE_FILES[state], "frequency", frequency, {"h": transfer})
    run = run_bench("rejection", tmp_path)
    assert run.code != 0
    assert "zero" in run.stderr
    assert run.figures == {}


@pytest.mark.parametrize("state", [0, 1])
def test_missing_state_file_fails(tmp_path, run_bench, state):
    print(f"check: without {STATE_FILES[state]} the bench is refused")
    good_case(tmp_path)
    (tmp_path / STATE_FILES[state]).unlink()
    run = run_bench("rejection", tmp_path)
    assert run.code != 0
    assert "not found" in run.stderr
    assert run.figures == {}


@pytest.mark.parametrize("state", [0, 1])
def test_garbled_number_fails(tmp_path, run_bench, state):
    print(f"check: a garbled number in {STATE_FILES[state]} is refused")
    good_case(tmp_path)
    path = tmp_path / STATE_FILES[state]
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e-0", "x-0", 1)
    path.write_text("\n".join(lines) + "\n")
    run = run_bench("rejection", tmp_path)
    assert run.code != 0
    assert "not a number" in run.stderr
    assert run.figures == {}


@pytest.mark.parametrize("state", [0, 1])
def test_non_finite_value_fails(tmp_path, run_bench, state):
    print(f"check: a nan in {STATE_FILES[state]} is refused")
    frequency = log_sweep()
    transfer = band_pass(frequency, 0.01, 1e6)
    transfer[45] = complex(np.nan, 0)
    good_case(tmp_path)
    write_wrdata(tmp_path / STATE_FILES[state], "frequency", frequency, {"h": transfer})
    run = run_bench("rejection", tmp_path)
    assert run.code != 0
    assert "not finite" in run.stderr
    assert run.figures == {}


@pytest.mark.parametrize(
    "columns, message",
    [({"gl1": 0.01 + 0j}, "no column 'h'"), ({"h": 0.01}, "not complex")],
    ids=["other_vector", "real_vector"],
)
def test_file_without_the_transfer_fails(tmp_path, run_bench, columns, message):
    name, value = next(iter(columns.items()))
    print(f"check: a state 1 file holding only {'complex' if isinstance(value, complex) else 'real'} '{name}' is refused")
    frequency = log_sweep()
    good_case(tmp_path)
    write_wrdata(tmp_path / STATE_FILES[1], "frequency", frequency, {name: np.full(len(frequency), value)})
    run = run_bench("rejection", tmp_path)
    assert run.code != 0
    assert message in run.stderr
    assert run.figures == {}


# operating point of the on-gates

@pytest.mark.parametrize("state", [0, 1])
def test_gate_error_is_the_worse_state(tmp_path, run_bench, state):
    print(f"check: state {state}'s on-gate 1 % low and the other 0.5 % high, expect 1 %")
    good_case(tmp_path)
    write_dc(tmp_path, state, 1.4 * 0.99)
    write_dc(tmp_path, 1 - state, 1.4 * 1.005)
    run = run_bench("rejection", tmp_path)
    assert run.code == 0
    assert run.figure("gate_error_pct") == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("state, gate", [(0, 0.0), (1, 0.0), (0, 1.62), (1, 1.5)],
                         ids=["low_s0", "low_s1", "high_s0", "high_s1"])
def test_latched_regulator_fails(tmp_path, run_bench, state, gate):
    print(f"check: state {state}'s on-gate at {gate} V, a latched regulator, is refused")
    good_case(tmp_path)
    write_dc(tmp_path, state, gate)
    run = run_bench("rejection", tmp_path)
    assert run.code != 0
    assert "does not regulate" in run.stderr


def test_gate_error_uses_the_ratio_and_vref(tmp_path, run_bench):
    print("check: on-gates at 1.2 V with vref 1.17 V are 12.1 % off 7/6 vref and 2.6 % off 120/117 of vref")
    good_case(tmp_path)
    for state in (0, 1):
        write_dc(tmp_path, state, 1.2, vref=1.17)
    assert run_bench("rejection", tmp_path).code != 0
    run = run_bench("rejection", tmp_path, "--ratio", "120/117", "--tolerance-pct", "0.1")
    assert run.code == 0
    assert run.figure("gate_error_pct") == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("state", [0, 1])
def test_missing_operating_point_fails(tmp_path, run_bench, state):
    print(f"check: state {state} without its operating point file is refused")
    good_case(tmp_path)
    (tmp_path / DC_FILES[state]).unlink()
    assert run_bench("rejection", tmp_path).code != 0


@pytest.mark.parametrize("text", ["gate = 1.4x\nv(vref) = 1.2\n", "v(vref) = 1.2\n",
                                  "gate = nan\nv(vref) = 1.2\n", "gl1 is 1.4 V\nv(vref) = 1.2\n"],
                         ids=["garbled_number", "no_gate_line", "not_finite", "unparsed_line"])
def test_garbled_operating_point_fails(tmp_path, run_bench, text):
    print(f"check: an operating point file reading {text!r} is refused")
    good_case(tmp_path)
    (tmp_path / DC_FILES[0]).write_text(text)
    assert run_bench("rejection", tmp_path).code != 0
