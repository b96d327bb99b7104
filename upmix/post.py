# ----------------------------------------------------------------------------
# post.py    bench figures from ngspice output
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from upmix import measure, netlist, runlog
from upmix.wrdata import read_wrdata

# ============================================================================
# Bench constants
# ============================================================================

F_IF       = 100e6
F_LO       = 1.8e9
F_RF       = 1.9e9
P_IF_DBM   = -20.0
WINDOW     = (20e-9, 30e-9)
R_LOAD     = 50.0
UNITS_CSV  = Path("benches/vce_units.csv")
TOP_UNITS_CSV = Path("benches/top_vce_units.csv")

# The compression sweep reads 10 to 20 ns: with the coupling capacitors
# started at their steady state its figures lie within 0.02 dB and 1 mV of
# tran's 20 to 30 ns window (design note on the compression window). Its first
# step runs to 30 ns, and gives the LO feedthrough at the acceptance drive over
# tran's window.
COMPRESS_WINDOW = (10e-9, 20e-9)
OUTPUT_AT_DBM = -4.0
# Quad and Gm units are the ones on the quad's common emitters CP and CM,
# which keep their names in the schematic and the extracted core alike:
# 24 Gm units and 24 quad units
CORE_NET   = re.compile(r"xgc[._]c[pm]$")
CORE_UNITS = 48

# The specification's tones over 1 us, a record outside CI, and the sign-off's
# short run with every product on a 5 MHz grid. The empty bins hold no product
# below the 18th order.
IF_TONES   = (99e6, 101e6)
EMPTY_BINS = (1.898e9, 1.900e9, 1.902e9)
TWO_TONE_WINDOW = (20e-9, 1.02e-6)
SHORT_TONES  = (95e6, 105e6)
SHORT_EMPTY  = (1.890e9, 1.900e9, 1.910e9)
SHORT_WINDOW = (20e-9, 220e-9)
FLOOR_MARGIN_DB = 10.0

STEP_AT    = 20e-9
ENABLE_AT  = 50e-9
LINES      = ("vb", "vlo", "vce", "vlob", "vef")

# Sweep tones sit on a 50 MHz grid, so a 20 ns window is coherent. It is
# centred on tran's window because the LO leakage still drifts there by about
# 0.035 dB/ns, and the sweep must reproduce tran's figures at 1.8 GHz.
SWEEP_WINDOW = (15e-9, 35e-9)
LO_SWEEP     = (1.70e9, 1.75e9, 1.80e9, 1.85e9, 1.90e9)
P_LO_DBM     = -3.0
S22_TONES    = (1.65e9, 1.75e9, 1.90e9, 2.00e9, 2.10e9)
P_TEST_DBM   = -30.0
SOURCE_TOLERANCE_DB = 0.1


class Figures:
    """Figures and notes of one run, printed only once every one is measured."""

    def __init__(self):
        self.values, self.notes = {}, []

    def add(self, name, value):
        value = float(value)
        if not np.isfinite(value):
            raise ValueError(f"{name} is {value}")
        self.values[name] = value

    def note(self, text):
        self.notes.append(text)

    def print(self):
        for name, value in self.values.items():
            print(f"{name} = {value:.6g}")
        for text in self.notes:
            print(text)


def _window_mean(time, values, window=WINDOW):
    start, stop = window
    _, uniform = measure.resample_uniform(time, values, start, stop, 4096)
    return float(uniform.mean())


# ============================================================================
# Benches
# ============================================================================

# EN driver cases of the tran bench: suffix, record stem
EN_DRIVERS = (("en20", ""), ("en0", "_stiff"))


def rf_case(data, record, vdd, simulated, window=WINDOW, f_lo=F_LO, units_csv=None):
    """Gain, LO leakage, rail power and largest Vce of one run, and its Vce check.

    data holds time, v(rf) and i(vsup); record is the run's Vce record.
    """
    time, rf = data["time"], data["v(rf)"]

    # Tones into the 50 ohm load
    usb = measure.tone(time, rf, f_lo + F_IF, *window)
    lo = measure.tone(time, rf, f_lo, *window)
    check = _checked_vce(record, simulated, units_csv)
    until = read_wrdata(record, [])["time"] <= window[1]
    return {
        "cg_db": measure.dbm(abs(usb), R_LOAD) - P_IF_DBM,
        "lo_leak_dbm": measure.dbm(abs(lo), R_LOAD),
        # Rail power over the window
        "supply_mw": -vdd * _window_mean(time, data["i(vsup)"], window) * 1e3,
        # Every HBT unit of the simulated netlist, from the start to the
        # window's end
        "vce_max_v": max(trace[until].max() for trace in check.traces.values()),
    }, check


