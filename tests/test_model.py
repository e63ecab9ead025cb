"""Lattice model: known answers, fits, spur and bad inputs."""

import json
import re
from dataclasses import replace

import numpy as np
import pytest
import skrf

from bit180model import bench, fit, lattice, spur
from bit180model.errors import ModelError
from bit180meas.errors import MeasurementError
from conftest import ripple_case, write_sparam_files, write_wrdata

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
    assert inductance[0] == pytest.approx(5.434e-9, rel=2e-3)
    assert inductance[1] == pytest.approx(4.766e-9, rel=2e-3)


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


def test_band_spur_follows_the_ripple_amplitude():
    frequency = np.array([10e3, 1e6, 300e6])
    transfer = np.array([0.02, 0.01j, 0.005])
    _, half = spur.band_spur(KNOWN, 2.4e9, 0, -25.0, frequency, transfer, 10e3, 300e6, amplitude=0.05)
    _, whole = spur.band_spur(KNOWN, 2.4e9, 0, -25.0, frequency, transfer, 10e3, 300e6, amplitude=0.1)
    print(f"spurs for 50 mV: {np.round(half, 2)} dBc, for 100 mV: {np.round(whole, 2)} dBc")
    assert np.allclose(whole - half, 20 * np.log10(2), atol=0.01)
    assert half == pytest.approx([spur.spur_dbc(KNOWN, 2.4e9, 0, -25.0, value, amplitude=0.05)
                                  for value in transfer], abs=0.01)


def test_rejection_is_the_inverse_transfer():
    assert spur.rejection_db(0.01) == pytest.approx(40.0)
    assert spur.rejection_db(-0.1j) == pytest.approx(20.0)


# slope and worst spur of the model bench

# Ron(Vg) = RON_AT_0V + RON_PER_V * Vg, 16 ohm at VREG
VREG_V = 1.4
RON_PER_V = -15.0
RON_AT_0V = 16.0 - RON_PER_V * VREG_V
SWEEP_HZ = np.logspace(4, 9, 101)
SPOT_HZ = np.linspace(10e6, 300e6, 30)


def ron_at(gate):
    return RON_AT_0V + RON_PER_V * gate


@pytest.mark.parametrize("intercept, slope, step", [(RON_AT_0V, RON_PER_V, 5e-3), (3.0, 8.0, 2e-3)])
def test_slope_of_an_on_resistance_linear_in_the_gate(intercept, slope, step):
    ron_up = intercept + slope * (VREG_V + step)
    ron_down = intercept + slope * (VREG_V - step)
    found = bench.on_resistance_slope(ron_up, ron_down, step)
    print(f"Ron {ron_down:.4f} and {ron_up:.4f} ohm at +-{step * 1e3:g} mV: dRon/dVg {found:.4f} ohm/V, "
          f"known {slope:g} ohm/V")
    assert found == pytest.approx(slope, rel=1e-9)


def test_slope_of_fitted_on_resistances_gives_the_closed_form_spur():
    step = bench.GATE_STEP_V
    reference = bare_lattice(ron=ron_at(VREG_V))
    fitted = {}
    for name, gate in (("up", VREG_V + step), ("down", VREG_V - step)):
        measured = lattice.single_ended_s(bare_lattice(ron=ron_at(gate)), FREQUENCY, 0)
        fitted[name] = fit.fit_on_resistance(FREQUENCY, measured, reference)
    slope = bench.on_resistance_slope(fitted["up"], fitted["down"], step)
    found = spur.spur_dbc(reference, 2.4e9, 0, slope, 0.01)
    expected = closed_form_spur(RON_PER_V, 0.01, 0.05)
    print(f"fitted Ron {fitted['down']:.5f} and {fitted['up']:.5f} ohm: dRon/dVg {slope:.4f} ohm/V, "
          f"known {RON_PER_V:g} ohm/V")
    print(f"|H| = 0.01: spur {found:.3f} dBc, closed form {expected:.3f} dBc")
    assert slope == pytest.approx(RON_PER_V, rel=1e-3)
    assert found == pytest.approx(expected, abs=0.01)


