# S-parameter measurement tests

import numpy as np
import pytest

from conftest import Z0_OHM, lattice_s, sweep_hz, write_sparam_files

BAND = (sweep_hz() >= 0.5e9 - 1) & (sweep_hz() <= 4e9 + 1)


def arms(frequency, l_henry=11.3e-9, c_farad=1.13e-12, r_ohm=0.0):
    omega = 2 * np.pi * frequency
    return r_ohm + 1j * omega * l_henry, 1 / (1j * omega * c_farad)


def lattice_s21(za, zb):
    return Z0_OHM * (zb - za) / ((Z0_OHM + za) * (Z0_OHM + zb))


def lattice_s11(za, zb):
    return (za * zb - Z0_OHM**2) / ((Z0_OHM + za) * (Z0_OHM + zb))


def db(values):
    return 20 * np.log10(np.abs(values))


def rotate_transmission(s, degrees):
    rotated = s.copy()
    turn = np.exp(1j * np.radians(degrees))
    rotated[:, 1, 0] *= turn
    rotated[:, 0, 1] *= turn
    return rotated


def test_lattice_formulas_agree_with_scikit_rf():
    print("check: closed-form lattice S11 and S21 against scikit-rf's conversion from Z")
    frequency = sweep_hz()
    za, zb = arms(frequency, c_farad=1.7e-12, r_ohm=3.0)
    s = lattice_s(frequency, za, zb)
    assert np.allclose(s[:, 0, 0], lattice_s11(za, zb), atol=1e-12)
    assert np.allclose(s[:, 1, 0], lattice_s21(za, zb), atol=1e-12)
    assert np.allclose(lattice_s(frequency, zb, za)[:, 1, 0], -s[:, 1, 0], atol=1e-12)


def test_matched_all_pass_lattice(tmp_path, run_bench):
    print("check: matched lossless lattice gives exactly 180 deg, 0 dB loss, no reflection")
    frequency = sweep_hz()
    za, zb = arms(frequency)
    write_sparam_files(tmp_path, frequency, lattice_s(frequency, za, zb), lattice_s(frequency, zb, za))
    run = run_bench("sparam", tmp_path)

    assert run.code == 0
    assert run.figures["phase_diff_deg"] == pytest.approx([180.0, 180.0], abs=1e-3)
    assert run.figure("insertion_loss_db") == pytest.approx(0.0, abs=1e-4)
    assert run.figure("imbalance_db") == pytest.approx(0.0, abs=1e-4)
    assert run.figure("match_db") < -140

    index = int(np.argmin(np.abs(frequency - 2.4e9)))
    reference = np.degrees(np.angle(lattice_s21(za[index], zb[index])))
    assert run.figure("s21_phase_ref_deg_2g4") == pytest.approx(reference, abs=1e-3)


def test_matched_lossy_lattice(tmp_path, run_bench):
    print("check: lattice with Za Zb = Z0^2 and 8 ohm in the series arm, loss from (Z0 - Za)/(Z0 + Za)")
    frequency = sweep_hz()
    za, _ = arms(frequency, r_ohm=8.0)
    zb = Z0_OHM**2 / za
    write_sparam_files(tmp_path, frequency, lattice_s(frequency, za, zb), lattice_s(frequency, zb, za))
    run = run_bench("sparam", tmp_path)

    all_pass = (Z0_OHM - za) / (Z0_OHM + za)
    loss = -db(all_pass)
    assert run.code == 0
    assert loss[BAND].max() > 0.5
    assert run.figure("insertion_loss_db") == pytest.approx(loss[BAND].max(), abs=1e-3)
    assert run.figure("insertion_loss_db_4g") == pytest.approx(loss[np.argmin(abs(frequency - 4e9))], abs=1e-3)
    assert run.figures["phase_diff_deg"] == pytest.approx([180.0, 180.0], abs=1e-3)
    assert run.figure("match_db") < -140


def test_mismatched_lattice(tmp_path, run_bench):
    print("check: cross arm C 50 % high, match and loss from the closed-form lattice")
    frequency = sweep_hz()
    za, zb = arms(frequency, c_farad=1.5 * 1.13e-12)
    write_sparam_files(tmp_path, frequency, lattice_s(frequency, za, zb), lattice_s(frequency, zb, za))
    run = run_bench("sparam", tmp_path)

    match = db(lattice_s11(za, zb))[BAND].max()
    loss = -db(lattice_s21(za, zb))
    spot = int(np.argmin(np.abs(frequency - 2.4e9)))
    print(f"    expected match {match:.3f} dB, loss {loss[BAND].max():.3f} dB")
    assert run.code == 0
    assert -30 < match < -6
    assert run.figure("match_db") == pytest.approx(match, abs=0.01)
    assert run.figure("insertion_loss_db") == pytest.approx(loss[BAND].max(), abs=0.01)
    assert run.figure("insertion_loss_db_2g4") == pytest.approx(loss[spot], abs=0.01)
    assert run.figures["phase_diff_deg"] == pytest.approx([180.0, 180.0], abs=1e-3)


