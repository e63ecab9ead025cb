"""Datasheet generator: figures, sources and missing inputs."""

import calendar
import importlib.util
import json
import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

# Parameter: least, typical, greatest, source, as written by hand from the case
EXPECTED = {
    "Phase difference between states": ("179.90 (tt)", "179.90 to 180.05", "180.60 (ss_hot)", "extracted macro"),
    "Phase difference over mismatch": ("179.80 (sample 1)", "179.80 to 180.20", "180.20 (sample 2)",
                                       "extracted macro"),
    "Insertion loss, worse state": ("1.54 (ff_cold)", "2.10", "2.75 (ss_hot)", "extracted macro"),
    "S11 and S22, both states": ("-13.67 (ff_cold)", "-12.90", "-12.03 (ss_hot)", "extracted macro"),
    "Spur with ripple on VDD": ("-89.81 (ff_cold)", "-89.27 to -89.14", "-88.39 (ss_hot)", "extracted macro"),
    "Control edge to settled phase": ("4.93 (ff_cold)", "6.03", "7.46 (ss_hot)", "extracted macro"),
    "Supply current at typical": ("15.37 (tt)", "15.37", "15.37 (tt)", "extracted macro"),
    "Input P1dB at typical": ("13.22 (tt)", "13.22", "13.22 (tt)", "extracted macro"),
    "Regulator start-up time": ("2.48 (ff_cold)", "3.35", "4.72 (ss_hot)", "extracted macro"),
    "Regulator phase margin": ("58.96 (tt, iload 0 uA)", "58.96 to 100.61", "102.34 (ff_cold, iload 50 uA)",
                               "extracted blocks"),
    "Regulator error at ff and 85 C, both supply ends": ("0.0184 (ff_cold, iload 50 uA, vdd 1.62 V, vref 1.23 V)",
                                                         "not run at tt",
                                                         "0.912 (ff_cold, iload 0 uA, vdd 1.98 V, vref 1.17 V)",
                                                         "extracted blocks"),
    "Least rejection from VDD to an on-gate": ("31.20 (ss_hot, iload 5 uA)", "40.75 to 40.77",
                                               "45.41 (ff_cold, iload 0 uA)", "extracted macro"),
    "On-gate droop after a STATE edge": ("1.03 (ss_hot)", "1.12", "1.21 (ff_cold)", "extracted macro"),
    "Whole bit's distance from 180 degrees of the phase difference at 2.4 GHz": (
        "0.05 (ff_cold)", "0.12", "0.31 (ss_hot)", "extracted blocks"),
    "Model's spur": ("-88.00 (ff_cold)", "-86.50", "-85.20 (ss_hot)", "model"),
    "Transistors' rejection from VDD to the on-gates at 20 MHz (AC transfer of the whole bit)": (
        "37.20 (ss_hot)", "40.10", "41.30 (ff_cold)", "extracted blocks"),
    "Model's worst spur": ("-97.06 (ff_cold)", "-89.25", "-88.24 (ss_hot)", "model"),
    "Phase difference of the macro with its inductors": ("179.90 (ss_hot)", "179.95 to 180.05", "180.10 (ss_hot)",
                                                         "extracted macro"),
    "Area of the drawn macro": ("10,000", "10,000", "10,000", "layout"),
    "Phase difference of the core alone": ("179.71 (tt)", "179.71 to 180.01", "180.02 (ss_hot)", "extracted core"),
    "Area of the drawn switch core": ("13,642", "13,642", "13,642", "layout"),
    "Edge to a switch gate within 10 % of its final level": ("6.45 (tt)", "6.45 to 9.93", "11.22 (ss_hot)",
                                                             "extracted layout"),
    "Area of the drawn gate driver": ("77.65", "77.65", "77.65", "layout"),
    "Loop phase margin of the regulator alone": ("64.46 (tt, iload 0 uA)", "64.46 to 88.08",
                                                 "89.21 (ss_hot, iload 50 uA)", "extracted layout"),
    "Area of the drawn regulator": ("38,862", "38,862", "38,862", "layout"),
}


def git(folder, *args):
    return subprocess.run(["git", "-C", str(folder), "-c", "user.name=tests", "-c", "user.email=tests@localhost",
                           *args], capture_output=True, text=True, check=True).stdout.strip()


def case_copy(tmp_path):
    """The case in a git checkout of its own, committed, so that the runs belong to one commit."""
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    git(folder, "init", "--quiet")
    git(folder, "add", "--all")
    git(folder, "commit", "--quiet", "--message", "Datasheet test case")
    return folder


def records(folder):
    return folder / "doc" / "records"


def generate(folder, out, capsys, *options):
    code = datasheet.main(["--root", str(folder), "--runs", str(folder / "runs"), "--doc", str(folder / "doc"),
                           "--lef", str(folder / "lef"), "--out", str(out), *options])
    captured = capsys.readouterr()
    print(captured.out, end="")
    if code:
        print(f"    refused: {captured.err.strip()}")
    return code, captured.err


def replace_value(folder, row, where, value, values=None):
    values = values or folder / "runs" / "bit180" / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    prefix = f"{row},{where},"
    found = [index for index, line in enumerate(lines) if line.startswith(prefix)]
    assert len(found) == 1, f"no single value of {row} at {where} in the case"
    unit = lines[found[0]].split(",")[3]
    lines[found[0]] = f"{prefix}{value},{unit},schematic"
    values.write_text("\n".join(lines) + "\n")


def drop_lines(path, prefix):
    lines = path.read_text().splitlines()
    kept = [line for line in lines if not line.startswith(prefix)]
    assert len(kept) < len(lines), f"no line of {path.name} starts with {prefix}"
    path.write_text("\n".join(kept) + "\n")


def paragraph(text, start):
    found = [block for block in text.split("\n\n") if block.startswith(start)]
    assert len(found) == 1, f"no single paragraph starts with '{start}'"
    return found[0]


def tables(text):
    """Every table, each a list of dicts from its header to the cells of a row."""
    found, header = [], None
    for line in text.splitlines():
        if not line.startswith("|"):
            header = None
            continue
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if header is None:
            header = cells
            found.append([])
        elif not line.startswith("|---"):
            found[-1].append(dict(zip(header, cells)))
    return found


def table_rows(text, column=None):
    """Rows by their first cell, from the first table that holds each, or only from tables with this column."""
    rows = {}
    for rows_of_table in tables(text):
        for row in rows_of_table:
            if column is None or column in row:
                rows.setdefault(next(iter(row.values())), row)
    return rows


def test_rows_hold_least_typical_greatest_and_source(tmp_path, capsys):
    out = tmp_path / "datasheet.md"
    code, _ = generate(case_copy(tmp_path), out, capsys)
    assert code == 0
    text = out.read_text()
    assert "generated by `make datasheet`" in text.splitlines()[2]
    assert "scripts/datasheet_template.md" in text.splitlines()[2]
    rows = table_rows(text)
    for parameter, (least, typical, greatest, source) in EXPECTED.items():
        assert parameter in rows, f"no row for {parameter}"
        cells = rows[parameter]
        print(f"    {parameter}: {cells['Least']} / {cells['Typical (tt)']} / {cells['Greatest']}, {cells['Source']}")
        assert (cells["Least"], cells["Typical (tt)"], cells["Greatest"], cells["Source"]) == (
            least, typical, greatest, source)
        assert cells["Run"] in ("signoff/bit180.toml", "signoff/bit180_macro.toml", "signoff/lattice_core.toml",
                                "signoff/gate_driver.toml", "signoff/regulator.toml")


def test_schematic_label_of_values_is_not_copied(tmp_path, capsys):
    out = tmp_path / "datasheet.md"
    assert generate(case_copy(tmp_path), out, capsys)[0] == 0
    sources = {cells["Source"] for cells in table_rows(out.read_text()).values() if "Source" in cells}
    print(f"    sources: {sorted(sources)}")
    assert "schematic" not in sources


def test_operating_text_of_state_and_supply(tmp_path, capsys):
    out = tmp_path / "datasheet.md"
    assert generate(case_copy(tmp_path), out, capsys)[0] == 0
    text = out.read_text()
    rate = table_rows(text)["STATE update rate"]["Range"]
    state = paragraph(text, "The bit is specified at up to")
    supply = paragraph(text, "VDD is the shared digital supply.")
    ripple = paragraph(text, "With 100 mVpp of ripple at 20 MHz")
    print(f"    update rate: {rate}")
    print(f"    STATE: {state}")
    print(f"    supply: {supply}")
    print(f"    ripple: {ripple}")
    assert rate == "up to 1 MHz, one update to each edge"
    assert "up to 1 MHz of STATE updates" in state
    assert "at most 1.21 % below its target of 7/6 of VREF 50 ns after the edge (ff_cold)" in state
    assert "holds up to 5.8 million updates a second" in state
    assert "at least 40.77 dB (tt) with no load on VREG and 31.20 dB (ss_hot) with 5 uA drawn from VREG" in supply
    assert "on the extracted macro" in supply
    assert "5 uA on average at 5.8 million state updates a second" in supply
    assert ("the model's spur for 100 mVpp is highest near 300 MHz, at -78.90 dBc (ss_hot), and stays below "
            "the -55 dBc that the specification sets at 20 MHz at every ripple frequency from 1 MHz to 300 MHz"
            ) in ripple


