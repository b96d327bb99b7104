# ----------------------------------------------------------------------------
# runlog.py    thermal NaN check of ngspice run logs
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

THERMAL_NAN = "The temperature limiting function received NaN."
CIRCUIT     = "Circuit:"

# Deck benches and the model bench's runs leave run.log, the current-density
# bench em.log
LOG_NAMES   = ("run.log", "em.log")


def check(path):
    """Raise ValueError unless the file is a readable ngspice log free of the thermal NaN."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ValueError(f"{path}: no ngspice log ({error.strerror})") from None

    # ngspice names the circuit once it has read the deck
    if CIRCUIT not in text:
        raise ValueError(f"{path}: not an ngspice log (no '{CIRCUIT}' line)")
    if THERMAL_NAN in text:
        raise ValueError(f"{path}: {THERMAL_NAN}")


def find_logs(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"{folder}: no such folder")
    return sorted(path for name in LOG_NAMES for path in folder.rglob(name) if path.is_file())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m upmix.runlog")
    parser.add_argument("folders", nargs="+", type=Path, metavar="FOLDER")
    args = parser.parse_args(argv)

    logs, failures = [], []
    for folder in args.folders:
        try:
            logs += find_logs(folder)
        except ValueError as error:
            failures.append(str(error))
    for log in logs:
        try:
            check(log)
        except ValueError as error:
            failures.append(str(error))

    for line in failures:
        print(line)
    if not logs:
        print(f"no {' or '.join(LOG_NAMES)} under {' '.join(map(str, args.folders))}", file=sys.stderr)
        return 1
    print(f"{len(logs)} logs, {len(failures)} failed", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
