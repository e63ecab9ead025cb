"""Lattice model: known answers, fits, spur and bad inputs."""

from dataclasses import replace

import numpy as np
import pytest

from bit180model import bench, fit, lattice, spur
from bit180model.errors import ModelError
from bit180meas.errors import MeasurementError

FREQUENCY = np.linspace(0.5e9, 4e9, 36)

# Known elements, away from the fit's starting point
KNOWN_ARM = lattice.Arm(ron=18.5, coff=47e-15, c_mim=1.55e-12, c_a=72e-15, c_b=41e-15)
KNOWN = lattice.Lattice.symmetric(KNOWN_ARM, c_p_in=123e-15, c_p_out=66e-15)


def bare_lattice(ron=16.0, coff=60e-15, c_mim=1.7e-12):
    """No shunt elements and no leads, so every arm is a two-terminal impedance."""
    arm = lattice.Arm(ron=ron, coff=coff, c_mim=c_mim, c_a=0.0, c_b=0.0)
    return lattice.Lattice.symmetric(arm, c_p_in=0.0, c_p_out=0.0, lead=0.0)


def arm_impedances(model, frequency):
    """Impedance of an arm with its L path selected and with its C path selected."""
    arm = model.arms[0]
    omega = 2 * np.pi * frequency
    inductor = lattice.inductor_impedance(frequency)
    off, mim = 1 / (1j * omega * arm.coff), 1 / (1j * omega * arm.c_mim)
    selected_l = 1 / (1 / (arm.ron + inductor) + 1 / (off + mim))
    selected_c = 1 / (1 / (arm.ron + mim) + 1 / (off + inductor))
    return selected_l, selected_c


# closed-form ideal lattice

@pytest.mark.parametrize("state", [0, 1])
def test_ideal_lattice_matches_closed_form(state):
    model = bare_lattice()
    selected_l, selected_c = arm_impedances(model, FREQUENCY)
    series, cross = (selected_l, selected_c) if state == 0 else (selected_c, selected_l)
    s21, s11 = lattice.ideal_lattice_s(series, cross)
    s = lattice.differential_s(model, FREQUENCY, state)
    print(f"state {state}: S21 at 2.4 GHz {s[19, 1, 0]:.5f}, closed form {s21[19]:.5f}")
    assert np.allclose(s[:, 1, 0], s21, rtol=0, atol=1e-9)
    assert np.allclose(s[:, 0, 0], s11, rtol=0, atol=1e-9)
    assert np.allclose(s[:, 0, 1], s21, rtol=0, atol=1e-9)
    assert np.allclose(s[:, 1, 1], s11, rtol=0, atol=1e-9)


def test_states_differ_by_exactly_180_degrees():
    s0 = lattice.differential_s(KNOWN, FREQUENCY, 0)[:, 1, 0]
    s1 = lattice.differential_s(KNOWN, FREQUENCY, 1)[:, 1, 0]
    difference = np.degrees(np.angle(s1 / s0)) % 360
    print(f"phase difference {difference.min():.6f} to {difference.max():.6f} deg")
    assert np.allclose(difference, 180, atol=1e-6)


def test_mismatched_arm_moves_the_phase_difference():
    arms = list(KNOWN.arms)
    arms[2] = replace(arms[2], c_mim=arms[2].c_mim * 1.05)
    model = replace(KNOWN, arms=tuple(arms))
    s0 = lattice.differential_s(model, [2.4e9], 0)[0, 1, 0]
    s1 = lattice.differential_s(model, [2.4e9], 1)[0, 1, 0]
    difference = np.degrees(np.angle(s1 / s0)) % 360
    print(f"5 % more C in one cross arm: {difference:.3f} deg")
    assert 0.1 < abs(difference - 180) < 5


def test_inductance_falls_across_the_band():
    inductance = lattice.inductor_impedance(np.array([0.5e9, 4e9])).imag / (2 * np.pi * np.array([0.5e9, 4e9]))
    print(f"L = {inductance[0] * 1e9:.2f} nH at 0.5 GHz, {inductance[1] * 1e9:.2f} nH at 4 GHz")
    assert inductance[0] == pytest.approx(12.04e-9, rel=2e-3)
    assert inductance[1] == pytest.approx(10.56e-9, rel=2e-3)


def test_inductor_q_scales_its_resistance():
    z10 = lattice.inductor_impedance(FREQUENCY)
    z5 = lattice.inductor_impedance(FREQUENCY, q=5)
    assert np.allclose(z5.imag, z10.imag)
    assert np.allclose(z5.real, 2 * z10.real)