@pytest.mark.parametrize("first, second", [(31.2, 33.4), (33.4, 31.2)])
def test_least_rejection_at_each_load(tmp_path, capsys, first, second):
    folder = case_copy(tmp_path)
    replace_value(folder, "supply_rejection", "tt iload=5e-06", first)
    replace_value(folder, "supply_rejection", "ss_hot iload=5e-06", second)
    replace_value(folder, "supply_rejection", "ss_hot iload=0", 40.1)
    out = tmp_path / "datasheet.md"
    assert generate(folder, out, capsys)[0] == 0
    supply = paragraph(out.read_text(), "VDD is the shared digital supply.")
    least, place = min((first, "tt"), (second, "ss_hot"))
    print(f"    tt {first} dB, ss_hot {second} dB at 5 uA: {supply.split(', from')[0]}")
    assert f"at least 40.10 dB (ss_hot) with no load on VREG and {least:.2f} dB ({place}) with 5 uA" in supply


@pytest.mark.parametrize("first, second", [(1.35, 1.72), (1.72, 1.35)])
def test_greatest_droop(tmp_path, capsys, first, second):
    folder = case_copy(tmp_path)
    replace_value(folder, "toggle_droop", "tt", first)
    replace_value(folder, "toggle_droop", "ss_hot", second)
    out = tmp_path / "datasheet.md"
    assert generate(folder, out, capsys)[0] == 0
    state = paragraph(out.read_text(), "The bit is specified at up to")
    greatest, place = max((first, "tt"), (second, "ss_hot"))
    print(f"    tt {first} %, ss_hot {second} %: {state.split('. ')[1]}")
    assert f"at most {greatest:.2f} % below its target of 7/6 of VREF 50 ns after the edge ({place})" in state


@pytest.mark.parametrize("first, second", [(-70.5, -64.2), (-64.2, -70.5)])
def test_highest_spur_of_the_record(tmp_path, capsys, first, second):
    folder = case_copy(tmp_path)
    record = records(folder) / "spur_vs_ripple.csv"
    text = record.read_text().replace("tt,300,model,-80.2", f"tt,300,model,{first}")
    record.write_text(text.replace("ss_hot,1,model,-94.0", f"ss_hot,1,model,{second}"))
    out = tmp_path / "datasheet.md"
    assert generate(folder, out, capsys)[0] == 0
    ripple = paragraph(out.read_text(), "With 100 mVpp of ripple at 20 MHz")
    highest, place = max((first, "tt at 300 MHz"), (second, "ss_hot at 1 MHz"))
    corner, frequency = place.split(" at ")
    print(f"    tt {first} dBc, ss_hot {second} dBc: {ripple.split('. ')[1]}")
    assert f"highest near {frequency}, at {highest:.2f} dBc ({corner})" in ripple


def spur_case(tmp_path, tt_300, ss_hot_10k, tt_transistors, ss_hot_transistors):
    """The case's spur record with a tt row at 300 MHz, an ss_hot row at 10 kHz and both transistor rows set.

    The 10 kHz row follows tt's rows, so the record's model rows are not in frequency order."""
    folder = case_copy(tmp_path)
    record = records(folder) / "spur_vs_ripple.csv"
    text = record.read_text()
    for old, new in (("tt,300,model,-80.2,", f"tt,300,model,{tt_300},"),
                     ("ss_hot,1,model,-94.0,", f"ss_hot,0.01,model,{ss_hot_10k},met,\nss_hot,1,model,-94.0,"),
                     ("tt,20,transistors,-89.27,", f"tt,20,transistors,{tt_transistors},"),
                     ("ss_hot,20,transistors,-88.40,", f"ss_hot,20,transistors,{ss_hot_transistors},")):
        assert text.count(old) == 1, f"no single row {old} in the case"
        text = text.replace(old, new)
    record.write_text(text)
    return folder


@pytest.mark.parametrize("tt_300, ss_hot_10k, tt_transistors, ss_hot_transistors",
                         [(-70.5, -64.2, -89.27, -88.40), (-64.2, -70.5, -88.40, -89.27)])
def test_spur_record_sentences_quote_the_highest_spur_and_the_band(tmp_path, capsys, tt_300, ss_hot_10k,
                                                                    tt_transistors, ss_hot_transistors):
    folder = spur_case(tmp_path, tt_300, ss_hot_10k, tt_transistors, ss_hot_transistors)
    out = tmp_path / "datasheet.md"
    assert generate(folder, out, capsys)[0] == 0
    text = out.read_text()
    record = paragraph(text, "Spur against ripple frequency (records/spur_vs_ripple.csv")
    ripple = paragraph(text, "With 100 mVpp of ripple at 20 MHz")
    highest, corner, frequency = max((tt_300, "tt", "300 MHz"), (ss_hot_10k, "ss_hot", "10 kHz"))
    least, greatest = sorted((tt_transistors, ss_hot_transistors))
    print(f"    tt {tt_300} dBc at 300 MHz, ss_hot {ss_hot_10k} dBc at 10 kHz, transistors tt {tt_transistors} "
          f"and ss_hot {ss_hot_transistors} dBc")
    print(f"    record: {record}")
    print(f"    ripple: {ripple.split('. ')[1]}")
    assert (f"The model's spur at a 2.4 GHz carrier, for 100 mVpp of ripple from 10 kHz to 300 MHz, is at most "
            f"{highest:.2f} dBc ({corner} at {frequency}), against a limit of at most -55 dBc. The transistors give "
            f"{least:.2f} to {greatest:.2f} dBc at 20 MHz over the corners.") in record
    assert (f"the model's spur for 100 mVpp is highest near {frequency}, at {highest:.2f} dBc ({corner}), and stays "
            "below the -55 dBc that the specification sets at 20 MHz at every ripple frequency from 10 kHz to "
            "300 MHz.") in ripple


@pytest.mark.parametrize("tt_300, ss_hot_10k", [(-52.0, -50.5), (-50.5, -52.0)])
def test_spurs_over_the_limit_name_their_band_and_the_highest(tmp_path, capsys, tt_300, ss_hot_10k):
    folder = spur_case(tmp_path, tt_300, ss_hot_10k, -89.27, -88.40)
    out = tmp_path / "datasheet.md"
    assert generate(folder, out, capsys)[0] == 0
    ripple = paragraph(out.read_text(), "With 100 mVpp of ripple at 20 MHz")
    highest, corner, frequency = max((tt_300, "tt", "300 MHz"), (ss_hot_10k, "ss_hot", "10 kHz"))
    allowed = 100 * 10 ** ((-56 - highest) / 20)
    print(f"    tt {tt_300} dBc at 300 MHz, ss_hot {ss_hot_10k} dBc at 10 kHz, ripple allowed {allowed:.2f} mVpp")
    print(f"    {ripple}")
    assert (f"The regulator rejects least near {frequency}, where the model's spur for 100 mVpp reaches "
            f"{highest:.2f} dBc ({corner}). Between 10 kHz and 300 MHz, which are the nearest samples on either side "
            "that meet the limit or the ends of the record, the spur can be above the -55 dBc that the specification "
            f"sets at 20 MHz, so keep supply ripple in that range below {int(allowed)} mVpp, which leaves about 1 dB "
            "of margin.") in ripple

    # the quoted ripple keeps the spur 1 dB within the limit
    quoted = float(ripple.split("below ")[-1].split(" mVpp")[0])
    print(f"    spur at {quoted:g} mVpp: {highest + 20 * math.log10(quoted / 100):.3f} dBc")
    assert highest + 20 * math.log10(quoted / 100) <= -56


def test_rejection_is_stated_as_small_signal(tmp_path, capsys):
    out = tmp_path / "datasheet.md"
    assert generate(case_copy(tmp_path), out, capsys)[0] == 0
    supply = paragraph(out.read_text(), "VDD is the shared digital supply.")
    print(f"    supply: {supply}")
    assert "from the AC transfer of the whole bit" in supply
    assert "These rejection figures are small-signal (AC)." in supply
    assert ("A transient run of the whole bit on the extracted macro, with 100 mVpp of ripple at 200 kHz, 647 kHz "
            "and 20 MHz and 5 uA drawn from VREG, gives at least 29.85 dB (ss_hot, 647 kHz), 1.35 dB less than "
            "the least AC rejection at that corner and load (31.20 dB).") in supply


@pytest.mark.parametrize("low_corner, low_ripple, low_db, ac_db", [
    ("tt", "200000.0", 25.00, "40.75"), ("ff_cold", "20000000.0", 50.00, "44.86")])
