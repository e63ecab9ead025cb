# Ripple spur measurement tests

import numpy as np
import pytest

from conftest import ripple_case, write_wrdata


def test_amplitude_modulation_sidebands(tmp_path, run_bench):
    index = 2 * 10 ** (-50 / 20)
    print(f"check: AM index {index:.5f} gives -50 dBc sidebands")
    ripple_case(tmp_path, am_index=index)
    run = run_bench("ripple", tmp_path)
    assert run.code == 0
    assert run.figure("spur_dbc") == pytest.approx(-50.0, abs=0.5)


def test_phase_modulation_sidebands(tmp_path, run_bench):
    # J1(beta) / J0(beta) is beta / 2 to better than 0.001 dB here
    beta = 2 * 10 ** (-60 / 20)
    print(f"check: PM of {np.degrees(beta):.4f} deg peak gives -60 dBc sidebands")
    ripple_case(tmp_path, pm_deg=np.degrees(beta))
    run = run_bench("ripple", tmp_path)
    assert run.code == 0
    assert run.figure("spur_dbc") == pytest.approx(-60.0, abs=0.5)


@pytest.mark.parametrize("side", [-1, 1])
def test_larger_sideband_is_reported(tmp_path, run_bench, side):
    print(f"check: -60 dBc AM plus a 0.003 V tone in phase at carrier {side:+d} x 20 MHz")
    sideband = 10 ** (-60 / 20)
    ripple_case(tmp_path, am_index=2 * sideband, tones=[(2.4e9 + side * 20e6, 0.003)])
    run = run_bench("ripple", tmp_path)
    expected = 20 * np.log10(0.003 / 0.3 + sideband)
    assert run.code == 0
    assert run.figure("spur_dbc") == pytest.approx(expected, abs=0.05)


def test_carrier_off_bin_fails(tmp_path, run_bench):
    print("check: a carrier half a bin off the 200 ns window is refused")
    ripple_case(tmp_path, am_index=0.01)
    run = run_bench("ripple", tmp_path, "--carrier", "2.4025e9")
    assert run.code != 0
    assert "carrier" in run.stderr


def test_ripple_off_bin_fails(tmp_path, run_bench):
    print("check: a ripple of 21 MHz, off the 5 MHz bins, is refused")
    ripple_case(tmp_path, am_index=0.01)
    run = run_bench("ripple", tmp_path, "--ripple", "21e6")
    assert run.code != 0


def test_uneven_time_step_fails(tmp_path, run_bench):
    print("check: a record that was not linearized is refused")
    time = np.arange(50001) * 5e-12
    time[1000:] += 2e-12
    write_wrdata(tmp_path / "ripple.txt", "time", time, {"vout": np.cos(2 * np.pi * 2.4e9 * time)})
    run = run_bench("ripple", tmp_path)
    assert run.code != 0


def test_record_shorter_than_window_fails(tmp_path, run_bench):
    print("check: a 150 ns record against the 200 ns window is refused")
    ripple_case(tmp_path, am_index=0.01, stop=150e-9)
    run = run_bench("ripple", tmp_path)
    assert run.code != 0
