# ----------------------------------------------------------------------------
# netlist.py    SPICE hierarchy reader for HBT unit probes
# ----------------------------------------------------------------------------

import argparse
import csv
import re
import shlex
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import numpy as np

from upmix.measure import vce_max
from upmix.wrdata import read_printed, read_wrdata

# ============================================================================
# Kit devices and conventions
# ============================================================================

HBT = "npn13g2"

KIT_PINS = {
    "npn13g2":  4,
    "rppd":     3,
    "rsil":     3,
    "rhigh":    3,
    "cap_cmim": 2,
}

GROUND = "0"
GROUND_ALIASES = {"0", "gnd"}

VECTOR_VARIABLE = "vce_vectors"
UNITS_COLUMNS = ["unit", "collector", "emitter"]


class HbtUnit(NamedTuple):
    unit: str
    collector: str
    emitter: str


class VceCheck(NamedTuple):
    traces: dict
    largest: float
    unit: str
    count: int


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    cell: str
    where: str = field(compare=False)


@dataclass
class Subckt:
    name: str
    ports: tuple
    where: str
    instances: list = field(default_factory=list)


@dataclass
class Netlist:
    subckts: dict = field(default_factory=dict)
    top: list = field(default_factory=list)
    globals: set = field(default_factory=set)


# ============================================================================
# Reader
# ============================================================================

def _strip_comment(text):
    text = text.split(";", 1)[0]
    return re.split(r"(?:^|\s)\$(?:\s|$)", text, maxsplit=1)[0].rstrip()


def _logical_lines(path):
    """Yield (line number, text) with continuations joined, comments and
    .control blocks removed, up to .end."""
    pending = None
    in_control = False
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.strip()
        if in_control:
            if text.lower().startswith(".endc"):
                in_control = False
            continue
        if not text or text.startswith("*"):
            continue
        text = _strip_comment(text)
        if not text:
            continue
        if text.startswith("+"):
            if pending is None:
                raise ValueError(f"{path}:{number}: continuation line with nothing to continue")
            pending = (pending[0], pending[1] + " " + text[1:])
            continue

        if pending is not None:
            yield pending
            pending = None
        keyword = text.split()[0].lower()
        if keyword == ".control":
            in_control = True
        elif keyword == ".end":
            return
        else:
            pending = (number, text)
    if in_control:
        raise ValueError(f"{path}: .control block without .endc")
    if pending is not None:
        yield pending


def _tokens(text):
    # Spaces around '=' are allowed, and braces or quotes can hold spaces.
    text = re.sub(r"\s*=\s*", "=", text)
    return re.findall(r"(?:\{[^}]*\}|'[^']*'|\S)+", text)


def _split_parameters(tokens):
    words = []
    for token in tokens:
        if token.lower() == "params:":
            break
        if "=" not in token:
            words.append(token)
    return words


def _parse_instance(text, where):
    tokens = _tokens(text)
    for token in tokens:
        key, _, value = token.partition("=")
        if key.lower() == "m" and value.strip("{}'") not in ("1", "1.0"):
            raise ValueError(f"{where}: multiplier {token} is not supported, "
                             "write each unit as its own instance")
    words = [word.lower() for word in _split_parameters(tokens)]
    if len(words) < 2:
        raise ValueError(f"{where}: instance line without a subcircuit: {text!r}")
    return Instance(words[0], tuple(words[1:-1]), words[-1], where)


def _parse_subckt(text, where):
    words = [word.lower() for word in _split_parameters(_tokens(text))]
    if len(words) < 2:
        raise ValueError(f"{where}: .subckt without a name")
    name = words[1]
    if name in KIT_PINS:
        raise ValueError(f"{where}: .subckt {name} shadows the kit device")
    return Subckt(name, tuple(words[2:]), where)


def _add_subckt(netlist, subckt):
    known = netlist.subckts.get(subckt.name)
    if known is None:
        netlist.subckts[subckt.name] = subckt
    elif (known.ports, known.instances) != (subckt.ports, subckt.instances):
        raise ValueError(f"{subckt.where}: .subckt {subckt.name} differs from "
                         f"its first definition at {known.where}")