def merged_transfer(shape, outside=()):
    """The two supply sweeps merged as the bench merges them, with any points outside the band added."""
    outside = np.asarray(outside, dtype=float)
    return bench.transfer_record(SPOT_HZ, shape(SPOT_HZ), SWEEP_HZ, shape(SWEEP_HZ),
                                 outside, np.ones(len(outside), dtype=complex))


@pytest.mark.parametrize("centre", [10 ** 5.3, 10e3, 300e6])
def test_worst_spur_figures_at_a_known_peak(centre):
    merged = merged_transfer(peaked_transfer([(centre, 0.05)]), outside=[10e3 * (1 - 2e-6), 300e6 * (1 + 2e-6)])
    print(f"check: a 0.052 V/V peak at {centre / 1e3:g} kHz, 1 V/V 2 ppm outside either end of the band")
    figures = bench.worst_spur_figures(bare_lattice(), -25.0, merged)
    expected = closed_form_spur(-25.0, 0.052, 0.05)
    print(f"printed {', '.join(f'{name} = {value:.4f}' for name, value in figures)}, "
          f"closed form {expected:.4f} dBc at {centre / 1e3:.4f} kHz")
    assert [name for name, _ in figures] == ["spur_worst_dbc", "spur_worst_khz"]
    values = dict(figures)
    assert values["spur_worst_khz"] == pytest.approx(centre / 1e3, rel=1e-9)
    assert values["spur_worst_dbc"] == pytest.approx(expected, abs=0.01)


def test_worst_spur_figures_are_those_of_the_reference_state():
    arms = (KNOWN_ARM, replace(KNOWN_ARM, ron=22.0), replace(KNOWN_ARM, c_mim=1.4e-12), replace(KNOWN_ARM, coff=55e-15))
    unequal = replace(KNOWN, arms=arms)
    merged = merged_transfer(peaked_transfer([(1e6, 0.05)]))
    found = dict(bench.worst_spur_figures(unequal, -25.0, merged))["spur_worst_dbc"]
    reference, inverted = (spur.spur_dbc(unequal, 2.4e9, state, -25.0, 0.052) for state in (0, 1))
    print(f"unequal arms: worst spur {found:.3f} dBc, reference state {reference:.3f} dBc, "
          f"inverted state {inverted:.3f} dBc")
    assert abs(reference - inverted) > 0.1
    assert found == pytest.approx(reference, abs=0.01)


def test_worst_spur_figures_follow_the_slope():
    merged = merged_transfer(peaked_transfer([(1e6, 0.05)]))
    base = dict(bench.worst_spur_figures(bare_lattice(), -25.0, merged))["spur_worst_dbc"]
    doubled = dict(bench.worst_spur_figures(bare_lattice(), -50.0, merged))["spur_worst_dbc"]
    print(f"worst spur {base:.3f} dBc, with twice the slope {doubled:.3f} dBc")
    assert doubled - base == pytest.approx(20 * np.log10(2), abs=0.01)


def fake_simulate(centre):
    """Stand-in for ngspice that writes each model deck's output files from a known lattice and transfer."""
    shape = peaked_transfer([(centre, 0.05)])

    def on_lattice(gate):
        return KNOWN.with_arms(ron=ron_at(gate))

    def simulate(name, folder, tokens):
        folder.mkdir(parents=True, exist_ok=True)
        if name == "supply.sp":
            (folder / "vreg.txt").write_text(f"v(xdut.xmacro.vreg) = {VREG_V:.6e}\n")

            # Move the decade sweep 0.01 ppm off the spot frequencies, as a sweep by repeated steps would land
            sweep = SWEEP_HZ * (1 + 1e-8)
            write_wrdata(folder / "supply_sweep.txt", "frequency", sweep, {"h": shape(sweep)})
            write_wrdata(folder / "supply_spot.txt", "frequency", SPOT_HZ, {"h": shape(SPOT_HZ)})
        elif name == "core.sp":
            # each driven port's voltages, from S = 2 V - I
            for tag, gate, state in (("s0", "VGATE", 0), ("s1", "VGATE", 1), ("up", "VGATE_UP", 0),
                                     ("down", "VGATE_DOWN", 0)):
                s = lattice.single_ended_s(on_lattice(float(tokens[gate])), FREQUENCY, state)
                for port in range(4):
                    voltages = (s[:, :, port] + np.eye(4)[port]) / 2
                    write_wrdata(folder / f"core_{tag}_p{port + 1}.txt", "frequency", FREQUENCY,
                                 dict(zip(bench.PORT_COLUMNS, voltages.T)))
        elif name == "bit.sp":
            spots = np.array([2.4e9, 3.2e9, 4e9])
            write_sparam_files(folder, spots, *(lattice.differential_s(on_lattice(VREG_V), spots, state)
                                                for state in (0, 1)))
        elif name == "ripple.sp":
            ripple_case(folder, pm_deg=0.01)
        else:
            raise AssertionError(f"no stand-in for {name}")

    return simulate, shape, on_lattice(VREG_V)