@pytest.mark.parametrize("offset", [0.0, -1.0, 1.0])
@pytest.mark.parametrize("exchanged", [False, True])
def test_phase_difference_wraps_at_180(tmp_path, run_bench, offset, exchanged):
    expected = 180.0 - offset if exchanged else 180.0 + offset
    print(f"check: state 1 rotated by {offset:+g} deg, states exchanged {exchanged}, expect {expected:g} deg")
    frequency = sweep_hz()
    za, zb = arms(frequency)
    states = [lattice_s(frequency, za, zb), rotate_transmission(lattice_s(frequency, zb, za), offset)]
    if exchanged:
        states.reverse()
    write_sparam_files(tmp_path, frequency, *states)
    run = run_bench("sparam", tmp_path)

    assert run.code == 0
    assert run.figures["phase_diff_deg"] == pytest.approx([expected, expected], abs=1e-3)


@pytest.mark.parametrize("exchanged", [False, True])
def test_phase_difference_spread_179_to_181(tmp_path, run_bench, exchanged):
    print(f"check: phase difference sweeping 179 to 181 deg over the band, exchanged {exchanged}")
    frequency = sweep_hz()
    za, zb = arms(frequency)
    offset = np.interp(frequency, [0.5e9, 4e9], [-1.0, 1.0])
    states = [lattice_s(frequency, za, zb), lattice_s(frequency, zb, za)]
    states[1][:, 1, 0] *= np.exp(1j * np.radians(offset))
    states[1][:, 0, 1] *= np.exp(1j * np.radians(offset))
    if exchanged:
        states.reverse()
    write_sparam_files(tmp_path, frequency, *states)
    run = run_bench("sparam", tmp_path)

    assert run.code == 0
    assert run.figures["phase_diff_deg"] == pytest.approx([179.0, 181.0], abs=1e-3)


