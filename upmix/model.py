# ----------------------------------------------------------------------------
# model.py    model bench: block sweeps, fit and model runs
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from upmix import fit, measure
from upmix.post import (COMPRESS_WINDOW, EMPTY_BINS, F_IF, F_LO, F_RF, FLOOR_MARGIN_DB, IF_TONES,
                         P_IF_DBM, P_LO_DBM, R_LOAD, SWEEP_WINDOW, TWO_TONE_WINDOW, WINDOW, Figures,
                         checked_products, products)
from upmix.wrdata import read_wrdata

# ============================================================================
# Bench constants
# ============================================================================

COMPRESS_STEPS        = 15
LO_POWERS             = (-6.0, -4.5, -3.0, -1.5, 0.0)

FIT_TONES             = (90e6, 110e6)
FIT_WINDOW            = (20e-9, 120e-9)
FIT_EMPTY             = (1.88e9, 1.90e9, 1.92e9)

MODEL_TONES           = IF_TONES
MODEL_WINDOW          = TWO_TONE_WINDOW
MODEL_EMPTY           = EMPTY_BINS
MODEL_TWO_TONE_DRIVES = (-30.0, -25.0, -20.0, -15.0, -10.0, -5.0)

R_IF                  = 100.0
# The fit reads the 20 ohm driver's run at each LO power; the stiff driver's
# second transient in tran's deck serves tran's rows, so it is cut here
STIFF_DRIVER          = ("* Stiff EN driver, with the same capacitor start\n"
                         "alter rend = 1e-3\n"
                         "tran 2p 30n 0 5p\n"
                         "wrdata tran_stiff.txt v(rf) i(vsup)\n"
                         "wrdata vce_stiff.txt $vce_vectors\n")
# Two runs at a time: the compression sweep is the longest run, and the rest
# fit beside it, while the sign-off runs the three corners side by side
WORKERS               = 2

TOP_INCLUDE           = ".include $ROOT/cells/frieze_upmix.sp"
CELL_INCLUDE          = re.compile(r"^\.include \$ROOT/cells/(\w+)\.sp\s*$", re.M)
SUBCKT                = re.compile(r"^\.subckt\s+(\S+)", re.M | re.I)
# The fit needs no Vce, and the probes name extracted nets only
VCE_LINE              = re.compile(r"^.*(vce_probes\.inc|\$vce_vectors).*\n", re.M)
LOG_ERROR             = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|"
                                   r"unable to open|no such command|is not a valid .* line|undefined parameter",
                                   re.I | re.M)


# ============================================================================
# Runs
# ============================================================================

class Run:
    """One ngspice deck in a folder of its own."""

    def __init__(self, name, deck, outputs, substitutions=()):
        self.name, self.deck, self.outputs = name, Path(deck), list(outputs)
        self.substitutions = list(substitutions)

    def prepare(self, folder, root, preamble, listed):
        text = (root / self.deck).read_text()
        for old, new in self.substitutions:
            if text.count(old) != 1:
                raise ValueError(f"{self.deck}: '{old}' occurs {text.count(old)} times, not once")
            text = text.replace(old, new)
        if preamble is not None:
            if text.count(TOP_INCLUDE) != 1:
                raise ValueError(f"{self.deck} does not include the top cell exactly once")
            text = text.replace(TOP_INCLUDE, preamble)
            text = CELL_INCLUDE.sub(lambda m: "" if m[1] in listed else m[0], text)
            text = VCE_LINE.sub("", text)
        text = text.replace("$ROOT", str(root))
        self.folder = folder / self.name
        self.folder.mkdir(parents=True, exist_ok=True)
        for stale in self.outputs:
            (self.folder / stale).unlink(missing_ok=True)
        (self.folder / "run.sp").write_text(text)

    def execute(self):
        log = self.folder / "run.log"
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=self.folder,
                                  stdout=stream, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        found = LOG_ERROR.search(text)
        if done.returncode != 0 or found:
            reason = found[0].strip() if found else f"exit code {done.returncode}"
            raise RuntimeError(f"ngspice run {self.name} failed ({reason}); see {log}")
        missing = [name for name in self.outputs if not (self.folder / name).is_file()]
        if missing:
            raise RuntimeError(f"ngspice run {self.name} wrote no {', '.join(missing)}; see {log}")
        return self


