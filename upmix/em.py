# ----------------------------------------------------------------------------
# em.py    resistor and unit currents at the operating point
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

from upmix import netlist
from upmix.model import LOG_ERROR, SUBCKT
from upmix.post import Figures

# ============================================================================
# Kit limits
# ============================================================================

# SG13G2 Process Specification, 11 years at 105 C: rppd 2.8, rhigh 2.9, and
# rsil 2.7, which defers to the contact limit of 2.15.
LIMITS = {
    # model     mA     per
    "rppd":    (1.2,   "um"),
    "rhigh":   (0.6,   "um"),
    "rsil":    (0.3,   "contact"),
}

# Contact rules of the kit's rsil PCell (sg13g2_tech.json), um
CONTACT_SIZE       = 0.16    # Cnt_a
CONTACT_SPACE      = 0.18    # Cnt_b
POLY_OVER_CONTACT  = 0.07    # Cnt_d
POLY_OVER_BAR      = 0.07    # CntB_d
BAR_MIN_LENGTH     = 0.34    # CntB_a1
# The PCell's own rounding allowance, also needed here because w = 2 um
# puts the count exactly on an integer
EPSILON            = 0.001

TOP                = "frieze_upmix"
INSTANCE           = "xdut"
INNER_DEVICE       = "nr1"
INNER_HBT          = "qnpn13g2"

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", re.I)
PRINTED = re.compile(r"^(\S+)\s*=\s*(\S+)\s*$", re.M)
FALLBACK = re.compile(r"transient op", re.I)
DEVICE_TYPE = re.compile(r"^\s*(\w+):\s")
DEVICE_ROW = re.compile(r"^\s+device\s+(.*)$")


class Resistor(NamedTuple):
    name: str
    path: str
    model: str
    w_um: float
    l_um: float


class Unit(NamedTuple):
    group: str
    path: str


# ============================================================================
# Limits
# ============================================================================

def rsil_contacts(w_um):
    """Contacts at one end of an rsil of width w, as the kit's PCell draws them."""
    bar = w_um - 2 * POLY_OVER_BAR
    if bar + EPSILON >= BAR_MIN_LENGTH:
        # A contact bar counts as the 0.16 um contacts at 0.18 um space that fit in it
        span = bar
    else:
        span = w_um - 2 * POLY_OVER_CONTACT
    pitch = CONTACT_SIZE + CONTACT_SPACE
    return max(1, math.floor((span + CONTACT_SPACE) / pitch + EPSILON))


def limit_ma(model, w_um):
    if model not in LIMITS:
        raise ValueError(f"no current limit for {model}")
    current, per = LIMITS[model]
    if per == "contact":
        # Each end carries the whole current through its own contacts
        return current * rsil_contacts(w_um)
    return current * w_um


# ============================================================================
# Hierarchy
# ============================================================================

def spice_number(text):
    match = NUMBER.fullmatch(text.strip("'"))
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def _parameters(files):
    """Parameters of every instance line, keyed by the reader's place of the line."""
    table = {}
    for path in files:
        for number, text in netlist._logical_lines(path):
            pairs = [token.partition("=") for token in netlist._tokens(text) if "=" in token]
            table[f"{path}:{number}"] = {key.lower(): value for key, _, value in pairs}
    return table


def _size(instance, parameters, key):
    value = parameters.get(instance.where, {}).get(key)
    if value is None:
        raise ValueError(f"{instance.where}: {instance.name} has no {key}")
    try:
        return spice_number(value) * 1e6
    except ValueError as error:
        raise ValueError(f"{instance.where}: {instance.name} {key}: {error}") from None


def _walk(tree, instances, path, binding, stack):
    """Yield (path, instance, nets) of every kit resistor, nets named from the walk's start."""
    for instance in instances:
        nets = [netlist._vector_net(node, path, binding, tree.globals) for node in instance.nodes]
        place = f"{path}.{instance.name}" if path else instance.name
        if instance.cell in LIMITS:
            yield place, instance, nets[:2]
        elif instance.cell not in netlist.KIT_PINS:
            if instance.cell in stack:
                raise ValueError(f"{instance.where}: {instance.cell} instances itself")
            child = tree.subckts[instance.cell]
            yield from _walk(tree, child.instances, place, dict(zip(child.ports, nets)),
                             stack | {instance.cell})


def resistor_name(block, nets, ports):
    """Block path and both terminal nets, inner net first, as a figure stem."""
    first, second = sorted(nets, key=lambda net: (net in ports, net))
    words = [f"{block}.{first}" if block else first, second]
    return "__".join(re.sub(r"\W", "_", word.replace(".", "_")) for word in words)


