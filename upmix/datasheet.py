# ----------------------------------------------------------------------------
# datasheet.py    datasheet plots from a sign-off run
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ff_hot": "tab:red"}
LOGS    = ("post.log", "command.log")
FIGURE  = re.compile(r"^([A-Za-z_]\w*) = (.*)$")
SIZE    = (6.4, 3.0)
DPI     = 90


# ============================================================================
# Reading a run
# ============================================================================

def read_figures(path):
    """Every 'name = number' line of a bench log; other lines are notes."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    figures = {}
    for line in path.read_text().splitlines():
        found = FIGURE.match(line.strip())
        if not found:
            continue
        try:
            value = float(found[2])
        except ValueError:
            raise ValueError(f"{path}: '{line.strip()}' holds no number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: {found[1]} is {value}")
        figures[found[1]] = value
    if not figures:
        raise ValueError(f"{path}: no figure in it")
    return figures


def bench_figures(run, bench, corner):
    """Figures that a bench printed at a corner of a sign-off run folder."""
    folder = Path(run) / "spec" / bench / corner
    for name in LOGS:
        if (folder / name).is_file():
            return read_figures(folder / name)
    raise ValueError(f"{folder}: no {' or '.join(LOGS)}")


def series(figures, prefix):
    """Values of prefix_0, prefix_1, ... up to the first missing index."""
    values = []
    while f"{prefix}_{len(values)}" in figures:
        values.append(figures[f"{prefix}_{len(values)}"])
    extra = [name for name in figures
             if name.startswith(prefix + "_") and name[len(prefix) + 1:].isdigit()
             and int(name[len(prefix) + 1:]) >= len(values)]
    if not values:
        raise ValueError(f"no figure {prefix}_0")
    if extra:
        raise ValueError(f"{prefix} has a gap before {sorted(extra)}")
    return values


def indexed(figures, prefix, keys):
    """prefix_N for every N of keys that has one, as (key, value) pairs."""
    return [(key, figures[f"{prefix}_{index}"]) for index, key in enumerate(keys)
            if f"{prefix}_{index}" in figures]


def read_values(path):
    """Rows of the sign-off's values.csv as {(row, where): value}."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise ValueError(f"{path}: no row, where and value columns")
    values = {}
    for row in rows:
        try:
            values[row["row"], row["where"]] = float(row["value"])
        except ValueError:
            raise ValueError(f"{path}: row {row['row']} at {row['where']} holds "
                             f"'{row['value']}'") from None
    return values


# ============================================================================
# Plots
# ============================================================================

def _axes(columns=2):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    size = (SIZE[0] * columns / 2 + 0.6 * max(2 - columns, 0), SIZE[1])
    figure, axes = pyplot.subplots(1, columns, figsize=size, dpi=DPI, squeeze=False)
    axes = list(axes[0])
    for axis in axes:
        axis.grid(True, linewidth=0.4)
        axis.tick_params(labelsize=8)
    return figure, axes


def _save(figure, path, title):
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    import matplotlib.pyplot
    matplotlib.pyplot.close(figure)


def plot_compression(run, sweeps, path, label, rows):
    figure, (power, gain) = _axes()
    for corner in CORNERS:
        model = bench_figures(run, "model", corner)
        for kind, style in (("tr", "o"), ("model", "-")):
            pin = series(model, f"{kind}_pin_dbm")
            pout = series(model, f"{kind}_pout_dbm")
            name = f"{corner}, {'extracted core' if kind == 'tr' else 'model'}"
            power.plot(pin, pout, style, color=COLOURS[corner], markersize=3, label=name)
            gain.plot(pin, [o - i for i, o in zip(pin, pout)], style,
                      color=COLOURS[corner], markersize=3)
        power.axhline(rows["op1db", corner], color=COLOURS[corner], linewidth=0.6, linestyle=":")
    power.axhline(-4, color="grey", linewidth=0.6, linestyle="--")
    power.set_xlabel("IF available power (dBm)", fontsize=8)
    power.set_ylabel("RF output at 1.9 GHz (dBm)", fontsize=8)
    gain.set_xlabel("IF available power (dBm)", fontsize=8)
    gain.set_ylabel("conversion gain (dB)", fontsize=8)
    power.set_title("dotted: row op1db on the model", fontsize=7)
    power.legend(fontsize=6)
    _save(figure, path, f"Gain compression, {label}")