def run_all(runs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run.execute) for run in runs]
        errors = []
        for future in futures:
            try:
                future.result()
            except RuntimeError as error:
                errors.append(str(error))
    if errors:
        raise RuntimeError("; ".join(errors))


def _lo_name(power):
    return f"lo_{'m' if power < 0 else 'p'}{abs(power):g}".replace(".", "p")


def transistor_runs():
    runs = [
        Run("compress", "benches/compress.sp",
            [f"compress_{step}.txt" for step in range(COMPRESS_STEPS)]),
        Run("twotone", "benches/model/twotone_fit.sp", ["twotone_fit.txt"]),
        Run("zout", "benches/s22.sp", ["s22.txt"]),
    ]
    for power in LO_POWERS:
        if power != P_LO_DBM:
            runs.append(Run(_lo_name(power), "benches/tran.sp", ["tran.txt"],
                            [(".param plo = -3\n", f".param plo = {power:g}\n"),
                             (STIFF_DRIVER, "")]))
    return runs


def model_runs():
    return [
        Run("model_compress", "benches/model/compress.sp",
            [f"model_compress_{step}.txt" for step in range(COMPRESS_STEPS)]),
        Run("model_twotone", "benches/model/twotone.sp",
            [f"model_twotone_{step}.txt" for step in range(len(MODEL_TWO_TONE_DRIVES))]),
        Run("model_lo", "benches/model/lo.sp",
            [f"model_lo_{step}.txt" for step in range(len(LO_POWERS))]),
    ]


# ============================================================================
# Tones
# ============================================================================

def _tone(path, node, freq, window):
    data = read_wrdata(path, [node])
    return measure.tone(data["time"], data[node], freq, *window)


def _if_drive(path, freqs, window):
    """IF amplitude per tone at a 100 ohm port, and available power per tone."""
    data = read_wrdata(path, ["v(sifp)"])
    amplitudes = [abs(measure.tone(data["time"], data["v(sifp)"], freq, *window)) for freq in freqs]
    powers = [10 * math.log10((2 * a) ** 2 / (8 * R_IF) / 1e-3) for a in amplitudes]
    return amplitudes, powers


def sweep(folder, prefix, steps):
    """Drive amplitude, available power and USB phasors of a sweep, and the
    USB and LO phasors of its first step over tran's window."""
    drive, power, usb = [], [], []
    for step in range(steps):
        path = folder / f"{prefix}_{step}.txt"
        (amplitude,), (available,) = _if_drive(path, [F_IF], COMPRESS_WINDOW)
        drive.append(amplitude)
        power.append(available)
        usb.append(abs(_tone(path, "v(rf)", F_RF, COMPRESS_WINDOW)))
    first = folder / f"{prefix}_0.txt"
    acceptance = (abs(_tone(first, "v(rf)", F_RF, WINDOW)), abs(_tone(first, "v(rf)", F_LO, WINDOW)))
    return np.array(drive), np.array(power), np.array(usb), acceptance


def _amplitude(dbm):
    return math.sqrt(2 * R_LOAD * 1e-3 * 10 ** (dbm / 10))


# ============================================================================
# Fit on the transistors
# ============================================================================