@pytest.mark.parametrize("centre", [10 ** 5.3, 10e3])
def test_bench_prints_the_slope_and_worst_spur_of_known_blocks(tmp_path, monkeypatch, capsys, centre):
    simulate, shape, known = fake_simulate(centre)
    monkeypatch.setattr(bench, "simulate", simulate)
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "netlist.spice"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, value)
    print(f"check: Ron {RON_AT_0V:g} {RON_PER_V:+g} Vg ohm, a 0.052 V/V peak in the transfer at {centre / 1e3:g} kHz")
    code = bench.main()
    printed = capsys.readouterr().out
    print(printed, end="")
    assert code == 0
    figures = {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", printed, re.MULTILINE)}
    result = json.loads((tmp_path / "model.json").read_text())

    # slope, spur at 20 MHz and rejection from the known blocks
    at_20mhz = spur.spur_dbc(known, 2.4e9, 0, RON_PER_V, shape(20e6))
    print(f"dRon/dVg {result['ron_slope_ohm_per_v']:.4f} ohm/V, spur at 20 MHz {at_20mhz:.4f} dBc from the "
          f"known blocks")
    assert result["ron_slope_ohm_per_v"] == pytest.approx(RON_PER_V, rel=1e-3)
    assert figures["spur_dbc"] == pytest.approx(at_20mhz, abs=0.01)
    assert figures["rejection_db"] == pytest.approx(-20 * np.log10(abs(shape(20e6))), abs=1e-3)

    # spot points kept where the two sweeps meet, at 10 and 100 MHz
    merged = np.array(result["transfer"]["frequency"])
    kept = [frequency for frequency in SPOT_HZ if np.any(merged == frequency)]
    print(f"{len(kept)} of {len(SPOT_HZ)} spot points kept exactly in the {len(merged)} merged points")
    assert len(kept) == len(SPOT_HZ)
    assert len(merged) == len(SPOT_HZ) + len(SWEEP_HZ) - 2

    # worst spur over the band, in kHz
    worst = spur.spur_dbc(known, 2.4e9, 0, RON_PER_V, 0.052)
    print(f"worst spur {worst:.4f} dBc at {centre / 1e3:.4f} kHz from the known blocks")
    assert figures["spur_worst_dbc"] == pytest.approx(worst, abs=0.01)
    assert figures["spur_worst_khz"] == pytest.approx(centre / 1e3, abs=1e-4)

    # transistor spur of the phase-modulated carrier, half the modulation index in each sideband
    transistors = 20 * np.log10(np.radians(0.01) / 2)
    print(f"transistor spur {transistors:.4f} dBc for 0.01 degrees of phase modulation")
    assert figures["transistor_spur_dbc"] == pytest.approx(transistors, abs=0.01)
    assert figures["spur_error_db"] == pytest.approx(abs(at_20mhz - transistors), abs=0.01)


# model against transistors

DIRECTIONS = {"S21": (1, 0), "S12": (0, 1)}
CARRIER = int(np.argmin(np.abs(FREQUENCY - 2.4e9)))
TOP = int(np.argmin(np.abs(FREQUENCY - 4e9)))


def transistor_networks(model, phase_deg, loss_db):
    """Both states of model with S21 and S12 turned and attenuated by known amounts.

    phase_deg maps (state, direction) to the turn at 2.4 GHz, and loss_db maps
    (spot, state, direction) to the extra loss at 2.4 GHz ("carrier") and 4 GHz
    ("top"). Every other point is 30 degrees and 1 dB off, so that a figure
    read at the wrong frequency shows.
    """
    networks = []
    for state in (0, 1):
        s = lattice.differential_s(model, FREQUENCY, state).copy()
        for direction, (row, column) in DIRECTIONS.items():
            turn = np.full(len(FREQUENCY), 30.0)
            loss = np.full(len(FREQUENCY), 1.0)
            turn[CARRIER] = phase_deg[state, direction]
            loss[CARRIER] = loss_db["carrier", state, direction]
            loss[TOP] = loss_db["top", state, direction]
            s[:, row, column] *= 10 ** (-loss / 20) * np.exp(1j * np.radians(turn))
        networks.append(skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="hz"), s=s, z0=100.0))
    return networks