def plot_two_tone(run, sweeps, path, label, rows):
    figure, (products, intercept) = _axes()
    for corner in CORNERS:
        model = bench_figures(run, "model", corner)
        tone = dict(zip(series(model, "tt_pin_dbm"), series(model, "tt_tone_dbm")))
        im3 = indexed(model, "tt_im3_dbm", list(tone))
        products.plot(list(tone), list(tone.values()), "-o", color=COLOURS[corner],
                      markersize=3, label=corner)
        products.plot(*zip(*im3), "--s", color=COLOURS[corner], markersize=3)
        intercept.plot([drive for drive, _ in im3],
                       [tone[drive] + (tone[drive] - product) / 2 for drive, product in im3],
                       "-o", color=COLOURS[corner], markersize=3, label=corner)
        intercept.plot([-20], [rows["oip3", corner]], "*", color=COLOURS[corner], markersize=8)
    products.set_xlabel("IF available power a tone (dBm)", fontsize=8)
    products.set_ylabel("tone (solid), IM3 (dashed) (dBm)", fontsize=8)
    intercept.axhline(6, color="grey", linewidth=0.6, linestyle="--")
    intercept.set_xlabel("IF available power a tone (dBm)", fontsize=8)
    intercept.set_ylabel("OIP3 (dBm), row oip3 starred", fontsize=8)
    products.legend(fontsize=6)
    _save(figure, path, f"Two tones at 99 and 101 MHz over 1 us, model, {label}")


def plot_lo(run, sweeps, path, label, rows):
    figure, (frequency, power, stress) = _axes(3)
    leak_axes = []
    for axis in (frequency, power):
        leak_axes.append(axis.twinx())
        leak_axes[-1].tick_params(labelsize=8)
    for corner in CORNERS:
        sweep = bench_figures(sweeps, "losweep", corner)
        drive = bench_figures(sweeps, "lodrive", corner)
        freq = series(sweep, "lo_freq_mhz")
        frequency.plot(freq, series(sweep, "cg_db"), "-o", color=COLOURS[corner],
                       markersize=3, label=corner)
        leak_axes[0].plot(freq, series(sweep, "lo_leak_dbm"), "--s",
                          color=COLOURS[corner], markersize=3)
        level = series(drive, "lo_dbm")
        power.plot(level, series(drive, "cg_db"), "-o", color=COLOURS[corner], markersize=3)
        leak_axes[1].plot(level, series(drive, "lo_leak_dbm"), "--s",
                          color=COLOURS[corner], markersize=3)
        stress.plot(level, series(drive, "vce_max_v"), "-o", color=COLOURS[corner],
                    markersize=3, label=corner)
    stress.axhline(1.5, color="grey", linewidth=0.6, linestyle="--")
    frequency.set_xlabel("LO frequency (MHz), LO at -3 dBm", fontsize=8)
    power.set_xlabel("LO available power (dBm), LO at 1.8 GHz", fontsize=8)
    stress.set_xlabel("LO available power (dBm), LO at 1.8 GHz", fontsize=8)
    stress.set_ylabel("largest HBT Vce (V)", fontsize=8)
    for axis, leak in zip((frequency, power), leak_axes):
        axis.set_ylabel("conversion gain (dB, solid)", fontsize=8)
        leak.set_ylabel("LO at RF port (dBm, dashed)", fontsize=8)
    frequency.legend(fontsize=6, loc="center left")
    _save(figure, path, f"LO drive, three leaves extracted, {label}")


def plot_s22(run, sweeps, path, label, rows):
    figure, (reflection,) = _axes(1)
    for corner in CORNERS:
        s22 = bench_figures(run, "s22", corner)
        reflection.plot(series(s22, "s22_freq_mhz"), series(s22, "s22_db"), "-o",
                        color=COLOURS[corner], markersize=3, label=corner)
        reflection.plot([1900], [rows["s22", corner]], "*", color=COLOURS[corner], markersize=8)
    reflection.axhline(-8, color="grey", linewidth=0.6, linestyle="--")
    reflection.set_xlabel("frequency (MHz)", fontsize=8)
    reflection.set_ylabel("S22 with the LO running (dB), row s22 starred", fontsize=8)
    reflection.legend(fontsize=6)
    _save(figure, path, f"Output match, extracted core, {label}")


PLOTS = {"datasheet_compression.png": plot_compression,
         "datasheet_two_tone.png": plot_two_tone,
         "datasheet_lo.png": plot_lo,
         "datasheet_s22.png": plot_s22}

# Plots drawn from the sweeps of the benches that no row uses
ONLY = {"lo": "datasheet_lo.png"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="upmix.datasheet")
    parser.add_argument("--run", default="build/signoff/frieze_upmix")
    parser.add_argument("--sweeps", default="build/datasheet",
                        help="signoff sim folder of the benches that no row uses")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--label", required=True, help="run named in every plot title")
    parser.add_argument("--only", choices=sorted(ONLY), help="one plot, from the sweeps alone")
    args = parser.parse_args(argv)
    try:
        if args.only:
            name = ONLY[args.only]
            PLOTS[name](None, args.sweeps, Path(args.out) / name, args.label, None)
            return 0
        rows = read_values(Path(args.run) / "spec" / "values.csv")
        for name, plot in PLOTS.items():
            plot(args.run, args.sweeps, Path(args.out) / name, args.label, rows)
    except ValueError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
