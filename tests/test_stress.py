# Switch stress measurement tests

from pathlib import Path

import numpy as np
import pytest

from bit180meas.stress import NETS, SWITCHES
from conftest import gate_net, junction_net, source_amplitude, stress_case

ROOT = Path(__file__).resolve().parents[1]

DBM = 0.03
VOLT = 0.002


def garble(path):
    """Replace one number in the middle of the data with text."""
    lines = path.read_text().splitlines(keepends=True)
    middle = len(lines) // 2
    fields = lines[middle].split()
    lines[middle] = lines[middle].replace(fields[3], fields[3][:4] + "x" + fields[3][5:], 1)
    path.write_text("".join(lines))


def test_junction_binds(tmp_path, run_bench):
    print("check: ind4 forward-biased 0.4 V at 5.3 dBm, gl2 1.98 V above the body at 9.6 dBm")
    stress_case(tmp_path)
    run = run_bench("stress", tmp_path)
    assert run.code == 0
    assert run.figure("power_handling_dbm") == pytest.approx(5.3, abs=DBM)
    assert run.figure("junction_limit_dbm") == pytest.approx(5.3, abs=DBM)
    assert run.figure("terminal_limit_dbm") == pytest.approx(9.6, abs=DBM)

    # ind4 is 0.1 V - 0.5 V A/A(5.3 dBm) and gl2 1.4 V + 0.58 V A/A(9.6 dBm), with
    # A the source amplitude
    assert run.figure("forward_bias_v_at_6dbm") == pytest.approx(0.5 * 10 ** (0.7 / 20) - 0.1, abs=VOLT)
    assert run.figure("terminal_v_at_6dbm") == pytest.approx(1.4 + 0.58 * 10 ** (-3.6 / 20), abs=VOLT)
    assert run.figure("drain_source_v_at_6dbm") == pytest.approx(0.1 + 0.5 * 10 ** (0.7 / 20), abs=VOLT)
    assert "on ind4," in run.stderr and "on XML2 " in run.stderr


def test_terminal_binds(tmp_path, run_bench):
    print("check: gc3 reaches 1.98 V at 4.3 dBm, before b3 reaches 0.4 V of forward bias at 8.4 dBm")
    stress_case(tmp_path, {"b3": junction_net(8.4), "gc3": gate_net(4.3)})
    run = run_bench("stress", tmp_path)
    assert run.code == 0
    assert run.figure("power_handling_dbm") == pytest.approx(4.3, abs=DBM)
    assert run.figure("junction_limit_dbm") == pytest.approx(8.4, abs=DBM)
    assert run.figure("terminal_limit_dbm") == pytest.approx(4.3, abs=DBM)
    assert "on b3," in run.stderr and "on XMC3 " in run.stderr


@pytest.mark.parametrize("first, second", [("rfin_p", "b4"), ("b4", "rfin_p")])
def test_worst_junction(tmp_path, run_bench, first, second):
    print(f"check: {first} forward-biased 0.4 V at 3.4 dBm is found beside {second} at 7.2 dBm")
    stress_case(tmp_path, {first: junction_net(3.4), second: junction_net(7.2), "gl1": gate_net(10.5)})
    run = run_bench("stress", tmp_path)
    assert run.code == 0
    assert run.figure("junction_limit_dbm") == pytest.approx(3.4, abs=DBM)
    assert run.figure("power_handling_dbm") == pytest.approx(3.4, abs=DBM)
    assert f"on {first}," in run.stderr


@pytest.mark.parametrize("first, second, switch", [("gl1", "gc4", "XML1"), ("gc4", "gl1", "XMC4")])
def test_worst_switch(tmp_path, run_bench, first, second, switch):
    print(f"check: {first} 1.98 V above the body at 6.6 dBm is found beside {second} at 10.2 dBm")
    stress_case(tmp_path, {first: gate_net(6.6), second: gate_net(10.2), "ind1": junction_net(11.5)})
    run = run_bench("stress", tmp_path)
    assert run.code == 0
    assert run.figure("terminal_limit_dbm") == pytest.approx(6.6, abs=DBM)
    assert run.figure("junction_limit_dbm") == pytest.approx(11.5, abs=DBM)
    assert run.figure("power_handling_dbm") == pytest.approx(6.6, abs=DBM)
    assert f"on {switch} " in run.stderr


def test_drain_source_binds(tmp_path, run_bench):
    print("check: XML3 off with drain and source swinging apart about 0.9 V, 1.98 V apart at 6.5 dBm")

    # Each side is 0.9 V +- g A with g = 0.99/A(6.5 dBm), so the drain also reaches
    # 1.98 V against the body at 6.5 + 20 log(1.08/0.99) dBm and 0.4 V of forward
    # bias at 6.5 + 20 log(1.3/0.99) dBm.
    gain = 0.99 / source_amplitude(6.5)
    stress_case(tmp_path, {"rfin_p": (0.9, gain), "ind3": (0.9, -gain)})
    run = run_bench("stress", tmp_path)
    assert run.code == 0
    assert run.figure("terminal_limit_dbm") == pytest.approx(6.5, abs=DBM)
    assert run.figure("junction_limit_dbm") == pytest.approx(6.5 + 20 * np.log10(1.3 / 0.99), abs=DBM)
    assert run.figure("power_handling_dbm") == pytest.approx(6.5, abs=DBM)
    assert run.figure("drain_source_v_at_6dbm") == pytest.approx(1.98 * 10 ** (-0.5 / 20), abs=VOLT)
    assert "on XML3 drain to source" in run.stderr


