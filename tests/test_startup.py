# Start-up measurement tests

import numpy as np
import pytest

from conftest import good_regulator, startup_case, startup_supplies

START_US = 1.01
RECORD_US = 20.0 - START_US


def test_good_start_up(tmp_path, run_bench):
    expected = 3.0 + 1.0 * np.log(0.05 / 0.028) - START_US
    print(f"check: 50 mV peak decaying with tau 1 us onto 1.4 V, expect {expected:.3f} us and 50 mV")
    startup_case(tmp_path)
    run = run_bench("startup", tmp_path)
    assert run.code == 0
    assert run.figure("settle_us") == pytest.approx(expected, abs=0.02)
    assert run.figure("overshoot_mv") == pytest.approx(50.0, abs=0.1)


def test_tolerance_and_ratio_options(tmp_path, run_bench):
    target = 1.19 * 1.2
    expected = 3.0 + 1.0 * np.log(0.1 / (0.04 * target)) - START_US
    print(f"check: --ratio 1.19 --tolerance-pct 4 with a 100 mV peak, expect {expected:.3f} us and 100 mV")
    time = np.linspace(0, 20e-6, 2001)
    startup_case(tmp_path, vreg=good_regulator(time, target=target, peak=0.1))
    run = run_bench("startup", tmp_path, "--ratio", "1.19", "--tolerance-pct", "4")
    assert run.code == 0
    assert run.figure("settle_us") == pytest.approx(expected, abs=0.02)
    assert run.figure("overshoot_mv") == pytest.approx(100.0, abs=0.1)


def test_ratio_as_fraction(tmp_path, run_bench):
    print("check: --ratio 7/6 gives the default's figures")
    startup_case(tmp_path)
    run = run_bench("startup", tmp_path, "--ratio", "7/6")
    assert run.code == 0
    assert run.figure("settle_us") == pytest.approx(3.0 + np.log(0.05 / 0.028) - START_US, abs=0.02)


@pytest.mark.parametrize("text", ["7/0", "seven", "-7/6"])
def test_bad_ratio_fails(tmp_path, run_bench, text):
    print(f"check: --ratio {text} is refused")
    startup_case(tmp_path)
    with pytest.raises(SystemExit) as exit_info:
        run_bench("startup", tmp_path, f"--ratio={text}")
    assert exit_info.value.code != 0


def dead(time, vdd):
    return 0.02 * vdd / 1.8


def follows_vdd(time, vdd):
    return vdd


def stuck_at_one_volt(time, vdd):
    return np.minimum(vdd, 1.0)


@pytest.mark.parametrize(
    "regulator, overshoot_mv",
    [(dead, 0.0), (follows_vdd, 400.0), (stuck_at_one_volt, 0.0)],
    ids=["dead", "latched_to_vdd", "stuck_at_1v"],
)
def test_regulator_that_never_starts(tmp_path, run_bench, regulator, overshoot_mv):
    print(f"check: {regulator.__name__} regulator prints the record length, {RECORD_US:.2f} us, above the 10 us limit")
    time = np.linspace(0, 20e-6, 2001)
    vdd, _ = startup_supplies(time)
    startup_case(tmp_path, vreg=regulator(time, vdd))
    run = run_bench("startup", tmp_path)
    assert run.code == 0
    assert run.figure("settle_us") == pytest.approx(RECORD_US, abs=1e-3)
    assert run.figure("settle_us") > 10
    assert run.figure("overshoot_mv") == pytest.approx(overshoot_mv, abs=0.1)


def test_late_excursion_counts(tmp_path, run_bench):
    print("check: a 60 mV dip from 14 to 15 us moves the settle time past 15 us")
    time = np.linspace(0, 20e-6, 2001)
    vreg = good_regulator(time) - np.where((time >= 14e-6) & (time <= 15e-6), 0.06, 0.0)
    startup_case(tmp_path, vreg=vreg)
    run = run_bench("startup", tmp_path)
    assert run.code == 0
    assert 15.0 - START_US <= run.figure("settle_us") <= 15.01 - START_US


def stalled_regulator(time, dips):
    """Ramp from 2 to 4 us onto 1.4 V, with a dip of each (start in us, depth in V) on the way."""
    vreg = np.clip((time - 2e-6) / 2e-6, 0, 1) * 1.4
    for start_us, depth in dips:
        inside = (time >= start_us * 1e-6) & (time < (start_us + 0.4) * 1e-6)
        vreg = np.where(inside, vreg[np.searchsorted(time, start_us * 1e-6)] - depth * np.sin(
            np.pi * (time - start_us * 1e-6) / 0.4e-6), vreg)
    return vreg


def test_monotonic_start_up_has_no_fall(tmp_path, run_bench):
    print("check: a ramp with an overshoot that decays has no fall before the band")
    startup_case(tmp_path)
    run = run_bench("startup", tmp_path)
    assert run.code == 0
    assert run.figure("fall_mv") == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("dips", [((2.6, 0.010), (3.2, 0.030)), ((2.6, 0.030), (3.2, 0.010))],
                         ids=["larger_second", "larger_first"])
def test_fall_before_the_band(tmp_path, run_bench, dips):
    print(f"check: stalls of {dips[0][1] * 1e3:g} and {dips[1][1] * 1e3:g} mV below 1.372 V, expect 30 mV")
    time = np.linspace(0, 20e-6, 2001)
    startup_case(tmp_path, vreg=stalled_regulator(time, dips))
    run = run_bench("startup", tmp_path)
    assert run.code == 0
    assert run.figure("fall_mv") == pytest.approx(30.0, abs=0.05)


def test_fall_after_the_band_does_not_count(tmp_path, run_bench):
    print("check: a 60 mV dip from 14 to 15 us comes after the band, so the fall is 0 mV")
    time = np.linspace(0, 20e-6, 2001)
    vreg = good_regulator(time) - np.where((time >= 14e-6) & (time <= 15e-6), 0.06, 0.0)
    startup_case(tmp_path, vreg=vreg)
    run = run_bench("startup", tmp_path)
    assert run.code == 0
    assert run.figure("fall_mv") == pytest.approx(0.0, abs=1e-6)


def test_band_follows_the_tolerance(tmp_path, run_bench):
    print("check: a 20 mV stall at 1.35 V lies inside a 4 % band but outside the 2 % band")
    time = np.linspace(0, 20e-6, 2001)
    vreg = stalled_regulator(time, [(3.93, 0.020)])
    startup_case(tmp_path, vreg=vreg)
    narrow = run_bench("startup", tmp_path)
    wide = run_bench("startup", tmp_path, "--tolerance-pct", "4")
    print(f"2 %: {narrow.figure('fall_mv'):.3f} mV, 4 %: {wide.figure('fall_mv'):.3f} mV")
    assert narrow.figure("fall_mv") == pytest.approx(20.0, abs=0.05)
    assert wide.figure("fall_mv") == pytest.approx(0.0, abs=1e-6)


def test_regulator_that_never_reaches_the_band(tmp_path, run_bench):
    print("check: a regulator that rises to 1 V and sags 50 mV never reaches the band, so the whole run counts")
    time = np.linspace(0, 20e-6, 2001)
    vreg = np.clip((time - 2e-6) / 1e-6, 0, 1) * 1.0 - np.clip((time - 10e-6) / 5e-6, 0, 1) * 0.05
    startup_case(tmp_path, vreg=vreg)
    run = run_bench("startup", tmp_path)
    assert run.code == 0
    assert run.figure("fall_mv") == pytest.approx(50.0, abs=0.05)