def find_resistors(files, top=TOP):
    """Every kit resistor below the top cell, with its figure stem, path, model, w and l."""
    files = [Path(path) for path in files]
    tree = netlist.read_netlist(files)
    parameters = _parameters(files)
    if top not in tree.subckts:
        raise ValueError(f"no .subckt {top} in the netlist")

    # Each block below the top cell names its nets from its own ports, which
    # an extracted cell keeps, so schematic and extraction name alike
    found = []
    cell = tree.subckts[top]
    for instance in cell.instances:
        if instance.cell in LIMITS:
            walked = [(instance.name, instance, list(instance.nodes[:2]))]
            block, ports = "", set(cell.ports)
        elif instance.cell in netlist.KIT_PINS:
            continue
        else:
            child = tree.subckts[instance.cell]
            walked = _walk(tree, child.instances, "", {port: port for port in child.ports},
                           frozenset({top, instance.cell}))
            block, ports = instance.name, set(child.ports)
        for place, resistor, nets in walked:
            path = f"{block}.{place}" if block else place
            found.append(Resistor(resistor_name(block, nets, ports), path, resistor.cell,
                                  _size(resistor, parameters, "w"),
                                  _size(resistor, parameters, "l")))
    if not found:
        raise ValueError(f"no kit resistor below {top}")
    return _numbered(found)


def _numbered(found):
    """Parallel resistors, on the same two nets, get 1, 2, ... in path order."""
    groups = {}
    for resistor in sorted(found, key=lambda resistor: resistor.path):
        groups.setdefault(resistor.name, []).append(resistor.path)
    named = []
    for resistor in found:
        paths = groups[resistor.name]
        if len(paths) > 1:
            resistor = resistor._replace(name=f"{resistor.name}_{paths.index(resistor.path) + 1}")
        named.append(resistor)
    names = [resistor.name for resistor in named]
    if len(set(names)) != len(names):
        raise ValueError("two resistors share a name after numbering")
    return named


def unit_group(block, collector):
    """Block path and collector net, as the figure stem of the units on that net."""
    word = f"{block}.{collector}" if block else collector
    return re.sub(r"\W", "_", word.replace(".", "_")) + "_unit"


def find_units(files, top=TOP):
    """Every npn13G2 below the top cell, grouped by block and collector net."""
    tree = netlist.read_netlist([Path(path) for path in files])
    if top not in tree.subckts:
        raise ValueError(f"no .subckt {top} in the netlist")

    found = []
    for instance in tree.subckts[top].instances:
        if instance.cell == netlist.HBT:
            walked, block = [(instance.name, list(instance.nodes))], ""
        elif instance.cell in netlist.KIT_PINS:
            continue
        else:
            child = tree.subckts[instance.cell]
            walked = netlist._walk_devices(tree, child.instances, "",
                                           {port: port for port in child.ports},
                                           frozenset({top, instance.cell}))
            block = instance.name
        for place, nets in walked:
            path = f"{block}.{place}" if block else place
            found.append(Unit(unit_group(block, nets[0]), path))
    return found


# ============================================================================
# Deck
# ============================================================================

PINS = {"vcc": "vvcc", "vee": "vvee", "veelo": "vvlo", "en": "vend"}

DECK = """frieze_upmix em: resistor body and unit currents at the operating point
.include {header}
.include {netlist}
.include {root}/cells/frieze_upmix.sp

* Supply rail and package
vsup  rail 0     {vdd}
rpkg  rail vpk   0.1
lpkg  vpk  vcp   1n
vvcc  vcp  vcc   0
iref  rail iref  200u
rref  rail iref  1meg

* EN straight from the rail, the largest current it can see
vend  rail en    0

* Package grounds
vvee  vee   veep 0
lvee  veep  0    0.1n
vvlo  veelo vlop 0
lvlo  vlop  0    0.1n

* IF, LO and RF ports at rest
rifp  0    bifp  50
rifm  0    bifm  50
cifp  bifp ifp   1n
cifm  bifm ifm   1n
rlos  0    blo   50
clos  blo  lo    1n
rload rf   0     50

xdut  vcc vee veelo en iref ifp ifm lo rf frieze_upmix

* Thermal nodes start at ambient and every net of the part at its typical
* operating point, or the operating point at 85 C falls back on gmin
* stepping (design note on the operating-point NaN)
.include {root}/benches/thermal_nodeset.inc
.include {root}/benches/start_nodeset.inc

.control
set num_threads=1
option noinit
op
show all : ibody
{prints}
.endc
.end
"""


def device(resistor):
    return f"@n.{INSTANCE}.{resistor.path}.{INNER_DEVICE}[ibody]"


def terminals(unit):
    """Collector and emitter current vectors of one unit."""
    return [f"@q.{INSTANCE}.{unit.path}.{INNER_HBT}[{name}]" for name in ("ic", "ie")]


def write_deck(path, root, header, netlist_file, vdd, resistors, units=()):
    prints = [f"print {device(resistor)}" for resistor in resistors]
    prints += [f"print {vector}" for unit in units for vector in terminals(unit)]
    prints += [f"print i({source})" for source in PINS.values()]
    path.write_text(DECK.format(header=header, netlist=netlist_file, root=root, vdd=vdd,
                                prints="\n".join(prints)))


