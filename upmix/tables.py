# ----------------------------------------------------------------------------
# tables.py    results tables of README and datasheet from one run
# ----------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from pathlib import Path

from upmix.datasheet import bench_figures, read_figures, read_values

CORNERS = ("tt", "ss_cold", "ff_hot")
LIMIT   = 1.5

# Configuration, view of its benches, and its rows' order in the tables
CONFIGS = (
    ("frieze_upmix", "three leaves extracted"),
    ("top",          "whole part extracted"),
    ("core",         "core extracted"),
    ("bias",         "bias bank extracted"),
    ("lo_buffer",    "LO buffer extracted"),
)
MODEL_VIEW = "model fitted in the same run"

# The quadrature pair is simulated from its schematic until it is drawn
IQ_CONFIGS = (
    ("frieze_iq",    "schematic"),
)

# Unit name prefixes of the extracted leaves in the enable bench's figures
BLOCKS = (("xbias_", "bias bank"), ("xbuf_", "LO buffer"), ("xcore_", "core"))

BEGIN = {"md": "<!-- generated table {name} -->", "rst": ".. generated table {name}"}
END   = {"md": "<!-- end of generated table {name} -->", "rst": ".. end of generated table {name}"}


class Table:
    def __init__(self, header, rows, intro=None):
        self.header, self.rows, self.intro = list(header), [list(row) for row in rows], intro


# ============================================================================
# Reading a run
# ============================================================================

def read_config(path):
    """The [[spec]] rows of a configuration and of the files it includes."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    with open(path, "rb") as stream:
        config = tomllib.load(stream)
    rows = []
    if "include" in config:
        rows += read_config(path.parent.parent / config["include"])
    return rows + config.get("spec", [])


def number(value):
    """Three significant figures at most, signed where the sign carries meaning."""
    magnitude = abs(value)
    if magnitude >= 100:
        text = f"{value:.0f}"
    elif magnitude >= 10:
        text = f"{value:.1f}"
    elif magnitude >= 0.1 or value == 0:
        text = f"{value:.2f}"
    else:
        text = f"{value:.2g}"
    return text


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    else:
        text = f"at most {row['max']:g}{unit}"
    return text + (", stretch" if row.get("stretch") else "")


def met(row, value):
    return (("min" not in row or value >= row["min"]) and
            ("max" not in row or value <= row["max"]))


def worst(row, values):
    """The sample that lies worst against the row's bound."""
    return min(values) if "min" in row else max(values)


def row_value(values, row, corner):
    """A row's figure at a corner: one value, or the worst of its samples."""
    found = [value for (name, where), value in values.items()
             if name == row["name"] and (where == corner or where.startswith(corner + "/")
                                         or where.startswith(corner + " "))]
    if not found:
        raise ValueError(f"row {row['name']} has no figure at {corner}")
    return worst(row, found)


# ============================================================================
# Tables
# ============================================================================

def rows_table(runs, configs, which=CONFIGS):
    """Every row of the configurations which names, at every corner each holds."""
    lines = []
    for config, view in which:
        values = read_values(Path(runs) / config / "spec" / "values.csv")
        for row in read_config(Path(configs) / f"{config}.toml"):
            corners = row.get("corners", CORNERS)
            cells = []
            for corner in CORNERS:
                if corner not in corners:
                    cells.append("")
                    continue
                value = row_value(values, row, corner)
                cells.append(number(value) + ("" if met(row, value) else " (unmet)"))
            # The model bench prints its transistor runs' figures as tr_*
            figure = row["figure"]
            on_model = figure.startswith("model.") and not figure.startswith("model.tr_")
            where = MODEL_VIEW if on_model else view
            bench = row["figure"].split(".")[0]
            samples = f", worst of {row['samples']} mismatch samples" if row.get("samples") else ""
            lines.append([row["name"], row["about"] + samples, limit_text(row), *cells,
                          f"{where}, {bench}"])
    return Table(["Row", "Figure", "Limit", *CORNERS, "View, bench"], lines)


def bench_table(runs, config, bench, figures, view):
    """Named figures of one bench at every corner."""
    lines = []
    for label, name, unit in figures:
        cells = []
        for corner in CORNERS:
            printed = bench_figures(Path(runs) / config, bench, corner)
            if name not in printed:
                raise ValueError(f"{config} {bench} at {corner} printed no {name}")
            cells.append(number(printed[name]))
        lines.append([label, unit, *cells])
    return Table(["Figure", "Unit", *CORNERS], lines,
                 intro=f"{view}, bench {bench}")


