# wrdata reader tests

import numpy as np
import pytest

from bit180meas import MeasurementError
from bit180meas.wrdata import read_wrdata

# Written by ngspice with wr_singlescale and wr_vecnames: the scale, then
# an explicit complex frequency vector, then two complex vectors.
NGSPICE_AC = """\
 frequency       frequency       frequency       v1              v1              V2              V2             \n\
 1.00000000e+06  1.00000000e+06  0.00000000e+00  3.94768591e-05  6.28293727e-03  9.99960523e-01 -6.28293727e-03 \n\
 5.00500000e+08  5.00500000e+08  0.00000000e+00  9.08167183e-01  2.88789803e-01  9.18328165e-02 -2.88789803e-01 \n\
 1.00000000e+09  1.00000000e+09  0.00000000e+00  9.75295477e-01  1.55223096e-01  2.47045230e-02 -1.55223096e-01 \n\
"""

NGSPICE_TRAN = """\
 time            vout            vstate         \n\
 0.00000000e+00  1.00000000e-01  0.00000000e+00 \n\
 1.00000000e-12  2.00000000e-01  0.00000000e+00 \n\
 3.00000000e-12  3.00000000e-01  1.80000000e+00 \n\
"""


def write(tmp_path, text, name="table.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reads_ngspice_ac_file(tmp_path):
    print("check: complex vectors of an ngspice AC file read as real + j imaginary")
    table = read_wrdata(write(tmp_path, NGSPICE_AC), "frequency", phasors=("v1", "v2"))
    assert table["frequency"] == pytest.approx([1e6, 5.005e8, 1e9])
    assert table["v1"][1] == pytest.approx(9.08167183e-01 + 2.88789803e-01j)
    assert table["v2"][2] == pytest.approx(2.47045230e-02 - 1.55223096e-01j)


def test_reads_ngspice_transient_file(tmp_path):
    print("check: real vectors of an ngspice transient file")
    table = read_wrdata(write(tmp_path, NGSPICE_TRAN), "time", real=("vout", "vstate"))
    assert table["time"] == pytest.approx([0, 1e-12, 3e-12])
    assert table["vstate"] == pytest.approx([0, 0, 1.8])


def broken(text, line, old, new):
    lines = text.splitlines(keepends=True)
    lines[line] = lines[line].replace(old, new, 1)
    return "".join(lines)


BROKEN_TRAN = {
    "non_numeric": (broken(NGSPICE_TRAN, 2, "2.00000000e-01", "2.0000000oe-01"), "not a number"),
    "short_line": (broken(NGSPICE_TRAN, 2, " 0.00000000e+00 ", " "), "fields"),
    "long_line": (broken(NGSPICE_TRAN, 2, "\n", " 1.0\n"), "fields"),
    "nan": (broken(NGSPICE_TRAN, 3, "3.00000000e-01", "nan"), "not finite"),
    "inf": (broken(NGSPICE_TRAN, 1, "1.00000000e-01", "-inf"), "not finite"),
    "time_backwards": (broken(NGSPICE_TRAN, 3, "3.00000000e-12", "5.00000000e-13"), "does not rise"),
    "time_repeated": (broken(NGSPICE_TRAN, 3, "3.00000000e-12", "1.00000000e-12"), "does not rise"),
    "no_header": ("".join(NGSPICE_TRAN.splitlines(keepends=True)[1:]), "header"),
    "header_only": (NGSPICE_TRAN.splitlines(keepends=True)[0], "at least 2"),
    "empty": ("", "empty"),
    "blank_line_inside": (broken(NGSPICE_TRAN, 2, "\n", "\n\n"), "blank line"),
    "missing_column": (NGSPICE_TRAN.replace("vstate  ", "vctrl   "), "no column 'vstate'"),
    "wrong_scale": (NGSPICE_TRAN.replace(" time     ", " freq     "), "scale"),
    "duplicate_column": (
        "".join(line.rstrip("\n") + " 0.0\n" for line in NGSPICE_TRAN.splitlines(keepends=True)).replace(
            " 0.0\n", " vout\n", 1
        ),
        "more than once",
    ),
    "adjacent_duplicate": (NGSPICE_TRAN.replace("vstate  ", "vout    "), "not real"),
}


@pytest.mark.parametrize("case", BROKEN_TRAN)
def test_rejects_malformed_transient(tmp_path, case):
    text, message = BROKEN_TRAN[case]
    print(f"check: {case.replace('_', ' ')} is refused with '{message}'")
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(write(tmp_path, text), "time", real=("vout", "vstate"))


def test_rejects_missing_file(tmp_path):
    print("check: a missing file is refused")
    with pytest.raises(MeasurementError, match="not found"):
        read_wrdata(tmp_path / "absent.txt", "time", real=("vout",))


def test_rejects_real_column_asked_as_complex(tmp_path):
    print("check: a real vector asked for as complex is refused")
    with pytest.raises(MeasurementError, match="not complex"):
        read_wrdata(write(tmp_path, NGSPICE_TRAN), "time", phasors=("vout",))


def test_rejects_complex_column_asked_as_real(tmp_path):
    print("check: a complex vector asked for as real is refused")
    with pytest.raises(MeasurementError, match="not real"):
        read_wrdata(write(tmp_path, NGSPICE_AC), "frequency", real=("v1",))


def test_rejects_binary_file(tmp_path):
    print("check: a file that is not text is refused")
    path = tmp_path / "table.txt"
    path.write_bytes(b"\x00\xff\xfe binary")
    with pytest.raises(MeasurementError):
        read_wrdata(path, "time", real=("vout",))


def test_values_keep_nine_digits(tmp_path):
    print("check: values are read at the precision written")
    table = read_wrdata(write(tmp_path, NGSPICE_AC), "frequency", phasors=("v1",))
    assert np.real(table["v1"][0]) == 3.94768591e-05