def _tran_case(folder, stem, vdd, simulated, window=WINDOW):
    data = read_wrdata(folder / f"tran{stem}.txt", ["v(rf)", "i(vsup)"])
    return rf_case(data, folder / f"vce{stem}.txt", vdd, simulated, window)


def tran(folder, vdd, figures):
    simulated = _simulated_units(folder)
    cases, checks = {}, {}
    for name, stem in EN_DRIVERS:
        cases[name], checks[name] = _tran_case(folder, stem, vdd, simulated)

    # Each figure at the worse EN driver; gain is worse when lower
    for figure in ("cg_db", "lo_leak_dbm", "supply_mw", "vce_max_v"):
        sign = -1 if figure == "cg_db" else 1
        worst, case = measure.largest({name: sign * values[figure] for name, values in cases.items()})
        figures.add(figure, sign * worst)
        figures.note(f"{figure} worse with EN driver {case}")
    for name, values in cases.items():
        for figure, value in values.items():
            figures.add(f"{figure}_{name}", value)

    _, case = measure.largest({name: check.largest for name, check in checks.items()})
    figures.add("vce_devices", checks[case].count)
    figures.note(f"largest Vce at {checks[case].unit} with EN driver {case}")


LONG_WINDOW = (320e-9, 330e-9)


def tranlong(folder, vdd, figures):
    """tran's figures in its own window and 300 ns later, from one long run."""
    simulated = _simulated_units(folder)
    short, _ = _tran_case(folder, "", vdd, simulated)
    late, _ = _tran_case(folder, "", vdd, simulated, LONG_WINDOW)
    for figure in short:
        figures.add(f"{figure}_short", short[figure])
        figures.add(f"{figure}_long", late[figure])
        figures.add(f"{figure}_change", late[figure] - short[figure])


def gain(folder, vdd, figures):
    """Gain, LO leakage and power alone, for a flat netlist with no Vce probes."""
    data = read_wrdata(folder / "tran.txt", ["v(rf)", "i(vsup)"])
    time, rf = data["time"], data["v(rf)"]
    figures.add("cg_db", measure.dbm(abs(measure.tone(time, rf, F_RF, *WINDOW)), R_LOAD) - P_IF_DBM)
    figures.add("lo_leak_dbm", measure.dbm(abs(measure.tone(time, rf, F_LO, *WINDOW)), R_LOAD))
    figures.add("supply_mw", -vdd * _window_mean(time, data["i(vsup)"]) * 1e3)


def _simulated_units(folder):
    return netlist.count_hbt_units([folder / "run.sp", folder / "cells.spice"])


def _checked_vce(record, simulated, units_csv=None):
    check = netlist.vce_from_wrdata(units_csv or UNITS_CSV, record)
    if check.count != simulated:
        raise ValueError(f"Vce covers {check.count} units, the netlist has {simulated}")
    return check


def _available_dbm(time, source, window=WINDOW):
    """Available power of the 2 x 50 ohm IF source from one side's EMF."""
    emf = 2 * abs(measure.tone(time, source, F_IF, *window))
    return 10 * np.log10(emf ** 2 / (8 * 2 * R_LOAD) / 1e-3)


def _compress_steps(folder, units_csv, core_net, core_count, source):
    """Drive, output and the Vce extremes of each step of a drive sweep."""
    steps = sorted(int(path.stem.split("_")[1]) for path in folder.glob("compress_[0-9]*.txt"))
    if steps != list(range(len(steps))) or len(steps) < 3:
        raise ValueError(f"compression steps {steps} are not 0 to N with N of at least 2")

    core_units = {unit.unit for unit in netlist.read_units(units_csv)
                  if core_net.search(unit.collector) or core_net.search(unit.emitter)}
    if len(core_units) != core_count:
        raise ValueError(f"{len(core_units)} units on CP and CM, not the {core_count} quad and Gm units")

    simulated = _simulated_units(folder)
    drive, output, highest, lowest = [], [], [], []
    for step in steps:
        data = read_wrdata(folder / f"compress_{step}.txt", ["v(rf)", source])
        time = data["time"]
        drive.append(_available_dbm(time, data[source], COMPRESS_WINDOW))
        output.append(measure.dbm(abs(measure.tone(time, data["v(rf)"], F_RF, *COMPRESS_WINDOW)),
                                  R_LOAD))

        # Vce extremes over the window
        record = folder / f"compress_vce_{step}.txt"
        check = _checked_vce(record, simulated, units_csv)
        vce_time = read_wrdata(record, [])["time"]
        inside = (vce_time >= COMPRESS_WINDOW[0]) & (vce_time <= COMPRESS_WINDOW[1])
        highest.append(max(trace[inside].max() for trace in check.traces.values()))
        lowest.append(min(check.traces[unit][inside].min() for unit in core_units))
    return drive, output, highest, lowest