def disabled_table(runs, corner="ff_hot"):
    """Largest Vce of each block's units with the part off and as EN rises."""
    log = Path(runs) / "frieze_upmix" / "spec" / "enable" / corner / "run.log"
    printed = read_figures(log)
    lines = []
    for prefix, block in BLOCKS:
        units = sorted(name[len("vce_low_"):] for name in printed
                       if name.startswith("vce_low_" + prefix))
        if not units:
            raise ValueError(f"{log}: no unit of the {block}")
        try:
            low = [printed[f"vce_low_{unit}"] for unit in units]
            opened = [printed[f"vce_open_{unit}"] for unit in units]
            rise = [printed[f"vce_rise_{unit}"] for unit in units]
            above = [printed[f"above_1v5_ns_{unit}"] for unit in units]
        except KeyError as missing:
            raise ValueError(f"{log}: no figure {missing}") from None
        over = sum(max(a, b) > LIMIT for a, b in zip(low, opened))
        lines.append([block, str(len(units)), f"{max(low):.2f}", f"{max(opened):.2f}",
                      f"{max(rise):.2f}", str(over), f"{max(above):.0f}"])
    return Table(["Block", "Units", "EN low (V)", "EN open (V)", "After EN rises (V)",
                  "Units over 1.5 V, EN low or open", "Longest above 1.5 V after EN rises (ns)"],
                 lines, intro=f"three leaves extracted, bench enable at {corner}")


STRAP = re.compile(r"^strap (\S+): .* ratio ([0-9.]+)")


def straps_table(rules):
    """Largest strap or via array ratio that make rules printed."""
    path = Path(rules)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    ratios = {}
    for line in path.read_text().splitlines():
        found = STRAP.match(line)
        if found:
            ratios[found[1]] = float(found[2])
    if not ratios:
        raise ValueError(f"{path}: no strap ratio in it")
    name = max(ratios, key=ratios.get)
    return Table(["Figure", "Strap", "Ratio", "Limit"],
                 [["Largest strap or via array current over its limit, ff_hot", name,
                   f"{ratios[name]:.2f}", "0.8 max"]],
                 intro=f"make rules, {len(ratios)} straps and via arrays")


def enable_table(runs):
    return bench_table(runs, "frieze_upmix", "enable", (
        ("VCC current, EN high, stiff driver", "enabled_stiff_ma", "mA"),
        ("EN pin current, EN high, stiff driver", "en_pin_stiff_ma", "mA"),
        ("VCC current, EN low", "idle_low_ua", "uA"),
        ("VCC current, EN open", "idle_open_ua", "uA"),
    ), "three leaves extracted")


def model_table(runs):
    return bench_table(runs, "frieze_upmix", "model", (
        ("gain", "gain", ""),
        ("vsat", "vsat_v", "V"),
        ("c3", "c3", ""),
        ("vlo", "vlo_v", "V"),
        ("kft", "kft", ""),
        ("rout", "rout_ohm", "ohm"),
        ("cout", "cout_pf", "pF"),
        ("IF fit residual, rms", "fit_if_rms_db", "dB"),
        ("LO fit residual, rms", "fit_lo_rms_db", "dB"),
        ("Conversion gain, transistors", "tr_cg_db", "dB"),
        ("Conversion gain, model", "cg_db", "dB"),
        ("Output 1 dB compression, transistors", "tr_op1db_dbm", "dBm"),
        ("Output 1 dB compression, model", "op1db_dbm", "dBm"),
        ("OIP3, transistors, tones at 90 and 110 MHz over 100 ns", "tr_oip3_20mhz_dbm", "dBm"),
        ("OIP3, model, tones at 99 and 101 MHz over 1 us", "oip3_dbm", "dBm"),
        ("LO at the RF port, transistors", "tr_lo_ft_dbm", "dBm"),
        ("LO at the RF port, model", "lo_ft_dbm", "dBm"),
    ), "three leaves extracted and the model")


# ============================================================================
# Records outside the sign-off
# ============================================================================

def lodrive_table(sweeps):
    """tran's figures at each LO power of a make lodrive folder."""
    printed = {corner: bench_figures(sweeps, "lodrive", corner) for corner in CORNERS}
    lines = []
    for step in range(len(printed["tt"])):
        if f"lo_dbm_{step}" not in printed["tt"]:
            break
        cells = []
        for corner in CORNERS:
            try:
                cells.append(f"{printed[corner][f'cg_db_{step}']:+.2f} dB, "
                             f"{printed[corner][f'lo_leak_dbm_{step}']:.1f} dBm, "
                             f"{printed[corner][f'vce_max_v_{step}']:.2f} V")
            except KeyError as missing:
                raise ValueError(f"lodrive at {corner} printed no {missing}") from None
        lines.append([f"{printed['tt'][f'lo_dbm_{step}']:+.0f}", *cells])
    if not lines:
        raise ValueError(f"{sweeps}: lodrive printed no step")
    try:
        lines.append(["range where tran's rows hold", *(
            f"{printed[corner]['lo_range_low_dbm']:+.0f} to "
            f"{printed[corner]['lo_range_high_dbm']:+.0f} dBm" for corner in CORNERS)])
    except KeyError as missing:
        raise ValueError(f"lodrive printed no {missing}") from None
    return Table(["LO power (dBm)", *(f"{corner}: gain, LO at RF, largest Vce"
                                      for corner in CORNERS)], lines,
                 intro="three leaves extracted, bench lodrive")


