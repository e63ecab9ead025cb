# Silicon estimate: overlap removal and record writer

import csv
import os
import re
from pathlib import Path

import pytest

import record_silicon as silicon
from record_silicon import Failure

CASES = silicon.ROOT / "tests" / "cases" / "silicon"
FRINGE = 50e-18


def netlist():
    return (CASES / "cells.spice").read_text()


def capacitors_of(text, cell):
    lines, found = silicon.subckts(text)
    start, end = found[cell]
    totals, _ = silicon.capacitors(lines[start:end])
    return {tuple(sorted(pair)): value for pair, value in totals.items()}


# Constants against their sources

def test_inset_matches_the_layout():
    print("check: TOP_INSET matches layout/drawing.py")
    text = (silicon.ROOT / "layout" / "drawing.py").read_text()
    match = re.search(r"^TOP_INSET\s*=\s*([\d.]+)\s*$", text, re.MULTILINE)
    assert match, "no TOP_INSET in layout/drawing.py"
    assert silicon.TOP_INSET == float(match.group(1))


def test_area_capacitance_matches_the_magic_tech_file():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    print(f"check: AREA_CAP matches metal 4 over metal 3 in {path}")
    assert path.is_file(), f"no Magic tech file at {path}"
    match = re.search(r"^\s*defaultoverlap\s+allm4\s+metal4\s+allm3\s+metal3\s+([\d.]+)\s*$",
                      path.read_text(), re.MULTILINE)
    assert match, "no metal 4 over metal 3 defaultoverlap line"
    assert silicon.AREA_CAP == pytest.approx(float(match.group(1)) * 1e-18, rel=1e-9)


# Overlap of one MIM

@pytest.mark.parametrize("width, length, expected", [
    (20, 20, 24.71168e-15),
    (10, 10, 4.22508e-15),
    (14, 8, 4.7612e-15),
    (8, 14, 4.7612e-15),
])
def test_overlap_of_one_mim(width, length, expected):
    print(f"check: a {width} x {length} um MIM at 50 aF/um overlaps by {expected * 1e15:.5f} fF")
    assert silicon.overlap(width, length, FRINGE) == pytest.approx(expected, rel=1e-9)


def test_mim_without_room_for_its_top_plate_is_refused():
    print("check: a MIM no wider than twice the inset is refused")
    text = netlist().replace("l=10 w=10", "l=10 w=4")
    with pytest.raises(Failure, match="no top plate"):
        silicon.remove_overlaps(text, FRINGE)


# Fringe from the core

def test_fringe_from_the_core():
    print("check: the core's 10 x 12 and 14 x 8 um MIMs give back their 50 aF/um fringe")
    fringe = silicon.fringe_per_length(netlist())
    print(f"    fringe: {fringe * 1e18:.4f} aF/um")
    assert fringe == pytest.approx(FRINGE, rel=1e-6)


def test_core_mims_that_disagree_are_refused():
    print("check: core MIMs whose fringes differ by 2.8 % are refused")
    text = netlist().replace("C1 b2 RFOUT_N 4.7612e-15", "C1 b2 RFOUT_N 4.8e-15")
    with pytest.raises(Failure, match="differ"):
        silicon.fringe_per_length(text)


def test_core_mims_below_their_area_capacitance_are_refused():
    print("check: core MIMs with less than their top plate's area capacitance are refused")
    text = netlist().replace("5.43344e-15", "3e-15").replace("4.7612e-15", "2.5e-15")
    with pytest.raises(Failure, match="no larger"):
        silicon.fringe_per_length(text)


def test_core_mims_sharing_plates_are_refused():
    print("check: core MIMs on the same plate nets are refused")
    text = netlist().replace("X2 b2 RFOUT_N", "X2 b1 RFOUT_P")
    with pytest.raises(Failure, match="plate nets of their own"):
        silicon.fringe_per_length(text)


# Removal