def test_large_ripple_quotes_its_least_value(tmp_path, capsys, low_corner, low_ripple, low_db, ac_db):
    folder = case_copy(tmp_path)
    values = folder / "runs" / "bit180" / "spec" / "values.csv"
    lines = values.read_text().splitlines()

    # lift every transient value to 60 dB, then lower one
    edited = []
    for line in lines:
        if line.startswith("supply_rejection_large,"):
            row, where, value, unit, netlist = line.split(",")
            value = f"{low_db:.2f}" if where.startswith(f"{low_corner} fripple={low_ripple}") else "60.00"
            line = ",".join((row, where, value, unit, netlist))
        edited.append(line)
    values.write_text("\n".join(edited) + "\n")
    out = tmp_path / "datasheet.md"
    assert generate(folder, out, capsys)[0] == 0
    supply = paragraph(out.read_text(), "VDD is the shared digital supply.")
    print(f"    supply: {supply}")
    ripple = {"200000.0": "200 kHz", "20000000.0": "20 MHz"}[low_ripple]
    assert f"gives at least {low_db:.2f} dB ({low_corner}, {ripple})" in supply
    if low_db < float(ac_db):
        assert f"{float(ac_db) - low_db:.2f} dB less than the least AC rejection at that corner and load ({ac_db} dB)" \
            in supply
    else:
        assert f"no less than the least AC rejection at that corner and load ({ac_db} dB)" in supply


def test_spur_over_the_limit_gives_the_ripple_to_keep_under(tmp_path, capsys):
    folder = case_copy(tmp_path)
    record = records(folder) / "spur_vs_ripple.csv"
    text = record.read_text().replace("ss_hot,1,model,-94.0", "ss_hot,1,model,-50.0")
    record.write_text(text.replace("tt,20,model,-86.5", "tt,20,model,-52.0"))
    out = tmp_path / "datasheet.md"
    assert generate(folder, out, capsys)[0] == 0
    ripple = paragraph(out.read_text(), "With 100 mVpp of ripple at 20 MHz")
    print(f"    {ripple}")
    assert "The regulator rejects least near 1 MHz, where the model's spur for 100 mVpp reaches -50.00 dBc" in ripple
    assert "Between 1 MHz and 300 MHz, which are the nearest samples" in ripple
    assert "below 50 mVpp, which leaves about 1 dB of margin" in ripple


@pytest.mark.parametrize("low_spur, high_spur", [(-50.0, -53.0), (-53.0, -50.0)])
def test_ripple_band_runs_to_the_last_passing_samples(tmp_path, capsys, low_spur, high_spur):
    folder = case_copy(tmp_path)
    record = records(folder) / "spur_vs_ripple.csv"
    text = record.read_text()

    # pass at 10 kHz and 300 MHz, fail at 1 and 20 MHz
    for old, new in (("ss_hot,1,model,-94.0,", f"ss_hot,0.01,model,-60.0,met,\nss_hot,1,model,{low_spur},"),
                     ("tt,20,model,-86.5,", f"tt,20,model,{high_spur},")):
        assert text.count(old) == 1, f"no single row {old} in the case"
        text = text.replace(old, new)
    record.write_text(text)
    out = tmp_path / "datasheet.md"
    assert generate(folder, out, capsys)[0] == 0
    ripple = paragraph(out.read_text(), "With 100 mVpp of ripple at 20 MHz")
    highest, frequency = max((low_spur, "1 MHz"), (high_spur, "20 MHz"))
    allowed = int(100 * 10 ** ((-56 - highest) / 20))
    print(f"    1 MHz {low_spur} dBc, 20 MHz {high_spur} dBc, ripple allowed {allowed} mVpp")
    print(f"    {ripple}")
    assert f"rejects least near {frequency}, where the model's spur for 100 mVpp reaches {highest:.2f} dBc" in ripple
    assert "Between 10 kHz and 300 MHz, which are the nearest samples on either side that meet the limit" in ripple
    assert f"below {allowed} mVpp, which leaves about 1 dB of margin" in ripple


@pytest.mark.parametrize("row", ["state_change", "supply_rejection", "toggle_droop", "spur_every_frequency"])
def test_missing_row_fails(tmp_path, capsys, row):
    folder = case_copy(tmp_path)
    drop_lines(folder / "runs" / "bit180" / "spec" / "values.csv", f"{row},")
    out = tmp_path / "datasheet.md"
    code, error = generate(folder, out, capsys)
    assert code == 1 and row in error
    assert not out.exists()


@pytest.mark.parametrize("row, where, setting", [
    ("supply_rejection", "ss_hot iload=5e-06", "iload 5 uA"),
    ("regulator_error_fast_hot", "ff_cold iload=0 temp=85 vdd=1.98", "vdd 1.98 V"),
])
def test_missing_setting_fails(tmp_path, capsys, row, where, setting):
    folder = case_copy(tmp_path)
    drop_lines(folder / "runs" / "bit180" / "spec" / "values.csv", f"{row},{where}")
    out = tmp_path / "datasheet.md"
    code, error = generate(folder, out, capsys)
    assert code == 1 and row in error and setting in error
    assert not out.exists()


def test_unknown_model_figure_fails(tmp_path, capsys):
    folder = case_copy(tmp_path)
    config = folder / "signoff" / "bit180.toml"
    config.write_text(config.read_text().replace('"model.spur_worst_dbc"', '"model.spur_best_dbc"'))
    code, error = generate(folder, tmp_path / "datasheet.md", capsys)
    assert code == 1 and "no source is known for the model figure spur_best_dbc" in error


def test_missing_toggle_deck_fails(tmp_path, capsys):
    folder = case_copy(tmp_path)
    (folder / "runs" / "bit180" / "spec" / "toggle" / "ss_hot" / "run.sp").unlink()
    out = tmp_path / "datasheet.md"
    code, error = generate(folder, out, capsys)
    assert code == 1 and "toggle/ss_hot/run.sp" in error
    assert not out.exists()


@pytest.mark.parametrize("period, message", [("1u", "different rates"), ("{2*1u}", "no numeric period")])
def test_toggle_deck_without_one_rate_fails(tmp_path, capsys, period, message):
    folder = case_copy(tmp_path)
    deck = folder / "runs" / "bit180" / "spec" / "toggle" / "ff_cold" / "run.sp"
    deck.write_text(deck.read_text().replace("{1u-100p} 2u 5)", f"{{1u-100p}} {period} 5)"))
    code, error = generate(folder, tmp_path / "datasheet.md", capsys)
    assert code == 1 and message in error


def test_missing_corner_fails(tmp_path, capsys):
    folder = case_copy(tmp_path)
    values = folder / "runs" / "bit180" / "spec" / "values.csv"
    lines = [line for line in values.read_text().splitlines() if not line.startswith("insertion_loss,ss_hot")]
    values.write_text("\n".join(lines) + "\n")
    code, error = generate(folder, tmp_path / "datasheet.md", capsys)
    assert code == 1 and "insertion_loss" in error and "ss_hot" in error


@pytest.mark.parametrize("run", ["bit180", "bit180_macro", "lattice_core", "gate_driver", "regulator"])
def test_missing_report_fails(tmp_path, capsys, run):
    folder = case_copy(tmp_path)
    (folder / "runs" / run / "report.json").unlink()
    out = tmp_path / "datasheet.md"
    code, error = generate(folder, out, capsys)
    assert code == 1 and "report.json" in error
    assert not out.exists()


@pytest.mark.parametrize("record", datasheet.RECORDS + datasheet.TABLE_RECORDS)
def test_missing_record_fails(tmp_path, capsys, record):
    folder = case_copy(tmp_path)
    (records(folder) / f"{record}.csv").unlink()
    out = tmp_path / "datasheet.md"
    code, error = generate(folder, out, capsys)
    assert code == 1 and f"{record}.csv" in error
    assert not out.exists()


@pytest.mark.parametrize("row, value", [("ss_hot,20,transistors,-88.40", "nan"), ("tt,20,model,-86.5", "nan"),
                                        ("tt,300,model,-80.2", "inf")])
def test_record_value_that_is_not_finite_fails(tmp_path, capsys, row, value):
    folder = case_copy(tmp_path)
    record = records(folder) / "spur_vs_ripple.csv"
    changed = row.rsplit(",", 1)[0] + f",{value}"
    assert record.read_text().count(row + ",") == 1
    record.write_text(record.read_text().replace(row + ",", changed + ","))
    out = tmp_path / "datasheet.md"
    code, error = generate(folder, out, capsys)
    assert code == 1 and f"spur_dbc '{value}' is not a number" in error
    assert not out.exists()


def test_failed_record_row_fails(tmp_path, capsys):
    folder = case_copy(tmp_path)
    record = records(folder) / "p1db.csv"
    record.write_text(record.read_text().replace("ss_hot,ss,1.62,85,12.46,met", "ss_hot,ss,1.62,85,,failed"))
    code, error = generate(folder, tmp_path / "datasheet.md", capsys)
    assert code == 1 and "ss_hot" in error


def test_enable_quotes_each_worst_figure(tmp_path, capsys):
    out = tmp_path / "datasheet.md"
    assert generate(case_copy(tmp_path), out, capsys)[0] == 0
    enable = paragraph(out.read_text(), "While EN is low")
    print(f"    enable: {enable}")
    assert "the isolation from 0.5 to 4 GHz in both directions is at least 71.10 dB (ff_cold)" in enable
    assert "at least 64.45 dB (sample 2) over mismatch" in enable
    assert "the bit draws at most 0.0016 uA (ss_hot) with VREF present" in enable
    assert "the carrier is 30 dB down at most 3.75 ns (ss_hot) later" in enable
    assert "VREG is within 2 % of its target at most 6.09 us (ss_hot) later" in enable
    assert "with at most 4.02 mV (ff_cold) of overshoot" in enable


