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


CLEAN_LOG = "Circuit: frieze_upmix test\nDoing analysis at TEMP = 27.000000\n"


def run(bench, folder, capsys, log=CLEAN_LOG):
    if log is not None:
        (folder / "run.log").write_text(log)
    status = post.main([bench, "--folder", str(folder), "--vdd", "2.5"])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return status, {name: float(value) for name, value in figures.items()}


# ============================================================================
# s22
# ============================================================================

# A different resistive load at every test tone, so a tone read at the wrong
# frequency shows. 1.9 GHz is the third tone.
S22_LOADS = (40.0, 60.0, 100.0, 30.0, 150.0)


def write_s22(folder, loads=S22_LOADS, emfs=None, sign=1.0):
    time = np.arange(0, 40.001e-9, 1e-12)
    emfs = emfs or [0.02] * len(post.S22_TONES)
    voltage, current = np.zeros_like(time), np.zeros_like(time)
    for freq, load, emf in zip(post.S22_TONES, loads, emfs):
        wave = emf * load / (load + 50) * np.cos(2 * math.pi * freq * time)
        voltage += wave
        current += sign * wave / load
    write_columns(folder / "s22.txt", ["time", "v(rf)", "i(vport)"], [time, voltage, current])


def test_s22_of_resistive_loads(tmp_path, capsys):
    write_s22(tmp_path)
    status, figures = run("s22", tmp_path, capsys)
    assert status == 0
    expected = [20 * math.log10(abs(load - 50) / (load + 50)) for load in S22_LOADS]
    assert figures["s22_db"] == pytest.approx(-9.542, abs=0.01)
    for index, freq in enumerate(post.S22_TONES):
        assert figures[f"s22_freq_mhz_{index}"] == pytest.approx(freq / 1e6)
        assert figures[f"s22_db_{index}"] == pytest.approx(expected[index], abs=0.01)


def test_s22_refuses_reversed_current(tmp_path, capsys):
    # the incident wave then misses -30 dBm at every tone
    write_s22(tmp_path, sign=-1.0)
    status, figures = run("s22", tmp_path, capsys)
    assert status == 1
    assert figures == {}


@pytest.mark.parametrize("emfs", [[0.02, 0.02, 0.0, 0.02, 0.02],
                                  [0.02, 0.04, 0.02, 0.02, 0.02]])
def test_s22_refuses_wrong_test_wave(tmp_path, capsys, emfs):
    write_s22(tmp_path, emfs=emfs)
    status, figures = run("s22", tmp_path, capsys)
    assert status == 1
    assert figures == {}


def test_s22_refuses_short_record(tmp_path, capsys):
    write_s22(tmp_path)
    path = tmp_path / "s22.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:30001]) + "\n")
    status, figures = run("s22", tmp_path, capsys)
    assert status == 1
    assert figures == {}


# ============================================================================
# losweep
# ============================================================================

SWEEP_GAINS = (1.5, 1.0, 0.5, -0.5, -2.0)
SWEEP_LEAKS = (-50.0, -45.0, -40.0, -35.0, -30.0)


def peak_volts(dbm, ohms=50.0):
    return math.sqrt(2 * ohms * 1e-3 * 10 ** (dbm / 10))


def write_losweep(folder, lo_freqs=post.LO_SWEEP):
    time = np.arange(0, 40.001e-9, 2.5e-12)
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (post.P_LO_DBM / 10))
    for step, f_lo in enumerate(lo_freqs):
        usb = peak_volts(post.P_IF_DBM + SWEEP_GAINS[step])
        leak = peak_volts(SWEEP_LEAKS[step])

        # lower sideband and a 1.9 GHz spur at other levels, to be ignored
        rf = (usb * np.cos(2 * math.pi * (f_lo + post.F_IF) * time + 0.3)
              + leak * np.sin(2 * math.pi * f_lo * time)
              + 0.05 * np.cos(2 * math.pi * (f_lo - post.F_IF) * time))
        if post.F_RF not in (f_lo - post.F_IF, f_lo, f_lo + post.F_IF):
            rf += 0.03 * np.cos(2 * math.pi * post.F_RF * time)
        lo = emf * np.sin(2 * math.pi * f_lo * time)
        write_columns(folder / f"losweep_{step}.txt", ["time", "v(rf)", "v(slo)"], [time, rf, lo])