def compress(folder, vdd, figures, units_csv=None, core_net=CORE_NET, core_count=CORE_UNITS,
             source="v(sifp)"):
    drive, output, highest, lowest = _compress_steps(folder, units_csv or UNITS_CSV, core_net,
                                                     core_count, source)
    for step in range(len(drive)):
        figures.add(f"pin_dbm_{step}", drive[step])
        figures.add(f"pout_dbm_{step}", output[step])
        figures.add(f"gain_db_{step}", output[step] - drive[step])

    # 1 dB compression
    ip1db, op1db, small = measure.compression_point(drive, output)
    figures.add("cg_small_db", small)
    figures.add("ip1db_dbm", ip1db)
    figures.add("op1db_dbm", op1db)

    # Vce at the specification's compression output. An output that never
    # reaches it leaves both figures out, so their rows fail as unmeasured
    # while the compression point is still given.
    if max(output) >= OUTPUT_AT_DBM:
        figures.add("vce_max_m4_v", measure.at_output(output, highest, OUTPUT_AT_DBM))
        figures.add("vce_min_core_m4_v", measure.at_output(output, lowest, OUTPUT_AT_DBM))
    else:
        figures.note(f"output at most {max(output):.2f} dBm, no Vce at {OUTPUT_AT_DBM:g} dBm")
    figures.add("vce_max_sweep_v", max(highest))
    figures.add("vce_min_core_sweep_v", min(lowest))


def topcompress(folder, vdd, figures):
    """Vce extremes at -4 dBm of output from a short drive sweep around it.

    The sweep need not reach compression, so no compression point is given;
    an output range that does not bracket -4 dBm gives no figure.
    """
    drive, output, highest, lowest = _compress_steps(folder, TOP_UNITS_CSV, CORE_NET,
                                                     CORE_UNITS, "v(sifp)")
    for step in range(len(drive)):
        figures.add(f"pin_dbm_{step}", drive[step])
        figures.add(f"pout_dbm_{step}", output[step])
    figures.add("pin_m4_dbm", measure.at_output(output, drive, OUTPUT_AT_DBM))
    figures.add("vce_max_m4_v", measure.at_output(output, highest, OUTPUT_AT_DBM))
    figures.add("vce_min_core_m4_v", measure.at_output(output, lowest, OUTPUT_AT_DBM))


def products(path, tones, window, empty):
    """Two IF tones and their third-order products at the RF load, in dBm.

    tones are the IF tones in either order; the RF tones sit at F_LO above
    them. Returns (lower tone, upper tone, lower product, upper product,
    floor), the floor being the largest of the empty bins.
    """
    low, high = sorted(tones)
    data = read_wrdata(path, ["v(rf)"])

    def power(freq):
        return measure.dbm(abs(measure.tone(data["time"], data["v(rf)"], freq, *window)), R_LOAD)

    lower, upper = (power(F_LO + freq) for freq in (low, high))
    lower_im3, upper_im3 = (power(F_LO + freq) for freq in (2 * low - high, 2 * high - low))
    floor = max(power(freq) for freq in empty)
    return lower, upper, lower_im3, upper_im3, floor


def checked_products(path, tones, window, empty):
    """products(), refused when a product lies near the numerical floor."""
    found = products(path, tones, window, empty)
    lower_im3, upper_im3, floor = found[2:]

    # A product near the numerical floor gives no intercept at all
    if min(lower_im3, upper_im3) < floor + FLOOR_MARGIN_DB:
        raise ValueError(f"{path.name}: third-order products {lower_im3:.1f} and "
                         f"{upper_im3:.1f} dBm lie within {FLOOR_MARGIN_DB} dB of the "
                         f"floor at {floor:.1f} dBm")
    return found