def twotone_table(sweeps):
    """Both two-tone benches of a make twotone folder, side by side."""
    lines = []
    for corner in CORNERS:
        found = {}
        for bench in ("twotone", "twotonelong"):
            try:
                found[bench] = bench_figures(sweeps, bench, corner)["oip3_dbm"]
            except (ValueError, KeyError) as error:
                found[bench] = f"no figure ({error})"
        if all(isinstance(value, str) for value in found.values()):
            raise ValueError(f"{sweeps}: no two-tone figure at {corner}")
        cells = [value if isinstance(value, str) else f"{value:.2f}" for value in found.values()]
        short, long = found.values()
        difference = "" if isinstance(short, str) or isinstance(long, str) else f"{short - long:+.2f}"
        lines.append([corner, *cells, difference])
    return Table(["Corner", "95 and 105 MHz over 200 ns (dBm)", "99 and 101 MHz over 1 us (dBm)",
                  "Short minus long (dB)"], lines,
                 intro="three leaves extracted, benches twotone and twotonelong")


# ============================================================================
# Writing
# ============================================================================

def render(table, style, label):
    source = f"Run: {label}"
    if table.intro:
        source += f", {table.intro}"
    source += ". Written by ``python3 -m upmix.tables``."
    if style == "md":
        lines = ["<!-- Generated from the run below. Do not edit by hand. -->",
                 source.replace("``", "`"), "",
                 "| " + " | ".join(table.header) + " |",
                 "|" + "|".join("---" for _ in table.header) + "|"]
        lines += ["| " + " | ".join(row) + " |" for row in table.rows]
        return lines
    lines = [".. Generated from the run below. Do not edit by hand.", "", source, "",
             ".. list-table::", "   :header-rows: 1", ""]
    for row in [table.header] + table.rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return lines


def fill(text, name, lines, style):
    """Replace what stands between a table's markers."""
    begin, end = BEGIN[style].format(name=name), END[style].format(name=name)
    source = text.splitlines()
    if source.count(begin) != 1 or source.count(end) != 1:
        raise ValueError(f"table {name} needs one '{begin}' and one '{end}' line")
    first, last = source.index(begin), source.index(end)
    if last < first:
        raise ValueError(f"table {name}: its end marker stands before its start")
    padding = [""] if style == "rst" else []
    return "\n".join(source[:first + 1] + padding + lines + padding + source[last:]) + "\n"


def tables(runs, configs, rules):
    return {
        "rows": rows_table(runs, configs),
        "iq_rows": rows_table(runs, configs, IQ_CONFIGS),
        "disabled": disabled_table(runs),
        "enable": enable_table(runs),
        "straps": straps_table(rules),
        "model": model_table(runs),
    }


# Tables of each document
DOCUMENTS = {
    "README.md":                      ("md", ("rows", "disabled", "iq_rows")),
    "doc/datasheet.rst":              ("rst", ("rows", "disabled", "enable", "straps", "model",
                                              "lodrive")),
    "doc/notes/two_tone_window.md":   ("md", ("twotone",)),
}


def write_documents(root, built, labels):
    """Fill every table that was built; a document without one is left alone."""
    written = {}
    for document, (style, names) in DOCUMENTS.items():
        present = [name for name in names if name in built]
        if not present:
            continue
        path = Path(root) / document
        text = path.read_text()
        for name in present:
            text = fill(text, name, render(built[name], style, labels[name]), style)
        written[path] = text
    for path, text in written.items():
        path.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m upmix.tables")
    parser.add_argument("--runs", help="folder that holds each configuration's signoff run")
    parser.add_argument("--rules", default="build/rules.txt", help="output of make rules")
    parser.add_argument("--configs", default="signoff")
    parser.add_argument("--label", help="the sign-off run, named in its tables")
    parser.add_argument("--lodrive", help="signoff sim folder of make lodrive")
    parser.add_argument("--twotone", help="signoff sim folder of make twotone")
    parser.add_argument("--record-label", help="the record's run, named in its table")
    parser.add_argument("--root", default=".", help="tree whose documents are written")
    args = parser.parse_args(argv)
    if bool(args.runs) != bool(args.label):
        parser.error("--runs and --label go together")
    if bool(args.lodrive or args.twotone) != bool(args.record_label):
        parser.error("--lodrive or --twotone needs --record-label")
    if not (args.runs or args.lodrive or args.twotone):
        parser.error("nothing to write: give --runs, --lodrive or --twotone")
    try:
        built, labels = {}, {}
        if args.runs:
            built.update(tables(args.runs, args.configs, args.rules))
            labels.update((name, args.label) for name in built)
        if args.lodrive:
            built["lodrive"], labels["lodrive"] = lodrive_table(args.lodrive), args.record_label
        if args.twotone:
            built["twotone"], labels["twotone"] = twotone_table(args.twotone), args.record_label
        write_documents(args.root, built, labels)
    except (ValueError, OSError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
