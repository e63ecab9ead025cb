"""Datasheet generator: figures, sources and missing inputs."""

import importlib.util
import math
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
    "Phase difference between states": ("179.90 (tt)", "179.90 to 180.05", "180.60 (ss_hot)", "extracted core"),
    "Phase difference over mismatch": ("179.80 (sample 1)", "179.80 to 180.20", "180.20 (sample 2)",
                                       "extracted core"),
    "Insertion loss, worse state": ("1.54 (ff_cold)", "2.10", "2.75 (ss_hot)", "extracted core"),
    "S11 and S22, both states": ("-13.67 (ff_cold)", "-12.90", "-12.03 (ss_hot)", "extracted core"),
    "Spur with ripple on VDD": ("-89.81 (ff_cold)", "-89.27 to -89.14", "-88.39 (ss_hot)", "extracted core"),
    "Control edge to settled phase": ("4.93 (ff_cold)", "6.03", "7.46 (ss_hot)", "extracted core"),
    "Supply current at typical": ("15.37 (tt)", "15.37", "15.37 (tt)", "extracted core"),
    "Input P1dB at typical": ("13.22 (tt)", "13.22", "13.22 (tt)", "extracted core"),
    "Regulator start-up time": ("2.48 (ff_cold)", "3.35", "4.72 (ss_hot)", "extracted core"),
    "Regulator phase margin": ("58.96 (tt, iload 0 uA)", "58.96 to 100.61", "102.34 (ff_cold, iload 50 uA)",
                               "extracted core"),
    "Regulator error at ff and 85 C, both supply ends": ("0.0184 (ff_cold, iload 50 uA, vdd 1.62 V, vref 1.23 V)",
                                                         "not run at tt",
                                                         "0.912 (ff_cold, iload 0 uA, vdd 1.98 V, vref 1.17 V)",
                                                         "extracted core"),
    "Least rejection from VDD to an on-gate": ("31.20 (ss_hot, iload 5 uA)", "40.75 to 40.77",
                                               "45.41 (ff_cold, iload 0 uA)", "extracted core"),
    "On-gate droop after a STATE edge": ("1.03 (ss_hot)", "1.12", "1.21 (ff_cold)", "extracted core"),
    "Extracted core's distance from 180 degrees of the phase difference at 2.4 GHz": (
        "0.05 (ff_cold)", "0.12", "0.31 (ss_hot)", "extracted core"),
    "Model's spur": ("-88.00 (ff_cold)", "-86.50", "-85.20 (ss_hot)", "model"),
    "Transistors' rejection from VDD to the on-gates at 20 MHz (AC transfer of the whole bit)": (
        "37.20 (ss_hot)", "40.10", "41.30 (ff_cold)", "extracted core"),
    "Model's worst spur": ("-97.06 (ff_cold)", "-89.25", "-88.24 (ss_hot)", "model"),
    "Phase difference of the core alone": ("179.71 (tt)", "179.71 to 180.01", "180.02 (ss_hot)", "extracted core"),
    "Area of the drawn switch core": ("13,642", "13,642", "13,642", "layout"),
    "Edge to a switch gate within 10 % of its final level": ("6.45 (tt)", "6.45 to 9.93", "11.22 (ss_hot)",
                                                             "extracted layout"),
    "Area of the drawn gate driver": ("77.65", "77.65", "77.65", "layout"),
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


def generate(folder, out, capsys):
    code = datasheet.main(["--root", str(folder), "--runs", str(folder / "runs"), "--doc", str(folder / "doc"),
                           "--out", str(out)])
    captured = capsys.readouterr()
    print(captured.out, end="")
    if code:
        print(f"    refused: {captured.err.strip()}")
    return code, captured.err