def _check(netlist):
    bodies = [subckt.instances for subckt in netlist.subckts.values()] + [netlist.top]
    for instances in bodies:
        for instance in instances:
            if instance.cell in KIT_PINS:
                pins = KIT_PINS[instance.cell]
            elif instance.cell in netlist.subckts:
                pins = len(netlist.subckts[instance.cell].ports)
            else:
                raise ValueError(f"{instance.where}: {instance.name} instances "
                                 f"unknown subcircuit {instance.cell}")
            if len(instance.nodes) != pins:
                raise ValueError(f"{instance.where}: {instance.name} has "
                                 f"{len(instance.nodes)} nodes, {instance.cell} "
                                 f"has {pins} pins")


def read_netlist(files):
    """Read subcircuits, top-level instances and .global nets from files.

    Every instance is checked against the definitions of all files, so an
    unknown subcircuit or a wrong pin count raises ValueError. A deck title
    is read like any other line, so a title that begins with x is taken as
    an instance.
    """
    if isinstance(files, (str, Path)):
        files = [files]
    netlist = Netlist()
    for path in map(Path, files):
        if not path.is_file():
            raise ValueError(f"{path}: no such file")
        current = None
        for number, text in _logical_lines(path):
            where = f"{path}:{number}"
            keyword = text.split()[0].lower()

            if keyword == ".subckt":
                if current is not None:
                    raise ValueError(f"{where}: nested .subckt inside {current.name}")
                current = _parse_subckt(text, where)
            elif keyword == ".ends":
                if current is None:
                    raise ValueError(f"{where}: .ends without .subckt")
                words = text.lower().split()
                if len(words) > 1 and words[1] != current.name:
                    raise ValueError(f"{where}: .ends {words[1]} closes .subckt {current.name}")
                _add_subckt(netlist, current)
                current = None
            elif keyword == ".global":
                netlist.globals.update(word.lower() for word in text.split()[1:])
            elif keyword.startswith("x"):
                instance = _parse_instance(text, where)
                (current.instances if current is not None else netlist.top).append(instance)

        if current is not None:
            raise ValueError(f"{current.where}: .subckt {current.name} has no .ends")
    _check(netlist)
    return netlist


# ============================================================================
# Flattening
# ============================================================================

def _vector_net(node, path, binding, globals_):
    if node in GROUND_ALIASES:
        return GROUND
    if node in binding:
        return binding[node]
    if node in globals_ or not path:
        return node
    return f"{path}.{node}"


def _walk_kit(netlist, instances, path, binding, stack):
    """Yield (device name, cell, vector nets) of every kit device under instances."""
    for instance in instances:
        nets = [_vector_net(node, path, binding, netlist.globals) for node in instance.nodes]
        unit = f"{path}.{instance.name}" if path else instance.name
        if instance.cell in KIT_PINS:
            yield unit, instance.cell, nets
            continue
        if instance.cell in stack:
            raise ValueError(f"{instance.where}: {instance.cell} instances itself")
        child = netlist.subckts[instance.cell]
        yield from _walk_kit(netlist, child.instances, unit,
                             dict(zip(child.ports, nets)), stack | {instance.cell})


def _walk_devices(netlist, instances, path, binding, stack):
    """Yield (unit name, vector nets) of every npn13G2 under instances."""
    for unit, cell, nets in _walk_kit(netlist, instances, path, binding, stack):
        if cell == HBT:
            yield unit, nets


def _walk(netlist, instances, path, binding, stack):
    for unit, nets in _walk_devices(netlist, instances, path, binding, stack):
        yield HbtUnit(unit, nets[0], nets[2])


def _as_netlist(files):
    return files if isinstance(files, Netlist) else read_netlist(files)


def replace_subckts(netlist, files):
    """Put every subcircuit defined in files in place of its namesake.

    This is how an extracted cell stands in for its schematic, so each one
    must keep the schematic's ports.
    """
    for name, subckt in read_netlist(files).subckts.items():
        known = netlist.subckts.get(name)
        if known is None:
            raise ValueError(f"{subckt.where}: {name} replaces no subcircuit")
        if known.ports != subckt.ports:
            raise ValueError(f"{subckt.where}: {name} has ports {subckt.ports}, "
                             f"the schematic {known.ports}")
        netlist.subckts[name] = subckt
    _check(netlist)
    return netlist