def test_core_overlaps_go_whole_and_regulator_overlaps_are_subtracted():
    print("check: the core's overlaps are removed whole and the regulator keeps its other coupling")
    text, _ = silicon.remove_overlaps(netlist(), FRINGE)
    core = capacitors_of(text, "lattice_core")
    regulator = capacitors_of(text, "regulator")
    print(f"    core after: {core}")
    print(f"    regulator after: {regulator}")
    assert core == {("RFOUT_P", "VSS"): pytest.approx(30e-15)}
    assert regulator == {("VREG", "VSS"): pytest.approx(4e-15), ("VREG", "x"): pytest.approx(1e-15),
                         ("VDD", "VSS"): pytest.approx(2e-15)}
    assert capacitors_of(text, "gate_driver") == {("S1", "VSS"): pytest.approx(1e-15)}


def test_regulator_mims_of_two_sizes_get_their_own_overlap():
    print("check: 20 x 20 and 10 x 10 um MIMs each lose their own overlap, from the fringe fitted on the core")
    fringe = silicon.fringe_per_length(netlist())
    _, removed = silicon.remove_overlaps(netlist(), fringe)
    table = {(cell, tuple(pair)): (magic, taken, left) for cell, pair, magic, taken, left in removed}
    for key, value in table.items():
        print(f"    {key}: " + ", ".join(f"{number * 1e15:.5f} fF" for number in value))
    assert table == {
        ("bit180_macro", ("RFOUT_P", "xcore_b1")): pytest.approx((5.43344e-15, 5.43344e-15, 0.0)),
        ("bit180_macro", ("RFOUT_N", "xcore_b2")): pytest.approx((5.2612e-15, 4.7612e-15, 0.5e-15), rel=1e-5),
        ("bit180_macro", ("VSS", "vreg")): pytest.approx((55.42336e-15, 49.42336e-15, 6e-15), rel=1e-5),
        ("bit180_macro", ("vreg", "xreg_x")): pytest.approx((5.72508e-15, 4.22508e-15, 1.5e-15), rel=1e-5),
        ("lattice_core", ("RFOUT_P", "b1")): pytest.approx((5.43344e-15, 5.43344e-15, 0.0)),
        ("lattice_core", ("RFOUT_N", "b2")): pytest.approx((4.7612e-15, 4.7612e-15, 0.0)),
        ("regulator", ("VREG", "VSS")): pytest.approx((53.42336e-15, 49.42336e-15, 4e-15), rel=1e-5),
        ("regulator", ("VREG", "x")): pytest.approx((5.22508e-15, 4.22508e-15, 1e-15), rel=1e-5),
    }


def test_capacitor_smaller_than_its_overlap_is_refused():
    print("check: a capacitor below its MIM's overlap is refused")
    text = netlist().replace("C2 VREG x 5.22508e-15", "C2 VREG x 4e-15")
    with pytest.raises(Failure, match="less than its overlap"):
        silicon.remove_overlaps(text, FRINGE)


def test_mim_without_capacitor_is_refused():
    print("check: a MIM without a capacitor between its plates is refused")
    text = netlist().replace("C2 VREG x 5.22508e-15\n", "")
    with pytest.raises(Failure, match="no capacitor between VREG and x"):
        silicon.remove_overlaps(text, FRINGE)


def test_unreadable_capacitor_is_refused():
    print("check: a capacitor line with a fifth word is refused")
    text = netlist().replace("C3 VDD VSS 2e-15", "C3 VDD VSS 2e-15 m=2")
    with pytest.raises(Failure, match="cannot read capacitor"):
        silicon.remove_overlaps(text, FRINGE)


