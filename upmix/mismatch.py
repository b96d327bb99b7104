# ----------------------------------------------------------------------------
# mismatch.py    LO leakage of every mismatch sample
# ----------------------------------------------------------------------------

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

FOLDER  = Path("build/signoff/frieze_upmix.sim.tran/spec/tran")
FIGURE  = "lo_leak_dbm"
CORNER  = "tt"
LIMIT   = -25.0


class RecordError(Exception):
    pass


# ============================================================================
# Sample folders and figures
# ============================================================================

def sample_folders(folder, corner):
    if not folder.is_dir():
        raise RecordError(f"no run folder {folder}")
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    found = {}
    for path in folder.iterdir():
        match = pattern.fullmatch(path.name)
        if match and path.is_dir():
            found[int(match[1])] = path
    if not found:
        raise RecordError(f"no {corner} mismatch samples in {folder}")

    # A gap means a sample run left no folder, so its figure is unknown
    missing = sorted(set(range(1, max(found) + 1)) - set(found))
    if missing:
        listed = ", ".join(str(number) for number in missing[:10])
        raise RecordError(f"{len(missing)} samples missing from {folder} (sample {listed})")
    return {number: found[number] for number in sorted(found)}


def read_figure(folder, figure):
    log = folder / "post.log"
    if not log.is_file():
        raise RecordError(f"no post.log in {folder}")
    values = re.findall(rf"^{re.escape(figure)}\s*=\s*(.*?)\s*$", log.read_text(), re.M)
    if len(values) != 1:
        raise RecordError(f"{log} holds {len(values)} values of {figure}, not one")
    try:
        value = float(values[0])
    except ValueError:
        raise RecordError(f"{log}: {figure} = {values[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{log}: {figure} is {value}")
    return value


# ============================================================================
# Record
# ============================================================================

def record(folder, corner=CORNER, figure=FIGURE, limit=LIMIT, samples=None, lower=False):
    """Worst sample, count past the limit and spread; lower=True when a low value is worse."""
    folders = sample_folders(Path(folder), corner)
    if samples is not None and len(folders) != samples:
        raise RecordError(f"{len(folders)} {corner} samples in {folder}, expected {samples}")
    if len(folders) < 2:
        raise RecordError(f"one {corner} sample in {folder} gives no spread")
    values = {number: read_figure(path, figure) for number, path in folders.items()}

    sign = -1 if lower else 1
    worst = max(values, key=lambda number: (sign * values[number], -number))
    return {
        "samples": len(values),
        "worst":   values[worst],
        "sample":  worst,
        "above":   sum(sign * value > sign * limit for value in values.values()),
        "spread":  max(values.values()) - min(values.values()),
        "sigma":   statistics.stdev(values.values()),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m upmix.mismatch")
    parser.add_argument("folder", nargs="?", default=FOLDER, type=Path)
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--figure", default=FIGURE)
    parser.add_argument("--limit", default=LIMIT, type=float)
    parser.add_argument("--samples", type=int, help="number of samples the run must hold")
    parser.add_argument("--lower", action="store_true",
                        help="the figure is worse when lower, and the limit a minimum")
    args = parser.parse_args(argv)
    try:
        result = record(args.folder, args.corner, args.figure, args.limit, args.samples, args.lower)
    except (RecordError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1

    rows = [
        ("samples", f"{result['samples']}"),
        ("worst", f"{result['worst']:.2f} at sample {result['sample']}"),
        (f"{'under' if args.lower else 'above'} {args.limit:g}", f"{result['above']}"),
        ("spread", f"{result['spread']:.2f}"),
        ("standard deviation", f"{result['sigma']:.2f}"),
    ]
    print(f"{args.figure} at {args.corner} in {args.folder}")
    for label, value in rows:
        print(f"{label:20s}{value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