def fit_transistors(folder, figures):
    # Output impedance at 1.9 GHz
    zout = folder / "zout" / "s22.txt"
    rout, cout = fit.thevenin(_tone(zout, "v(rf)", F_RF, SWEEP_WINDOW),
                              _tone(zout, "i(vport)", F_RF, SWEEP_WINDOW), F_RF)
    z_rf = fit.source_impedance(rout, cout, F_RF)
    z_lo = fit.source_impedance(rout, cout, F_LO)

    # Compression sweep, referred to the Thevenin source
    drive, power, usb, (usb_first, lo_first) = sweep(folder / "compress", "compress", COMPRESS_STEPS)
    source = np.array([fit.to_source(amplitude, z_rf) for amplitude in usb])

    # Two tones at 90 and 110 MHz
    path = folder / "twotone" / "twotone_fit.txt"
    lower, upper, lower_im3, upper_im3, _ = checked_products(path, FIT_TONES, FIT_WINDOW, FIT_EMPTY)
    tone_amplitudes, _ = _if_drive(path, FIT_TONES, FIT_WINDOW)
    tone = fit.to_source((_amplitude(lower) + _amplitude(upper)) / 2, z_rf)
    product = fit.to_source((_amplitude(lower_im3) + _amplitude(upper_im3)) / 2, z_rf)
    g0, vsat, c3, if_rms = fit.fit_if(drive, source, float(np.mean(tone_amplitudes)), tone, product)

    # LO drive, the acceptance point taken from the sweep's first step
    lo_amplitudes, lo_gains, lo_leaks = [], [], []
    for power_dbm in LO_POWERS:
        if power_dbm == P_LO_DBM:
            gain, leak = usb_first, lo_first
        else:
            path = folder / _lo_name(power_dbm) / "tran.txt"
            gain = abs(_tone(path, "v(rf)", F_RF, WINDOW))
            leak = abs(_tone(path, "v(rf)", F_LO, WINDOW))
        lo_amplitudes.append(measure.available_dbm_to_emf(power_dbm, R_LOAD) / 2)
        lo_gains.append(gain)
        lo_leaks.append(leak)
    vlo, lo_rms = fit.fit_lo(lo_amplitudes, lo_gains)

    # Conversion gain and feedthrough behind the source
    acceptance = lo_amplitudes[LO_POWERS.index(P_LO_DBM)]
    gain = g0 / (fit.lo_fundamental(acceptance / vlo) / 2)
    kft = fit.to_source(lo_first, z_lo) / acceptance
    parameters = fit.Parameters(gain=gain, vsat=vsat, c3=c3, vlo=vlo, kft=kft,
                                rout=rout, cout=cout)

    # Transistor figures of this run
    output_dbm = [measure.dbm(amplitude, R_LOAD) for amplitude in usb]
    _, op1db, _ = measure.compression_point(power, output_dbm)
    oip3, _ = measure.two_tone_oip3(lower, upper, lower_im3, upper_im3)
    transistor_cg = output_dbm[0] - power[0]
    figures.add("tr_cg_db", transistor_cg)
    figures.add("tr_op1db_dbm", op1db)
    figures.add("tr_oip3_20mhz_dbm", oip3)
    figures.add("tr_lo_ft_dbm", measure.dbm(lo_first, R_LOAD))
    for step in range(COMPRESS_STEPS):
        figures.add(f"tr_pin_dbm_{step}", power[step])
        figures.add(f"tr_pout_dbm_{step}", output_dbm[step])
    for step, power_dbm in enumerate(LO_POWERS):
        figures.add(f"lo_dbm_{step}", power_dbm)
        figures.add(f"tr_lo_cg_db_{step}", measure.dbm(lo_gains[step], R_LOAD) - P_IF_DBM)
        figures.add(f"tr_lo_leak_dbm_{step}", measure.dbm(lo_leaks[step], R_LOAD))

    # Fitted parameters
    figures.add("gain", gain)
    figures.add("vsat_v", vsat)
    figures.add("c3", c3)
    figures.add("vlo_v", vlo)
    figures.add("kft", kft)
    figures.add("rout_ohm", rout)
    figures.add("cout_pf", cout * 1e12)
    figures.add("fit_if_rms_db", if_rms)
    figures.add("fit_lo_rms_db", lo_rms)
    return parameters, transistor_cg


# ============================================================================
# Model runs
# ============================================================================