def test_header_states_the_model_and_the_fringe():
    print("check: the record's Overlap sentence names the inset, the area capacitance and the fitted fringe")
    _, removed = silicon.remove_overlaps(netlist(), FRINGE)
    text = silicon.removal_text(removed, FRINGE)
    overlap = next(line for line in text if line.startswith("Overlap:"))
    print(f"    {overlap}")
    assert "2 um inset" in overlap
    assert "84.03 aF/um2" in overlap
    assert "50.00 aF per um of top plate perimeter" in overlap
    assert "per um2 of capm" not in overlap
    source = next(line for line in text if line.startswith("From:"))
    print(f"    {source}")
    assert source.startswith("From: bit180_macro: 63.8 fF, 1 capacitors removed whole, subtracted from ")
    assert "; lattice_core: 10.2 fF, 2 capacitors removed whole; regulator: " in source


# Macro

def test_macro_overlaps_leave_its_wiring():
    print("check: the macro's flat netlist loses the overlaps of the core's and the regulator's MIMs, "
          "and keeps the wiring beside them")
    text, _ = silicon.remove_overlaps(netlist(), FRINGE)
    macro = capacitors_of(text, "bit180_macro")
    print(f"    macro after: {macro}")
    assert macro == {("RFOUT_N", "xcore_b2"): pytest.approx(0.5e-15, rel=1e-5),
                     ("VSS", "vreg"): pytest.approx(6e-15, rel=1e-5),
                     ("vreg", "xreg_x"): pytest.approx(1.5e-15, rel=1e-5),
                     ("VDD", "VSS"): pytest.approx(2e-15), ("VSS", "xdrv_s1"): pytest.approx(1e-15)}
    assert capacitors_of(text, "lattice_core") == {("RFOUT_P", "VSS"): pytest.approx(30e-15)}


def test_macro_holds_the_blocks_mims():
    print("check: the macro's five MIMs are the core's two and the regulator's three, in either orientation")
    assert silicon.check_macro(netlist()) == 5


@pytest.mark.parametrize("old, new, found", [
    ("X4 xreg_x vreg sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n", "",
     "MIMs 1 of 8 x 14 um, 1 of 10 x 12 um, 2 of 20 x 20 um, but"),
    ("X1 xcore_b2 RFOUT_N sky130_fd_pr__cap_mim_m3_1 l=8 w=14", "X1 xcore_b2 RFOUT_N sky130_fd_pr__cap_mim_m3_1 l=8 w=15",
     "1 of 8 x 15 um"),
    ("X3 vreg VSS sky130_fd_pr__cap_mim_m3_1 l=20 w=20\n",
     "X3 vreg VSS sky130_fd_pr__cap_mim_m3_1 l=20 w=20\nX5 vreg VSS sky130_fd_pr__cap_mim_m3_1 l=20 w=20\n",
     "3 of 20 x 20 um"),
], ids=["one missing", "other size", "one more"])
def test_macro_with_other_mims_is_refused(old, new, found):
    print(f"check: a macro whose MIMs differ from its blocks' is refused ({found})")
    assert netlist().count(old) == 1
    with pytest.raises(Failure, match="bit180_macro holds MIMs") as error:
        silicon.check_macro(netlist().replace(old, new))
    print(f"    {error.value}")
    assert found in str(error.value)


def test_netlist_without_the_macro_is_refused():
    print("check: signoff's cells without bit180_macro are refused")
    text = netlist()
    text = text[:text.index(".subckt bit180_macro")]
    with pytest.raises(Failure, match="no subcircuit bit180_macro"):
        silicon.check_macro(text)
    with pytest.raises(Failure, match="no subcircuit bit180_macro"):
        silicon.remove_overlaps(text, FRINGE)


# Decks

def test_deck_takes_signoff_header_and_cells():
    print("check: the loopgain deck includes signoff's header and cells instead of its own")
    deck = silicon.compose("loopgain", {"iload": 5e-5}, "/runs/header.spice", "/runs/cells.spice")
    lines = deck.splitlines()
    assert lines[1:3] == [".include /runs/header.spice", ".include /runs/cells.spice"]
    assert ".param iload=5e-05" in lines
    assert not any("../circuits/regulator.spice" in line for line in lines)
    assert f".include {silicon.ROOT / 'circuits' / 'inductor_q10.spice'}" in lines