@pytest.mark.parametrize("tt, ff_cold, expected", [("5.29", "4.96", "4.96 dBm (ff_cold)"),
                                                   ("4.80", "5.10", "4.80 dBm (tt)")])
def test_input_power_quotes_the_least_power_handling(tmp_path, capsys, tt, ff_cold, expected):
    folder = case_copy(tmp_path)
    replace_value(folder, "power_handling", "tt", tt)
    replace_value(folder, "power_handling", "ff_cold", ff_cold)
    out = tmp_path / "datasheet.md"
    assert generate(folder, out, capsys)[0] == 0
    power = paragraph(out.read_text(), "Up to ")
    print(f"    input power: {power}")
    assert f"Up to {expected} of available input power at 2.4 GHz" in power
    assert "The input P1dB of 12.46 to 13.22 dBm (records/p1db.csv)" in power


@pytest.mark.parametrize("cell, title, other", [("gate_driver", "Gate driver", "Regulator"),
                                                 ("regulator", "Regulator", "Gate driver")])
def test_drawn_block_without_configuration_is_left_out(tmp_path, capsys, cell, title, other):
    folder = case_copy(tmp_path)
    (folder / "signoff" / f"{cell}.toml").unlink()
    out = tmp_path / "datasheet.md"
    assert generate(folder, out, capsys)[0] == 0
    text = out.read_text()
    print(f"    {title} sections present: {f'### {title} alone' in text}, {f'### {title}' + chr(10) in text}")
    assert f"### {title} alone" not in text and f"### {title}\n" not in text and f"]({cell}.png)" not in text
    assert f"### {other} alone" in text and f"### {other}\n" in text
    assert "### Switch core alone" in text and "### Switch core\n" in text
    assert cell not in table_rows(text, "Wiring capacitance (fF)")


def test_netlists_name_the_macro_and_the_blocks(tmp_path, capsys):
    out = tmp_path / "datasheet.md"
    assert generate(case_copy(tmp_path), out, capsys)[0] == 0
    text = " ".join(paragraph(out.read_text(), "The Run column names").split())
    print(f"    {text[:400]}")
    assert ("In the signoff/bit180.toml run the benches of the whole bit simulate Magic's flat extraction of "
            "bit180_macro (capacitance only), which holds the switch core, the gate drivers and the regulator with "
            "the wiring between them, and the Source column calls it extracted macro.") in text
    assert ("The loopgain and model benches build their circuits from the blocks and simulate the switch core, the "
            "gate drivers and the regulator extracted from their own layouts without the wiring of the macro, which "
            "the Source column calls extracted blocks.") in text


@pytest.mark.parametrize("cell", ["bit180_macro", "gate_driver"])
def test_whole_bit_run_without_an_extraction_fails(tmp_path, capsys, cell):
    folder = case_copy(tmp_path)
    netlists = folder / "runs" / "bit180" / "netlists"
    (netlists / f"{cell}.spice").unlink()
    (netlists / f"{cell}.schematic.spice").write_text(f"* {cell}\n")
    out = tmp_path / "datasheet.md"
    code, error = generate(folder, out, capsys)
    print(f"    {cell} as its schematic")
    assert code == 1 and cell in error
    assert not out.exists()


def test_verdicts_and_header_name_every_run(tmp_path, capsys):
    folder = case_copy(tmp_path)
    report = folder / "runs" / "gate_driver" / "report.json"
    report.write_text(report.read_text().replace('"verdict": "PASS"', '"verdict": "OPEN"'))
    out = tmp_path / "datasheet.md"
    assert generate(folder, out, capsys)[0] == 0
    runs = {label: row["Verdict"] for label, row in table_rows(out.read_text(), "Verdict").items()}
    text = " ".join(out.read_text().split())
    print(f"    verdicts: {runs}")
    assert runs == {"signoff/bit180.toml": "SIGNOFF PASS", "signoff/bit180_macro.toml": "SIGNOFF PASS",
                    "signoff/lattice_core.toml": "SIGNOFF PASS", "signoff/gate_driver.toml": "SIGNOFF OPEN",
                    "signoff/regulator.toml": "SIGNOFF PASS"}
    assert ("from the last `signoff run` of signoff/bit180.toml, signoff/bit180_macro.toml, "
            "signoff/lattice_core.toml, signoff/gate_driver.toml and signoff/regulator.toml and from the records"
            ) in text


def test_run_without_its_spec_check_fails(tmp_path, capsys):
    folder = case_copy(tmp_path)
    report = folder / "runs" / "regulator" / "report.json"
    data = json.loads(report.read_text())
    data["verdict"] = "PARTIAL"
    del data["checks"]["spec"]
    report.write_text(json.dumps(data))
    out = tmp_path / "datasheet.md"
    code, error = generate(folder, out, capsys)
    assert code == 1 and "the SIGNOFF PARTIAL run left out the spec check" in error
    assert "signoff run signoff/regulator.toml" in error
    assert not out.exists()


# Template

def template_copy(tmp_path, old, new):
    text = datasheet.TEMPLATE.read_text()
    assert text.count(old) == 1, f"no single '{old}' in the template"
    path = tmp_path / "template.md"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("{{core_wiring}}", "561", "value core_wiring has no placeholder in the body"),
    ("## Drawn blocks\n", "## Drawn blocks\n\n{{drawn_summary}}\n", "placeholder {{drawn_summary}} in the body has no value"),
    ("on\n{{figure}} ({{value}} dB", "on\n{{figure}} ({{value}} dB, {{margin}}", "placeholder {{margin}} in fragment q_met_from"),
    ("<!-- end regulator_drawn -->", "", "unmatched marker '<!-- fragment regulator_drawn -->'"),
    ("{{regulator_drawn}}", "", "value regulator_drawn has no placeholder in the body"),
])
def test_template_and_values_must_match(tmp_path, capsys, old, new, message):
    template = template_copy(tmp_path, old, new)
    out = tmp_path / "datasheet.md"
    code, error = generate(case_copy(tmp_path), out, capsys, "--template", str(template))
    assert code == 1 and message in error
    assert len(error.strip().splitlines()) == 1
    assert not out.exists()


def test_template_paragraphs_are_joined(tmp_path, capsys):
    out = tmp_path / "datasheet.md"
    assert generate(case_copy(tmp_path), out, capsys)[0] == 0
    text = out.read_text()
    intro = paragraph(text, "bit180 is a wideband")
    print(f"    {intro[:100]}")
    assert "\n" not in intro and "It carries a 100 ohm differential signal" in intro
    assert "        VDD (shared digital)                       VREF\n" in text
    assert "+-----|------------- bit180_macro ------------|---" in text


# Labels of the model rows

def test_model_rows_are_labelled_by_what_they_measure(tmp_path, capsys):
    out = tmp_path / "datasheet.md"
    assert generate(case_copy(tmp_path), out, capsys)[0] == 0
    text = out.read_text()
    rows = table_rows(text, "Source")
    agreement = rows["Whole bit's distance from 180 degrees of the phase difference at 2.4 GHz"]
    rejection = rows["Transistors' rejection from VDD to the on-gates at 20 MHz (AC transfer of the whole bit)"]
    print(f"    agreement {agreement['Source']}, rejection {rejection['Source']}")
    assert agreement["Source"] == rejection["Source"] == "extracted blocks"
    assert "Model against transistors, phase difference" not in rows and "Model's rejection" not in rows
    model = paragraph(text, "bit180model is a lumped model")
    assert "because the model gives exactly 180 degrees there by symmetry" in model
    assert "given as the whole bit's distance from 180 degrees" in model
    assert "builds from the blocks' own extractions without the wiring of the macro" in model
    assert "The rejection is the transistors' AC transfer of the whole bit from VDD to the on-gates" in model


# Commit and date of the runs

def test_commit_and_tree_of_the_runs(tmp_path, capsys):
    folder = case_copy(tmp_path)
    commit = git(folder, "rev-parse", "HEAD")
    out = tmp_path / "datasheet.md"
    assert generate(folder, out, capsys)[0] == 0
    intro = paragraph(out.read_text(), "The figures below come from these runs")
    print(f"    {intro}")
    assert f"read in the checkout at commit {commit} (clean tree)" in intro

    # an uncommitted change is named
    netlist = folder / "circuits" / "bit180.spice"
    netlist.write_text(netlist.read_text() + "* edited\n")
    assert generate(folder, out, capsys)[0] == 0
    intro = paragraph(out.read_text(), "The figures below come from these runs")
    print(f"    {intro}")
    assert f"at commit {commit} (with uncommitted changes in 1 file)" in intro


def test_runs_outside_a_checkout_fail(tmp_path, capsys, monkeypatch):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    out = tmp_path / "datasheet.md"
    code, error = generate(folder, out, capsys)
    assert code == 1 and "git rev-parse HEAD failed, so the runs cannot be tied to a commit" in error
    assert not out.exists()


