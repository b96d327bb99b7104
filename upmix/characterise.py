# ----------------------------------------------------------------------------
# characterise.py    npn13G2 unit sweeps for sizing
# ----------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from upmix.wrdata import read_wrdata

# ============================================================================
# Sweep plan
# ============================================================================

TEMPERATURES_C = (-40.0, 27.0, 85.0)
VCE_V          = (0.5, 1.0)

# Ten points a decade from 10 uA, so 0.1 mA and 1 mA fall on the grid.
IC_TARGETS_A   = 1e-5 * 10.0 ** (np.arange(26) / 10.0)

VBE_START_V    = 0.60
VBE_STOP_V     = 1.10
VBE_STEP_V     = 0.001

AC_START_HZ    = 1e8
AC_STOP_HZ     = 1e12
AC_PER_DECADE  = 20
H21_LOW        = 3.0
H21_HIGH       = 10.0

MAX_WORKERS    = 3

# ============================================================================
# Model library
# ============================================================================

KIT            = "ihp-sg13g2"
MODEL_DIR      = "libs.tech/ngspice/models"
HBT_LIBRARY    = "cornerHBT.lib"
HBT_CORNER     = "hbt_typ"
CORNER_LABEL   = "typical HBT (hbt_typ); the bare unit has no resistor or capacitor"
DEVICE         = "npn13G2"
COMMAND        = "python3 -m upmix.characterise"


class SimulationError(RuntimeError):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def hbt_library():
    path = pdk_root() / KIT / MODEL_DIR / HBT_LIBRARY
    if not path.is_file():
        raise SimulationError(f"model library not found: {path}")
    return path


# ============================================================================
# Deck text
# ============================================================================

def dc_deck(library, temp_c, vce_v):
    return f"""\
{DEVICE} unit dc sweep, {temp_c:g} C, vce {vce_v:g} V
.lib {library} {HBT_CORNER}
.temp {temp_c:g}

vce c 0 dc {vce_v:g}
vbe b 0 dc {VBE_START_V:g}
xq  c b 0 0 {DEVICE} Nx=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vbe {VBE_START_V:g} {VBE_STOP_V:g} {VBE_STEP_V:g}
wrdata dc.txt vce#branch vbe#branch
.endc
.end
"""


def ac_deck(library, temp_c, vce_v, vbe_points):
    runs = []
    for index, vbe in enumerate(vbe_points):
        runs.append(f"alter vbe dc = {vbe:.6f}\n"
                    f"ac dec {AC_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}\n"
                    f"wrdata {ac_file(index)} mag(vce#branch) mag(vbs#branch)\n")
    # The base is fed through a large inductor, so the AC test current goes
    # into the device. The base current is read at vbs to drop the leakage
    # that still flows into the inductor at the low end of the sweep.
    return f"""\
{DEVICE} unit h21 sweep, {temp_c:g} C, vce {vce_v:g} V
.lib {library} {HBT_CORNER}
.temp {temp_c:g}

vce   c    0  dc {vce_v:g}
vbe   bias 0  dc {vbe_points[0]:.6f}
lbias bias b  1
iin   0    b  dc 0 ac 1
vbs   b    bx dc 0
xq    c bx 0 0 {DEVICE} Nx=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{"".join(runs)}.endc
.end
"""


def ac_file(index):
    return f"ac_{index:02d}.txt"


# ============================================================================
# Simulator interface
# ============================================================================

ERROR_LINE = re.compile(r"^\s*(error|fatal)", re.IGNORECASE)


def run_ngspice(deck, folder, name):
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    # ngspice exits 0 after errors inside .control, so the log is scanned too.
    text = log_path.read_text(errors="replace")
    errors = [line for line in text.splitlines() if ERROR_LINE.match(line)]
    if result.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit code {result.returncode}"
        raise SimulationError(f"ngspice failed on {deck_path}: {detail}")


def read_columns(path, names):
    """Columns of a wrdata file as an array, scale first, in the order named."""
    try:
        data = read_wrdata(path, names[1:])
    except ValueError as error:
        raise SimulationError(f"simulator output: {error}") from None
    if names[0] not in data:
        raise SimulationError(f"{path}: scale column is not {names[0]}")
    return np.column_stack([data[name] for name in names])