def _two_tone(record, tones, window, empty, figures):
    lower, upper, lower_im3, upper_im3, floor = checked_products(record, tones, window, empty)
    oip3, side = measure.two_tone_oip3(lower, upper, lower_im3, upper_im3)
    figures.add("tone_lower_dbm", lower)
    figures.add("tone_upper_dbm", upper)
    figures.add("im3_lower_dbm", lower_im3)
    figures.add("im3_upper_dbm", upper_im3)
    figures.add("floor_dbm", floor)
    figures.add("oip3_dbm", oip3)
    figures.note(f"worse intercept on the {side} side")


def twotone(folder, vdd, figures):
    _two_tone(folder / "twotone.txt", SHORT_TONES, SHORT_WINDOW, SHORT_EMPTY, figures)


def twotonelong(folder, vdd, figures):
    _two_tone(folder / "twotone_long.txt", IF_TONES, TWO_TONE_WINDOW, EMPTY_BINS, figures)


def _expect_steps(folder, stem, count, pattern=None):
    found = sorted(path.stem for path in folder.glob(pattern or f"{stem}_*.txt"))
    wanted = sorted(f"{stem}_{step}" for step in range(count))
    if found != wanted:
        raise ValueError(f"{stem} records {found}, expected {wanted}")


def _check_level(name, watts, wanted_dbm):
    level = 10 * math.log10(watts / 1e-3) if watts > 0 else -math.inf
    if abs(level - wanted_dbm) > SOURCE_TOLERANCE_DB:
        raise ValueError(f"{name} is at {level:.2f} dBm, not {wanted_dbm:g} dBm")


def _reflections(record, tones):
    """S22 in dB at each test tone, after checking the incident wave."""
    data = read_wrdata(record, ["v(rf)", "i(vport)"])
    time = data["time"]
    result = {}
    for freq in tones:
        voltage = measure.tone(time, data["v(rf)"], freq, *SWEEP_WINDOW)
        current = measure.tone(time, data["i(vport)"], freq, *SWEEP_WINDOW)
        incident, _ = measure.port_waves(voltage, current, R_LOAD)
        _check_level(f"incident wave at {freq / 1e6:g} MHz",
                     abs(incident) ** 2 / 2, P_TEST_DBM)
        result[freq] = measure.reflection_db(voltage, current, R_LOAD)
    return result


def s22(folder, vdd, figures):
    reflection = _reflections(folder / "s22.txt", S22_TONES)
    figures.add("s22_db", reflection[F_RF])
    for index, freq in enumerate(S22_TONES):
        figures.add(f"s22_freq_mhz_{index}", freq / 1e6)
        figures.add(f"s22_db_{index}", reflection[freq])


def losweep(folder, vdd, figures):
    _expect_steps(folder, "losweep", len(LO_SWEEP))
    for step, f_lo in enumerate(LO_SWEEP):
        data = read_wrdata(folder / f"losweep_{step}.txt", ["v(rf)", "v(slo)"])
        time, rf = data["time"], data["v(rf)"]

        # The LO EMF must carry the whole drive at this step's frequency
        emf = measure.tone(time, data["v(slo)"], f_lo, *SWEEP_WINDOW)
        _check_level(f"step {step} LO at {f_lo / 1e6:g} MHz",
                     abs(emf) ** 2 / (8 * R_LOAD), P_LO_DBM)

        usb = measure.tone(time, rf, f_lo + F_IF, *SWEEP_WINDOW)
        lo = measure.tone(time, rf, f_lo, *SWEEP_WINDOW)
        figures.add(f"lo_freq_mhz_{step}", f_lo / 1e6)
        figures.add(f"cg_db_{step}", measure.dbm(abs(usb), R_LOAD) - P_IF_DBM)
        figures.add(f"lo_leak_dbm_{step}", measure.dbm(abs(lo), R_LOAD))


def stab_margin(folder, figures, suffix=""):
    """Phase margin from the loop gain, the worse IF port case."""
    ratios = [f"{kind}_{case}_{part}" for kind in ("tv", "ti")
              for case in ("open", "term") for part in ("re", "im")]
    loop = read_wrdata(folder / f"stab_loop{suffix}.txt", ratios)
    margins = {}
    for case in ("open", "term"):
        tv = loop[f"tv_{case}_re"] + 1j * loop[f"tv_{case}_im"]
        ti = loop[f"ti_{case}_re"] + 1j * loop[f"ti_{case}_im"]
        margin, crossover = measure.phase_margin(loop["frequency"], measure.loop_gain(tv, ti))
        margins[case] = margin
        figures.add(f"pm_{case}_deg", margin)
        figures.add(f"crossover_{case}_mhz", crossover / 1e6)
    worst, case = measure.largest({name: -value for name, value in margins.items()})
    figures.add("pm_deg", -worst)
    figures.note(f"smaller margin with the IF port {case}")
    return -worst