def replace_value(folder, row, where, value):
    values = folder / "runs" / "bit180" / "spec" / "values.csv"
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
        assert cells["Run"] in ("signoff/bit180.toml", "signoff/lattice_core.toml", "signoff/gate_driver.toml")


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
    assert "holds up to 8 million updates a second" in state
    assert "at least 40.77 dB (tt) with no load on VREG and 31.20 dB (ss_hot) with 5 uA drawn from VREG" in supply
    assert "on the extracted core" in supply
    assert "5 uA on average at 8 million state updates a second" in supply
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
    allowed = 100 * 10 ** ((-55 - highest) / 20)
    print(f"    tt {tt_300} dBc at 300 MHz, ss_hot {ss_hot_10k} dBc at 10 kHz, ripple allowed {allowed:.2f} mVpp")
    print(f"    {ripple}")
    assert (f"The regulator rejects least near {frequency}, where the model's spur for 100 mVpp reaches "
            f"{highest:.2f} dBc ({corner}). From 10 kHz to 300 MHz it is above the -55 dBc that the specification "
            f"sets at 20 MHz, so keep supply ripple in that range below {int(allowed)} mVpp.") in ripple

    # the quoted ripple keeps the spur within the limit
    quoted = float(ripple.split("below ")[-1].split(" mVpp")[0])
    print(f"    spur at {quoted:g} mVpp: {highest + 20 * math.log10(quoted / 100):.3f} dBc")
    assert highest + 20 * math.log10(quoted / 100) <= -55


def test_rejection_is_stated_as_small_signal(tmp_path, capsys):
    out = tmp_path / "datasheet.md"
    assert generate(case_copy(tmp_path), out, capsys)[0] == 0
    supply = paragraph(out.read_text(), "VDD is the shared digital supply.")
    print(f"    supply: {supply}")
    assert "from the AC transfer of the whole bit" in supply
    assert "These rejection figures are small-signal (AC)." in supply
    assert ("A transient run of the whole bit on the extracted core, with 100 mVpp of ripple at 200 kHz, 647 kHz "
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
    assert "From 1 MHz to 20 MHz it is above the -55 dBc" in ripple
    assert "below 56 mVpp" in ripple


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


@pytest.mark.parametrize("run", ["bit180", "lattice_core", "gate_driver"])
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
    assert "the carrier is 20 dB down at most 3.75 ns (ss_hot) later" in enable
    assert "VREG is within 2 % of its target at most 6.09 us (ss_hot) later" in enable
    assert "with at most 4.02 mV (ff_cold) of overshoot" in enable


def test_drawn_block_without_configuration_is_left_out(tmp_path, capsys):
    folder = case_copy(tmp_path)
    (folder / "signoff" / "gate_driver.toml").unlink()
    out = tmp_path / "datasheet.md"
    assert generate(folder, out, capsys)[0] == 0
    text = out.read_text()
    print("    gate driver section present:", "### Gate driver alone" in text)
    assert "### Gate driver alone" not in text
    assert "### Switch core alone" in text


@pytest.mark.parametrize("extracted, expected", [
    (["lattice_core"], "on the switch core extracted from its layout (capacitance only), with the gate drivers and "
                       "the regulator as schematic transistors"),
    (["lattice_core", "gate_driver"], "on the switch core and the gate drivers extracted from their layouts "
                                      "(capacitance only), with the regulator as schematic transistors"),
    (["lattice_core", "gate_driver", "regulator"], "on the switch core, the gate drivers and the regulator "
                                                   "extracted from their layouts (capacitance only), which"),
])
def test_netlists_name_every_extracted_block(tmp_path, capsys, extracted, expected):
    folder = case_copy(tmp_path)
    netlists = folder / "runs" / "bit180" / "netlists"
    for cell in extracted[1:]:
        (netlists / f"{cell}.schematic.spice").unlink()
        (netlists / f"{cell}.spice").write_text(f"* {cell}, extracted by Magic\n")
    out = tmp_path / "datasheet.md"
    assert generate(folder, out, capsys)[0] == 0
    text = " ".join(out.read_text().split())
    print(f"    expect: {expected}")
    assert expected in text


def test_verdicts_and_header_name_every_run(tmp_path, capsys):
    folder = case_copy(tmp_path)
    report = folder / "runs" / "gate_driver" / "report.json"
    report.write_text(report.read_text().replace('"verdict": "PASS"', '"verdict": "OPEN"'))
    out = tmp_path / "datasheet.md"
    assert generate(folder, out, capsys)[0] == 0
    runs = {label: row["Verdict"] for label, row in table_rows(out.read_text(), "Verdict").items()}
    text = " ".join(out.read_text().split())
    print(f"    verdicts: {runs}")
    assert runs == {"signoff/bit180.toml": "SIGNOFF PASS", "signoff/lattice_core.toml": "SIGNOFF PASS",
                    "signoff/gate_driver.toml": "SIGNOFF OPEN"}
    assert ("from the last `signoff run` of signoff/bit180.toml, signoff/lattice_core.toml and "
            "signoff/gate_driver.toml and from the records") in text
