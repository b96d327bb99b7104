# ----------------------------------------------------------------------------
# test_datasheet.py    tests of the datasheet plot inputs
# ----------------------------------------------------------------------------

import pytest

from upmix import datasheet


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ============================================================================
# Bench logs
# ============================================================================

def test_read_figures_skips_notes(tmp_path):
    log = write(tmp_path / "post.log", "cg_db = 1.72\nworse intercept on the upper side\n"
                                       "lo_leak_dbm = -50.0\n")
    assert datasheet.read_figures(log) == {"cg_db": 1.72, "lo_leak_dbm": -50.0}


@pytest.mark.parametrize("text", ["cg_db = abc\n", "cg_db = nan\n", "only a note\n", ""])
def test_read_figures_garbled_fails(tmp_path, text):
    with pytest.raises(ValueError):
        datasheet.read_figures(write(tmp_path / "post.log", text))


def test_read_figures_missing_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        datasheet.read_figures(tmp_path / "post.log")


def test_bench_figures_takes_command_log(tmp_path):
    write(tmp_path / "spec" / "model" / "tt" / "command.log", "cg_db = 1.5\n")
    assert datasheet.bench_figures(tmp_path, "model", "tt") == {"cg_db": 1.5}
    with pytest.raises(ValueError):
        datasheet.bench_figures(tmp_path, "model", "ff_hot")


def test_series_in_order():
    figures = {"pin_dbm_1": -14.0, "pin_dbm_0": -20.0, "pin_dbm_2": -10.0, "pin_dbm": 3.0}
    assert datasheet.series(figures, "pin_dbm") == [-20.0, -14.0, -10.0]


@pytest.mark.parametrize("figures", [
    {"pin_dbm_0": -20.0, "pin_dbm_2": -10.0},
    {"pin_dbm_1": -14.0},
    {},
])
def test_series_with_gap_fails(figures):
    with pytest.raises(ValueError):
        datasheet.series(figures, "pin_dbm")


def test_indexed_keeps_present_steps():
    figures = {"im3_1": -90.0, "im3_2": -76.0}
    assert datasheet.indexed(figures, "im3", [-30, -25, -20]) == [(-25, -90.0), (-20, -76.0)]


# ============================================================================
# Values of the rows
# ============================================================================

def test_read_values(tmp_path):
    path = write(tmp_path / "values.csv", "row,where,value,unit,netlist\n"
                                          "s22,tt,-12.4,dB,schematic\ns22,ff_hot,-12.0,dB,schematic\n")
    assert datasheet.read_values(path) == {("s22", "tt"): -12.4, ("s22", "ff_hot"): -12.0}


@pytest.mark.parametrize("text", ["row,where,value\ns22,tt,\n", "name,corner\ns22,tt\n", ""])
def test_read_values_garbled_fails(tmp_path, text):
    with pytest.raises(ValueError):
        datasheet.read_values(write(tmp_path / "values.csv", text))


# ============================================================================
# Plots from a small run
# ============================================================================

def small_run(root):
    for corner in datasheet.CORNERS:
        model = [f"tr_pin_dbm_{k} = {p}\ntr_pout_dbm_{k} = {p + 1.5}\n"
                 f"model_pin_dbm_{k} = {p}\nmodel_pout_dbm_{k} = {p + 1.6}\n"
                 for k, p in enumerate((-20, -10, 0))]
        model += [f"tt_pin_dbm_{k} = {p}\ntt_tone_dbm_{k} = {p + 1.7}\n" for k, p in enumerate((-25, -20))]
        model += ["tt_im3_dbm_1 = -76\n"]
        write(root / "spec" / "model" / corner / "command.log", "".join(model))
        write(root / "spec" / "lodrive" / corner / "post.log",
              "".join(f"lo_dbm_{k} = {p}\ncg_db_{k} = {1 + p / 10}\nlo_leak_dbm_{k} = {p - 50}\n"
                      f"vce_max_v_{k} = {1.1 + p / 100}\n" for k, p in enumerate((-9, -3, 6))))
        write(root / "spec" / "losweep" / corner / "post.log",
              "".join(f"lo_freq_mhz_{k} = {f}\ncg_db_{k} = 1.7\nlo_leak_dbm_{k} = -50\n"
                      for k, f in enumerate((1700, 1800, 1900))))
        write(root / "spec" / "s22" / corner / "post.log",
              "s22_db = -12.4\n" + "".join(f"s22_freq_mhz_{k} = {f}\ns22_db_{k} = -12\n"
                                           for k, f in enumerate((1650, 1900))))
    rows = "".join(f"{row},{corner},{value},dB,schematic\n" for corner in datasheet.CORNERS
                   for row, value in (("op1db", -1.6), ("oip3", 10.7), ("s22", -12.4)))
    write(root / "spec" / "values.csv", "row,where,value,unit,netlist\n" + rows)


def test_plots_written(tmp_path):
    small_run(tmp_path / "run")
    (tmp_path / "doc").mkdir()
    assert datasheet.main(["--run", str(tmp_path / "run"), "--sweeps", str(tmp_path / "run"),
                           "--out", str(tmp_path / "doc"), "--label", "test run"]) == 0
    for name in datasheet.PLOTS:
        assert (tmp_path / "doc" / name).stat().st_size > 1000


def test_lo_plot_from_the_sweeps_alone(tmp_path):
    small_run(tmp_path / "run")
    (tmp_path / "run" / "spec" / "values.csv").unlink()
    assert datasheet.main(["--only", "lo", "--sweeps", str(tmp_path / "run"),
                           "--out", str(tmp_path), "--label", "test run"]) == 0
    assert (tmp_path / "datasheet_lo.png").stat().st_size > 1000


def test_lo_plot_refuses_missing_vce(tmp_path):
    small_run(tmp_path / "run")
    log = tmp_path / "run" / "spec" / "lodrive" / "tt" / "post.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines()
                             if not line.startswith("vce_max_v")) + "\n")
    assert datasheet.main(["--only", "lo", "--sweeps", str(tmp_path / "run"),
                           "--out", str(tmp_path), "--label", "test run"]) == 1


def test_plots_refuse_missing_bench(tmp_path):
    small_run(tmp_path / "run")
    (tmp_path / "run" / "spec" / "losweep" / "ss_cold" / "post.log").unlink()
    assert datasheet.main(["--run", str(tmp_path / "run"), "--sweeps", str(tmp_path / "run"),
                           "--out", str(tmp_path), "--label", "test run"]) == 1