def stab_cross_checks(folder, figures, suffix=""):
    """Closed-loop peaking and step overshoot, each as a phase margin."""
    ac = read_wrdata(folder / f"stab_ac{suffix}.txt", ["open_vb", "term_vb"])
    step = read_wrdata(folder / f"stab_step{suffix}.txt", ["open_vb", "term_vb"])
    for case in ("open", "term"):
        peak = measure.peaking_db(ac["frequency"], ac[f"{case}_vb"])
        figures.add(f"peaking_{case}_db", peak)
        figures.add(f"pm_peak_{case}_deg", measure.phase_margin_from_peaking(peak))
        fraction = measure.overshoot(step["time"], step[f"{case}_vb"], STEP_AT)
        figures.add(f"pm_step_{case}_deg",
                    measure.phase_margin_from_overshoot(max(fraction, 0.0)))


def stab(folder, vdd, figures):
    stab_margin(folder, figures)
    stab_cross_checks(folder, figures)


def enable(folder, vdd, figures, lines=LINES, part="xdut"):
    names = ["i(vsupl)", "i(vsupo)", "i(vsupr)"] + [f"v(xrise.{part}.{line})" for line in lines]
    data = read_wrdata(folder / "enable.txt", names)
    time = data["time"]

    # VCC pin current before EN rises
    # The disabled part draws near the simulator's gmin floor, where the
    # reading takes either sign, so its magnitude is reported
    before = time < ENABLE_AT
    idle = {"low": abs(data["i(vsupl)"][before].mean()) * 1e6,
            "open": abs(data["i(vsupo)"][before].mean()) * 1e6}
    for case, value in idle.items():
        figures.add(f"idle_{case}_ua", value)
    worst, case = measure.largest(idle)
    figures.add("idle_ua", worst)

    # Slowest bias line after EN rises, from the 20 ohm and the stiff driver
    stiff = read_wrdata(folder / "enable_stiff.txt",
                        ["i(vsups)", "i(vends)"] + [f"v(xstiff.{part}.{line})" for line in lines])
    settle = {}
    for case, record, board in (("en20", data, "xrise"), ("en0", stiff, "xstiff")):
        for line in lines:
            settle[f"{line} with EN driver {case}"] = measure.settling_time(
                record["time"], record[f"v({board}.{part}.{line})"], ENABLE_AT)
    worst, line = measure.largest(settle)
    figures.add("settle_ns", worst * 1e9)
    figures.note(f"slowest line {line}")
    figures.add("enabled_ma", -data["i(vsupr)"][-1] * 1e3)
    figures.add("enabled_stiff_ma", -stiff["i(vsups)"][-1] * 1e3)
    figures.add("en_pin_stiff_ma", -stiff["i(vends)"][-1] * 1e3)


VCE_LIMIT = 1.5


def _sweep_vce(folder, stem, source, available):
    """Drive in dBm and largest Vce of every unit at each step of one sweep."""
    steps = sorted(int(path.stem.rsplit("_", 1)[1]) for path in folder.glob(f"{stem}_[0-9]*.txt"))
    if steps != list(range(len(steps))) or len(steps) < 2:
        raise ValueError(f"{stem} steps {steps} are not 0 to N with N of at least 1")
    simulated = _simulated_units(folder)
    drive, largest, units = [], [], []
    for step in steps:
        data = read_wrdata(folder / f"{stem}_{step}.txt", [source])
        drive.append(available(data["time"], data[source]))
        check = _checked_vce(folder / f"{stem}_vce_{step}.txt", simulated)
        largest.append(check.largest)
        units.append(check.unit)
    return drive, largest, units


def _lo_available_dbm(time, source):
    emf = abs(measure.tone(time, source, F_LO, *WINDOW))
    return 10 * np.log10(emf ** 2 / (8 * R_LOAD) / 1e-3)