@pytest.mark.parametrize("bit_time, core_time", [((2026, 12, 22, 23, 59), (2026, 12, 23, 0, 1)),
                                                 ((2026, 12, 23, 0, 1), (2026, 12, 22, 23, 59))])
def test_run_dates_are_the_report_times(tmp_path, capsys, bit_time, core_time):
    folder = case_copy(tmp_path)
    for run, stamp in (("bit180", bit_time), ("lattice_core", core_time), ("gate_driver", (2027, 1, 2, 3, 4)),
                       ("regulator", (2027, 1, 2, 3, 5)), ("bit180_macro", (2027, 1, 2, 3, 6))):
        seconds = calendar.timegm((*stamp, 30, 0, 0, 0))
        os.utime(folder / "runs" / run / "report.json", (seconds, seconds))
    out = tmp_path / "datasheet.md"
    assert generate(folder, out, capsys)[0] == 0
    dates = {label: row["Date of the run"] for label, row in table_rows(out.read_text(), "Verdict").items()}
    print(f"    {dates}")
    assert dates == {"signoff/bit180.toml": "%04d-%02d-%02d %02d:%02d UTC" % bit_time,
                     "signoff/lattice_core.toml": "%04d-%02d-%02d %02d:%02d UTC" % core_time,
                     "signoff/gate_driver.toml": "2027-01-02 03:04 UTC",
                     "signoff/regulator.toml": "2027-01-02 03:05 UTC",
                     "signoff/bit180_macro.toml": "2027-01-02 03:06 UTC"}
    assert "modification time of its report.json" in paragraph(out.read_text(), "The figures below come from")


@pytest.mark.parametrize("nominal, lowest", [(2.10, 2.90), (2.90, 2.10)])
def test_inductor_paragraph_names_its_record(tmp_path, capsys, nominal, lowest):
    folder = case_copy(tmp_path)
    record = records(folder) / "loss_vs_q.csv"
    text = record.read_text()
    for old, new in (("tt,10,2.10,-12.9", f"tt,10,{nominal:.2f},-12.9"), ("tt,6,2.90,-11.0", f"tt,6,{lowest:.2f},-11.0")):
        assert text.count(old) == 1
        text = text.replace(old, new)
    record.write_text(text)
    out = tmp_path / "datasheet.md"
    assert generate(folder, out, capsys)[0] == 0
    inductors = paragraph(out.read_text(), "The figures above include 30 fF of lead capacitance")
    print(f"    Q = 10 {nominal} dB, Q = 6 {lowest} dB: {inductors}")
    assert (f"In records/loss_vs_q.csv, at tt, the worse state's insertion loss is {nominal:.2f} dB with Q = 10 and "
            f"{lowest:.2f} dB with Q = 6, and the worst match moves from -12.90 to -11.00 dB.") in inductors


# Inductor matching

@pytest.mark.parametrize("sigma, percent", [("0.01", "1"), ("0.02", "2")])
def test_inductor_matching_is_the_population_tolerance(tmp_path, capsys, sigma, percent):
    folder = case_copy(tmp_path)
    record = records(folder) / "population.csv"
    record.write_text(record.read_text().replace("inductance,relative_sigma,tolerance,0.01,",
                                                 f"inductance,relative_sigma,tolerance,{sigma},"))
    out = tmp_path / "datasheet.md"
    assert generate(folder, out, capsys)[0] == 0
    text = out.read_text()
    condition = table_rows(text)["Inductors"]["Range"]
    print(f"    {condition}")
    assert condition == f"5.1 nH, Q = 10, the four matched to {percent} % (one sigma), with equal leads"
    assert "population record (records/population.csv)" in paragraph(text, "The inductor matching")
    assert f"each inductor has a {percent} % (one sigma) tolerance" in paragraph(text, "Population (records/")


def test_population_without_inductor_tolerance_fails(tmp_path, capsys):
    folder = case_copy(tmp_path)
    drop_lines(records(folder) / "population.csv", "spread,inductance,")
    code, error = generate(folder, tmp_path / "datasheet.md", capsys)
    assert code == 1 and "population.csv: no row spread, inductance, relative_sigma, tolerance" in error


# Modes

def test_modes_table(tmp_path, capsys):
    out = tmp_path / "datasheet.md"
    assert generate(case_copy(tmp_path), out, capsys)[0] == 0
    rows = table_rows(out.read_text(), "RF path")
    for mode, row in rows.items():
        print(f"    {mode}: {row}")
    assert [(row["EN"], row["STATE"], row["S1"], row["S2"], row["VREG"]) for row in rows.values()] == [
        ("high", "low", "high", "low", "7/6 of VREF"), ("high", "high", "low", "high", "7/6 of VREF"),
        ("low", "either", "low", "low", "0 V")]
    assert rows["Reference"]["Figures"] == "supply current 15.37 uA at tt"
    assert rows["Inverted"]["Figures"] == "-"
    assert rows["Isolated and asleep"]["Figures"] == ("isolation at least 71.10 dB (ff_cold), supply current at "
                                                      "most 0.0016 uA (ss_hot)")
    assert rows["Isolated and asleep"]["Switches on"] == "none"


def test_idle_deck_with_state_high_gives_the_inverted_mode_its_current(tmp_path, capsys):
    folder = case_copy(tmp_path)
    deck = folder / "runs" / "bit180" / "spec" / "idle" / "tt" / "run.sp"
    deck.write_text(deck.read_text().replace("VSTATE state_src 0 dc 0", "VSTATE state_src 0 dc {vdd}"))
    out = tmp_path / "datasheet.md"
    assert generate(folder, out, capsys)[0] == 0
    text = out.read_text()
    rows = table_rows(text, "RF path")
    print(f"    reference {rows['Reference']['Figures']}, inverted {rows['Inverted']['Figures']}")
    assert rows["Reference"]["Figures"] == "-"
    assert rows["Inverted"]["Figures"] == "supply current 15.37 uA at tt"
    assert "whose deck holds STATE high, so the reference mode has no supply figure" in paragraph(text, "The figures come")


@pytest.mark.parametrize("old, new, message", [
    ("VEN en_src 0 dc {vdd}", "VEN en_src 0 dc 0", "EN is low"),
    ("VSTATE state_src 0 dc 0", "VSTATE state_src 0 dc 0.9", "neither 0 nor {vdd}"),
    ("VSTATE state_src 0 dc 0", "* no state source", "no source vstate"),
    ("", None, "idle/tt/run.sp: not found"),
])
def test_idle_deck_that_places_no_mode_fails(tmp_path, capsys, old, new, message):
    folder = case_copy(tmp_path)
    deck = folder / "runs" / "bit180" / "spec" / "idle" / "tt" / "run.sp"
    if new is None:
        deck.unlink()
    else:
        deck.write_text(deck.read_text().replace(old, new))
    out = tmp_path / "datasheet.md"
    code, error = generate(folder, out, capsys)
    assert code == 1 and message in error
    assert not out.exists()


@pytest.mark.parametrize("first, second", [(72.5, 71.4), (71.4, 72.5)])
def test_isolated_mode_quotes_the_least_isolation_and_greatest_sleep_current(tmp_path, capsys, first, second):
    folder = case_copy(tmp_path)
    replace_value(folder, "isolation", "tt", first)
    replace_value(folder, "isolation", "ss_hot", second)
    replace_value(folder, "isolation", "ff_cold", 75.0)
    replace_value(folder, "sleep_current", "tt", first / 1e4)
    replace_value(folder, "sleep_current", "ss_hot", second / 1e4)
    out = tmp_path / "datasheet.md"
    assert generate(folder, out, capsys)[0] == 0
    figures = table_rows(out.read_text(), "RF path")["Isolated and asleep"]["Figures"]
    least, least_place = min((first, "tt"), (second, "ss_hot"))
    greatest, greatest_place = max((first, "tt"), (second, "ss_hot"))
    print(f"    tt {first}, ss_hot {second}: {figures}")
    assert figures == (f"isolation at least {least:.2f} dB ({least_place}), supply current at most "
                       f"{greatest / 1e4:.3g} uA ({greatest_place})")


# Drawn blocks and curves

def test_drawn_blocks_name_their_runs(tmp_path, capsys):
    out = tmp_path / "datasheet.md"
    assert generate(case_copy(tmp_path), out, capsys)[0] == 0
    text = out.read_text()
    rows = table_rows(text, "Wiring capacitance (fF)")
    print(f"    {rows}")
    assert rows == {
        "bit180_macro": {"Block": "bit180_macro", "Run": "signoff/bit180_macro.toml", "Area (um2)": "10,000",
                         "Wiring capacitance (fF)": "250.50"},
        "lattice_core": {"Block": "lattice_core", "Run": "signoff/lattice_core.toml", "Area (um2)": "13,642",
                         "Wiring capacitance (fF)": "561.12"},
        "gate_driver": {"Block": "gate_driver", "Run": "signoff/gate_driver.toml", "Area (um2)": "77.65",
                        "Wiring capacitance (fF)": "12.50"},
        "regulator": {"Block": "regulator", "Run": "signoff/regulator.toml", "Area (um2)": "38,862",
                      "Wiring capacitance (fF)": "2,510"}}
    assert "The signoff/lattice_core.toml run gives 13,642 um2 and 561.12 fF of wiring capacitance." in text
    assert "The signoff/gate_driver.toml run gives 77.65 um2 and 12.50 fF of wiring capacitance." in text
    assert "The signoff/regulator.toml run gives 38,862 um2 and 2,510 fF of wiring capacitance." in text
    assert "![Layout of the macro](bit180_macro.png)" in text
    assert "![Layout of the switch core](lattice_core.png)" in text
    assert "gate_driver.png" not in text and "regulator.png" not in text