def measure_model(folder, transistor_cg, figures):
    # Compression and feedthrough
    _, power, usb, (_, lo_first) = sweep(folder / "model_compress", "model_compress", COMPRESS_STEPS)
    output_dbm = [measure.dbm(amplitude, R_LOAD) for amplitude in usb]
    _, op1db, _ = measure.compression_point(power, output_dbm)
    cg = output_dbm[0] - power[0]
    figures.add("cg_db", cg)
    figures.add("op1db_dbm", op1db)
    figures.add("cg_error_db", abs(cg - transistor_cg))
    figures.add("lo_ft_dbm", measure.dbm(lo_first, R_LOAD))
    for step in range(COMPRESS_STEPS):
        figures.add(f"model_pin_dbm_{step}", power[step])
        figures.add(f"model_pout_dbm_{step}", output_dbm[step])

    # Two tones at 99 and 101 MHz over 1 us
    acceptance = MODEL_TWO_TONE_DRIVES.index(P_IF_DBM)
    for step, drive in enumerate(MODEL_TWO_TONE_DRIVES):
        path = folder / "model_twotone" / f"model_twotone_{step}.txt"
        if step == acceptance:
            lower, upper, lower_im3, upper_im3, _ = checked_products(
                path, MODEL_TONES, MODEL_WINDOW, MODEL_EMPTY)
            oip3, side = measure.two_tone_oip3(lower, upper, lower_im3, upper_im3)
            figures.add("oip3_dbm", oip3)
            figures.note(f"model OIP3 from the {side} side")
        lower, upper, lower_im3, upper_im3, floor = products(
            path, MODEL_TONES, MODEL_WINDOW, MODEL_EMPTY)
        _, (available, _) = _if_drive(path, MODEL_TONES, MODEL_WINDOW)
        figures.add(f"tt_pin_dbm_{step}", available)
        figures.add(f"tt_tone_dbm_{step}", min(lower, upper))
        if min(lower_im3, upper_im3) >= floor + FLOOR_MARGIN_DB:
            figures.add(f"tt_im3_dbm_{step}", max(lower_im3, upper_im3))
        else:
            figures.note(f"model products at {drive:g} dBm a tone lie within "
                         f"{FLOOR_MARGIN_DB:g} dB of the floor, not printed")

    # LO drive
    for step in range(len(LO_POWERS)):
        path = folder / "model_lo" / f"model_lo_{step}.txt"
        (_,), (available,) = _if_drive(path, [F_IF], WINDOW)
        usb = abs(_tone(path, "v(rf)", F_RF, WINDOW))
        figures.add(f"model_lo_cg_db_{step}", measure.dbm(usb, R_LOAD) - available)


# ============================================================================
# Bench
# ============================================================================

def bench(folder, root, header, netlist, figures):
    listed = set(SUBCKT.findall(netlist.read_text()))
    if not listed:
        raise ValueError(f"{netlist} defines no subcircuit")
    preamble = "\n".join([f".include {header}", f".include {netlist}",
                          f".include {root}/cells/frieze_upmix.sp"])

    # Block sweeps on the transistors
    runs = transistor_runs()
    for run in runs:
        run.prepare(folder, root, preamble, listed)
    run_all(runs)
    parameters, transistor_cg = fit_transistors(folder, figures)

    # The fitted model through the same stimulus
    runs = model_runs()
    for run in runs:
        run.prepare(folder, root, None, listed)
        (run.folder / "model_card.inc").write_text(parameters.model_card() + "\n")
    run_all(runs)
    measure_model(folder, transistor_cg, figures)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="upmix.model")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    args = parser.parse_args(argv)
    if not (args.folder and args.header and args.netlist):
        parser.error("needs --folder, --header and --netlist, or SIGNOFF_DIR, "
                     "SIGNOFF_HEADER and SIGNOFF_NETLIST")

    figures = Figures()
    try:
        bench(Path(args.folder).resolve(), Path.cwd(), Path(args.header).resolve(),
              Path(args.netlist).resolve(), figures)
    except (ValueError, OSError, RuntimeError) as error:
        print(f"model: no figure: {error}", file=sys.stderr)
        return 1
    figures.print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