def test_forward_bias_is_below_ground(tmp_path, run_bench):
    print("check: b2 at 0.6 V + A/A(5.5 dBm) is forward-biased 0.4 V at 5.5 dBm and 1.98 V high at 8.30 dBm")
    stress_case(tmp_path, {"b2": (0.6, 1 / source_amplitude(5.5))})
    run = run_bench("stress", tmp_path)
    assert run.code == 0
    assert run.figure("junction_limit_dbm") == pytest.approx(5.5, abs=DBM)
    assert run.figure("terminal_limit_dbm") == pytest.approx(5.5 + 20 * np.log10(1.38), abs=DBM)


def test_terminals_against_body(tmp_path, run_bench):
    print("check: every terminal of the four switches on rfin_p at 1 V + g A, 1.98 V above the body at 7.4 dBm")

    # No two of these terminals differ, so only the body is 1.98 V away from
    # them, and their forward bias reaches 0.4 V at 7.4 + 20 log(1.4/0.98) dBm.
    nets = ["rfin_p", "gl1", "ind1", "gc1", "b1", "gl3", "ind3", "gc3", "b3"]
    stress_case(tmp_path, {net: (1.0, 0.98 / source_amplitude(7.4)) for net in nets})
    run = run_bench("stress", tmp_path)
    assert run.code == 0
    assert run.figure("terminal_limit_dbm") == pytest.approx(7.4, abs=DBM)
    assert run.figure("junction_limit_dbm") == pytest.approx(7.4 + 20 * np.log10(1.4 / 0.98), abs=DBM)
    assert "to body" in run.stderr


def test_settling_left_out(tmp_path, run_bench):
    print("check: every terminal 0.3 V low before the window changes no figure")
    stress_case(tmp_path, early_v=-0.3)
    run = run_bench("stress", tmp_path)
    assert run.code == 0
    assert run.figure("junction_limit_dbm") == pytest.approx(5.3, abs=DBM)
    assert run.figure("terminal_limit_dbm") == pytest.approx(9.6, abs=DBM)


def test_gate_is_no_junction(tmp_path, run_bench):
    print("check: gc2 swinging 0.4 V below ground at 3 dBm is no forward bias")
    stress_case(tmp_path, {"ind4": junction_net(5.3, dc=0.1), "gl2": gate_net(9.6), "gc2": junction_net(3.0)})
    run = run_bench("stress", tmp_path)
    assert run.code == 0
    assert run.figure("junction_limit_dbm") == pytest.approx(5.3, abs=DBM)


def test_uneven_levels(tmp_path, run_bench):
    print("check: levels 0, 2, 4.5, 5.5, 7, 12 and 13 dBm put the junction limit at 5.3 dBm")
    stress_case(tmp_path, levels_dbm=[0.0, 2.0, 4.5, 5.5, 7.0, 12.0, 13.0])
    run = run_bench("stress", tmp_path)
    assert run.code == 0
    assert run.figure("junction_limit_dbm") == pytest.approx(5.3, abs=DBM)


@pytest.mark.parametrize("levels_dbm, message", [
    (np.arange(-2.0, 5.0), "not bracketed"),
    (np.arange(-2.0, 9.0), "not bracketed"),
    (np.arange(6.0, 13.0), "no level passes"),
])
def test_unbracketed_fails(tmp_path, run_bench, levels_dbm, message):
    print(f"check: levels {levels_dbm[0]:g} to {levels_dbm[-1]:g} dBm, limits at 5.3 and 9.6 dBm, are refused")
    stress_case(tmp_path, levels_dbm=levels_dbm)
    run = run_bench("stress", tmp_path)
    assert run.code != 0
    assert message in run.stderr
    assert run.figures == {}


def test_missing_level_fails(tmp_path, run_bench):
    print("check: stress_06.txt missing from the series is refused")
    stress_case(tmp_path)
    (tmp_path / "stress_06.txt").unlink()
    run = run_bench("stress", tmp_path)
    assert run.code != 0
    assert "06" in run.stderr
    assert run.figures == {}


def test_garbled_line_fails(tmp_path, run_bench):
    print("check: a garbled number in stress_07.txt is refused")
    stress_case(tmp_path)
    garble(tmp_path / "stress_07.txt")
    run = run_bench("stress", tmp_path)
    assert run.code != 0
    assert "not a number" in run.stderr
    assert run.figures == {}


def test_short_record_fails(tmp_path, run_bench):
    print("check: records of 8 carrier periods, shorter than the 5 ns window, are refused")
    stress_case(tmp_path, periods=8)
    run = run_bench("stress", tmp_path)
    assert run.code != 0
    assert "shorter" in run.stderr
    assert run.figures == {}


def test_falling_levels_fail(tmp_path, run_bench):
    print("check: levels that fall file by file are refused")
    stress_case(tmp_path, levels_dbm=np.arange(12.0, -3.0, -1.0))
    run = run_bench("stress", tmp_path)
    assert run.code != 0
    assert run.figures == {}


def test_switches_match_core():
    print("check: the drain, gate, source and body of every switch in circuits/lattice_core.spice")
    found = {}
    for line in (ROOT / "circuits" / "lattice_core.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith(("XML", "XMC")):
            found[fields[0]] = tuple(field.lower() for field in fields[1:5])
    assert found == {switch: (*nets, "vss") for switch, nets in SWITCHES.items()}


def test_deck_writes_every_net():
    print("check: benches/stress.sp writes the source and every switch terminal")
    deck = (ROOT / "benches" / "stress.sp").read_text()
    written = [line.split()[2:] for line in deck.splitlines() if line.split()[:1] == ["wrdata"]]
    assert len(written) == 1
    assert sorted(written[0]) == sorted(["vsrc", *NETS])