@pytest.mark.parametrize("run", ["bit180_macro", "lattice_core", "gate_driver", "regulator"])
def test_missing_wiring_figure_fails(tmp_path, capsys, run):
    folder = case_copy(tmp_path)
    report = folder / "runs" / run / "report.json"
    data = json.loads(report.read_text())
    del data["figures"][f"{run}.wiring_fF"]
    report.write_text(json.dumps(data))
    out = tmp_path / "datasheet.md"
    code, error = generate(folder, out, capsys)
    assert code == 1 and f"report.json: no figure {run}.wiring_fF" in error
    assert not out.exists()


@pytest.mark.parametrize("picture", ["sparam", "phase_mismatch", "startup", "rejection", "isolation", "wake",
                                     "lattice_core", "bit180_macro"])
def test_missing_picture_fails(tmp_path, capsys, picture):
    folder = case_copy(tmp_path)
    (folder / "doc" / f"{picture}.png").unlink()
    out = tmp_path / "datasheet.md"
    code, error = generate(folder, out, capsys)
    assert code == 1 and f"doc/{picture}.png: picture not found" in error
    assert not out.exists()


@pytest.mark.parametrize("picture, start", [("rejection", "The rejection from VDD to the gate of an on switch"),
                                            ("isolation", "S21 and S12 with EN low"),
                                            ("wake", "VREG and the gate of an on switch after EN rises")])
def test_new_curves_name_their_run(tmp_path, capsys, picture, start):
    out = tmp_path / "datasheet.md"
    assert generate(case_copy(tmp_path), out, capsys)[0] == 0
    text = out.read_text()
    sentence = paragraph(text, start)
    print(f"    {sentence}")
    assert f"]({picture}.png)\n\n{start}" in text
    assert f"the {picture} runs of the signoff/bit180.toml run on the extracted macro" in sentence


# Schematic column

def schematic_record(folder):
    return records(folder) / "schematic.csv"


@pytest.mark.parametrize("tt, ss_hot", [(2.0, 2.9), (2.9, 2.0)])
def test_schematic_column_runs_from_least_to_greatest(tmp_path, capsys, tt, ss_hot):
    folder = case_copy(tmp_path)
    record = schematic_record(folder)
    replace_value(folder, "insertion_loss", "tt", tt, record)
    replace_value(folder, "insertion_loss", "ss_hot", ss_hot, record)
    replace_value(folder, "insertion_loss", "ff_cold", 2.5, record)

    # ss_cold is no corner of the case, so its value stays out
    replace_value(folder, "insertion_loss", "ss_cold", 9.0, record)
    out = tmp_path / "datasheet.md"
    assert generate(folder, out, capsys)[0] == 0
    cell = table_rows(out.read_text(), "Schematic")["Insertion loss, worse state"]["Schematic"]
    print(f"    tt {tt}, ss_hot {ss_hot}: {cell}")
    assert cell == "2.00 to 2.90"


def test_schematic_column_takes_the_rows_own_corners_settings_and_samples(tmp_path, capsys):
    out = tmp_path / "datasheet.md"
    assert generate(case_copy(tmp_path), out, capsys)[0] == 0
    rows = table_rows(out.read_text(), "Schematic")
    cells = {parameter: row["Schematic"] for parameter, row in rows.items()}
    print(f"    {cells}")
    assert cells["Supply current at typical"] == "18.95"
    assert cells["Regulator error at ff and 85 C, both supply ends"] == "0.123 to 0.379"
    assert cells["Phase difference over mismatch"] == "180.00 to 180.01"
    assert cells["Least isolation with EN low over mismatch"] == "83.91 to 93.02"
    assert "least to the greatest value of each row in records/schematic.csv" in paragraph(
        out.read_text(), "The Schematic column")


def test_row_absent_from_the_schematic_record_shows_a_dash(tmp_path, capsys):
    folder = case_copy(tmp_path)
    drop_lines(schematic_record(folder), "toggle_droop,")
    out = tmp_path / "datasheet.md"
    assert generate(folder, out, capsys)[0] == 0
    printed = capsys.readouterr().out
    cell = table_rows(out.read_text(), "Schematic")["On-gate droop after a STATE edge"]["Schematic"]
    print(f"    droop: {cell}")
    assert cell == "-"
    assert "holds no value of toggle_droop, shown as a dash" in printed
    assert "A dash marks a row that the record does not hold." in paragraph(out.read_text(), "The Schematic column")


@pytest.mark.parametrize("prefix, message", [
    ("insertion_loss,ss_hot", "row insertion_loss has no value at ss_hot"),
    ("phase_difference_mismatch,tt sample 3,", "row phase_difference_mismatch has no value for 1 of its 3 samples"),
    ("supply_rejection,ff_cold iload=5e-06", "row supply_rejection has no value at ff_cold with iload 5 uA"),
    ("#", "no comment line names the run that made the record"),
])
def test_incomplete_schematic_record_fails(tmp_path, capsys, prefix, message):
    folder = case_copy(tmp_path)
    drop_lines(schematic_record(folder), prefix)
    out = tmp_path / "datasheet.md"
    code, error = generate(folder, out, capsys)
    assert code == 1 and "schematic.csv" in error and message in error
    assert not out.exists()


def test_schematic_value_that_is_not_a_number_fails(tmp_path, capsys):
    folder = case_copy(tmp_path)
    replace_value(folder, "insertion_loss", "tt", "nan", schematic_record(folder))
    code, error = generate(folder, tmp_path / "datasheet.md", capsys)
    assert code == 1 and "row insertion_loss at tt has value 'nan', not a number" in error


# Silicon estimate

def silicon_rows(folder, changes):
    record = records(folder) / "silicon.csv"
    text = record.read_text()
    for old, new in changes:
        assert text.count(old) == 1, f"no single {old} in the silicon case"
        text = text.replace(old, new)
    record.write_text(text)


@pytest.mark.parametrize("tt, ss_hot", [(2.6, 2.8), (2.8, 2.6)])
def test_silicon_table_quotes_the_worst_of_each_column(tmp_path, capsys, tt, ss_hot):
    folder = case_copy(tmp_path)
    silicon_rows(folder, [("insertion_loss,tt,,2.10,2.05,", f"insertion_loss,tt,,{tt},{ss_hot},"),
                          ("insertion_loss,ss_hot,,2.75,2.70,", f"insertion_loss,ss_hot,,{ss_hot},{tt},")])
    out = tmp_path / "datasheet.md"
    assert generate(folder, out, capsys)[0] == 0
    row = table_rows(out.read_text(), "Silicon estimate, worst")["Insertion loss, worse state"]
    magic = max((tt, "tt"), (ss_hot, "ss_hot"))
    silicon = max((ss_hot, "tt"), (tt, "ss_hot"))
    print(f"    {row}")
    assert row["Magic's extraction, worst"] == f"{magic[0]:.2f} ({magic[1]})"
    assert row["Silicon estimate, worst"] == f"{silicon[0]:.2f} ({silicon[1]})"
    assert "records/silicon.csv" in paragraph(out.read_text(), "Magic extracts the metal 4 over metal 3")


@pytest.mark.parametrize("tt, ss_hot, worst", [(178.5, 181.0, "178.50 (tt)"), (179.0, 181.5, "181.50 (ss_hot)")])
def test_silicon_worst_of_a_range_is_nearest_its_limit(tmp_path, capsys, tt, ss_hot, worst):
    folder = case_copy(tmp_path)
    silicon_rows(folder, [("phase_difference,tt,,179.71,179.80,", f"phase_difference,tt,,{tt},180.0,"),
                          ("phase_difference,ss_hot,,180.60,180.40,", f"phase_difference,ss_hot,,{ss_hot},180.0,")])
    out = tmp_path / "datasheet.md"
    assert generate(folder, out, capsys)[0] == 0
    row = table_rows(out.read_text(), "Silicon estimate, worst")["Phase difference between states"]
    print(f"    tt {tt}, ss_hot {ss_hot}: {row}")
    assert row["Magic's extraction, worst"] == worst


def test_silicon_setting_joins_the_place(tmp_path, capsys):
    out = tmp_path / "datasheet.md"
    assert generate(case_copy(tmp_path), out, capsys)[0] == 0
    row = table_rows(out.read_text(), "Silicon estimate, worst")["S11 and S22, both states"]
    print(f"    {row}")
    assert row["Magic's extraction, worst"] == "-12.03 (ss_hot, state 1)"
    assert row["Silicon estimate, worst"] == "-12.30 (ss_hot, state 1)"


