# ----------------------------------------------------------------------------
# test_post.py    bench post-processing on synthetic records
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from upmix import post


def write_columns(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def second_order(freq, zeta, corner=50e6):
    ratio = freq / corner
    return 1 / np.sqrt((1 - ratio ** 2) ** 2 + (2 * zeta * ratio) ** 2)


def run(bench, folder, capsys):
    status = post.main([bench, "--folder", str(folder), "--vdd", "2.5"])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return status, {name: float(value) for name, value in figures.items()}


# ============================================================================
# s22
# ============================================================================

@pytest.mark.parametrize("load, expected", [(40.0, -19.085), (100.0, -9.542)])
def test_s22_of_resistive_load(tmp_path, capsys, load, expected):
    time = np.linspace(0, 30e-9, 30001)
    emf = 0.02 * np.cos(2 * math.pi * post.F_RF * time)
    voltage = emf * load / (load + 50)
    write_columns(tmp_path / "s22.txt", ["time", "v(rf)", "i(vport)"],
                  [time, voltage, voltage / load])
    status, figures = run("s22", tmp_path, capsys)
    assert status == 0
    assert figures["s22_db"] == pytest.approx(expected, abs=0.05)


def test_s22_current_sign_matters(tmp_path, capsys):
    time = np.linspace(0, 30e-9, 30001)
    voltage = 0.02 * 40 / 90 * np.cos(2 * math.pi * post.F_RF * time)
    write_columns(tmp_path / "s22.txt", ["time", "v(rf)", "i(vport)"],
                  [time, voltage, -voltage / 40])
    status, figures = run("s22", tmp_path, capsys)
    assert status == 0
    assert figures["s22_db"] > 0


# ============================================================================
# stab
# ============================================================================

def write_stab(folder, zeta_open, zeta_term):
    freq = np.logspace(6, 10, 161)
    write_columns(folder / "stab_ac.txt", ["frequency", "open_vb", "term_vb"],
                  [freq, second_order(freq, zeta_open), second_order(freq, zeta_term)])
    time = np.linspace(0, 80e-9, 8001)
    step = np.where(time < post.STEP_AT, 1.0, 1.1)
    write_columns(folder / "stab_step.txt", ["time", "v(xopen.vb)", "v(xterm.vb)"],
                  [time, step, step])


@pytest.mark.parametrize("zetas", [(0.5, 0.3), (0.3, 0.5)])
def test_stab_reports_worse_case(tmp_path, capsys, zetas):
    write_stab(tmp_path, *zetas)
    status, figures = run("stab", tmp_path, capsys)
    assert status == 0
    assert figures["pm_deg"] == pytest.approx(33.3, abs=1.0)


# ============================================================================
# Failures print no figure
# ============================================================================

@pytest.mark.parametrize("bench", ["tran", "s22", "stab", "enable"])
def test_missing_record_fails(tmp_path, capsys, bench):
    status, figures = run(bench, tmp_path, capsys)
    assert status == 1
    assert figures == {}


def test_garbled_record_fails(tmp_path, capsys):
    (tmp_path / "s22.txt").write_text("time v(rf) i(vport)\n0 1\n1e-9 x 2\n")
    status, figures = run("s22", tmp_path, capsys)
    assert status == 1
    assert figures == {}