def simulated_resistors(log):
    """Names of the kit's r3_cmc devices that ngspice lists."""
    names, inside = [], False
    for line in log.splitlines():
        kind = DEVICE_TYPE.match(line)
        if kind:
            inside = kind[1] == "r3_cmc"
            continue
        row = DEVICE_ROW.match(line)
        if inside and row:
            names += row[1].split()
    return names


def read_currents(log, resistors):
    """Body current of every resistor and the pin currents, in mA, from the run's log."""
    for line in log.splitlines():
        if LOG_ERROR.search(line) or FALLBACK.search(line):
            raise RuntimeError(f"ngspice: {line.strip()}")
    simulated = simulated_resistors(log)
    if len(simulated) != len(resistors):
        raise RuntimeError(f"ngspice lists {len(simulated)} kit resistors, "
                           f"the netlist {len(resistors)}")

    printed = _printed(log)
    bodies = {resistor.name: _milliamps(printed, device(resistor)) for resistor in resistors}
    pins = {pin: _milliamps(printed, f"i({source})") for pin, source in PINS.items()}
    return bodies, pins


def _printed(log):
    """Every value that the log's print lines give, by lower-case vector name."""
    printed = {}
    for name, value in PRINTED.findall(log):
        try:
            printed[name.lower()] = float(value)
        except ValueError:
            raise RuntimeError(f"{name} is {value!r}, not a number") from None
    return printed


def _milliamps(printed, vector):
    """Magnitude of one printed current, in mA."""
    if vector.lower() not in printed:
        raise RuntimeError(f"ngspice printed no {vector}")
    return abs(printed[vector.lower()]) * 1e3


def read_units(log, units):
    """Largest collector or emitter current of one unit in each group, in mA."""
    printed = _printed(log)
    groups = {}
    for unit in units:
        for vector in terminals(unit):
            groups[unit.group] = max(groups.get(unit.group, 0.0), _milliamps(printed, vector))
    return groups


# ============================================================================
# Figures
# ============================================================================

def ratios(resistors, bodies):
    return {resistor.name: bodies[resistor.name] / limit_ma(resistor.model, resistor.w_um)
            for resistor in resistors}


def worst(resistors, bodies):
    """The resistor with the largest ratio and that ratio."""
    table = ratios(resistors, bodies)
    name = max(table, key=table.get)
    return next(resistor for resistor in resistors if resistor.name == name), table[name]


def add_figures(figures, resistors, bodies, pins):
    table = ratios(resistors, bodies)
    for resistor in resistors:
        figures.add(f"i_{resistor.name}_ma", bodies[resistor.name])
        figures.add(f"ratio_{resistor.name}", table[resistor.name])
    for pin in PINS:
        figures.add(f"i_{pin}_ma", pins[pin])
    figures.add("resistors", len(resistors))
    resistor, ratio = worst(resistors, bodies)
    figures.add("em_ratio", ratio)
    figures.note(f"worst resistor {resistor.name} ({INSTANCE}.{resistor.path}, {resistor.model} "
                 f"w {resistor.w_um:g} um) carries {bodies[resistor.name]:.3f} mA of "
                 f"{limit_ma(resistor.model, resistor.w_um):.3f} mA")


def add_unit_figures(figures, units, groups):
    for group in sorted(groups):
        figures.add(f"i_{group}_ma", groups[group])
    figures.add("units", len(units))


# ============================================================================
# Bench
# ============================================================================

def bench(folder, root, header, netlist_file, vdd, figures):
    if not SUBCKT.findall(netlist_file.read_text()):
        raise ValueError(f"{netlist_file} defines no subcircuit")
    files = [netlist_file, root / "cells" / f"{TOP}.sp"]
    resistors = find_resistors(files)
    units = find_units(files)

    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / "em.sp", folder / "em.log"
    write_deck(deck, root, header, netlist_file, vdd, resistors, units)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                              stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice exit code {done.returncode}; see {log}")
    text = log.read_text(errors="replace")
    try:
        bodies, pins = read_currents(text, resistors)
        groups = read_units(text, units)
    except RuntimeError as error:
        raise RuntimeError(f"{error}; see {log}") from None
    add_figures(figures, resistors, bodies, pins)
    add_unit_figures(figures, units, groups)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="upmix.em")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    if not (args.folder and args.header and args.netlist and args.vdd):
        parser.error("needs --folder, --header, --netlist and --vdd, or SIGNOFF_DIR, "
                     "SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD")

    figures = Figures()
    try:
        bench(Path(args.folder).resolve(), Path.cwd(), Path(args.header).resolve(),
              Path(args.netlist).resolve(), spice_number(args.vdd), figures)
    except (ValueError, OSError, RuntimeError) as error:
        print(f"em: no figure: {error}", file=sys.stderr)
        return 1
    figures.print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