@pytest.mark.parametrize("row, expected", [
    ({"name": "floor", "min": 40}, [("a", 41.0), ("b", 40.5)]),
    ({"name": "ceiling", "max": 3}, [("a", 2.5), ("b", 2.7)]),
    ({"name": "range", "min": 176, "max": 184}, [("a", 177.0), ("b", 183.5)]),
])
def test_worst_item_in_both_orders(row, expected):
    for items in (expected, expected[::-1]):
        worst = datasheet.worst_item(row, items, lambda item: item[1])
        print(f"    {row['name']}: {items} -> {worst}")
        assert worst == ("b", expected[1][1])


def test_worst_item_of_a_row_without_limit_fails():
    with pytest.raises(datasheet.DatasheetError, match="no limit"):
        datasheet.worst_item({"name": "free"}, [("a", 1.0)], lambda item: item[1])


@pytest.mark.parametrize("old, new, message", [
    ("insertion_loss,tt,,2.10,2.05,dB", "insertion_loss,tt,,2.10,2.05,dBm", "row insertion_loss is in dB, dBm"),
    ("return_loss,tt,state 0,-12.90,-13.10,dB", "match_loss,tt,state 0,-12.90,-13.10,dB",
     "row match_loss is in no configuration"),
    ("insertion_loss,tt,,2.10,2.05,dB", "insertion_loss,tt,,2.10,,dB", "silicon '' is not a number"),
])
def test_garbled_silicon_record_fails(tmp_path, capsys, old, new, message):
    folder = case_copy(tmp_path)
    silicon_rows(folder, [(old, new)])
    out = tmp_path / "datasheet.md"
    code, error = generate(folder, out, capsys)
    assert code == 1 and "silicon.csv" in error and message in error
    assert not out.exists()


@pytest.mark.parametrize("value, floored", [("240.0", True), ("120.0", False)])
def test_schematic_isolation_at_the_floor_is_named(tmp_path, capsys, value, floored):
    folder = case_copy(tmp_path)
    for corner in ("tt", "ss_hot", "ff_cold"):
        replace_value(folder, "isolation", corner, value, schematic_record(folder))
    out = tmp_path / "datasheet.md"
    assert generate(folder, out, capsys)[0] == 0
    text = " ".join(out.read_text().split())
    sentence = ("The isolation measurement stops at a floor of 240 dB, which the exact bridge of the schematic "
                "reaches in these rows: Least isolation with EN low.")
    print(f"    schematic isolation {value} dB, floor sentence: {sentence in text}")
    assert (sentence in text) == floored


@pytest.mark.parametrize("rate, text", [(5.81e6, "5.8 million"), (12.4e6, "12 million"), (5e5, "500,000")])
def test_update_rate_text(rate, text):
    print(f"check: {rate:g} updates a second read as {text}")
    assert datasheet.updates_text(rate) == text


# Macro: LEF and Verilog views, inductors and wiring

def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"no single '{old}' in {path.name}"
    path.write_text(text.replace(old, new))


def lef_file(folder):
    return folder / "lef" / "bit180_macro.lef"


def table_with(text, column):
    found = [rows for rows in tables(text) if rows and column in rows[0]]
    assert len(found) == 1, f"no single table with a column {column}"
    return found[0]


def test_pin_table_gives_each_pin_its_edge(tmp_path, capsys):
    out = tmp_path / "datasheet.md"
    assert generate(case_copy(tmp_path), out, capsys)[0] == 0
    text = out.read_text()
    pins = {row["Pin"]: (row["Direction"], row["Use"], row["Layer"], row["Edge"]) for row in table_with(text, "Pin")}
    for pin, cells in pins.items():
        print(f"    {pin}: {cells}")
    assert pins == {
        "RFIN_P": ("INOUT", "ANALOG", "met5", "bottom"), "RFIN_N": ("INOUT", "ANALOG", "met5", "right"),
        "RFOUT_P": ("INOUT", "ANALOG", "met5", "bottom and right"),
        "RFOUT_N": ("INOUT", "ANALOG", "met5", "top and left"),
        "IND1": ("INOUT", "ANALOG", "met5", "bottom"), "IND2": ("INOUT", "ANALOG", "met5", "top"),
        "IND3": ("INOUT", "ANALOG", "met5", "left"), "IND4": ("INOUT", "ANALOG", "met5", "right"),
        "STATE": ("INPUT", "SIGNAL", "met4", "left"), "EN": ("INPUT", "SIGNAL", "met4", "left"),
        "VREF": ("INPUT", "ANALOG", "met4", "left"), "VDD": ("INOUT", "POWER", "met4", "left"),
        "VSS": ("INOUT", "GROUND", "met1", "left")}
    assert list(pins) == ["RFIN_P", "RFIN_N", "RFOUT_P", "RFOUT_N", "IND1", "IND2", "IND3", "IND4", "STATE", "EN",
                          "VREF", "VDD", "VSS"]
    macro = " ".join(paragraph(text, "The macro places the regulator").split())
    ports = paragraph(text, "The RF ports and IND1 to IND4")
    verilog = paragraph(text, "The Verilog view")
    print(f"    {macro}\n    {ports}\n    {verilog}")
    assert "The macro is 100.00 by 100.00 um (10,000 um2) in its LEF view" in macro
    assert ports.startswith("The RF ports and IND1 to IND4 are pins on metal 5 at the macro's edge, and the controls "
                            "and supplies are pins on its left edge.")
    assert ("lists the same ports in the LEF's order, with VDD and VSS under USE_POWER_PINS, for a digital top level"
            ) in verilog


def test_lef_pin_missing_from_the_lef_fails(tmp_path, capsys):
    folder = case_copy(tmp_path)
    text = lef_file(folder).read_text()
    start, end = text.index("  PIN IND3\n"), text.index("  END IND3\n") + len("  END IND3\n")
    lef_file(folder).write_text(text[:start] + text[end:])
    out = tmp_path / "datasheet.md"
    code, error = generate(folder, out, capsys)
    print("    IND3 taken out of the LEF")
    assert code == 1 and "bit180_macro.lef: no pin IND3, which bit180_macro has" in error
    assert not out.exists()


def test_extra_lef_pin_fails(tmp_path, capsys):
    folder = case_copy(tmp_path)
    edit(lef_file(folder), "  OBS\n", "  PIN SPARE\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n"
                                      "      LAYER met4 ;\n      RECT 0.000 70.000 0.500 70.500 ;\n    END\n"
                                      "  END SPARE\n  OBS\n")
    out = tmp_path / "datasheet.md"
    code, error = generate(folder, out, capsys)
    print("    SPARE added to the LEF")
    assert code == 1 and "bit180_macro.lef: pin SPARE is no port of bit180_macro" in error
    assert not out.exists()


@pytest.mark.parametrize("rectangle", ["40.000 40.000 40.500 40.500", "0.000 0.000 0.500 0.500"])
def test_pin_on_no_single_edge_fails(tmp_path, capsys, rectangle):
    folder = case_copy(tmp_path)
    edit(lef_file(folder), "RECT 0.000 60.000 0.500 60.500 ;", f"RECT {rectangle} ;")
    out = tmp_path / "datasheet.md"
    code, error = generate(folder, out, capsys)
    print(f"    STATE at {rectangle}")
    assert code == 1 and "pin STATE has a rectangle at" in error and "on no single edge" in error
    assert not out.exists()


@pytest.mark.parametrize("path, message", [
    ("lef/bit180_macro.lef", "bit180_macro.lef: LEF not found"),
    ("runs/bit180_macro/report.json", "runs/bit180_macro/report.json: not found"),
    ("runs/bit180_macro/spec/values.csv", "runs/bit180_macro/spec/values.csv: not found"),
    ("signoff/bit180_macro.toml", "signoff/bit180_macro.toml: configuration not found"),
    ("verilog/bit180_macro.v", "bit180_macro.v: Verilog view not found"),
    ("circuits/bit180_macro.spice", "bit180_macro.spice: netlist not found"),
])
def test_missing_macro_input_fails(tmp_path, capsys, path, message):
    folder = case_copy(tmp_path)
    (folder / path).unlink()
    out = tmp_path / "datasheet.md"
    code, error = generate(folder, out, capsys)
    print(f"    without {path}")
    assert code == 1 and message in error
    assert not out.exists()


@pytest.mark.parametrize("old, new, message", [
    ("    input  STATE,\n    input  EN,", "    input  EN,\n    input  STATE,", "differ from the pins"),
    ("    input  VREF\n`ifdef USE_POWER_PINS\n  , inout  VDD\n", "    input  VREF,\n    inout  VDD\n"
                                                                 "`ifdef USE_POWER_PINS\n", "USE_POWER_PINS holds VSS"),
])
def test_verilog_view_out_of_step_with_the_lef_fails(tmp_path, capsys, old, new, message):
    folder = case_copy(tmp_path)
    edit(folder / "verilog" / "bit180_macro.v", old, new)
    out = tmp_path / "datasheet.md"
    code, error = generate(folder, out, capsys)
    print(f"    Verilog view edited, expect '{message}'")
    assert code == 1 and message in error
    assert not out.exists()


