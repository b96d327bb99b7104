# ----------------------------------------------------------------------------
# test_iq.py    quadrature pair figures on synthetic records
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from upmix import iq, measure

F_LO = 1.8e9
W_LO = 2 * math.pi * F_LO
W_IF = 2 * math.pi * iq.F_IF


def write_columns(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def mixed(time, gain, phase, swapped=False, f_lo=F_LO, scale=0.1):
    """I times its LO plus Q times its LO, Q's path off by gain and phase."""
    lo = 2 * math.pi * f_lo * time
    in_phase, quadrature = np.cos(W_IF * time), np.sin(W_IF * time)
    if swapped:
        in_phase, quadrature = quadrature, in_phase
    return scale * (np.cos(lo) * in_phase - gain * np.sin(lo + phase) * quadrature)


def closed_form_db(gain, phase):
    ratio = (1 + 2 * gain * math.cos(phase) + gain ** 2) / (1 - 2 * gain * math.cos(phase) + gain ** 2)
    return 10 * math.log10(ratio)


# ============================================================================
# Sideband suppression
# ============================================================================

@pytest.mark.parametrize("gain, phase_deg", [(1.0, 2.0), (0.95, 0.0), (1.08, -3.0), (0.9, 10.0)])
def test_suppression_matches_the_closed_form(gain, phase_deg):
    time = np.arange(0, 30.001e-9, 1e-12)
    rf = mixed(time, gain, math.radians(phase_deg))
    usb, lsb, _ = iq.sidebands(time, rf, F_LO)
    found = measure.sideband_suppression_db(usb, lsb)
    assert found == pytest.approx(closed_form_db(gain, math.radians(phase_deg)), abs=0.01)


def test_one_degree_alone_gives_41_dbc():
    # 1 degree with equal gains: (1 + cos)/(1 - cos) is 41.18 dB
    time = np.arange(0, 30.001e-9, 1e-12)
    usb, lsb, _ = iq.sidebands(time, mixed(time, 1.0, math.radians(1.0)), F_LO)
    assert measure.sideband_suppression_db(usb, lsb) == pytest.approx(41.18, abs=0.01)


def test_swapped_i_and_q_give_the_lower_sideband():
    time = np.arange(0, 30.001e-9, 1e-12)
    rf = mixed(time, 0.95, math.radians(2.0), swapped=True)
    usb, lsb, _ = iq.sidebands(time, rf, F_LO)
    assert measure.sideband_suppression_db(usb, lsb) == pytest.approx(
        -closed_form_db(0.95, math.radians(2.0)), abs=0.01)


def test_upper_sideband_level():
    # Equal paths: the upper sideband carries the whole 0.1 V, none below
    time = np.arange(0, 30.001e-9, 1e-12)
    rf = mixed(time, 1.0, math.radians(1.0))
    usb, lsb, lo = iq.sidebands(time, rf, F_LO)
    assert abs(usb) == pytest.approx(0.1 * math.cos(math.radians(0.5)), rel=1e-3)
    assert abs(lsb) == pytest.approx(0.1 * math.sin(math.radians(0.5)), rel=1e-2)
    assert abs(lo) < 1e-6


def test_suppression_refuses_an_empty_sideband():
    with pytest.raises(ValueError):
        measure.sideband_suppression_db(0.1, 0.0)
    with pytest.raises(ValueError):
        measure.sideband_suppression_db(float("nan"), 0.01)


# ============================================================================
# ssbmc post on a written record
# ============================================================================

CLEAN_LOG = "Circuit: frieze_iq test\nDoing analysis at TEMP = 27.000000\n"


@pytest.fixture
def record(tmp_path, monkeypatch):
    units = tmp_path / "units.csv"
    units.write_text("unit,collector,emitter\nxdut.q1,c1,0\nxdut.q2,c2,0\n")
    monkeypatch.setattr(iq, "UNITS_CSV", units)
    monkeypatch.setattr(iq.post, "_simulated_units", lambda folder: 2)
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    return tmp_path


def write_ssb(folder, gain, phase_deg, lo_volts=0.002, rail_ma=30.0, vce=(1.2, 0.7),
              swapped=False):
    time = np.arange(0, 30.001e-9, 1e-12)
    rf = mixed(time, gain, math.radians(phase_deg), swapped) + lo_volts * np.cos(W_LO * time)
    # LO EMF of -3 dBm available from 50 ohm
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (-3 / 10))
    write_columns(folder / "ssb_0.txt", ["time", "v(rf)", "i(vsup)", "v(slo)"],
                  [time, rf, np.full_like(time, -rail_ma * 1e-3), emf * np.sin(W_LO * time)])
    write_columns(folder / "ssb_vce_0.txt", ["time", "v(c1)", "v(c2)"],
                  [time, np.full_like(time, vce[0]), np.full_like(time, vce[1])])