def shunt_resistor_s(frequency, r_ohm):
    abcd = np.zeros((len(frequency), 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 1, 0] = 1 / r_ohm
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    denominator = a + b / Z0_OHM + c * Z0_OHM + d
    s = np.empty_like(abcd)
    s[:, 0, 0] = (a + b / Z0_OHM - c * Z0_OHM - d) / denominator
    s[:, 1, 1] = (-a + b / Z0_OHM - c * Z0_OHM + d) / denominator
    s[:, 0, 1] = 2 * (a * d - b * c) / denominator
    s[:, 1, 0] = 2 / denominator
    return s


def cascade(first, second):
    """Two two-ports in cascade, port 2 of first to port 1 of second."""
    loop = 1 - first[:, 1, 1] * second[:, 0, 0]
    s = np.empty_like(first)
    s[:, 0, 0] = first[:, 0, 0] + first[:, 0, 1] * first[:, 1, 0] * second[:, 0, 0] / loop
    s[:, 1, 1] = second[:, 1, 1] + second[:, 0, 1] * second[:, 1, 0] * first[:, 1, 1] / loop
    s[:, 1, 0] = first[:, 1, 0] * second[:, 1, 0] / loop
    s[:, 0, 1] = first[:, 0, 1] * second[:, 0, 1] / loop
    return s


@pytest.mark.parametrize("worse_port", [1, 2])
def test_match_reports_the_worse_port(tmp_path, run_bench, worse_port):
    print(f"check: 150 ohm shunt on port {worse_port} of a lossy lattice, match_db is that port's reflection")
    frequency = sweep_hz()
    za, _ = arms(frequency, l_henry=2e-9, r_ohm=50.0)
    zb = Z0_OHM**2 / za
    shunt = shunt_resistor_s(frequency, 150.0)
    states = []
    for series, cross in ((za, zb), (zb, za)):
        core = lattice_s(frequency, series, cross)
        states.append(cascade(shunt, core) if worse_port == 1 else cascade(core, shunt))
    write_sparam_files(tmp_path, frequency, *states)
    run = run_bench("sparam", tmp_path)

    worse = max(db(s[:, worse_port - 1, worse_port - 1])[BAND].max() for s in states)
    better = max(db(s[:, 2 - worse_port, 2 - worse_port])[BAND].max() for s in states)
    print(f"    expected {worse:.3f} dB, other port {better:.3f} dB")
    assert worse > better + 3
    assert run.code == 0
    assert run.figure("match_db") == pytest.approx(worse, abs=0.01)


@pytest.mark.parametrize("lossy_state", [0, 1])
def test_unequal_state_losses(tmp_path, run_bench, lossy_state):
    print(f"check: state {lossy_state} transmits 0.8 of the other, loss and imbalance follow it")
    frequency = sweep_hz()
    za, zb = arms(frequency)
    states = [lattice_s(frequency, za, zb), lattice_s(frequency, zb, za)]
    states[lossy_state][:, 1, 0] *= 0.8
    states[lossy_state][:, 0, 1] *= 0.8
    write_sparam_files(tmp_path, frequency, *states)
    run = run_bench("sparam", tmp_path)

    assert run.code == 0
    assert run.figure("insertion_loss_db") == pytest.approx(-db(0.8), abs=1e-3)
    assert run.figure("imbalance_db") == pytest.approx(-db(0.8), abs=1e-3)
    assert run.figures["phase_diff_deg"] == pytest.approx([180.0, 180.0], abs=1e-3)


@pytest.mark.parametrize("direction", ["s21", "s12"])
def test_loss_takes_the_worse_direction(tmp_path, run_bench, direction):
    print(f"check: {direction} of state 0 at 0.7, insertion loss is -20 log10(0.7)")
    frequency = sweep_hz()
    za, zb = arms(frequency)
    states = [lattice_s(frequency, za, zb), lattice_s(frequency, zb, za)]
    if direction == "s21":
        states[0][:, 1, 0] *= 0.7
    else:
        states[0][:, 0, 1] *= 0.7
    write_sparam_files(tmp_path, frequency, *states)
    run = run_bench("sparam", tmp_path)

    assert run.code == 0
    assert run.figure("insertion_loss_db") == pytest.approx(-db(0.7), abs=1e-3)


def scale_direction(s, direction, factor):
    row, column = {"s21": (1, 0), "s12": (0, 1)}[direction]
    s[:, row, column] *= factor


@pytest.mark.parametrize("worse", ["s21", "s12"])
def test_non_reciprocal_lattice(tmp_path, run_bench, worse):
    other = "s12" if worse == "s21" else "s21"
    print(f"check: {worse} of state 1 at 0.9 and +2 deg, {other} of state 0 at 0.97 and +0.5 deg, "
          "expect 179.5 to 182 deg and the loss and imbalance of 0.9")
    frequency = sweep_hz()
    za, zb = arms(frequency)
    states = [lattice_s(frequency, za, zb), lattice_s(frequency, zb, za)]
    scale_direction(states[1], worse, 0.9 * np.exp(1j * np.radians(2.0)))
    scale_direction(states[0], other, 0.97 * np.exp(1j * np.radians(0.5)))
    write_sparam_files(tmp_path, frequency, *states)
    run = run_bench("sparam", tmp_path)

    # band figures, the phase extremes from opposite directions
    assert run.code == 0
    assert run.figures["phase_diff_deg"] == pytest.approx([179.5, 182.0], abs=1e-3)
    assert run.figure("insertion_loss_db") == pytest.approx(-db(0.9), abs=1e-3)
    assert run.figure("imbalance_db") == pytest.approx(-db(0.9), abs=1e-3)
    assert run.figure("match_db") < -140

    # spot figures, the reference phase from S21 alone
    spot = int(np.argmin(np.abs(frequency - 2.4e9)))
    reference = np.degrees(np.angle(lattice_s21(za[spot], zb[spot])))
    if other == "s21":
        reference += 0.5
    assert run.figure("s21_phase_ref_deg_2g4") == pytest.approx(reference, abs=1e-3)
    assert run.figure("insertion_loss_db_2g4") == pytest.approx(-db(0.9), abs=1e-3)
    assert run.figure("insertion_loss_db_4g") == pytest.approx(-db(0.9), abs=1e-3)


def test_sweep_without_band_edge_fails(tmp_path, run_bench):
    print("check: a sweep with no point at 0.5 GHz is refused")
    frequency = np.linspace(0.1e9, 6e9, 118)
    za, zb = arms(frequency)
    write_sparam_files(tmp_path, frequency, lattice_s(frequency, za, zb), lattice_s(frequency, zb, za))
    run = run_bench("sparam", tmp_path)
    assert run.code != 0
    assert "0.5 GHz" in run.stderr


def test_ports_with_different_sweeps_fail(tmp_path, run_bench):
    print("check: port 2 swept on other frequencies than port 1 is refused")
    frequency = sweep_hz()
    za, zb = arms(frequency)
    write_sparam_files(tmp_path, frequency, lattice_s(frequency, za, zb), lattice_s(frequency, zb, za))
    text = (tmp_path / "sparam_s1_p2.txt").read_text().replace("2.00000000e+09", "2.01000000e+09")
    (tmp_path / "sparam_s1_p2.txt").write_text(text)
    run = run_bench("sparam", tmp_path)
    assert run.code != 0