def _top_instance(netlist, top, path, ports):
    top = top.lower()
    if top not in netlist.subckts:
        raise ValueError(f"no .subckt {top} in the netlist")
    subckt = netlist.subckts[top]

    binding = {port: port for port in subckt.ports}
    for port, net in (ports or {}).items():
        if port.lower() not in binding:
            raise ValueError(f"{top} has no port {port}")
        binding[port.lower()] = net.lower()
    nets = [_vector_net(binding[port], "", {}, netlist.globals) for port in subckt.ports]
    return Instance(path.lower(), tuple(nets), top, "top")


def hbt_units(files, top, path="xdut", ports=None):
    """List every npn13G2 unit under subcircuit top instanced at path.

    ports maps a port of top to the parent net it is wired to. A port left
    out goes to the bench net of its own name in lower case. Nets come back
    as ngspice names its vectors, with ground as '0'.
    """
    netlist = _as_netlist(files)
    instance = _top_instance(netlist, top, path, ports)
    return list(_walk(netlist, [instance], "", {}, frozenset()))


def hbt_bases(files, top, path="xdut", ports=None):
    """Base net of every npn13G2 unit, by unit name, as hbt_units names them."""
    netlist = _as_netlist(files)
    instance = _top_instance(netlist, top, path, ports)
    return {unit: nets[1] for unit, nets in _walk_devices(netlist, [instance], "", {}, frozenset())}


def part_nets(files, top, path="xdut", ports=None):
    """Every net inside subcircuit top instanced at path, as ngspice names it.

    Nets that the ports bind to the bench are left out, so each name starts
    with path.
    """
    netlist = _as_netlist(files)
    instance = _top_instance(netlist, top, path, ports)
    prefix = f"{instance.name}."
    nets = []
    for _, _, pins in _walk_kit(netlist, [instance], "", {}, frozenset()):
        for net in pins:
            if net.startswith(prefix) and net not in nets:
                nets.append(net)
    if not nets:
        raise ValueError(f"no nets inside {top}")
    return nets


def deck_hbt_units(spice_files, top=None):
    """List the npn13G2 units of a simulated deck.

    top selects what is flattened from the files: None for every top-level
    instance, a subcircuit name for the top-level instances of it, or a
    whole instance line.
    """
    netlist = _as_netlist(spice_files)
    if top is None:
        instances = netlist.top
    elif len(top.split()) > 1:
        instances = [_parse_instance(top, "top instance")]
        _check(Netlist(netlist.subckts, instances, netlist.globals))
    else:
        instances = [instance for instance in netlist.top if instance.cell == top.lower()]
        if not instances:
            raise ValueError(f"no top-level instance of {top} in the netlist")

    units = list(_walk(netlist, instances, "", {}, frozenset()))
    if not units:
        raise ValueError("no npn13G2 units reachable from the top-level instances")
    return units


def count_hbt_units(spice_files, top=None):
    """Number of npn13G2 units in a simulated deck, multiplicity included."""
    return len(deck_hbt_units(spice_files, top))


# ============================================================================
# Probe files
# ============================================================================

def probe_vectors(units):
    """Distinct node-voltage vectors for the units, ground left out."""
    nets = []
    for unit in units:
        for net in (unit.collector, unit.emitter):
            if net != GROUND and net not in nets:
                nets.append(net)
    return [f"v({net})" for net in nets]


