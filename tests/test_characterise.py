# ----------------------------------------------------------------------------
# test_characterise.py    checks for the npn13G2 sweep helpers
# ----------------------------------------------------------------------------

import shutil

import numpy as np
import pytest

from upmix import characterise
from upmix.characterise import (SimulationError, at_currents, read_columns,
                                transit_frequency, write_table)

AC_NAMES = ["frequency", "mag(vce#branch)", "mag(vbs#branch)"]

# ============================================================================
# Interpolation at target IC
# ============================================================================

def diode_sweep(beta=400.0):
    vbe = np.arange(0.60, 1.00, 0.002)
    ic = 1e-17 * np.exp(vbe / (1.02 * 0.025852))
    return vbe, ic, ic / beta


def test_interpolation_recovers_vbe_and_beta():
    vbe, ic, ib = diode_sweep()
    targets = np.array([1e-5, 1e-4, 1e-3])
    vbe_at, ib_at = at_currents(vbe, ic, ib, targets)
    expected = 1.02 * 0.025852 * np.log(targets / 1e-17)
    assert np.allclose(vbe_at, expected, atol=1e-6)
    assert np.allclose(targets / ib_at, 400.0, rtol=1e-6)


def test_interpolation_rejects_target_outside_sweep():
    vbe, ic, ib = diode_sweep()
    with pytest.raises(ValueError):
        at_currents(vbe, ic, ib, [ic[-1] * 2])


def test_interpolation_rejects_dead_or_folded_sweep():
    vbe, ic, ib = diode_sweep()
    dead = ic.copy()
    dead[0] = 0.0
    with pytest.raises(ValueError):
        at_currents(vbe, dead, ib, [1e-4])
    folded = ic.copy()
    folded[50] = folded[10]
    with pytest.raises(ValueError):
        at_currents(vbe, folded, ib, [1e-4])

# ============================================================================
# fT from h21
# ============================================================================

FREQ = np.logspace(8, 12, 81)


def test_ft_from_ideal_h21():
    assert transit_frequency(FREQ, 300e9 / FREQ) == pytest.approx(300e9, rel=1e-2)


def test_ft_from_single_pole_h21():
    beta, ft = 600.0, 150e9
    h21 = beta / (1 + 1j * FREQ * beta / ft)
    assert transit_frequency(FREQ, h21) == pytest.approx(ft, rel=1e-2)


def test_ft_rejects_sweep_without_window():
    with pytest.raises(ValueError):
        transit_frequency(FREQ, np.full_like(FREQ, 50.0))
    with pytest.raises(ValueError):
        transit_frequency(FREQ, 2e8 / FREQ)


def test_ft_rejects_garbled_sweep():
    h21 = 300e9 / FREQ
    h21[40] = np.nan
    with pytest.raises(ValueError):
        transit_frequency(FREQ, h21)
    with pytest.raises(ValueError):
        transit_frequency(FREQ[:-1], 300e9 / FREQ)

# ============================================================================
# wrdata parser
# ============================================================================

def test_parser_reads_wrdata(tmp_path):
    path = tmp_path / "ac_00.txt"
    path.write_text(" frequency  mag(vce#branch)  mag(vbs#branch)\n"
                    " 1.00000000e+08  5.04745721e+02  1.00001008e+00 \n"
                    " 1.77827941e+08  4.89669388e+02  1.00000855e+00 \n")
    data = read_columns(path, AC_NAMES)
    assert data.shape == (2, 3)
    assert data[1, 1] == pytest.approx(489.669388)


@pytest.mark.parametrize("text", [
    "",
    " frequency  mag(vce#branch)\n 1e8 5e2\n 2e8 4e2\n",
    " frequency  mag(vce#branch)  mag(vbs#branch)\n 1e8 5e2 1.0\n 2e8 4e2\n",
    " frequency  mag(vce#branch)  mag(vbs#branch)\n 1e8 5e2 1.0\n 2e8 nan 1.0\n",
    " frequency  mag(vce#branch)  mag(vbs#branch)\n 1e8 5e2 1.0\n 2e8 4e2 1.O\n",
    " frequency  mag(vce#branch)  mag(vbs#branch)\n 1e8 5e2 1.0\n",
])
def test_parser_rejects_garbled_output(tmp_path, text):
    path = tmp_path / "ac_00.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_columns(path, AC_NAMES)


def test_parser_rejects_missing_output(tmp_path):
    with pytest.raises(SimulationError):
        read_columns(tmp_path / "absent.txt", AC_NAMES)

# ============================================================================
# CSV writer
# ============================================================================

def test_table_round_trip_and_repeatable(tmp_path):
    path = tmp_path / "table.csv"
    rows = [(27.0, 1.0, 1e-3, 0.87651), (-40.0, 0.5, 2.5119e-05, 0.8123)]
    args = (["generated file, do not edit by hand"], ("temp_c", "vce_v", "ic_a", "vbe_v"),
            ("%g", "%g", "%.4e", "%.5f"), rows)
    write_table(path, *args)
    first = path.read_bytes()
    write_table(path, *args)
    assert path.read_bytes() == first

    lines = first.decode().splitlines()
    assert lines[0] == "# generated file, do not edit by hand"
    assert lines[1] == "temp_c,vce_v,ic_a,vbe_v"
    assert lines[2] == "27,1,1.0000e-03,0.87651"
    data = np.loadtxt(path, delimiter=",", comments="#", skiprows=2)
    assert np.allclose(data, rows, rtol=1e-4)


def test_table_refuses_bad_row_and_leaves_no_file(tmp_path):
    path = tmp_path / "table.csv"
    columns, formats = ("temp_c", "vce_v", "ic_a", "beta"), ("%g", "%g", "%.4e", "%.2f")
    with pytest.raises(ValueError):
        write_table(path, ["x"], columns, formats, [(27.0, 1.0, 1e-3, float("nan"))])
    with pytest.raises(ValueError):
        write_table(path, ["x"], columns, formats, [(27.0, 1.0, 1e-3)])
    assert list(tmp_path.iterdir()) == []

# ============================================================================
# Single point on ngspice
# ============================================================================

def kit_present():
    try:
        characterise.hbt_library()
    except SimulationError:
        return False
    return shutil.which("ngspice") is not None


@pytest.mark.skipif(not kit_present(), reason="ngspice or the IHP SG13G2 models are missing")
def test_single_point_on_ngspice(tmp_path):
    result = characterise.characterise_point(27.0, 1.0, tmp_path, [1e-3])
    assert 0.7 < result["vbe_v"][0] < 1.0
    assert 50e9 < result["ft_hz"][0] < 400e9