def uniform_loss(value):
    return {(spot, state, direction): value for spot in ("carrier", "top") for state in (0, 1)
            for direction in DIRECTIONS}


# S12 worst for the phase difference and S21 for the reference phase, then the other way round
@pytest.mark.parametrize("phase_deg", [
    {(0, "S21"): 0.30, (0, "S12"): -0.10, (1, "S21"): 0.80, (1, "S12"): 0.60},
    {(0, "S21"): -0.10, (0, "S12"): 0.30, (1, "S21"): 0.60, (1, "S12"): 0.80},
], ids=["s12_worst_difference", "s21_worst_difference"])
def test_compare_gives_known_phase_errors(phase_deg):
    transistors = transistor_networks(KNOWN, phase_deg, uniform_loss(0.02))
    agreement, reference, loss = bench.compare(KNOWN, transistors)
    print(f"agreement {agreement:.6f} deg (0.7 expected), reference {reference:.6f} deg (0.3 expected), "
          f"loss {loss:.6f} dB (0.02 expected)")
    assert agreement == pytest.approx(0.70, abs=1e-6)
    assert reference == pytest.approx(0.30, abs=1e-6)
    assert loss == pytest.approx(0.02, abs=1e-9)


LOSS_KEYS = [(spot, state, direction) for spot in ("carrier", "top") for state in (0, 1) for direction in DIRECTIONS]


# the worst loss error at each spot, state and direction in turn, more and less loss than the model
@pytest.mark.parametrize("sign", [1, -1], ids=["more_loss", "less_loss"])
@pytest.mark.parametrize("worst", LOSS_KEYS, ids=["-".join(map(str, key)) for key in LOSS_KEYS])
def test_compare_gives_the_worst_loss_error(worst, sign):
    others = iter([0.011, -0.013, 0.017, -0.019, 0.023, -0.029, 0.031])
    loss_db = {key: sign * 0.047 if key == worst else next(others) for key in LOSS_KEYS}
    phase_deg = {(state, direction): 0.0 for state in (0, 1) for direction in DIRECTIONS}
    agreement, reference, loss = bench.compare(KNOWN, transistor_networks(KNOWN, phase_deg, loss_db))
    print(f"worst {sign * 0.047:+.3f} dB at {worst}: loss error {loss:.6f} dB, agreement {agreement:.2e} deg, "
          f"reference {reference:.2e} deg")
    assert loss == pytest.approx(0.047, abs=1e-9)
    assert agreement == pytest.approx(0.0, abs=1e-9)
    assert reference == pytest.approx(0.0, abs=1e-9)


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


@pytest.mark.parametrize("text", ["", "v(xdut.xmacro.vreg) = 1.4x\n", "v(xdut.xmacro.vreg) = 9.0\n", "vreg = 1.4\n"])
def test_garbled_vreg_fails(tmp_path, text):
    (tmp_path / "vreg.txt").write_text(text)
    with pytest.raises(ModelError):
        bench.read_vreg(tmp_path)


def test_vreg_is_read(tmp_path):
    (tmp_path / "vreg.txt").write_text("v(xdut.xmacro.vreg) = 1.401234e+00\n")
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