def absmax(folder, vdd, figures):
    for name, stem, source, available in (
            ("if", "absmax_if", "v(sifp)", _available_dbm),
            ("lo", "absmax_lo", "v(slo)", _lo_available_dbm)):
        drive, largest, units = _sweep_vce(folder, stem, source, available)
        for step, (level, vce) in enumerate(zip(drive, largest)):
            figures.add(f"{name}_dbm_{step}", level)
            figures.add(f"{name}_vce_max_v_{step}", vce)
        figures.add(f"absmax_{name}_dbm", measure.first_crossing(drive, largest, VCE_LIMIT))
        over = next(step for step, vce in enumerate(largest) if vce >= VCE_LIMIT)
        figures.note(f"{name} sweep: first unit over {VCE_LIMIT} V is {units[over]}")


# LO available power of each lodrive step, and the rows of tran that each
# step is held to: gain, LO at the RF port and the largest Vce
LO_DRIVE     = (-9.0, -6.0, -3.0, 0.0, 3.0, 6.0)
CG_MIN_DB    = -3.0
LO_LEAK_MAX  = -25.0


def lodrive(folder, vdd, figures):
    _expect_steps(folder, "tran_lo", len(LO_DRIVE))
    simulated = _simulated_units(folder)
    holds = []
    for step, wanted in enumerate(LO_DRIVE):
        data = read_wrdata(folder / f"tran_lo_{step}.txt", ["v(slo)"])
        level = _lo_available_dbm(data["time"], data["v(slo)"])
        _check_level(f"step {step} LO", 10 ** (level / 10) * 1e-3, wanted)
        figures.add(f"lo_dbm_{step}", level)

        # Each figure at the worse EN driver
        cases = [_tran_case(folder, f"{stem}_lo_{step}", vdd, simulated)[0]
                 for stem in ("", "_stiff")]
        cg = min(case["cg_db"] for case in cases)
        leak = max(case["lo_leak_dbm"] for case in cases)
        vce = max(case["vce_max_v"] for case in cases)
        figures.add(f"cg_db_{step}", cg)
        figures.add(f"lo_leak_dbm_{step}", leak)
        figures.add(f"vce_max_v_{step}", vce)
        holds.append(cg >= CG_MIN_DB and leak <= LO_LEAK_MAX and vce <= VCE_LIMIT)

    # Contiguous range of steps around the acceptance drive where all hold
    centre = LO_DRIVE.index(P_LO_DBM)
    if not holds[centre]:
        raise ValueError(f"tran's rows fail at the acceptance LO drive of {P_LO_DBM} dBm")
    low = high = centre
    while low > 0 and holds[low - 1]:
        low -= 1
    while high < len(LO_DRIVE) - 1 and holds[high + 1]:
        high += 1
    figures.add("lo_range_low_dbm", LO_DRIVE[low])
    figures.add("lo_range_high_dbm", LO_DRIVE[high])
    if low == 0 or high == len(LO_DRIVE) - 1:
        figures.note("the rows hold up to an end of the sweep")


BENCHES = {"tran": tran, "gain": gain, "compress": compress, "twotone": twotone, "s22": s22,
           "stab": stab, "enable": enable, "losweep": losweep, "absmax": absmax,
           "tranlong": tranlong, "twotonelong": twotonelong,
           "lodrive": lodrive, "topcompress": topcompress}


# Benches whose run log may report the thermal NaN. enable holds units with no
# current, where no start avoids it, and cannot take the thermal nodeset
# because ngspice crashes on tf with one. gain (top_gain, the top's and the
# core's own bench) and topcompress run flat extracted cells, whose node names
# the nodesets do not follow. The gmin-stepped operating point equals the
# settled transient (design note on the operating-point NaN). compress also
# runs the planted Gm degeneration fault, whose faulted core takes the NaN at
# 85 C, so make check reads the sign-off's own compress logs instead.
NAN_EXEMPT = {"enable", "gain", "compress", "topcompress"}


def run(benches, nan_exempt, prog, argv=None):
    """Print one bench's figures from its run folder; 1 when any is missing."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("bench", choices=sorted(benches))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    if not args.folder or args.vdd is None:
        parser.error("needs --folder and --vdd, or SIGNOFF_DIR and SIGNOFF_VDD")
    figures = Figures()
    try:
        if args.bench not in nan_exempt:
            runlog.check(Path(args.folder) / "run.log")
        benches[args.bench](Path(args.folder), float(args.vdd), figures)
    except (ValueError, OSError) as error:
        print(f"{args.bench}: no figure: {error}", file=sys.stderr)
        return 1
    figures.print()
    return 0


def main(argv=None):
    return run(BENCHES, NAN_EXEMPT, "upmix.post", argv)


if __name__ == "__main__":
    sys.exit(main())
