# ----------------------------------------------------------------------------
# post.py    bench figures from ngspice output
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from upmix import measure, netlist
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

STEP_AT    = 20e-9
ENABLE_AT  = 50e-9
LINES      = ("vb", "vlo", "vce", "vlob", "vef")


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


def _window_mean(time, values):
    start, stop = WINDOW
    _, uniform = measure.resample_uniform(time, values, start, stop, 4096)
    return float(uniform.mean())


# ============================================================================
# Benches
# ============================================================================

def tran(folder, vdd, figures):
    data = read_wrdata(folder / "tran.txt", ["v(rf)", "i(vsup)"])
    time, rf = data["time"], data["v(rf)"]

    # Tones into the 50 ohm load
    usb = measure.tone(time, rf, F_RF, *WINDOW)
    lo = measure.tone(time, rf, F_LO, *WINDOW)
    figures.add("cg_db", measure.dbm(abs(usb), R_LOAD) - P_IF_DBM)
    figures.add("lo_leak_dbm", measure.dbm(abs(lo), R_LOAD))

    # Rail power over the window
    figures.add("supply_mw", -vdd * _window_mean(time, data["i(vsup)"]) * 1e3)

    # Every HBT unit of the simulated netlist
    check = netlist.vce_from_wrdata(UNITS_CSV, folder / "vce.txt")
    simulated = netlist.count_hbt_units([folder / "run.sp", folder / "cells.spice"])
    if check.count != simulated:
        raise ValueError(f"Vce covers {check.count} units, the netlist has {simulated}")
    figures.add("vce_max_v", check.largest)
    figures.add("vce_devices", check.count)
    figures.note(f"largest Vce at {check.unit}")


def s22(folder, vdd, figures):
    data = read_wrdata(folder / "s22.txt", ["v(rf)", "i(vport)"])
    time = data["time"]
    voltage = measure.tone(time, data["v(rf)"], F_RF, *WINDOW)
    current = measure.tone(time, data["i(vport)"], F_RF, *WINDOW)
    figures.add("s22_db", measure.reflection_db(voltage, current, R_LOAD))


def stab(folder, vdd, figures):
    ac = read_wrdata(folder / "stab_ac.txt", ["open_vb", "term_vb"])
    step = read_wrdata(folder / "stab_step.txt", ["v(xopen.vb)", "v(xterm.vb)"])

    # Margin from closed-loop peaking, the worse port case
    margins = {}
    for case in ("open", "term"):
        peak = measure.peaking_db(ac["frequency"], ac[f"{case}_vb"])
        margins[case] = measure.phase_margin_from_peaking(peak)
        figures.add(f"peaking_{case}_db", peak)
    worst, case = measure.largest({name: -value for name, value in margins.items()})
    figures.add("pm_deg", -worst)
    figures.note(f"smaller margin with the IF port {case}")

    # Step overshoot as a cross-check
    for case in ("open", "term"):
        fraction = measure.overshoot(step["time"], step[f"v(x{case}.vb)"], STEP_AT)
        figures.add(f"pm_step_{case}_deg",
              measure.phase_margin_from_overshoot(max(fraction, 0.0)))


def enable(folder, vdd, figures):
    names = ["i(vsupl)", "i(vsupo)", "i(vsupr)"] + [f"v(xrise.{line})" for line in LINES]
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

    # Slowest bias line after EN rises
    settle = {line: measure.settling_time(time, data[f"v(xrise.{line})"], ENABLE_AT)
              for line in LINES}
    worst, line = measure.largest(settle)
    figures.add("settle_ns", worst * 1e9)
    figures.note(f"slowest line {line}")
    figures.add("enabled_ma", -data["i(vsupr)"][-1] * 1e3)


BENCHES = {"tran": tran, "s22": s22, "stab": stab, "enable": enable}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="upmix.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    if not args.folder or args.vdd is None:
        parser.error("needs --folder and --vdd, or SIGNOFF_DIR and SIGNOFF_VDD")
    figures = Figures()
    try:
        BENCHES[args.bench](Path(args.folder), float(args.vdd), figures)
    except (ValueError, OSError) as error:
        print(f"{args.bench}: no figure: {error}", file=sys.stderr)
        return 1
    figures.print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