def test_losweep_reads_every_step(tmp_path, capsys):
    write_losweep(tmp_path)
    status, figures = run("losweep", tmp_path, capsys)
    assert status == 0
    assert len(figures) == 3 * len(post.LO_SWEEP)
    for step, f_lo in enumerate(post.LO_SWEEP):
        assert figures[f"lo_freq_mhz_{step}"] == pytest.approx(f_lo / 1e6)
        assert figures[f"cg_db_{step}"] == pytest.approx(SWEEP_GAINS[step], abs=0.01)
        assert figures[f"lo_leak_dbm_{step}"] == pytest.approx(SWEEP_LEAKS[step], abs=0.01)


def test_losweep_refuses_step_at_wrong_lo(tmp_path, capsys):
    # every step ran at 1.8 GHz, as if the LO frequency had not been altered
    write_losweep(tmp_path, lo_freqs=[post.F_LO] * len(post.LO_SWEEP))
    status, figures = run("losweep", tmp_path, capsys)
    assert status == 1
    assert figures == {}


@pytest.mark.parametrize("fault", ["missing", "extra", "garbled"])
def test_losweep_refuses_bad_steps(tmp_path, capsys, fault):
    write_losweep(tmp_path)
    if fault == "missing":
        (tmp_path / "losweep_3.txt").unlink()
    elif fault == "extra":
        (tmp_path / "losweep_0.txt").rename(tmp_path / "losweep_5.txt")
        write_losweep(tmp_path)
    else:
        path = tmp_path / "losweep_2.txt"
        path.write_text(path.read_text().replace("e-", "x-", 1))
    status, figures = run("losweep", tmp_path, capsys)
    assert status == 1
    assert figures == {}


# ============================================================================
# stab
# ============================================================================

def write_stab(folder, second_open, second_term):
    freq = np.logspace(6, 10, 161)
    write_columns(folder / "stab_ac.txt", ["frequency", "open_vb", "term_vb"],
                  [freq, second_order(freq, 0.7), second_order(freq, 0.7)])

    # loop 1e8/s with a second pole, seen through probes loaded 5 %
    columns, names = [freq], ["frequency"]
    for kind in ("tv", "ti"):
        for case, second in (("open", second_open), ("term", second_term)):
            loop = 1e8 / (1j * freq) / (1 + 1j * freq / second)
            loaded = loop * 1.05
            ratio = loaded - 0.05 if kind == "tv" else (1 + loaded) / 0.05
            columns += [ratio.real, ratio.imag]
            names += [f"{kind}_{case}_re", f"{kind}_{case}_im"]
    write_columns(folder / "stab_loop.txt", names, columns)

    time = np.linspace(0, 80e-9, 8001)
    step = np.where(time < post.STEP_AT, 1.0, 1.1)
    write_columns(folder / "stab_step.txt", ["time", "open_vb", "term_vb"],
                  [time, step, step])


@pytest.mark.parametrize("poles", [(3e8, 1e8), (1e8, 3e8)])
def test_stab_reports_worse_case(tmp_path, capsys, poles):
    write_stab(tmp_path, *poles)
    status, figures = run("stab", tmp_path, capsys)
    assert status == 0

    # crossover of 1e8/s with a pole at 1e8: f^2 (1 + f^2 / 1e16) = 1e16
    crossover = math.sqrt((math.sqrt(5) - 1) / 2) * 1e8
    assert figures["pm_deg"] == pytest.approx(90 - math.degrees(math.atan(crossover / 1e8)), abs=0.3)