def test_whole_bit_deck_takes_the_macro_from_signoff():
    print("check: the sparam deck keeps the top level and takes the macro from signoff's cells")
    deck = silicon.compose("sparam", {"state": 1}, "/runs/header.spice", "/runs/cells.spice")
    lines = deck.splitlines()
    assert f".include {silicon.ROOT / 'circuits' / 'bit180.spice'}" in lines
    assert not any("bit180_macro.spice" in line or "lattice_core.spice" in line for line in lines)
    assert "bit180_macro" in silicon.GENERATED_TOML and "regulator" in silicon.GENERATED_TOML


def test_deck_without_the_parameter_is_refused():
    print("check: a setting that the deck has no .param for is refused")
    with pytest.raises(Failure, match="no .param iload"):
        silicon.compose("sparam", {"iload": 0}, "header.spice", "cells.spice")


# Record

ROWS = [
    {"name": "phase_difference", "bench": "sparam", "name_of_figure": "phase_diff_deg", "unit": "deg"},
    {"name": "regulator_phase_margin", "bench": "loopgain", "name_of_figure": "phase_margin_deg", "unit": "deg",
     "at": {"iload": [0, 5e-5]}},
]


def results(margin=64.4):
    """Figures of every corner, the silicon ones 0.5 above Magic's."""
    def figures(offset):
        return {"sparam": {"phase_diff_deg": [179.9 + offset, 180.1 + offset]},
                "loopgain iload=0": {"phase_margin_deg": [margin + offset]},
                "loopgain iload=5e-05": {"phase_margin_deg": [88.0 + offset]}}

    return {corner: {"figures": {"magic": figures(0.0), "silicon": figures(0.5)}} for corner in silicon.CORNERS}


def test_record_lines_and_files(tmp_path):
    print("check: record lines per corner and setting, written to silicon.csv and silicon.png")
    lines = silicon.record_lines(results(), ROWS)
    assert len(lines) == 4 * len(silicon.CORNERS)
    first = lines[0]
    assert (first["row"], first["corner"], first["setting"], first["magic"], first["silicon"]) == \
        ("phase_difference", "tt", "lowest", 179.9, 180.4)
    assert {line["setting"] for line in lines} == {"lowest", "highest", "iload=0", "iload=5e-05"}

    silicon.write_record(tmp_path, lines, ["Generated by `make record-silicon` (scripts/record_silicon.py).",
                                           "Removed: test overlaps."])
    text = (tmp_path / "silicon.csv").read_text().splitlines()
    print("    " + "\n    ".join(text[:5]))
    assert text[0] == "# Generated by `make record-silicon` (scripts/record_silicon.py)."
    assert text[1].startswith("# Removed")
    table = list(csv.DictReader(text[2:]))
    assert list(table[0]) == ["row", "corner", "setting", "magic", "silicon", "unit"]
    assert len(table) == len(lines)
    assert (tmp_path / "silicon.png").read_bytes()[:4] == b"\x89PNG"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["silicon.csv", "silicon.png"]


def test_missing_figure_writes_nothing(tmp_path):
    print("check: a missing figure or an empty record writes nothing")
    broken = results()
    del broken["ss_hot"]["figures"]["silicon"]["loopgain iload=5e-05"]
    with pytest.raises(Failure, match="regulator_phase_margin at ss_hot"):
        silicon.record_lines(broken, ROWS)
    with pytest.raises(Failure, match="no figure"):
        silicon.write_record(tmp_path, [], ["header"])
    assert list(tmp_path.iterdir()) == []


def test_figure_that_is_not_finite_is_refused():
    print("check: a figure that is not finite is refused")
    with pytest.raises(Failure, match="not finite"):
        silicon.record_lines(results(margin=float("nan")), ROWS)