# ============================================================================
# Extraction
# ============================================================================

def at_currents(vbe, ic, ib, targets):
    vbe, ic, ib, targets = (np.asarray(a, dtype=float) for a in (vbe, ic, ib, targets))
    if not (vbe.shape == ic.shape == ib.shape) or vbe.ndim != 1:
        raise ValueError("vbe, ic and ib must be equal-length vectors")
    if np.any(ic <= 0) or np.any(ib <= 0):
        raise ValueError("every sweep point must conduct (ic and ib above zero)")
    if np.any(np.diff(ic) <= 0):
        raise ValueError("ic does not rise steadily with vbe")
    if targets.min() < ic[0] or targets.max() > ic[-1]:
        raise ValueError(f"targets {targets.min():.3g} to {targets.max():.3g} A "
                         f"lie outside the sweep ({ic[0]:.3g} to {ic[-1]:.3g} A)")

    log_ic = np.log(ic)
    log_target = np.log(targets)
    vbe_at = np.interp(log_target, log_ic, vbe)
    ib_at = np.exp(np.interp(log_target, log_ic, np.log(ib)))
    return vbe_at, ib_at


def transit_frequency(freq, h21, low=H21_LOW, high=H21_HIGH):
    freq = np.asarray(freq, dtype=float)
    h21 = np.abs(np.asarray(h21))
    if freq.shape != h21.shape or freq.ndim != 1 or len(freq) < 2:
        raise ValueError("freq and h21 must be equal-length vectors")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h21))):
        raise ValueError("non-finite value in h21 sweep")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0) or np.any(h21 <= 0):
        raise ValueError("freq must rise and h21 must be above zero")

    # Read f x |h21| where |h21| crosses the geometric middle of the window.
    target = np.sqrt(low * high)
    falling = np.nonzero((h21[:-1] >= target) & (h21[1:] < target))[0]
    if len(falling) == 0:
        raise ValueError(f"|h21| never falls through {target:.2f} in the sweep")
    k = falling[0]
    if not (low <= h21[k + 1] and h21[k] <= high):
        raise ValueError(f"sweep too coarse near |h21| = {target:.2f}")

    slope = (np.log(freq[k + 1]) - np.log(freq[k])) / (np.log(h21[k + 1]) - np.log(h21[k]))
    log_f = np.log(freq[k]) + slope * (np.log(target) - np.log(h21[k]))
    return float(np.exp(log_f) * target)


# ============================================================================
# One temperature and Vce
# ============================================================================

def characterise_point(temp_c, vce_v, work, targets=IC_TARGETS_A):
    library = hbt_library()
    folder = Path(tempfile.mkdtemp(prefix=f"npn_{temp_c:g}C_{vce_v:g}V_", dir=work))

    run_ngspice(dc_deck(library, temp_c, vce_v), folder, "dc")
    sweep = read_columns(folder / "dc.txt", ["v-sweep", "vce#branch", "vbe#branch"])
    vbe, ic, ib = sweep[:, 0], -sweep[:, 1], -sweep[:, 2]
    try:
        vbe_at, ib_at = at_currents(vbe, ic, ib, targets)
    except ValueError as error:
        raise SimulationError(f"{folder / 'dc.txt'}: {error}") from None

    run_ngspice(ac_deck(library, temp_c, vce_v, vbe_at), folder, "ac")
    ft = []
    for index in range(len(targets)):
        path = folder / ac_file(index)
        data = read_columns(path, ["frequency", "mag(vce#branch)", "mag(vbs#branch)"])
        try:
            ft.append(transit_frequency(data[:, 0], data[:, 1] / data[:, 2]))
        except ValueError as error:
            raise SimulationError(f"{path}: {error}") from None

    shutil.rmtree(folder)
    return {"temp_c": temp_c, "vce_v": vce_v, "ic_a": np.asarray(targets, dtype=float),
            "vbe_v": vbe_at, "beta": np.asarray(targets) / ib_at, "ft_hz": np.array(ft)}


def characterise_all(work, workers=MAX_WORKERS):
    plan = [(temp_c, vce_v) for temp_c in TEMPERATURES_C for vce_v in VCE_V]
    with ThreadPoolExecutor(max_workers=min(workers, MAX_WORKERS)) as pool:
        return list(pool.map(lambda point: characterise_point(*point, work), plan))