def test_stab_refuses_positive_feedback(tmp_path, capsys):
    write_stab(tmp_path, 3e8, 3e8)
    path = tmp_path / "stab_loop.txt"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    flipped = [lines[0]]
    for line in lines[1:]:
        values = [float(value) for value in line.split()]
        for index, name in enumerate(header):
            if name.startswith("tv_"):
                values[index] = -values[index]
        flipped.append(" ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(flipped) + "\n")
    status, figures = run("stab", tmp_path, capsys)
    assert status == 1
    assert figures == {}


# ============================================================================
# twotone
# ============================================================================

# bench: record, RF tones, end of the record
TWO_TONE_RECORDS = {
    "twotone":     ("twotone.txt",      (1.895e9, 1.905e9), 0.23e-6),
    "twotonelong": ("twotone_long.txt", (1.899e9, 1.901e9), 1.03e-6),
}


def write_twotone(folder, bench, lower_im3_volts, upper_im3_volts, floor_volts=0.0):
    name, (low, high), stop = TWO_TONE_RECORDS[bench]
    time = np.arange(0, stop, 2.5e-12)
    rf = 0.04 * (np.cos(2 * math.pi * low * time) + np.cos(2 * math.pi * high * time))
    rf += lower_im3_volts * np.cos(2 * math.pi * (2 * low - high) * time)
    rf += upper_im3_volts * np.cos(2 * math.pi * (2 * high - low) * time)
    rf += floor_volts * np.cos(2 * math.pi * 1.900e9 * time)
    write_columns(folder / name, ["time", "v(rf)"], [time, rf])


@pytest.mark.parametrize("bench", sorted(TWO_TONE_RECORDS))
@pytest.mark.parametrize("lower, upper", [(4e-5, 2e-5), (2e-5, 4e-5)])
def test_twotone_reports_worse_side(tmp_path, capsys, bench, lower, upper):
    write_twotone(tmp_path, bench, lower, upper)
    status, figures = run(bench, tmp_path, capsys)
    assert status == 0

    # 0.04 V tones and 4e-5 V products: 60 dB apart, intercept 30 dB above
    tone = 10 * math.log10(0.04 ** 2 / 100 / 1e-3)
    assert figures["tone_lower_dbm"] == pytest.approx(tone, abs=0.01)
    assert figures["oip3_dbm"] == pytest.approx(tone + 30, abs=0.05)


@pytest.mark.parametrize("bench", sorted(TWO_TONE_RECORDS))
def test_twotone_product_at_floor_fails(tmp_path, capsys, bench):
    write_twotone(tmp_path, bench, 4e-5, 4e-5, floor_volts=2e-5)
    status, figures = run(bench, tmp_path, capsys)
    assert status == 1
    assert figures == {}


def test_twotone_reads_only_its_own_record(tmp_path, capsys):
    write_twotone(tmp_path, "twotonelong", 4e-5, 4e-5)
    status, figures = run("twotone", tmp_path, capsys)
    assert status == 1
    assert figures == {}


# ============================================================================
# Failures print no figure
# ============================================================================

@pytest.mark.parametrize("bench", ["tran", "compress", "twotone", "twotonelong", "s22", "stab",
                                   "enable", "losweep"])
def test_missing_record_fails(tmp_path, capsys, bench):
    status, figures = run(bench, tmp_path, capsys)
    assert status == 1
    assert figures == {}


def test_garbled_record_fails(tmp_path, capsys):
    (tmp_path / "s22.txt").write_text("time v(rf) i(vport)\n0 1\n1e-9 x 2\n")
    status, figures = run("s22", tmp_path, capsys)
    assert status == 1
    assert figures == {}


# ============================================================================
# tran at both ends of the EN driver range
# ============================================================================

def write_tran(folder, stem, usb_volts, lo_volts, rail_ma, vce):
    time = np.arange(0, 30.001e-9, 1e-12)
    rf = (usb_volts * np.cos(2 * math.pi * post.F_RF * time)
          + lo_volts * np.cos(2 * math.pi * post.F_LO * time))
    supply = np.full_like(time, -rail_ma * 1e-3)
    write_columns(folder / f"tran{stem}.txt", ["time", "v(rf)", "i(vsup)"], [time, rf, supply])
    write_columns(folder / f"vce{stem}.txt", ["time", "v(c1)", "v(c2)"],
                  [time, np.full_like(time, vce[0]), np.full_like(time, vce[1])])


@pytest.fixture
def two_units(tmp_path, monkeypatch):
    units = tmp_path / "units.csv"
    units.write_text("unit,collector,emitter\nxdut.q1,c1,0\nxdut.q2,c2,0\n")
    monkeypatch.setattr(post, "UNITS_CSV", units)
    monkeypatch.setattr(post, "_simulated_units", lambda folder: 2)
    return tmp_path


@pytest.mark.parametrize("stiff_first", [False, True])
def test_tran_takes_the_worse_driver(two_units, capsys, stiff_first):
    # 0.1 V and 0.05 V into 50 ohm: -10 dBm and -16.02 dBm, so gains of
    # +10 dB and +3.98 dB over -20 dBm available; the LO at 2 mV is -43.98 dBm
    better = (0.1, 0.001, 20.0, (1.1, 0.9))
    worse = (0.05, 0.002, 30.0, (1.3, 0.8))
    first, second = (worse, better) if stiff_first else (better, worse)
    write_tran(two_units, "", *first)
    write_tran(two_units, "_stiff", *second)
    status, figures = run("tran", two_units, capsys)
    assert status == 0
    assert figures["cg_db"] == pytest.approx(3.98, abs=0.02)
    assert figures["lo_leak_dbm"] == pytest.approx(-43.98, abs=0.02)
    assert figures["supply_mw"] == pytest.approx(75.0, rel=1e-3)
    assert figures["vce_max_v"] == pytest.approx(1.3)
    stiff = "en0" if not stiff_first else "en20"
    assert figures[f"cg_db_{stiff}"] == pytest.approx(3.98, abs=0.02)


def test_tran_without_the_stiff_run_fails(two_units, capsys):
    write_tran(two_units, "", 0.1, 0.001, 20.0, (1.1, 0.9))
    status, figures = run("tran", two_units, capsys)
    assert status == 1
    assert figures == {}


def test_gain_of_a_flat_netlist(tmp_path, capsys):
    write_tran(tmp_path, "", 0.1, 0.002, 20.0, (1.0, 1.0))
    status, figures = run("gain", tmp_path, capsys)
    assert status == 0
    assert figures["cg_db"] == pytest.approx(10.0, abs=0.02)
    assert figures["lo_leak_dbm"] == pytest.approx(-43.98, abs=0.02)
    assert figures["supply_mw"] == pytest.approx(50.0, rel=1e-3)


# ============================================================================
# lodrive
# ============================================================================

def write_lodrive(folder, steps, lo_offset_db=0.0, stiff_worse=False):
    """steps: (usb volts, LO volts, largest Vce) of the worse driver at each LO power."""
    scales = (2.0, 1.0) if stiff_worse else (1.0, 2.0)
    for step, ((usb, lo, vce), drive) in enumerate(zip(steps, post.LO_DRIVE)):
        emf = math.sqrt(8 * 50 * 1e-3 * 10 ** ((drive + lo_offset_db) / 10))
        # the driver with scale 2 is better on every figure
        for stem, scale in zip(("", "_stiff"), scales):
            write_tran(folder, f"{stem}_lo_{step}", usb * scale, lo / scale, 20.0,
                       (vce - 0.1 * (scale - 1), 0.5))
            path = folder / f"tran{stem}_lo_{step}.txt"
            lines = path.read_text().splitlines()
            time = np.array([float(line.split()[0]) for line in lines[1:]])
            source = emf * np.sin(2 * math.pi * post.F_LO * time)
            path.write_text("\n".join([lines[0] + " v(slo)"] + [
                f"{line} {value:.12e}" for line, value in zip(lines[1:], source)]) + "\n")


# -9 dBm loses gain (0.02 V is -4.0 dB) and +6 dBm overstresses a unit
LO_STEPS = [(0.02, 0.001, 1.0), (0.1, 0.001, 1.0), (0.1, 0.001, 1.1),
            (0.1, 0.001, 1.2), (0.1, 0.001, 1.4), (0.1, 0.001, 1.6)]


@pytest.mark.parametrize("stiff_worse", [False, True])
def test_lodrive_range_where_tran_rows_hold(two_units, capsys, stiff_worse):
    write_lodrive(two_units, LO_STEPS, stiff_worse=stiff_worse)
    status, figures = run("lodrive", two_units, capsys)
    assert status == 0
    assert figures["cg_db_0"] == pytest.approx(-3.98, abs=0.02)
    assert figures["lo_leak_dbm_1"] == pytest.approx(-49.99, abs=0.02)
    assert figures["vce_max_v_5"] == pytest.approx(1.6)
    for step, drive in enumerate(post.LO_DRIVE):
        assert figures[f"lo_dbm_{step}"] == pytest.approx(drive, abs=0.01)
    assert figures["lo_range_low_dbm"] == -6
    assert figures["lo_range_high_dbm"] == 3


def test_lodrive_leakage_ends_the_range(two_units, capsys):
    steps = list(LO_STEPS)
    steps[1] = (0.1, 0.5, 1.0)
    write_lodrive(two_units, steps)
    status, figures = run("lodrive", two_units, capsys)
    assert status == 0
    assert figures["lo_range_low_dbm"] == -3


def test_lodrive_refuses_wrong_lo_level(two_units, capsys):
    write_lodrive(two_units, LO_STEPS, lo_offset_db=1.0)
    status, figures = run("lodrive", two_units, capsys)
    assert status == 1
    assert figures == {}


def test_lodrive_refuses_missing_step(two_units, capsys):
    write_lodrive(two_units, LO_STEPS[:5])
    status, figures = run("lodrive", two_units, capsys)
    assert status == 1
    assert figures == {}


# ============================================================================
# enable at both ends of the EN driver range
# ============================================================================

def write_enable(folder, tau_rise, tau_stiff):
    time = np.arange(0, 1500.001e-9, 0.5e-9)
    after = np.clip(time - post.ENABLE_AT, 0, None)
    lines = {line: 1 - np.exp(-after / (tau_rise / 10)) for line in post.LINES}
    lines["vb"] = 1 - np.exp(-after / tau_rise)
    stiff = {line: 1 - np.exp(-after / (tau_stiff / 10)) for line in post.LINES}
    stiff["vlob"] = 1 - np.exp(-after / tau_stiff)
    idle = np.where(time < post.ENABLE_AT, -2e-9, -0.02)
    names = ["time", "i(vsupl)", "i(vsupo)", "i(vsupr)"] + [f"v(xrise.xdut.{line})" for line in post.LINES]
    write_columns(folder / "enable.txt", names,
                  [time, np.full_like(time, -1e-9), np.full_like(time, 3e-9), idle]
                  + [lines[line] for line in post.LINES])
    names = ["time", "i(vsups)", "i(vends)"] + [f"v(xstiff.xdut.{line})" for line in post.LINES]
    write_columns(folder / "enable_stiff.txt", names,
                  [time, idle, np.full_like(time, -0.003)] + [stiff[line] for line in post.LINES])


@pytest.mark.parametrize("stiff_slower", [False, True])
def test_enable_takes_the_slower_driver(tmp_path, capsys, stiff_slower):
    # a first-order line settles to 1 % in tau ln(100)
    slow, fast = 100e-9, 60e-9
    write_enable(tmp_path, fast if stiff_slower else slow, slow if stiff_slower else fast)
    status, figures = run("enable", tmp_path, capsys)
    assert status == 0
    assert figures["settle_ns"] == pytest.approx(100 * math.log(100), rel=0.01)
    assert figures["idle_ua"] == pytest.approx(0.003, rel=1e-3)
    assert figures["enabled_stiff_ma"] == pytest.approx(20.0)
    assert figures["en_pin_stiff_ma"] == pytest.approx(3.0)


def test_enable_without_the_stiff_record_fails(tmp_path, capsys):
    write_enable(tmp_path, 100e-9, 60e-9)
    (tmp_path / "enable_stiff.txt").unlink()
    status, figures = run("enable", tmp_path, capsys)
    assert status == 1
    assert figures == {}


# ============================================================================
# Run log
# ============================================================================

NAN_LOG = CLEAN_LOG + "The temperature limiting function received NaN.\n"


def test_thermal_nan_in_the_log_is_refused(two_units, capsys):
    write_tran(two_units, "", 0.1, 0.001, 20.0, (1.1, 0.9))
    write_tran(two_units, "_stiff", 0.1, 0.001, 20.0, (1.1, 0.9))
    status, figures = run("tran", two_units, capsys, log=NAN_LOG)
    assert status == 1
    assert figures == {}
    status, figures = run("tran", two_units, capsys)
    assert status == 0


def test_missing_log_is_refused(two_units, capsys):
    write_tran(two_units, "", 0.1, 0.001, 20.0, (1.1, 0.9))
    write_tran(two_units, "_stiff", 0.1, 0.001, 20.0, (1.1, 0.9))
    status, figures = run("tran", two_units, capsys, log=None)
    assert status == 1
    assert figures == {}


def test_gain_bench_is_exempt_from_the_nan(tmp_path, capsys):
    write_tran(tmp_path, "", 0.1, 0.002, 20.0, (1.0, 1.0))
    status, figures = run("gain", tmp_path, capsys, log=NAN_LOG)
    assert status == 0
    assert figures["cg_db"] == pytest.approx(10.0, abs=0.02)


# ============================================================================
# compress
# ============================================================================

def use_core_units(folder, monkeypatch, attribute, prefix, emitter):
    """48 units on one common emitter, listed where the post reads them."""
    units = folder / f"{attribute.lower()}.csv"
    rows = [f"{prefix}q{k},c{k},{emitter}" for k in range(post.CORE_UNITS)]
    units.write_text("unit,collector,emitter\n" + "\n".join(rows) + "\n")
    monkeypatch.setattr(post, attribute, units)
    monkeypatch.setattr(post, "_simulated_units", lambda folder: post.CORE_UNITS)
    return folder


@pytest.fixture
def core_units(tmp_path, monkeypatch):
    return use_core_units(tmp_path, monkeypatch, "UNITS_CSV", "xdut.xcore.", "xdut.xcore.xgc_cp")


def write_compress(folder, limit_volts):
    """15 steps of a tanh limiter with 6 dB of small-signal gain into 50 ohm."""
    time = np.arange(0, 30.001e-9, 2e-12)
    for step, drive in enumerate((-20, -14, -10, -8, -7, -6, -5, -4, -3, -2, -1, 0, 1, 2, 3)):
        emf = math.sqrt(8 * 100 * 1e-3 * 10 ** (drive / 10))
        # the RF peak a 50 ohm load would see at this gain, before limiting
        linear = math.sqrt(2 * 50 * 1e-3 * 10 ** ((drive + 6) / 10))
        peak = limit_volts * math.tanh(linear / limit_volts)
        rf = peak * np.cos(2 * math.pi * post.F_RF * time)
        source = emf / 2 * np.sin(2 * math.pi * post.F_IF * time)
        write_columns(folder / f"compress_{step}.txt", ["time", "v(rf)", "v(sifp)"],
                      [time, rf, source])
        # unit 0 rises with drive, the others hold 0.6 V over the common emitter
        vce = [np.full_like(time, 1.0 + 0.01 * step)] + [np.full_like(time, 0.6)] * 47
        write_columns(folder / f"compress_vce_{step}.txt",
                      ["time", "v(xdut.xcore.xgc_cp)"] + [f"v(c{k})" for k in range(48)],
                      [time, np.zeros_like(time), *vce])


def test_compress_reads_vce_at_minus_4_dbm(core_units, capsys):
    write_compress(core_units, limit_volts=0.5)
    status, figures = run("compress", core_units, capsys)
    assert status == 0
    assert figures["cg_small_db"] == pytest.approx(6.0, abs=0.05)
    assert figures["op1db_dbm"] < 0
    assert "vce_max_m4_v" in figures
    assert figures["vce_min_core_m4_v"] == pytest.approx(0.6)


def test_compress_reads_vce_inside_its_window_only(core_units, capsys):
    write_compress(core_units, limit_volts=0.5)
    # unit 0 of the first step spikes to 3 V before 10 ns and after 20 ns
    path = core_units / "compress_vce_0.txt"
    rows = np.loadtxt(path, skiprows=1)
    outside = (rows[:, 0] < 9e-9) | (rows[:, 0] > 21e-9)
    rows[outside, 2] = 3.0
    names = path.read_text().splitlines()[0].split()
    write_columns(path, names, list(rows.T))
    status, figures = run("compress", core_units, capsys)
    assert status == 0
    assert figures["vce_max_sweep_v"] == pytest.approx(1.14)


def test_compress_below_minus_4_dbm_gives_no_vce_there(core_units, capsys):
    # a 0.15 V limit holds the output under -4 dBm (0.2 V peak into 50 ohm)
    write_compress(core_units, limit_volts=0.15)
    status, figures = run("compress", core_units, capsys)
    assert status == 0
    assert "op1db_dbm" in figures
    assert max(figures[f"pout_dbm_{step}"] for step in range(15)) < -4
    assert "vce_max_m4_v" not in figures and "vce_min_core_m4_v" not in figures


# ============================================================================
# topcompress
# ============================================================================

TOP_DRIVES = (-8, -7, -6, -5, -4, -3, -2)


@pytest.fixture
def top_units(tmp_path, monkeypatch):
    return use_core_units(tmp_path, monkeypatch, "TOP_UNITS_CSV", "xdut.", "xdut.xcore_xgc_cm")


def write_top_sweep(folder, gain_db=2.0, drives=TOP_DRIVES, high_first=True):
    """A linear sweep: unit 0 follows the drive, one unit holds 1.3 V, one 0.5 V."""
    time = np.arange(0, 20.001e-9, 2e-12)
    for step, drive in enumerate(drives):
        emf = math.sqrt(8 * 100 * 1e-3 * 10 ** (drive / 10))
        peak = math.sqrt(2 * 50 * 1e-3 * 10 ** ((drive + gain_db) / 10))
        rf = peak * np.cos(2 * math.pi * post.F_RF * time)
        source = emf / 2 * np.sin(2 * math.pi * post.F_IF * time)
        write_columns(folder / f"compress_{step}.txt", ["time", "v(rf)", "v(sifp)"],
                      [time, rf, source])
        rising = np.full_like(time, 1.4 + 0.02 * drive)
        held = [np.full_like(time, 1.3), np.full_like(time, 0.5)] + [np.full_like(time, 0.7)] * 45
        vce = [rising] + (held if high_first else held[::-1])
        write_columns(folder / f"compress_vce_{step}.txt",
                      ["time", "v(xdut.xcore_xgc_cm)"] + [f"v(c{k})" for k in range(48)],
                      [time, np.zeros_like(time), *vce])


@pytest.mark.parametrize("high_first", [True, False])
def test_topcompress_reads_the_drive_and_vce_at_minus_4_dbm(top_units, capsys, high_first):
    write_top_sweep(top_units, high_first=high_first)
    status, figures = run("topcompress", top_units, capsys)
    assert status == 0
    assert figures["pin_m4_dbm"] == pytest.approx(-6.0, abs=0.02)
    assert figures["vce_max_m4_v"] == pytest.approx(1.30, abs=1e-3)
    assert figures["vce_min_core_m4_v"] == pytest.approx(0.5, abs=1e-6)


def test_topcompress_follows_the_rising_unit(top_units, capsys):
    # at 1 dB of loss -4 dBm of output needs -3 dBm of drive, where unit 0 is highest
    write_top_sweep(top_units, gain_db=-1.0)
    status, figures = run("topcompress", top_units, capsys)
    assert status == 0
    assert figures["pin_m4_dbm"] == pytest.approx(-3.0, abs=0.02)
    assert figures["vce_max_m4_v"] == pytest.approx(1.34, abs=1e-3)


def test_topcompress_without_minus_4_dbm_fails(top_units, capsys):
    write_top_sweep(top_units, gain_db=-3.0)
    status, figures = run("topcompress", top_units, capsys)
    assert status == 1
    assert figures == {}


def test_topcompress_with_a_step_missing_fails(top_units, capsys):
    write_top_sweep(top_units)
    (top_units / "compress_vce_3.txt").unlink()
    status, figures = run("topcompress", top_units, capsys)
    assert status == 1
    assert figures == {}


def test_topcompress_with_a_garbled_record_fails(top_units, capsys):
    write_top_sweep(top_units)
    path = top_units / "compress_2.txt"
    path.write_text(path.read_text().replace("e-", "x-", 5))
    status, figures = run("topcompress", top_units, capsys)
    assert status == 1
    assert figures == {}