def run(folder, capsys, bench="ssbmc"):
    status = iq.main([bench, "--folder", str(folder), "--vdd", "2.5"])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return status, {name: float(value) for name, value in figures.items()}


def test_ssbmc_figures(record, capsys):
    write_ssb(record, 0.97, 1.5)
    status, figures = run(record, capsys)
    assert status == 0
    assert figures["ssb_dbc"] == pytest.approx(closed_form_db(0.97, math.radians(1.5)), abs=0.01)
    # 2 mV into 50 ohm is -43.98 dBm; 30 mA from 2.5 V is 75 mW
    assert figures["lo_leak_dbm"] == pytest.approx(-43.98, abs=0.02)
    assert figures["supply_mw"] == pytest.approx(75.0, rel=1e-3)
    assert figures["vce_max_v"] == pytest.approx(1.2)
    usb = 0.05 * abs(1 + 0.97 * np.exp(1j * math.radians(1.5)))
    assert figures["cg_db"] == pytest.approx(measure.dbm(usb) + 20, abs=0.01)


def test_ssbmc_of_swapped_channels_reads_negative(record, capsys):
    write_ssb(record, 0.97, 1.5, swapped=True)
    status, figures = run(record, capsys)
    assert status == 0
    assert figures["ssb_dbc"] < -30


def test_ssbmc_without_a_record_fails(record, capsys):
    status, figures = run(record, capsys)
    assert status == 1
    assert figures == {}


def test_ssbmc_of_a_garbled_record_fails(record, capsys):
    write_ssb(record, 1.0, 1.0)
    text = (record / "ssb_0.txt").read_text().splitlines()
    text[100] = text[100].replace(" ", " x ", 1)
    (record / "ssb_0.txt").write_text("\n".join(text) + "\n")
    status, figures = run(record, capsys)
    assert status == 1
    assert figures == {}


def test_ssbmc_refuses_a_wrong_lo_level(record, capsys):
    write_ssb(record, 1.0, 1.0)
    path = record / "ssb_0.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    for row in rows[1:]:
        row[3] = f"{float(row[3]) / 2:.12e}"
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    status, figures = run(record, capsys)
    assert status == 1
    assert figures == {}


def test_ssbmc_refuses_a_log_with_the_thermal_nan(record, capsys):
    write_ssb(record, 1.0, 1.0)
    (record / "run.log").write_text(CLEAN_LOG + "The temperature limiting function received NaN.\n")
    status, figures = run(record, capsys)
    assert status == 1
    assert figures == {}


# ============================================================================
# ssb: worst over LO steps and EN drivers
# ============================================================================

def write_ssb_step(folder, stem, f_lo, p_lo, gain, phase_deg, lo_volts, rail_ma, vce):
    time = np.arange(0, 30.001e-9, 1e-12)
    rf = mixed(time, gain, math.radians(phase_deg), f_lo=f_lo) + lo_volts * np.cos(2 * math.pi * f_lo * time)
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (p_lo / 10))
    write_columns(folder / f"{stem}.txt", ["time", "v(rf)", "i(vsup)", "v(slo)"],
                  [time, rf, np.full_like(time, -rail_ma * 1e-3),
                   emf * np.sin(2 * math.pi * f_lo * time)])
    write_columns(folder / f"{stem.replace('ssb', 'ssb_vce', 1)}.txt", ["time", "v(c1)", "v(c2)"],
                  [time, np.full_like(time, vce), np.full_like(time, 0.7)])