# fits

def test_symmetric_fit_recovers_known_elements():
    measured = {state: lattice.single_ended_s(KNOWN, FREQUENCY, state) for state in (0, 1)}
    fitted, error = fit.fit_symmetric(FREQUENCY, measured)
    print(f"worst S error {error:.2e}")
    for name in fit.ARM_ELEMENTS:
        known, found = getattr(KNOWN_ARM, name), getattr(fitted.arms[0], name)
        print(f"{name}: known {known:.4g}, fitted {found:.4g}")
        assert found == pytest.approx(known, rel=0.02)
    assert fitted.c_p_in == pytest.approx(KNOWN.c_p_in, rel=0.02)
    assert fitted.c_p_out == pytest.approx(KNOWN.c_p_out, rel=0.02)


def test_per_arm_fit_recovers_unequal_arms():
    arms = (KNOWN_ARM, replace(KNOWN_ARM, ron=20.0), replace(KNOWN_ARM, c_mim=1.6e-12),
            replace(KNOWN_ARM, coff=52e-15))
    known = replace(KNOWN, arms=arms)
    measured = {state: lattice.single_ended_s(known, FREQUENCY, state) for state in (0, 1)}
    start, _ = fit.fit_symmetric(FREQUENCY, measured)
    fitted, error = fit.fit_per_arm(FREQUENCY, measured, start)
    print(f"worst S error {error:.2e}")
    for index, (expected, found) in enumerate(zip(arms, fitted.arms)):
        for name in ("ron", "coff", "c_mim"):
            print(f"arm {index + 1} {name}: known {getattr(expected, name):.4g}, fitted {getattr(found, name):.4g}")
            assert getattr(found, name) == pytest.approx(getattr(expected, name), rel=0.02)


def test_on_resistance_fit_follows_a_small_change():
    moved = KNOWN.with_arms(ron=KNOWN_ARM.ron * 1.01)
    found = fit.fit_on_resistance(FREQUENCY, lattice.single_ended_s(moved, FREQUENCY, 0), KNOWN)
    print(f"Ron moved 1 %: fitted {found:.5f} ohm")
    assert found == pytest.approx(KNOWN_ARM.ron * 1.01, rel=1e-4)


# spur

def closed_form_spur(ron_slope, transfer, amplitude):
    """Spur of a bare lattice from the closed form, by a difference in Ron."""
    def s21(ron):
        selected_l, selected_c = arm_impedances(bare_lattice(ron=ron), np.array([2.4e9]))
        return lattice.ideal_lattice_s(selected_l, selected_c)[0][0]

    step = 1e-3
    slope = (s21(16.0 + ron_slope * step) - s21(16.0 - ron_slope * step)) / (2 * step)
    return 20 * np.log10(abs(slope) * abs(transfer) * amplitude / 2 / abs(s21(16.0)))


@pytest.mark.parametrize("transfer", [0.01, 0.1j, 0.5])
def test_spur_from_known_sensitivity_and_transfer(transfer):
    expected = closed_form_spur(-25.0, transfer, 0.05)
    found = spur.spur_dbc(bare_lattice(), 2.4e9, 0, -25.0, transfer)
    print(f"|H| = {abs(transfer)}: spur {found:.3f} dBc, closed form {expected:.3f} dBc")
    assert found == pytest.approx(expected, abs=0.05)


def test_spur_doubles_with_the_slope_and_the_ripple():
    base = spur.spur_dbc(KNOWN, 2.4e9, 0, -25.0, 0.01)
    twice_slope = spur.spur_dbc(KNOWN, 2.4e9, 0, -50.0, 0.01)
    twice_ripple = spur.spur_dbc(KNOWN, 2.4e9, 0, -25.0, 0.01, amplitude=0.1)
    print(f"spur {base:.2f}, twice the slope {twice_slope:.2f}, twice the ripple {twice_ripple:.2f} dBc")
    assert twice_slope - base == pytest.approx(20 * np.log10(2), abs=0.01)
    assert twice_ripple - base == pytest.approx(20 * np.log10(2), abs=0.01)


def ripple_sweeps(shape):
    """The model bench's two supply sweeps of a transfer shape, merged as the bench merges them."""
    sweep = np.logspace(4, 9, 101)
    spot = np.linspace(10e6, 300e6, 30)
    merged = bench.transfer_record(spot, shape(spot), sweep, shape(sweep))
    return np.array(merged["frequency"]), np.array(merged["real"]) + 1j * np.array(merged["imag"])


