# ----------------------------------------------------------------------------
# test_runlog.py    tests of the ngspice run log check
# ----------------------------------------------------------------------------

import pytest

from upmix import runlog

CLEAN = """
Note: No compatibility mode selected!


Circuit: * run at ff, 2.625 v, 85 c, res bcs, cap bcs, hbt bcs

Doing analysis at TEMP = 85.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 2537
vb_settle_ns = 213.8
Note: Simulation executed from .control section 
"""

THERMAL = """

The temperature limiting function received NaN.
Please check your power dissipation and improve your heat sink Rth!
    This message will be shown only once.

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""

# The message lands where ngspice's stderr meets its stdout
NAN_LOG = CLEAN.replace("Using SPARSE", THERMAL + "Using SPARSE")


def write(folder, text, name="run.log"):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(text)
    return path


# ============================================================================
# One log
# ============================================================================

def test_clean_log_passes(tmp_path):
    runlog.check(write(tmp_path, CLEAN))


def test_thermal_nan_fails(tmp_path):
    with pytest.raises(ValueError, match="temperature limiting function received NaN"):
        runlog.check(write(tmp_path, NAN_LOG))


def test_missing_log_fails(tmp_path):
    with pytest.raises(ValueError, match="no ngspice log"):
        runlog.check(tmp_path / "run.log")


def test_empty_log_fails(tmp_path):
    with pytest.raises(ValueError, match="not an ngspice log"):
        runlog.check(write(tmp_path, ""))


def test_other_warnings_pass(tmp_path):
    text = CLEAN.replace("Using SPARSE", "Note: Starting dynamic gmin stepping\nUsing SPARSE")
    runlog.check(write(tmp_path, text))


# ============================================================================
# Command line
# ============================================================================

def test_cli_clean_folders_pass(tmp_path, capsys):
    write(tmp_path / "a" / "spec" / "tran" / "tt", CLEAN)
    write(tmp_path / "b" / "spec" / "em" / "tt", CLEAN, "em.log")
    assert runlog.main([str(tmp_path / "a"), str(tmp_path / "b")]) == 0
    assert capsys.readouterr().out == ""


def test_cli_prints_each_offending_log(tmp_path, capsys):
    clean = write(tmp_path / "spec" / "tran" / "tt", CLEAN)
    hot = write(tmp_path / "spec" / "tran" / "ff_hot", NAN_LOG)
    cold = write(tmp_path / "spec" / "model" / "ss_cold" / "lo_m3", NAN_LOG)
    assert runlog.main([str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert str(hot) in out and str(cold) in out
    assert str(clean) not in out


def test_cli_folder_without_logs_fails(tmp_path, capsys):
    write(tmp_path / "spec", "time v(vb)\n", "enable.txt")
    assert runlog.main([str(tmp_path)]) == 1
    assert "no run.log" in capsys.readouterr().err


def test_cli_missing_folder_fails(tmp_path, capsys):
    write(tmp_path / "spec", CLEAN)
    assert runlog.main([str(tmp_path), str(tmp_path / "nowhere")]) == 1
    assert "no such folder" in capsys.readouterr().out