def write_probes(units, include_path, units_path, command):
    if not units:
        raise ValueError("no npn13G2 units to probe")
    notice = [f"Generated by: {command}",
              "Do not edit by hand, rerun the command after a change to the cells."]

    include_path = Path(include_path)
    include_path.parent.mkdir(parents=True, exist_ok=True)
    vectors = " ".join(probe_vectors(units))
    lines = [f"* {line}" for line in notice]
    lines += [f"* {len(units)} npn13G2 units",
              ".control",
              f"set {VECTOR_VARIABLE} = ( {vectors} )",
              ".endc"]
    include_path.write_text("\n".join(lines) + "\n")

    units_path = Path(units_path)
    units_path.parent.mkdir(parents=True, exist_ok=True)
    with units_path.open("w", newline="") as stream:
        for line in notice:
            stream.write(f"# {line}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(UNITS_COLUMNS)
        writer.writerows(units)


def figure_name(unit, path="xdut"):
    """A unit's name as a figure suffix: instance path dropped, dots as underscores."""
    prefix = f"{path}."
    if not unit.startswith(prefix):
        raise ValueError(f"unit {unit} is not under {path}")
    return unit[len(prefix):].replace(".", "_")


def write_enable_probes(units, bases, include_path, command, path="xdut"):
    """The enable bench's unit lists.

    vce_triples holds each unit's name, collector and emitter; base_triples
    each unit's name, base net and a 1 on the first unit of each net. Nets
    are relative to the bench part that holds the top cell, so the deck
    prefixes each with the part's instance name.
    """
    if not units:
        raise ValueError("no npn13G2 units to probe")
    missing = [unit.unit for unit in units if unit.unit not in bases]
    if missing:
        raise ValueError(f"no base net for {missing}")
    if any(GROUND in (unit.collector, unit.emitter, bases[unit.unit]) for unit in units):
        raise ValueError("a unit terminal is on the global ground, which a part cannot prefix")

    triples = " ".join(f"{figure_name(unit.unit, path)} {unit.collector} {unit.emitter}"
                       for unit in units)

    # Units that share a base net are listed together, the first of each with
    # a 1, so the bench solves each net once
    groups = {}
    for unit in units:
        groups.setdefault(bases[unit.unit], []).append(unit.unit)
    bases_listed = " ".join(f"{figure_name(name, path)} {net} {int(index == 0)}"
                            for net, names in groups.items()
                            for index, name in enumerate(names))
    lines = [f"* Generated by: {command}",
             "* Do not edit by hand, rerun the command after a change to the cells.",
             f"* {len(units)} npn13G2 units",
             ".control",
             f"set vce_triples = ( {triples} )",
             f"set base_triples = ( {bases_listed} )",
             ".endc"]
    include_path = Path(include_path)
    include_path.parent.mkdir(parents=True, exist_ok=True)
    include_path.write_text("\n".join(lines) + "\n")


def _write_nodesets(nodes, summary, include_path, command, per_line):
    lines = [f"* Generated by: {command}",
             "* Do not edit by hand, rerun the command after a change to the cells.",
             f"* {summary}"]
    lines += [".nodeset " + " ".join(nodes[start:start + per_line])
              for start in range(0, len(nodes), per_line)]
    include_path = Path(include_path)
    include_path.parent.mkdir(parents=True, exist_ok=True)
    include_path.write_text("\n".join(lines) + "\n")


def write_nodeset(units, include_path, command, per_line=4):
    """A nodeset of 0 on every unit's self-heating node, for the operating point."""
    if not units:
        raise ValueError("no npn13G2 units to hold")
    nodes = [f"v({unit.unit}.t)=0" for unit in units]
    _write_nodesets(nodes, f"{len(units)} npn13G2 thermal nodes", include_path, command, per_line)


def write_start_nodeset(nets, values, include_path, command, per_line=4):
    """A nodeset of every net of the part at its typical operating point."""
    missing = [net for net in nets if net not in values]
    if missing:
        raise ValueError(f"no operating point value for {len(missing)} nets, such as {missing[0]}")
    nodes = [f"v({net})={values[net]:.4f}" for net in nets]
    _write_nodesets(nodes, f"{len(nets)} nets at the typical operating point", include_path,
                    command, per_line)


def read_units(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    rows = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
            if line.strip() and not line.startswith("#")]
    if not rows or next(csv.reader([rows[0][1]])) != UNITS_COLUMNS:
        raise ValueError(f"{path}: header is not {','.join(UNITS_COLUMNS)}")

    units = []
    for number, line in rows[1:]:
        row = next(csv.reader([line]))
        if len(row) != len(UNITS_COLUMNS) or not all(value.strip() for value in row):
            raise ValueError(f"{path}:{number}: not unit,collector,emitter: {line!r}")
        units.append(HbtUnit(*(value.strip() for value in row)))
    if not units:
        raise ValueError(f"{path}: no units")
    names = [unit.unit for unit in units]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a unit is listed twice")
    return units


# ============================================================================
# Vce from wrdata
# ============================================================================

def vce_from_wrdata(units_csv, wrdata_file):
    """Vce trace of every unit and the largest Vce over the run.

    Returns (traces, largest, unit, count), where traces maps each unit to
    its Vce array and count is the number of units covered.
    """
    units = read_units(units_csv)
    nets = sorted({net for unit in units for net in (unit.collector, unit.emitter) if net != GROUND})
    columns = read_wrdata(wrdata_file, [f"v({net})" for net in nets])

    samples = len(next(iter(columns.values())))
    voltages = {f"v({net})": columns[f"v({net})"] for net in nets}
    voltages[f"v({GROUND})"] = np.zeros(samples)
    collectors = {unit.unit: voltages[f"v({unit.collector})"] for unit in units}
    emitters = {unit.unit: voltages[f"v({unit.emitter})"] for unit in units}

    traces = {unit: collectors[unit] - emitters[unit] for unit in collectors}
    largest, worst, count = vce_max(collectors, emitters)
    return VceCheck(traces, largest, worst, count)


# ============================================================================
# Command line
# ============================================================================

def _binding(pairs):
    ports = {}
    for pair in pairs:
        port, separator, net = pair.partition("=")
        if not separator or not port or not net:
            raise ValueError(f"--bind takes PORT=NET, not {pair!r}")
        ports[port] = net
    return ports


def _cell_files(cells, replace):
    """The cells' .sp files, with the subcircuits of the replace files swapped in."""
    files = sorted(cells.glob("*.sp"))
    if not files:
        raise ValueError(f"{cells}: no .sp files")
    return replace_subckts(read_netlist(files), replace)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m upmix.netlist")
    commands = parser.add_subparsers(dest="command", required=True)

    probes = commands.add_parser("probes", help="write the Vce probe include and unit list")
    probes.add_argument("--top", required=True)
    probes.add_argument("--instance", default="xdut")
    probes.add_argument("--cells", default="cells", type=Path)
    probes.add_argument("--out", default="benches/vce_probes.inc", type=Path)
    probes.add_argument("--units", type=Path,
                        help="unit list, vce_units.csv beside --out by default")
    probes.add_argument("--bind", action="append", default=[], metavar="PORT=NET",
                        help="wire a top port to a bench net other than its own name")
    probes.add_argument("--replace", action="append", default=[], type=Path, metavar="FILE",
                        help="subcircuits that stand in for the cells' own, such as an extraction")
    probes.add_argument("--enable", type=Path,
                        help="also write the enable bench's unit and base lists here")
    probes.add_argument("--nodeset", type=Path,
                        help="also write the thermal-node nodeset include here")

    start = commands.add_parser("start", help="write the nodeset of every net at an operating point")
    start.add_argument("--top", required=True)
    start.add_argument("--instance", default="xdut")
    start.add_argument("--cells", default="cells", type=Path)
    start.add_argument("--replace", action="append", default=[], type=Path, metavar="FILE")
    start.add_argument("--op", required=True, type=Path, help="ngspice 'print all' listing")
    start.add_argument("--out", required=True, type=Path)

    count = commands.add_parser("count", help="count npn13G2 units in a simulated deck")
    count.add_argument("files", nargs="+", type=Path)
    count.add_argument("--top", help="subcircuit name or instance line to count")

    args = parser.parse_args(argv)
    try:
        command = shlex.join(["python3", "-m", "upmix.netlist", *argv])
        if args.command == "probes":
            files = _cell_files(args.cells, args.replace)
            units = hbt_units(files, args.top, args.instance, _binding(args.bind))
            units_path = args.units or args.out.with_name("vce_units.csv")
            write_probes(units, args.out, units_path, command)
            if args.enable:
                bases = hbt_bases(files, args.top, args.instance, _binding(args.bind))
                write_enable_probes(units, bases, args.enable, command, args.instance)
            if args.nodeset:
                write_nodeset(units, args.nodeset, command)
            print(f"{len(units)} units, {len(probe_vectors(units))} vectors: "
                  f"{args.out} {units_path}")
        elif args.command == "start":
            files = _cell_files(args.cells, args.replace)
            nets = part_nets(files, args.top, args.instance)
            write_start_nodeset(nets, read_printed(args.op), args.out, command)
            print(f"{len(nets)} nets: {args.out}")
        else:
            print(count_hbt_units(args.files, args.top))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