def bump(frequency, centre, height):
    """A peak of the given height at centre, a tenth of a neper wide in frequency."""
    return height / (1 + (np.log(frequency / centre) / 0.1) ** 2)


def peaked_transfer(peaks):
    """A flat 2 mV/V floor with a peak at each (centre, height), turned in phase with frequency."""
    def shape(frequency):
        magnitude = 0.002 + sum(bump(frequency, centre, height) for centre, height in peaks)
        return magnitude * np.exp(-1j * frequency / 50e6)
    return shape


def test_worst_spur_is_the_spur_at_the_peak():
    centre = 10 ** 5.3
    frequency, transfer = ripple_sweeps(peaked_transfer([(centre, 0.05)]))
    print(f"check: a 0.052 V/V peak at {centre / 1e3:.2f} kHz gives the worst spur there")
    worst, worst_hz = spur.worst_spur(bare_lattice(), 2.4e9, 0, -25.0, frequency, transfer, 10e3, 300e6)
    at_peak = spur.spur_dbc(bare_lattice(), 2.4e9, 0, -25.0, 0.052)
    expected = closed_form_spur(-25.0, 0.052, 0.05)
    print(f"worst {worst:.3f} dBc at {worst_hz / 1e3:.2f} kHz, spur_dbc at the peak {at_peak:.3f} dBc, "
          f"closed form {expected:.3f} dBc")
    assert worst_hz == pytest.approx(centre, rel=1e-9)
    assert worst == pytest.approx(at_peak, abs=0.01)
    assert worst == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("low_height, high_height", [(0.05, 0.03), (0.03, 0.05)])
def test_worst_spur_picks_the_higher_peak(low_height, high_height):
    low_centre, high_centre = 10 ** 4.5, 250e6
    frequency, transfer = ripple_sweeps(peaked_transfer([(low_centre, low_height), (high_centre, high_height)]))
    centre, height = (low_centre, low_height) if low_height > high_height else (high_centre, high_height)
    print(f"check: peaks of {low_height} V/V at {low_centre / 1e3:.2f} kHz and {high_height} V/V at "
          f"{high_centre / 1e6:g} MHz, the worst at {centre / 1e3:.2f} kHz")
    worst, worst_hz = spur.worst_spur(KNOWN, 2.4e9, 0, -25.0, frequency, transfer, 10e3, 300e6)
    expected = spur.spur_dbc(KNOWN, 2.4e9, 0, -25.0, 0.002 + height)
    print(f"worst {worst:.3f} dBc at {worst_hz / 1e3:.2f} kHz, expected {expected:.3f} dBc")
    assert worst_hz == pytest.approx(centre, rel=1e-9)
    assert worst == pytest.approx(expected, abs=0.01)


def test_worst_spur_leaves_out_points_beyond_the_band():
    frequency = np.array([9.9e3, 10e3, 100e3, 1e6, 300e6, 301e6])
    transfer = np.array([1.0, 0.01, 0.02, 0.01, 0.03j, 1.0])
    print("check: 1 V/V at 9.9 kHz and at 301 MHz is left out, 0.03 V/V at 300 MHz is the worst")
    worst, worst_hz = spur.worst_spur(KNOWN, 2.4e9, 0, -25.0, frequency, transfer, 10e3, 300e6)
    print(f"worst {worst:.3f} dBc at {worst_hz / 1e3:g} kHz")
    assert worst_hz == 300e6
    assert worst == pytest.approx(spur.spur_dbc(KNOWN, 2.4e9, 0, -25.0, 0.03), abs=0.01)


def test_worst_spur_takes_the_band_ends_within_1_ppm():
    frequency = np.array([10e3 * (1 + 5e-7), 1e6, 300e6 * (1 - 5e-7)])
    print("check: a sweep from 10 kHz to 300 MHz, each end 0.5 ppm inside, covers the band")
    worst, worst_hz = spur.worst_spur(KNOWN, 2.4e9, 0, -25.0, frequency, np.array([0.02, 0.01, 0.01]), 10e3, 300e6)
    assert worst_hz == frequency[0]


def test_rejection_is_the_inverse_transfer():
    assert spur.rejection_db(0.01) == pytest.approx(40.0)
    assert spur.rejection_db(-0.1j) == pytest.approx(20.0)


