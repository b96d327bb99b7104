# ----------------------------------------------------------------------------
# noise.py    RF output noise figures of the noise bench
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from upmix import netlist
from upmix.post import CORE_NET, F_RF, R_LOAD, Figures
from upmix.wrdata import read_printed, read_wrdata

# ============================================================================
# Bench constants
# ============================================================================

STATES       = {"up": "xup", "down": "xdown"}
OP_FILE      = "noise_op.txt"
IC_PROBE     = "@q.{unit}.qnpn13g2[ic]"
QUAD_UNITS   = 24
QUAD_SHARE   = 0.99
CONTRIBUTORS = 5

# The spot run at F_RF and the interpolated sweep are the same analysis, so
# they agree to rounding unless a file is stale or mixed up
SPOT_AGREEMENT  = 0.02
PARTS_AGREEMENT = 0.01


def spectrum_file(state):
    return f"noise_{state}.txt"


def parts_file(state):
    return f"noise_parts_{state}.txt"


# ============================================================================
# Measurements
# ============================================================================

def spot_density(freq, density, at=F_RF):
    """Density at one frequency, interpolated linearly in log-log."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.size < 2 or freq.size != density.size:
        raise ValueError("spectrum needs at least 2 points of frequency and density")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("spectrum frequencies must be positive and increasing")
    if np.any(density <= 0):
        raise ValueError("spectrum holds a density of zero or less")
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"spectrum [{freq[0]:g}, {freq[-1]:g}] Hz misses {at:g} Hz")
    return float(np.exp(np.interp(np.log(at), np.log(freq), np.log(density))))


def dbm_per_hz(density, load=R_LOAD):
    """Power density delivered to load by an rms voltage density."""
    return 10 * math.log10(density ** 2 / load / 1e-3)


def quad_states(op_values, units):
    """Collector that takes each quad pair's tail, and its share, per state.

    Returns {state: {pair emitter net: (collector net, share)}} with the
    nets named inside the part, so the two states compare directly.
    """
    states = {}
    for state, board in STATES.items():
        prefix = board + "."
        quad = [unit for unit in units
                if unit.unit.startswith(prefix) and CORE_NET.search(unit.emitter)]
        if len(quad) != QUAD_UNITS:
            raise ValueError(f"{len(quad)} quad units under {board}, expected {QUAD_UNITS}")

        # Collector current by pair and collector
        pairs = {}
        for unit in quad:
            probe = IC_PROBE.format(unit=unit.unit)
            if probe not in op_values:
                raise ValueError(f"no operating point current {probe}")
            emitter = unit.emitter[len(prefix):]
            collector = unit.collector[len(prefix):]
            side = pairs.setdefault(emitter, {})
            side[collector] = side.get(collector, 0.0) + op_values[probe]

        if len(pairs) != 2 or any(len(side) != 2 for side in pairs.values()):
            raise ValueError(f"quad under {board} is not two pairs of two collectors: {pairs}")
        states[state] = {}
        for emitter, side in pairs.items():
            total = sum(side.values())
            if total <= 0:
                raise ValueError(f"quad pair on {emitter} under {board} carries no current")
            collector = max(side, key=side.get)
            states[state][emitter] = (collector, side[collector] / total)

    # A pair must switch to the other collector between the states
    for emitter, (collector, _) in states["up"].items():
        if states["down"].get(emitter, (None,))[0] in (None, collector):
            raise ValueError(f"quad pair on {emitter} is not in opposite states")
    return states


def device_totals(parts):
    """Output noise density of each device, without its single generators.

    ngspice names a device's total onoise_DEVICE and each of its generators
    onoise_DEVICE_GENERATOR.
    """
    names = [name for name in parts
             if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        if any(other != name and name.startswith(other + "_") for other in names):
            continue
        totals[name[len("onoise_"):]] = parts[name]
    if not totals:
        raise ValueError("no device contributions in the noise output")
    return totals


def _kit_instance(tree, components):
    """Longest leading path that names a kit device, with its cell and nodes."""
    instances, found = tree.top, None
    for depth, component in enumerate(components):
        match = next((instance for instance in instances if instance.name == component), None)
        if match is None:
            break
        if match.cell in netlist.KIT_PINS:
            found = (".".join(components[:depth + 1]), match)
            break
        instances = tree.subckts[match.cell].instances
    return found


def largest_contributors(totals, tree, board, count=CONTRIBUTORS):
    """Largest shares of the output noise power, by kit device of one part.

    The npn13G2 model holds the transistor and its substrate and thermal
    resistors, and rppd and rsil an r3_cmc device, so every ngspice device
    is summed into the kit instance that holds it.
    """
    power = {}
    labels = {}
    for device, density in totals.items():
        components = device.split(".")[1:]
        if not components or components[0] != board:
            continue
        found = _kit_instance(tree, components)
        if found is None:
            key = ".".join(components[1:])
            labels[key] = key
        else:
            path, instance = found
            key = ".".join(path.split(".")[1:])
            labels[key] = f"{key} {instance.cell} ({' '.join(instance.nodes)})"
        power[key] = power.get(key, 0.0) + density ** 2
    total = sum(power.values())
    if total <= 0:
        raise ValueError(f"no noise from any device under {board}")
    ranked = sorted(power, key=power.get, reverse=True)[:count]
    return [(labels[key], 100 * power[key] / total) for key in ranked]


# ============================================================================
# Bench
# ============================================================================

def noise(folder, figures):
    files = [folder / "run.sp", folder / "cells.spice"]
    tree = netlist.read_netlist(files)
    units = netlist.deck_hbt_units(tree)

    # Quad held in one state by each board
    states = quad_states(read_printed(folder / OP_FILE), units)
    share = min(share for pairs in states.values() for _, share in pairs.values())
    if share < QUAD_SHARE:
        raise ValueError(f"quad carries {100 * share:.2f} % of a tail in its on device, "
                         f"under {100 * QUAD_SHARE:g} %")

    # Output density per state
    density, notes = {}, []
    for state, board in STATES.items():
        spectrum = read_wrdata(folder / spectrum_file(state), ["onoise_spectrum"])
        value = spot_density(spectrum["frequency"], spectrum["onoise_spectrum"])

        parts = read_printed(folder / parts_file(state))
        for name in ("frequency", "onoise_spectrum"):
            if name not in parts:
                raise ValueError(f"{parts_file(state)}: no {name}")
        if not math.isclose(parts["frequency"], F_RF, rel_tol=1e-6):
            raise ValueError(f"{parts_file(state)}: taken at {parts['frequency']:g} Hz")
        spot = parts["onoise_spectrum"]
        if not math.isclose(spot, value, rel_tol=SPOT_AGREEMENT):
            raise ValueError(f"{state}: spot density {spot:.4g} V/rtHz differs from "
                             f"the sweep's {value:.4g} V/rtHz")
        totals = device_totals(parts)
        summed = math.sqrt(sum(part ** 2 for part in totals.values()))
        if not math.isclose(summed, spot, rel_tol=PARTS_AGREEMENT):
            raise ValueError(f"{state}: contributions sum to {summed:.4g} V/rtHz, "
                             f"the total is {spot:.4g} V/rtHz")

        density[state] = value
        ranked = largest_contributors(totals, tree, board)
        listing = ", ".join(f"{label} {percent:.1f} %" for label, percent in ranked)
        notes.append(f"largest contributions with LOP {state}: {listing}")

    # Figures, the worse state first
    worse = max(density, key=density.get)
    figures.add("onoise_nv_1g9", density[worse] * 1e9)
    figures.add("onoise_dbm_hz_1g9", dbm_per_hz(density[worse]))
    for state, value in density.items():
        figures.add(f"onoise_{state}_nv_1g9", value * 1e9)
    figures.add("quad_share_min_pct", 100 * share)
    figures.note(f"more noise with LOP {worse}")
    for text in notes:
        figures.note(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="upmix.noise")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("needs --folder or SIGNOFF_DIR")
    figures = Figures()
    try:
        noise(Path(args.folder), figures)
    except (ValueError, OSError) as error:
        print(f"noise: no figure: {error}", file=sys.stderr)
        return 1
    figures.print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