@pytest.mark.parametrize("order", [0, 1])
def test_ssb_takes_each_worst(record, capsys, order):
    # Gain errors per step: the worst is 1.9 GHz in one order and 1.7 GHz in
    # the other; LO leakage, power and Vce are worse with the stiff driver in
    # one order and with the 20 ohm one in the other
    errors = [0.99, 0.97, 0.94]
    if order:
        errors[1], errors[2] = errors[2], errors[1]
    for step, (f_lo, p_lo) in enumerate(iq.SSB_STEPS):
        write_ssb_step(record, f"ssb_{step}", f_lo, p_lo, errors[step], 0.0,
                       0.0025 if step == 0 else 0.001, 33.0 + 6.0 * order, 1.0 + 0.01 * step)
    write_ssb_step(record, "ssb_stiff", 1.8e9, -3.0, 0.98, 0.0, 0.002 + 0.001 * order,
                   36.0, 1.3 - 0.4 * order)
    status, figures = run(record, capsys, "ssb")
    assert status == 0
    assert figures["ssb_dbc"] == pytest.approx(closed_form_db(0.94, 0.0), abs=0.01)
    # 2.5 mV of LO with the 20 ohm driver against 2 or 3 mV with the stiff one
    assert figures["lo_leak_dbm"] == pytest.approx(measure.dbm(0.0025 + 0.0005 * order), abs=0.02)
    assert figures["supply_mw"] == pytest.approx(2.5 * max(36.0, 33.0 + 6.0 * order), rel=1e-3)
    assert figures["supply_mw_stiff"] == pytest.approx(90.0, rel=1e-3)
    assert figures["vce_max_v"] == pytest.approx(1.3 if order == 0 else 1.02)
    usb = 0.05 * (1 + min(0.99, 0.98))
    assert figures["cg_db"] == pytest.approx(measure.dbm(usb) + 20, abs=0.01)


@pytest.mark.parametrize("order", [0, 1])
def test_lopower_takes_the_worse_step(record, capsys, order):
    errors = [0.95, 0.9] if order else [0.9, 0.95]
    for step, (f_lo, p_lo) in enumerate(iq.LO_POWER_STEPS):
        write_ssb_step(record, f"ssb_{step}", f_lo, p_lo, errors[step], 0.0, 0.001, 30.0,
                       1.1 + 0.1 * (step ^ order))
    status, figures = run(record, capsys, "lopower")
    assert status == 0
    assert figures["ssb_dbc"] == pytest.approx(closed_form_db(0.9, 0.0), abs=0.01)
    assert figures["vce_max_v"] == pytest.approx(1.2)


def test_lopower_with_a_wrong_lo_level_fails(record, capsys):
    # Both steps written at -6 dBm: the second must be at 0 dBm
    for step in range(2):
        write_ssb_step(record, f"ssb_{step}", 1.8e9, -6.0, 0.95, 0.0, 0.001, 30.0, 1.1)
    status, figures = run(record, capsys, "lopower")
    assert status == 1
    assert figures == {}


def test_ssb_with_a_step_missing_fails(record, capsys):
    for step, (f_lo, p_lo) in enumerate(iq.SSB_STEPS[:-1]):
        write_ssb_step(record, f"ssb_{step}", f_lo, p_lo, 0.99, 0.0, 0.001, 30.0, 1.0)
    write_ssb_step(record, "ssb_stiff", 1.8e9, -3.0, 0.99, 0.0, 0.001, 30.0, 1.0)
    status, figures = run(record, capsys, "ssb")
    assert status == 1
    assert figures == {}


# ============================================================================
# stab at both EN drivers
# ============================================================================

@pytest.mark.parametrize("poles", [(3e8, 1e8), (1e8, 3e8)])
def test_stab_takes_the_worse_driver(tmp_path, capsys, poles):
    from test_post import write_stab
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    write_stab(tmp_path, poles[0], poles[0])
    stiff = tmp_path / "stiff"
    stiff.mkdir()
    write_stab(stiff, poles[1], poles[1])
    (stiff / "stab_loop.txt").rename(tmp_path / "stab_loop_stiff.txt")
    status, figures = run(tmp_path, capsys, "stab")
    assert status == 0
    crossover = math.sqrt((math.sqrt(5) - 1) / 2) * 1e8
    assert figures["pm_deg"] == pytest.approx(90 - math.degrees(math.atan(crossover / 1e8)), abs=0.3)
    worse = "en0" if poles[1] < poles[0] else "en20"
    assert figures[f"pm_deg_{worse}"] == pytest.approx(figures["pm_deg"])


def test_stab_without_the_stiff_loop_fails(tmp_path, capsys):
    from test_post import write_stab
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    write_stab(tmp_path, 3e8, 3e8)
    status, figures = run(tmp_path, capsys, "stab")
    assert status == 1
    assert figures == {}


# ============================================================================
# Generated unit list
# ============================================================================

def test_core_units_of_both_groups():
    # 24 quad and 24 Gm units a group sit on CP and CM
    units = iq.post.netlist.read_units(iq.UNITS_CSV)
    core = {unit.unit for unit in units
            if iq.CORE_NET.search(unit.collector) or iq.CORE_NET.search(unit.emitter)}
    assert len(core) == iq.CORE_UNITS
    assert sum(".xgci." in name for name in core) == sum(".xgcq." in name for name in core) == 48