def test_lef_size_against_the_macro_run(tmp_path, capsys):
    folder = case_copy(tmp_path)
    edit(folder / "runs" / "bit180_macro" / "report.json", '"bit180_macro.area_um2": 10000.0',
         '"bit180_macro.area_um2": 9000.0')
    out = tmp_path / "datasheet.md"
    code, error = generate(folder, out, capsys)
    print("    run area 9000 um2 against a 100 by 100 um LEF")
    assert code == 1 and "its SIZE gives 10000 um2 and the signoff/bit180_macro.toml run 9000 um2" in error


def test_wiring_table_of_the_case(tmp_path, capsys):
    out = tmp_path / "datasheet.md"
    assert generate(case_copy(tmp_path), out, capsys)[0] == 0
    text = out.read_text()
    rows = [(row["Net"], row["Flat extraction of the macro (fF)"], row["Block ports joined into it (fF)"],
             row["Added by the macro (fF)"], row["Estimate before the macro (fF)"]) for row in table_with(text, "Net")]
    for row in rows:
        print(f"    {row}")
    assert rows == [
        ("FB", "2.50", "2.00", "+0.50", "-"), ("VREG", "106.00", "104.00", "+2.00", "10"),
        ("ENB", "5.50", "3.50", "+2.00", "10"), ("S1", "6.50", "5.00", "+1.50", "20"),
        ("S2", "6.50", "5.00", "+1.50", "20"), ("RFIN_P", "11.00", "10.00", "+1.00", "-"),
        ("RFIN_N", "11.00", "10.00", "+1.00", "-"), ("RFOUT_P", "14.00", "12.00", "+2.00", "-"),
        ("RFOUT_N", "20.00", "12.00", "+8.00", "-"), ("IND1", "5.50", "5.00", "+0.50", "-"),
        ("IND2", "9.00", "5.00", "+4.00", "-"), ("IND3", "9.00", "5.00", "+4.00", "-"),
        ("IND4", "5.50", "5.00", "+0.50", "-"), ("STATE", "7.00", "1.00", "+6.00", "-"),
        ("EN", "4.50", "1.50", "+3.00", "-"), ("VREF", "4.00", "2.00", "+2.00", "-"),
        ("VDD", "18.00", "13.00", "+5.00", "-"), ("VSS", "228.50", "187.00", "+41.50", "-")]
    assert "from the netlists of the signoff/bit180.toml run" in " ".join(
        paragraph(text, "The table below gives the capacitance").split())


def test_wiring_of_a_tiny_pair(tmp_path, monkeypatch):
    # two halves in series, MID between them, named in upper case by the schematic and lower case by Magic
    circuit = tmp_path / "bit180_macro.spice"
    circuit.write_text(".subckt bit180_macro A B VSS\nX1 A MID VSS half\nX2 MID B VSS half\n.ends bit180_macro\n")
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "half.spice").write_text(".subckt half IN OUT GND\nC0 IN GND 1f\nC1 IN OUT 2f\nC2 x GND 0.5f\n"
                                         ".ends half\n")
    (netlists / "bit180_macro.spice").write_text(".subckt bit180_macro A B VSS\nC0 A VSS 1.2f\nC1 A mid 2f\n"
                                                 "C2 mid VSS 1.3f\nC3 mid B 2f\nC4 B VSS 0.1f\nC5 x1_x VSS 1f\n"
                                                 "C6 x2_x VSS 1f\n.ends bit180_macro\n")
    monkeypatch.setattr(datasheet, "WIRING_ESTIMATES_FF", {"MID": 4.0})
    rows = {row.net: (round(row.flat * 1e15, 6), round(row.blocks * 1e15, 6), round(row.added * 1e15, 6))
            for row in datasheet.macro_wiring(circuit, netlists)}
    print(f"check: wiring of two halves in series: {rows}")
    assert list(rows) == ["MID", "A", "B", "VSS"]
    assert rows == {"MID": (5.3, 5.0, 0.3), "A": (3.2, 3.0, 0.2), "B": (2.1, 2.0, 0.1), "VSS": (4.6, 3.0, 1.6)}
    text = datasheet.wiring_table(datasheet.macro_wiring(circuit, netlists))
    assert "| MID | 5.30 | 5.00 | +0.30 | 4 |" in text and "| A | 3.20 | 3.00 | +0.20 | - |" in text

    # an estimate on a net that the macro lacks is refused
    monkeypatch.setattr(datasheet, "WIRING_ESTIMATES_FF", {"S1": 20.0})
    with pytest.raises(datasheet.DatasheetError, match="estimates name S1, which is no net"):
        datasheet.macro_wiring(circuit, netlists)


def test_flat_extraction_without_a_net_fails(tmp_path, capsys):
    folder = case_copy(tmp_path)
    flat = folder / "runs" / "bit180" / "netlists" / "bit180_macro.spice"
    drop_lines(flat, "Cw21 fb ")
    drop_lines(flat, "Cw22 fb ")
    out = tmp_path / "datasheet.md"
    code, error = generate(folder, out, capsys)
    print("    FB taken out of the flat extraction")
    assert code == 1 and "bit180_macro.spice: no capacitor on FB" in error
    assert not out.exists()


def test_inductors_connect_at_the_macro_edge(tmp_path, capsys):
    out = tmp_path / "datasheet.md"
    assert generate(case_copy(tmp_path), out, capsys)[0] == 0
    text = out.read_text()
    rows = [tuple(row.values()) for row in table_with(text, "Edges of the return pin")]
    for row in rows:
        print(f"    {row}")
    assert rows == [("XL1", "IND1", "bottom", "RFOUT_P", "bottom and right", "10.00", "3.00"),
                    ("XL2", "IND2", "top", "RFOUT_N", "top and left", "10.00", "45.00"),
                    ("XL3", "IND3", "left", "RFOUT_N", "top and left", "10.00", "45.00"),
                    ("XL4", "IND4", "right", "RFOUT_P", "bottom and right", "10.00", "3.00")]
    leads = " ".join(paragraph(text, "You must keep the four inductors").split())
    print(f"    {leads}")
    assert "You must keep the four inductors and their outside leads identical" in leads
    assert ("the metal 5 leads of IND2 and IND3 run about 42 um further than those of IND1 and IND4 to reach the edge, "
            "and they carry 4.00 fF of the macro's wiring each against 0.50 fF.") in leads
    assert "adds 2.00 fF to RFOUT_P and 8.00 fF to RFOUT_N, so the P and N halves differ in wiring." in leads
    assert "so IND1 matches IND4 and IND2 matches IND3" in leads
    assert "The mirror also exchanges RFIN_P with RFIN_N and maps RFOUT_P and RFOUT_N each onto itself" in leads
    assert ("The signoff/bit180_macro.toml run shows this on the macro's flat extraction with its inductors, where "
            "the phase difference is 179.90 to 180.10 degrees over 0.5 to 4 GHz at tt, ss_hot and ff_cold.") in leads


def test_equal_leads_take_their_own_sentence(tmp_path, capsys):
    folder = case_copy(tmp_path)
    edit(lef_file(folder), "RECT 1.000 20.000 45.000 21.000 ;", "RECT 1.000 20.000 3.000 21.000 ;")
    edit(lef_file(folder), "RECT 79.000 55.000 80.000 99.000 ;", "RECT 79.000 97.000 80.000 99.000 ;")
    out = tmp_path / "datasheet.md"
    assert generate(folder, out, capsys)[0] == 0
    leads = " ".join(paragraph(out.read_text(), "You must keep the four inductors").split())
    print(f"    {leads[:300]}")
    assert "Inside the macro, the metal 5 leads of the four inductor pins run equally far to the edge." in leads
    assert "further than those of" not in leads


@pytest.mark.parametrize("old, new, message", [
    ("RECT 99.000 39.000 100.000 40.000 ;", "RECT 99.000 38.000 100.000 39.000 ;", "pin IND1 has no mirror image"),
    ("RECT 97.000 39.000 99.000 40.000 ;", "RECT 96.000 39.000 99.000 40.000 ;",
     "the leads of IND1 and IND4 reach 3 and 4 um into the macro, although the mirror pairs them"),
])
def test_lef_that_breaks_the_mirror_fails(tmp_path, capsys, old, new, message):
    folder = case_copy(tmp_path)
    edit(lef_file(folder), old, new)
    out = tmp_path / "datasheet.md"
    code, error = generate(folder, out, capsys)
    print(f"    {old} moved to {new}")
    assert code == 1 and message in error
    assert not out.exists()


def test_ports_table_must_return_each_inductor_as_the_netlist_does(tmp_path, capsys):
    template = template_copy(tmp_path, "series arm from RFIN_P. Connect its inductor from here to RFOUT_P.",
                             "series arm from RFIN_P. Connect its inductor from here to RFOUT_N.")
    out = tmp_path / "datasheet.md"
    code, error = generate(case_copy(tmp_path), out, capsys, "--template", str(template))
    print("    IND1 sent to RFOUT_N in the ports table")
    assert code == 1 and "does not connect the inductor of IND1 to RFOUT_P, as XL1" in error
    assert not out.exists()
