# ----------------------------------------------------------------------------
# test_wrdata.py    tests of the wrdata reader
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from upmix.wrdata import read_wrdata

CASES = Path(__file__).parent / "cases"

HEADER = " time            v(out)          i(vdd)         \n"
ROWS   = (" 0.00000000e+00  1.00000000e+00 -2.00000000e-03 \n"
          " 1.00000000e-12  1.50000000e+00 -2.50000000e-03 \n"
          " 3.00000000e-12  2.00000000e+00 -3.00000000e-03 \n")


def write(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    return path


# ============================================================================
# Good files
# ============================================================================

def test_columns_by_name(tmp_path):
    data = read_wrdata(write(tmp_path, HEADER + ROWS), ["i(vdd)", "v(out)"])
    assert list(data) == ["time", "i(vdd)", "v(out)"]
    assert np.array_equal(data["time"], [0.0, 1e-12, 3e-12])
    assert np.array_equal(data["v(out)"], [1.0, 1.5, 2.0])
    assert np.array_equal(data["i(vdd)"], [-2e-3, -2.5e-3, -3e-3])


def test_frequency_scale(tmp_path):
    text = (" frequency       vm(out)         vp(out)        \n"
            " 1.00000000e+06  9.99999951e-01 -3.14159255e-04 \n"
            " 3.16227766e+06  9.99999507e-01 -9.93458500e-04 \n")
    data = read_wrdata(write(tmp_path, text), ["vp(out)"])
    assert np.array_equal(data["frequency"], [1e6, 3.16227766e6])
    assert np.array_equal(data["vp(out)"], [-3.14159255e-04, -9.93458500e-04])


def test_ngspice_divider():
    data = read_wrdata(CASES / "wrdata_tran.txt", ["v(a)", "v(b)", "i(v1)"])
    source = np.sin(2 * np.pi * 1e9 * data["time"])
    assert len(data["time"]) > 20
    assert data["time"][-1] == pytest.approx(1e-9)
    assert np.allclose(data["v(a)"], source, rtol=0, atol=1e-7)
    assert np.allclose(data["v(b)"], source / 2, rtol=0, atol=1e-7)
    assert np.allclose(data["i(v1)"], -source / 100, rtol=0, atol=1e-9)


# ============================================================================
# Bad files
# ============================================================================

@pytest.mark.parametrize("text, message", [
    ("",                                                  "empty"),
    ("\n\n",                                              "empty"),
    (HEADER,                                              "0 data rows"),
    (HEADER + ROWS.splitlines(True)[0],                   "1 data rows"),
    (HEADER + ROWS + " 4.0e-12  2.5e+00\n",               "2 fields"),
    (HEADER + ROWS + " 4.0e-12  2.5e+00 -3e-3 1.0\n",     "4 fields"),
    (HEADER + ROWS + "\n" + ROWS,                         "0 fields"),
    (HEADER + ROWS + " 4.0e-12  2.5e+0x -3e-3\n",         "not a number"),
    (HEADER + ROWS + " 4.0e-12  nan -3e-3\n",             "NaN or inf"),
    (HEADER + ROWS + " 4.0e-12  2.5 -inf\n",              "NaN or inf"),
    (ROWS,                                                "header"),
    (" time  v(out)  time  v(vdd)\n 0 1 0 2\n 1 1 1 2\n", "repeated"),
])
def test_garbled_file_fails(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(write(tmp_path, text), ["v(out)"])


def test_unknown_name_fails(tmp_path):
    with pytest.raises(ValueError, match=r"v\(in\)"):
        read_wrdata(write(tmp_path, HEADER + ROWS), ["v(out)", "v(in)"])


def test_bare_string_fails(tmp_path):
    with pytest.raises(ValueError, match="list"):
        read_wrdata(write(tmp_path, HEADER + ROWS), "v(out)")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", ["v(out)"])