# bad inputs

def test_lattice_needs_four_arms():
    with pytest.raises(ModelError, match="4 arms"):
        lattice.Lattice(arms=(KNOWN_ARM,) * 3, c_p_in=0, c_p_out=0)


@pytest.mark.parametrize("value", [-1e-15, float("nan"), float("inf")])
def test_lattice_rejects_a_bad_element(value):
    with pytest.raises(ModelError, match="not a finite"):
        lattice.Lattice.symmetric(replace(KNOWN_ARM, c_b=value), c_p_in=0, c_p_out=0)


def test_state_must_be_0_or_1():
    with pytest.raises(ModelError, match="state"):
        lattice.differential_s(KNOWN, FREQUENCY, 2)


def test_fit_rejects_a_wrong_shape():
    measured = {0: np.zeros((len(FREQUENCY), 2, 2)), 1: np.zeros((len(FREQUENCY), 4, 4))}
    with pytest.raises(ModelError, match="shape"):
        fit.fit_symmetric(FREQUENCY, measured)


def test_fit_rejects_a_value_that_is_not_finite():
    s = lattice.single_ended_s(KNOWN, FREQUENCY, 0)
    s[3, 1, 2] = np.nan
    with pytest.raises(ModelError, match="not finite"):
        fit.fit_symmetric(FREQUENCY, {0: s, 1: s})


def test_rejection_of_zero_transfer_fails():
    with pytest.raises(ModelError, match="non-zero"):
        spur.rejection_db(0.0)


@pytest.mark.parametrize("low, high", [(10e3 * (1 + 2e-6), 300e6), (20e3, 1e9), (10e3, 300e6 * (1 - 2e-6)),
                                       (10e3, 290e6)])
def test_worst_spur_of_a_short_sweep_fails(low, high):
    frequency = np.geomspace(low, high, 41)
    print(f"check: a transfer from {low / 1e3:.8g} kHz to {high / 1e6:.8g} MHz is refused")
    with pytest.raises(ModelError, match="starts at|ends at"):
        spur.worst_spur(KNOWN, 2.4e9, 0, -25.0, frequency, np.full(41, 0.01), 10e3, 300e6)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), complex(0, float("nan"))])
def test_worst_spur_of_a_transfer_that_is_not_finite_fails(value):
    frequency, transfer = ripple_sweeps(peaked_transfer([(1e6, 0.05)]))
    transfer[20] = value
    print(f"check: a transfer of {value} at {frequency[20] / 1e3:g} kHz is refused")
    with pytest.raises(ModelError, match="not finite"):
        spur.worst_spur(KNOWN, 2.4e9, 0, -25.0, frequency, transfer, 10e3, 300e6)


def test_worst_spur_of_mismatched_arrays_fails():
    print("check: 3 frequencies against 2 transfer points are refused")
    with pytest.raises(ModelError, match="shape"):
        spur.worst_spur(KNOWN, 2.4e9, 0, -25.0, [10e3, 1e6, 300e6], [0.01, 0.01], 10e3, 300e6)


def test_block_file_missing_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        bench.read_four_port(tmp_path, "s0")


@pytest.mark.parametrize("text", ["", "v(xdut.vreg) = 1.4x\n", "v(xdut.vreg) = 9.0\n", "vreg = 1.4\n"])
def test_garbled_vreg_fails(tmp_path, text):
    (tmp_path / "vreg.txt").write_text(text)
    with pytest.raises(ModelError):
        bench.read_vreg(tmp_path)


def test_vreg_is_read(tmp_path):
    (tmp_path / "vreg.txt").write_text("v(xdut.vreg) = 1.401234e+00\n")
    assert bench.read_vreg(tmp_path) == pytest.approx(1.401234)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_deck_with_an_unknown_field_fails(tmp_path):
    with pytest.raises(ModelError, match="no value"):
        bench.write_deck("core.sp", tmp_path, {"HEADER": "h", "NETLIST": "n", "ROOT": "r"})


def test_transfer_sweeps_merge_without_repeats():
    merged = bench.transfer_record(np.array([1e7, 2e7]), np.array([5, 6]),
                                   np.array([1e6, 0.99999999999e7, 2e7, 1e8]), np.array([1, 2, 3, 4]))
    print(f"merged frequencies {merged['frequency']}")
    assert merged["frequency"] == pytest.approx([1e6, 1e7, 2e7, 1e8])
    assert merged["real"] == [1, 5, 6, 4]
