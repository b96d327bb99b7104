# ----------------------------------------------------------------------------
# test_symbol.py    xschem symbol of the top cell against its subcircuit
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from upmix.netlist import read_netlist

ROOT      = Path(__file__).resolve().parents[1]
CELLS     = ROOT / "cells"
SYMBOL    = CELLS / "frieze_upmix.sym"
SCHEMATIC = Path(__file__).parent / "cases" / "frieze_upmix_symbol.sch"
KIT       = "ihp-sg13g2"
PDK_ROOT  = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
RCFILE    = PDK_ROOT / KIT / "libs.tech" / "xschem" / "xschemrc"

CELL      = "frieze_upmix"
INSTANCE  = "x1"
NETLIST   = "frieze_upmix_symbol.spice"
TIMEOUT   = 60

# Nets of the test schematic, by symbol pin
LABELS = {
    "VCC":   "supply",
    "VEE":   "ground",
    "VEELO": "lo_ground",
    "EN":    "enable",
    "IREF":  "bias_ref",
    "IFP":   "if_plus",
    "IFM":   "if_minus",
    "LO":    "lo_drive",
    "RF":    "rf_out",
}

DIRECTIONS = {
    "VCC":   "inout",
    "VEE":   "inout",
    "VEELO": "inout",
    "EN":    "in",
    "IREF":  "in",
    "IFP":   "in",
    "IFM":   "in",
    "LO":    "in",
    "RF":    "out",
}

PIN_LINE = re.compile(r"^B\s+5\s+(?:\S+\s+){4}\{(.*)\}\s*$")


# ============================================================================
# Readers
# ============================================================================

def subckt_ports():
    netlist = read_netlist(sorted(CELLS.glob("*.sp")))
    return [port.upper() for port in netlist.subckts[CELL].ports]


def symbol_pins(path):
    """Return (name, direction) of every pin of a symbol, in netlist order."""
    pins = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        match = PIN_LINE.match(line)
        if not match:
            continue
        attributes = dict(re.findall(r"(\w+)=(\S+)", match.group(1)))
        if "name" not in attributes:
            raise ValueError(f"{path}:{number}: pin without a name")
        pins.append((attributes.get("sim_pinnumber"), attributes["name"],
                     attributes.get("dir"), number))
    if not pins:
        raise ValueError(f"{path}: no pins")

    # Without sim_pinnumber on every pin, xschem keeps the file order.
    if all(pin[0] is not None for pin in pins):
        pins.sort(key=lambda pin: int(pin[0]))
    return [(name, direction) for _, name, direction, _ in pins]


def instance_nets(path, instance=INSTANCE, cell=CELL):
    """Return the nets of one instance line of a SPICE netlist, in order."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no netlist was written")

    lines = []
    for text in path.read_text(errors="replace").splitlines():
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)

    found = [line.split() for line in lines
             if line.split() and line.split()[0].lower() == instance.lower()]
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} instance lines of {instance}, expected one")
    words = found[0]
    if words[-1].lower() != cell.lower():
        raise ValueError(f"{path}: {instance} instances {words[-1]}, not {cell}")
    return [word.lower() for word in words[1:-1]]


def pin_mismatches(nets, ports, labels=LABELS):
    """List every position where the instance's net is not the net on that port."""
    expected = [labels[port].lower() for port in ports]
    if len(nets) != len(expected):
        return [f"{len(nets)} nets on the instance, {len(expected)} ports"]
    return [f"pin {position} ({port}) carries {net}, expected {want}"
            for position, (port, net, want) in enumerate(zip(ports, nets, expected), start=1)
            if net != want]


# ============================================================================
# xschem batch netlist
# ============================================================================

def run_xschem(schematic, library, folder, search_path=None):
    xschem = shutil.which("xschem", path=search_path)
    assert xschem, "xschem is not installed (not found on PATH)"
    assert RCFILE.is_file(), f"no kit xschemrc at {RCFILE}"

    # The kit's xschemrc picks its kit from PDK, which the shell can set to
    # another kit. HOME gets a fresh folder because xschem writes ~/.xschem.
    home = folder / "home"
    home.mkdir(exist_ok=True)
    environment = dict(os.environ, HOME=str(home), PDK_ROOT=str(PDK_ROOT), PDK=KIT,
                       XSCHEM_USER_LIBRARY_PATH=str(library))
    command = [xschem, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(RCFILE),
               "-o", str(folder), "-N", NETLIST, str(schematic)]
    run = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                         capture_output=True, text=True, timeout=TIMEOUT)
    assert run.returncode == 0, (f"xschem exited with {run.returncode}:\n"
                                 f"{run.stdout}\n{run.stderr}")
    return folder / NETLIST