# ============================================================================
# Tables
# ============================================================================

TABLES = (
    ("npn13g2_ft.csv",   "ft_hz", "%.4e", "fT from f x |h21| at |h21| near 5.5"),
    ("npn13g2_beta.csv", "beta",  "%.2f", "DC beta = IC/IB"),
    ("npn13g2_vbe.csv",  "vbe_v", "%.5f", "base-emitter voltage"),
)


def table_header(name, quantity, command):
    return [
        f"{name}    {DEVICE} Nx=1 {quantity} versus IC",
        f"generated by: {command}",
        f"models: $PDK_ROOT/{KIT}/{MODEL_DIR}/{HBT_LIBRARY} {HBT_CORNER}",
        f"corner: {CORNER_LABEL}",
        "bias: emitter and bn grounded, vce held by a source, vbe swept",
        "generated file, do not edit by hand",
    ]


def write_table(path, header, columns, formats, rows):
    path = Path(path)
    if len(columns) != len(formats):
        raise ValueError("one format is needed for each column")
    lines = [f"# {line}" for line in header]
    lines.append(",".join(columns))
    for row in rows:
        if len(row) != len(columns):
            raise ValueError(f"row has {len(row)} values for {len(columns)} columns")
        if not all(np.isfinite(value) for value in row):
            raise ValueError(f"non-finite value in row {row}")
        lines.append(",".join(fmt % value for fmt, value in zip(formats, row)))

    # Write beside the target and rename, to never leave a partial table.
    temporary = path.with_name(path.name + ".partial")
    temporary.write_text("\n".join(lines) + "\n")
    os.replace(temporary, path)


def write_tables(results, out, command):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, key, fmt, quantity in TABLES:
        rows = []
        for result in results:
            for ic, value in zip(result["ic_a"], result[key]):
                rows.append((result["temp_c"], result["vce_v"], ic, value))
        write_table(out / name, table_header(name, quantity, command),
                    ("temp_c", "vce_v", "ic_a", key), ("%g", "%g", "%.4e", fmt), rows)


# ============================================================================
# Plot
# ============================================================================

COLOURS = {-40.0: "tab:blue", 27.0: "tab:green", 85.0: "tab:red"}
STYLES  = {1.0: "-", 0.5: "--"}


def write_plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(9, 7), dpi=100)
    panels = (("ft_hz", 1e-9, "fT (GHz)"), ("beta", 1.0, "beta"), ("vbe_v", 1.0, "Vbe (V)"))
    for result in results:
        label = f"{result['temp_c']:g} C, Vce {result['vce_v']:g} V"
        for axis, (key, scale, _) in zip(axes, panels):
            axis.plot(result["ic_a"] * 1e3, result[key] * scale, label=label,
                      color=COLOURS.get(result["temp_c"], "black"),
                      linestyle=STYLES.get(result["vce_v"], ":"))

    for axis, (_, _, ylabel) in zip(axes, panels):
        axis.set_xscale("log")
        axis.set_ylabel(ylabel)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_title(f"{DEVICE} Nx=1, {HBT_CORNER}")
    axes[0].legend(fontsize=7, ncol=3)
    axes[-1].set_xlabel("IC (mA)")

    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="upmix.characterise",
                                     description=f"{DEVICE} unit sweeps for sizing")
    parser.add_argument("--out", default="characterisation", help="folder for the CSV tables")
    parser.add_argument("--plot", help="PNG file for the fT, beta and Vbe plot")
    parser.add_argument("--work", help="folder for the run folders (default under the system temp)")
    parser.add_argument("--jobs", type=int, default=MAX_WORKERS,
                        help=f"parallel ngspice runs, at most {MAX_WORKERS}")
    args = parser.parse_args(argv)

    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    work = Path(args.work) if args.work else Path(tempfile.gettempdir()) / "frieze-upmix"
    work.mkdir(parents=True, exist_ok=True)

    results = characterise_all(work, max(1, args.jobs))

    command = f"{COMMAND} --out {args.out}" + (f" --plot {args.plot}" if args.plot else "")
    write_tables(results, args.out, command)
    if args.plot:
        write_plot(results, args.plot)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)