def swapped_symbol(folder, first, second):
    """Write a copy of the symbol with the pin numbers of two pins exchanged."""
    text = SYMBOL.read_text()
    numbers = dict(re.findall(r"name=(\w+) dir=\w+ sim_pinnumber=(\d+)", text))
    assert first in numbers and second in numbers, "pins to swap not found in the symbol"

    def exchange(match):
        name = match.group(1)
        other = {first: second, second: first}.get(name, name)
        return f"name={name} dir={match.group(2)} sim_pinnumber={numbers[other]}"

    copy = folder / SYMBOL.name
    copy.write_text(re.sub(r"name=(\w+) dir=(\w+) sim_pinnumber=\d+", exchange, text))
    return copy


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return run_xschem(SCHEMATIC, CELLS, tmp_path_factory.mktemp("symbol_netlist"))


# ============================================================================
# Symbol
# ============================================================================

def test_ports_of_subckt():
    assert subckt_ports() == list(LABELS)


def test_symbol_pins_in_port_order():
    assert [name for name, _ in symbol_pins(SYMBOL)] == subckt_ports()


def test_symbol_pin_directions():
    assert dict(symbol_pins(SYMBOL)) == DIRECTIONS


# ============================================================================
# Netlist of the test schematic
# ============================================================================

def test_instance_nets_in_port_order(netlist):
    nets = instance_nets(netlist)
    assert pin_mismatches(nets, subckt_ports()) == []
    assert nets == ["supply", "ground", "lo_ground", "enable", "bias_ref",
                    "if_plus", "if_minus", "lo_drive", "rf_out"]


def test_netlist_reads_against_cells(netlist):
    # An empty .subckt from the symbol would shadow the cell's own definition.
    assert not re.search(rf"^\s*\.subckt\s+{CELL}\b", netlist.read_text(), re.I | re.M)

    deck = read_netlist([netlist, *sorted(CELLS.glob("*.sp"))])
    (instance,) = [item for item in deck.top if item.name == INSTANCE]
    assert instance.cell == CELL
    assert list(instance.nodes) == [LABELS[port] for port in subckt_ports()]


# ============================================================================
# Failures
# ============================================================================

@pytest.mark.parametrize("first, second", [("IFP", "IFM"), ("VEE", "VEELO")])
def test_swapped_pins_are_caught(tmp_path, first, second):
    library = tmp_path / "library"
    library.mkdir()
    copy = swapped_symbol(library, first, second)
    assert [name for name, _ in symbol_pins(copy)] != subckt_ports()

    nets = instance_nets(run_xschem(SCHEMATIC, library, tmp_path))
    mismatches = pin_mismatches(nets, subckt_ports())
    assert len(mismatches) == 2
    assert f"({first}) carries {LABELS[second]}" in mismatches[0]
    assert f"({second}) carries {LABELS[first]}" in mismatches[1]


def test_missing_symbol_fails(tmp_path):
    with pytest.raises(AssertionError, match="xschem exited with"):
        run_xschem(SCHEMATIC, tmp_path, tmp_path)


def test_missing_xschem_fails(tmp_path):
    with pytest.raises(AssertionError, match="xschem is not installed"):
        run_xschem(SCHEMATIC, CELLS, tmp_path, search_path=str(tmp_path))


def test_missing_or_garbled_netlist(tmp_path):
    with pytest.raises(ValueError, match="no netlist was written"):
        instance_nets(tmp_path / NETLIST)

    garbled = tmp_path / "garbled.spice"
    garbled.write_bytes(b"\x00\xff** sch_path\nx1supply ground\n.end\n")
    with pytest.raises(ValueError, match="0 instance lines of x1"):
        instance_nets(garbled)

    garbled.write_text("x1 supply ground frieze_upmix\nx1 supply ground frieze_upmix\n")
    with pytest.raises(ValueError, match="2 instance lines of x1"):
        instance_nets(garbled)

    garbled.write_text("x1 supply ground lo_ground lo_buffer\n")
    with pytest.raises(ValueError, match="instances lo_buffer, not frieze_upmix"):
        instance_nets(garbled)

    garbled.write_text("x1 supply ground frieze_upmix\n")
    assert pin_mismatches(instance_nets(garbled), subckt_ports()) == ["2 nets on the instance, 9 ports"]


def test_missing_or_pinless_symbol(tmp_path):
    with pytest.raises(FileNotFoundError):
        symbol_pins(tmp_path / SYMBOL.name)

    empty = tmp_path / "empty.sym"
    empty.write_text("v {xschem version=3.4.7 file_version=1.2}\nK {type=subcircuit}\n")
    with pytest.raises(ValueError, match="no pins"):
        symbol_pins(empty)
