#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bias.py    layout of the bias bank
# ----------------------------------------------------------------------------

import argparse
from pathlib import Path

import klayout.db as db

from place import END, PAD, SPACE, STRAP, Part, Sheet, Unit, snap

parser = argparse.ArgumentParser(description="Draw the bias cell.")
parser.add_argument("--out", type=Path, required=True, help="GDS to write")
parser.add_argument("--png", type=Path, help="also render a picture here")
args = parser.parse_args()

# ============================================================================
# Device sizes
# ============================================================================

# PCell devices of cells/bias.sp, w and l in um. Each is drawn rounded to the
# 5 nm grid, which moves xrer and xrlbd by less than 0.1 %.
SIZES = {
    # instance    model     w       l
    "xrcx":     ("rppd",   1.0,   16.7),
    "xrer":     ("rppd",   1.0,    2.353),
    "xrqh":     ("rppd",   2.0,    0.5),
    "xrbl":     ("rppd",   1.0,    7.7),
    "xrpd":     ("rppd",   2.0,   10.41),
    "xrpn":     ("rppd",   1.0,   74.0),
    "xrtl":     ("rppd",   2.0,    5.44),
    "xrlb":     ("rppd",   1.0,   30.5),
    "xrle":     ("rppd",   2.0,    6.235),
    "xrtc":     ("rppd",   2.0,    8.62),
    "xrcb":     ("rppd",   1.0,   61.3),
    "xrce":     ("rsil",   4.0,   69.69),
    "xrlob":    ("rppd",   2.0,    6.235),
    "xrlbd":    ("rppd",   1.0,    5.146),
    "xrsbe":    ("rppd",   2.0,    4.05),
    "xrsce":    ("rppd",   2.0,    4.05),
    "xrpf":     ("rppd",   1.0,   12.0),
    "xrptd":    ("rppd",   1.0,    6.0),
    "xrpte":    ("rppd",   4.0,    1.7),
    "xref":     ("rppd",   4.0,    4.66),
    "xrefd":    ("rppd",   2.0,    3.55),
    "xrsfb":    ("rppd",   1.0,   30.5),
    "xrsfe":    ("rppd",   2.0,    6.235),
    "xcx":      ("cmim",  36.5,   36.5),
    "xcvb":     ("cmim",  57.7,   57.7),
    "xcvlo":    ("cmim",  36.5,   36.5),
    "xcvce":    ("cmim",  36.5,   36.5),
    "xcvef":    ("cmim",  36.5,   36.5),
}

# ============================================================================
# Floor plan
# ============================================================================

# Units by instance: collector, base, and the emitter's resistor to VEE or
# the emitter's own net
UNITS = {
    # instance  collector  base    emitter
    "xqh":     ("QHC",     "XH",   "VB"),
    "xqf1":    ("VCC",     "EN",   "ENF"),
    "xqf2":    ("VCC",     "EN",   "ENF"),
    "xqf3":    ("VCC",     "EN",   "ENF"),
    "xqlr":    ("VLO",     "LRB",  "xrle"),
    "xqsf":    ("SFC",     "SFB",  "xrsfe"),
    "xqsb":    ("SBC",     "VB",   "xrsbe"),
    "xqr":     ("XC",      "VB",   "xrer"),
    "xqsc":    ("SBC",     "VB",   "xrsce"),
    "xqcr":    ("VCE",     "CRB",  "CRE"),
    "xqp1":    ("PTC",     "PTB",  "PTE"),
    "xqp2":    ("PTC",     "PTB",  "PTE"),
    "xqpd":    ("PTB",     "PTB",  "VEE"),
    "xqp3":    ("PTC",     "PTB",  "PTE"),
    "xqp4":    ("PTC",     "PTB",  "PTE"),
}

# Resistors standing in the unit row, from a lower net to an upper one
BRIDGES = {
    # instance  lower    upper
    "xrqh":    ("ENF",   "QHC"),
    "xrtl":    ("EN",    "VLO"),
    "xrtc":    ("EN",    "VCE"),
    "xrlob":   ("VLOB",  "VCC"),
    "xref":    ("VEF",   "VCC"),
    "xrefd":   ("VEF",   "SFC"),
    "xrlbd":   ("VLOB",  "SBC"),
    "xrptd":   ("VLOB",  "PTC"),
}

# One row, every unit in the same orientation
# The EN followers stand side by side, so they share ENF's current evenly.
# QR's two VB replicas run at its density, so they flank it (sb r sc), each
# beside an emitter resistor drawn alike, and share its centre.
# The delta-Vbe diode lies in the middle of its four units (p p d p p), so a
# gradient along the row moves both sides of the 1:4 ratio alike.
ROW = ["xqh", "xrqh", "xqf1", "xqf2", "xqf3",
       "xrtl", "xrtc", "xrlob", "xref", "xrefd", "xrlbd", "xrptd",
       "xqlr", "xqsf", "xqsb", "xqr", "xqsc", "xqcr",
       "xqp1", "xqp2", "xqpd", "xqp3", "xqp4"]

# Long resistors lie flat in lanes under the lower channel, left and right
# nets of each
LANES = [
    [("xrpn",  "EN",   "VEE"), ("xrcb",  "CRB",  "VCE"), ("xrlb",  "LRB",  "VLO"),
     ("xrpte", "PTE",  "VEE")],
    [("xrce",  "CRE",  "VEE"), ("xrsfb", "SFB",  "VLO"), ("xrcx",  "IREF", "XC"),
     ("xrpf",  "EN",   "PTB"), ("xrpd",  "ENF",  "VEE"), ("xrbl",  "VB",   "VEE")],
]

# Capacitors, top plate net, left to right under the lanes
CAPS = [("xcvb", "VB"), ("xcx", "IREF"), ("xcvlo", "VLO"), ("xcvce", "VCE"), ("xcvef", "VEF")]

# ============================================================================
# Wire widths
# ============================================================================

SIGNAL  = 1.2       # base and collector lines
LINE    = 1.6       # capacitor nets, which carry a TopVia1 stack
FEED    = 3.0       # EN at 3.5 mA and VCC at 4.2 mA
RETURN  = 6.0       # VEE at 7.9 mA, Metal1 and Metal2
STUB    = 2.0       # emitter stubs, CRE at 1.5 mA
SPINE   = 1.6       # Metal4 between the channels
FLAP    = 1.7       # via pad on a flat resistor's end

# Lower channel, bottom to top. VEE lies lowest, so only its own straps reach it.
LOWER = [("VEE", RETURN), ("EN", FEED), ("ENF", LINE), ("VB", LINE), ("IREF", LINE),
         ("VLO", LINE), ("VCE", LINE), ("VEF", LINE), ("VLOB", SIGNAL), ("XH", SIGNAL),
         ("PTB", SIGNAL), ("PTE", SIGNAL), ("LRB", SIGNAL), ("SFB", SIGNAL),
         ("CRB", SIGNAL), ("CRE", SIGNAL), ("XC", SIGNAL)]
UPPER = [("QHC", SIGNAL), ("XC", SIGNAL), ("VLO", SIGNAL), ("VCE", SIGNAL),
         ("SFC", SIGNAL), ("SBC", SIGNAL), ("PTC", SIGNAL), ("VCC", FEED)]

# Nets on both channels, joined by Metal4 beside the row
SPINES = ["VLO", "VCE", "XC"]

LEFT_PORTS  = ["VEE", "EN", "IREF", "XH"]
RIGHT_PORTS = ["VEE", "VB", "VLO", "VCE", "VLOB", "VEF"]

# Currents of the em bench figures, mA at ff_hot: VCC 4.2, VEE 7.9, EN 3.5,
# ENF 1.9, feeds and emitters 1.0 to 1.5. Every width carries its current at
# no more than 0.8 of the kit's limit.
# The two VB replicas are counted by their shared collector feed, because
# their emitter nets can be swapped and keep no schematic name once extracted.
I_VCC = "i_xbias_vcc__vlob_ma+i_xbias_vcc__vef_ma+i_xbias_enf__qhc_ma+i_xbias_enf__vee_ma"
I_VEE = "+".join(f"i_xbias_{name}_ma" for name in (
    "er__vee", "vb__vee", "enf__vee", "en__vee", "lre__vee", "cre__vee", "sbc__vlob",
    "pte__vee", "sfe__vee", "ptb__en"))
I_EN = "i_en_ma"
I_ENF = "i_xbias_enf__qhc_ma+i_xbias_enf__vee_ma"
CURRENTS = {
    "xrtl": "i_xbias_en__vlo_ma", "xrtc": "i_xbias_en__vce_ma",
    "xrlob": "i_xbias_vcc__vlob_ma", "xref": "i_xbias_vcc__vef_ma",
    "xrefd": "i_xbias_sfc__vef_ma", "xrle": "i_xbias_lre__vee_ma",
    "xrsfe": "i_xbias_sfe__vee_ma", "xrce": "i_xbias_cre__vee_ma",
    "xrpd": "i_xbias_enf__vee_ma", "xrer": "i_xbias_er__vee_ma",
    "xrpn": "i_xbias_en__vee_ma", "xrpte": "i_xbias_pte__vee_ma",
    "xrbl": "i_xbias_vb__vee_ma",
    "xrsbe": "i_xbias_sbc_unit_ma", "xrsce": "i_xbias_sbc_unit_ma",
}
TRACK_CURRENTS = {
    ("lower", "VEE"): I_VEE, ("lower", "EN"): I_EN, ("lower", "ENF"): I_ENF,
    ("upper", "VCC"): I_VCC, ("lower", "VEF"): CURRENTS["xref"],
    ("lower", "VLOB"): CURRENTS["xrlob"], ("lower", "CRE"): CURRENTS["xrce"],
    ("upper", "VLO"): CURRENTS["xrtl"], ("upper", "VCE"): CURRENTS["xrtc"],
    ("upper", "SFC"): CURRENTS["xrefd"],
}
COLLECTOR_CURRENTS = {"xqlr": CURRENTS["xrtl"], "xqcr": CURRENTS["xrtc"], "xqsf": CURRENTS["xrefd"],
                      **{f"xqf{number}": "i_xbias_vcc_unit_ma" for number in (1, 2, 3)}}
STUB_CURRENTS = {"CRE": CURRENTS["xrce"], "VEE": "i_xbias_ptb_unit_ma"}

# ============================================================================
# Drawing helpers
# ============================================================================

sheet = Sheet("bias")
rect, via, label = sheet.rect, sheet.via, sheet.label
NPN, TIE = sheet.npn, sheet.tie
FLAT = 1            # rotation of a resistor lying flat


def device(instance):
    return sheet.device(*SIZES[instance])


class Track:
    """One horizontal Metal2 line of a channel, drawn once its reach is known."""

    def __init__(self, channel, net, bottom, width):
        self.channel, self.net = channel, net
        self.bottom, self.top = bottom, bottom + width
        self.xs = []

    def reach(self, *xs):
        self.xs += xs


def channel(name, y, nets):
    tracks = {}
    for net, width in nets:
        tracks[net] = Track(name, net, y, width)
        y += width + SPACE
    return tracks, y - SPACE


def cut_across(name, layer, wire, current):
    """Record the width of a vertical wire halfway along it."""
    y = (wire.bottom + wire.top) / 2
    sheet.record_wire(name, layer, wire.left - 0.1, y, wire.right + 0.1, y, current)


def record_stack(name, box, lower, upper, current):
    cuts = {("Metal1", "Metal2"): ["Via1"], ("Metal2", "Metal3"): ["Via2"],
            ("Metal1", "Metal3"): ["Via1", "Via2"]}[(lower, upper)]
    for cut in cuts:
        sheet.record_via(f"{name}_{cut.lower()}", cut, box, current)


def down(name, pin, track, width=None, current=None):
    """Metal1 from a pin down onto a track below it."""
    width = width or pin.width()
    x = pin.center().x
    wire = rect("Metal1", x - width / 2, track.bottom, x + width / 2, pin.top)
    track.reach(wire.left, wire.right)
    if current:
        cut_across(f"{name}_strap", "Metal1", db.DBox(wire.left, track.top, wire.right, pin.bottom),
                   current)

    # VEE is on Metal1 too, with cuts of its own along the whole bus
    if track.net != "VEE":
        box = via(db.DBox(wire.left, track.bottom, wire.right, track.top), "Metal1", "Metal2")
        if current:
            record_stack(f"{name}_land", box, "Metal1", "Metal2", current)
    return wire


def up(name, pad, track, current=None):
    """Metal3 from a via pad up onto a track above it."""
    wire = rect("Metal3", pad.left, pad.bottom, pad.right, track.top)
    box = via(db.DBox(pad.left, track.bottom, pad.right, track.top), "Metal2", "Metal3")
    track.reach(pad.left, pad.right)
    if current:
        cut_across(f"{name}_strap", "Metal3", db.DBox(wire.left, pad.top, wire.right, track.bottom),
                   current)
        record_stack(f"{name}_land", box, "Metal2", "Metal3", current)
    return wire


def stack(name, box, lower, upper, current=None):
    """Via pad on a pin, recorded when it carries a named current."""
    via(box, lower, upper)
    if current:
        record_stack(name, box, lower, upper, current)
    return box


def free(x0, x1, columns, gap=0.5):
    return all(x1 + gap <= left or x0 - gap >= right for left, right in columns)


# ============================================================================
# Cells
# ============================================================================

npn = NPN.dbbox()
emitter_pin = sheet.shapes(NPN, "Metal2.pin")[0]
cells = {name: device(name) for name in SIZES}


def hang(name):
    """Height of an emitter resistor's bottom under its unit's bottom."""
    cell = cells[name]
    head = sheet.shapes(cell, "Metal1.pin")[1]
    return (head.center().y - cell.dbbox().bottom) - (emitter_pin.center().y - npn.bottom)


# ============================================================================
# Capacitors
# ============================================================================

# Tops aligned, so every lead from the lower channel is equally short
cap_top = max(cells[name].dbbox().height() for name, _ in CAPS)
caps = []
x = 0.0
for name, net in CAPS:
    box = cells[name].dbbox()
    caps.append((Part(sheet, cells[name], x, cap_top - box.height()), net))
    x += box.width() + 2 * SPACE

# ============================================================================
# Flat resistor lanes
# ============================================================================

# Every end pad rises on Metal3 through the lanes above it, so no two pads
# may share a column
columns = []
ends = []


def flaps(cell, x, y):
    """Via pads on both ends of a flat resistor placed at (x, y)."""
    box = cell.dbbox().transformed(db.DTrans(FLAT, False, 0, 0))
    trans = db.DTrans(FLAT, False, snap(x - box.left), snap(y - box.bottom))
    left, right = sheet.shapes(cell, "Metal1.pin", trans)
    return [db.DBox(left.right - FLAP, left.bottom, left.right, left.top),
            db.DBox(right.left, right.bottom, right.left + FLAP, right.top)]


y = cap_top + 3 * SPACE
for lane in LANES:
    height = max(cells[name].dbbox().width() for name, *_ in lane)
    x = 0.0
    for name, *nets in lane:
        cell = cells[name]
        bottom = y + (height - cell.dbbox().width()) / 2
        while not all(free(pad.left, pad.right, columns, 2 * SPACE) for pad in flaps(cell, x, bottom)):
            x += 0.5
        part = Part(sheet, cell, x, bottom, rotation=FLAT)
        pads = flaps(cell, x, bottom)
        columns += [(pad.left, pad.right) for pad in pads]
        ends += [(name, pad, net) for pad, net in zip(pads, nets)]
        x = part.box.right + 2 * FLAP + 2 * SPACE
    y += height + 2 * SPACE

# ============================================================================
# Lower channel, unit row and upper channel
# ============================================================================

lower, lower_top = channel("lower", y, LOWER)
row_bottom = lower_top + 2 * SPACE
unit_bottom = row_bottom + max(hang(emitter) for *_, emitter in UNITS.values() if emitter in cells)

# Row items left to right
placed = {}
x = 0.0
for name in ROW:
    if name in BRIDGES:
        placed[name] = Part(sheet, cells[name], x, row_bottom)
        x = placed[name].box.right + 2 * SPACE
        continue
    unit = placed[name] = Unit(sheet, x, unit_bottom)
    side = x + npn.width() + SPACE
    emitter = UNITS[name][2]
    if emitter in cells:
        cell = cells[emitter]
        head = sheet.shapes(cell, "Metal1.pin")[1]
        placed[emitter] = Part(sheet, cell, side, unit.emitter.center().y - head.center().y
                               + cell.dbbox().bottom)
        x = placed[emitter].box.right + 2 * SPACE
    else:
        x = side + STUB + 2 * SPACE
row_right = x - 2 * SPACE
row_top = max(part.box.top for part in placed.values()) + PAD
upper, _ = channel("upper", row_top + SPACE, UPPER)

# ============================================================================
# Unit wiring
# ============================================================================

for name in ROW:
    if name in BRIDGES:
        continue
    unit = placed[name]
    collector, base, emitter = UNITS[name]
    middle = unit.collector.center().x
    pad = db.DBox(middle - STRAP / 2, unit.collector.bottom, middle + STRAP / 2, unit.collector.top + STRAP)
    current = COLLECTOR_CURRENTS.get(name)
    stack(f"{name}_collector", pad, "Metal1", "Metal3", current)

    # Diode: collector tied to base over the emitter on Metal3
    if collector == base:
        tie = via(db.DBox(middle - STRAP / 2, unit.base.bottom - STRAP, middle + STRAP / 2,
                          unit.base.bottom), "Metal1", "Metal3")
        rect("Metal3", tie.left, tie.bottom, tie.right, pad.top)
    else:
        up(f"{name}_collector", pad, upper[collector], current)
    down(f"{name}_base", unit.base, lower[base], STRAP)

    if emitter in cells:
        # Emitter resistor: upper end at emitter height, lower end to VEE
        low, high = placed[emitter].ends()
        current = CURRENTS.get(emitter)
        contact = stack(f"{emitter}_contact", db.DBox(high.left, high.bottom, high.right, high.top + END),
                        "Metal1", "Metal2", current)
        jog = rect("Metal2", unit.emitter.center().x, contact.bottom, contact.center().x, contact.top)
        if current:
            middle = (unit.emitter.right + contact.left) / 2
            sheet.record_wire(f"{emitter}_jog", "Metal2", middle, jog.bottom - 0.1,
                              middle, jog.top + 0.1, current)
        down(emitter, low, lower["VEE"], current=current)
    else:
        # Emitter stub beside the unit
        side = unit.box.right + SPACE
        current = STUB_CURRENTS.get(emitter)
        stub = stack(f"{name}_stub", db.DBox(side, unit.emitter.bottom, side + STUB, unit.emitter.top),
                     "Metal1", "Metal2", current)
        rect("Metal2", unit.emitter.center().x, stub.bottom, stub.center().x, stub.top)
        down(f"{name}_stub", stub, lower[emitter], current=current)

# Bridges
for name, (low_net, high_net) in BRIDGES.items():
    low, high = placed[name].ends()
    current = CURRENTS.get(name)
    down(f"{name}_lower", low, lower[low_net], current=current)
    pad = stack(f"{name}_upper", db.DBox(high.left, high.bottom, high.right, high.top + END),
                "Metal1", "Metal3", current)
    up(f"{name}_upper", pad, upper[high_net], current)

# Lane ends up into the lower channel
for name, pad, net in ends:
    current = CURRENTS.get(name)
    stack(f"{name}_{net.lower()}_end", pad, "Metal1", "Metal3", current)
    up(f"{name}_{net.lower()}_end", pad, lower[net], current)

# ============================================================================
# Spines
# ============================================================================

x = max(row_right, max(right for _, right in columns)) + 3 * SPACE
spines = []
for net in SPINES:
    low, high = lower[net], upper[net]
    rect("Metal4", x, low.bottom, x + SPINE, high.top)
    for track in (low, high):
        via(db.DBox(x, track.bottom, x + SPINE, track.top), "Metal2", "Metal4")
        track.reach(x, x + SPINE)
    spines.append((x, x + SPINE))
    x += SPINE + 2 * SPACE

# ============================================================================
# Capacitor leads
# ============================================================================

# Top plates rise on TopMetal1 to their own track, bottom plates on Metal5 to
# VEE, each stack in a column that no lane end and no spine uses
vee = lower["VEE"]
for part, net in caps:
    bottom, plate = part.plates()
    track = lower[net]
    x = plate.left + PAD
    found = []
    while len(found) < 2 and x + PAD < plate.right - PAD:
        if free(x, x + PAD, columns + spines, SPACE):
            found.append(x)
            x += PAD + 2 * SPACE
        else:
            x += 0.5
    if len(found) < 2:
        raise ValueError(f"no free columns over {net}'s capacitor")
    top_x, vee_x = found
    via(db.DBox(top_x, track.bottom, top_x + PAD, track.top), "Metal2", "TopMetal1")
    rect("TopMetal1", top_x, plate.top - PAD, top_x + PAD, track.top)
    via(db.DBox(vee_x, vee.bottom, vee_x + PAD, vee.top), "Metal2", "Metal5")
    rect("Metal5", vee_x, bottom.top - PAD, vee_x + PAD, vee.top)
    track.reach(top_x, top_x + PAD)
    vee.reach(vee_x, vee_x + PAD)

# ============================================================================
# Tracks, ties and ports
# ============================================================================

edge = sheet.top.dbbox()
for net in LEFT_PORTS:
    lower[net].reach(edge.left)
for net in RIGHT_PORTS:
    lower[net].reach(edge.right)
upper["VCC"].reach(edge.left, edge.right)

for tracks in (lower, upper):
    for net, track in tracks.items():
        box = rect("Metal2", min(track.xs), track.bottom, max(track.xs), track.top)
        current = TRACK_CURRENTS.get((track.channel, net))
        if current:
            x = box.left + 0.5
            sheet.record_wire(f"{net.lower()}_{track.channel}", "Metal2",
                              x, box.bottom - 0.1, x, box.top + 0.1, current)
        tracks[net] = box

# VEE on Metal1 as well, with a substrate tie every 20 um
vee = lower["VEE"]
via(vee, "Metal1", "Metal2")
sheet.record_via("vee_bus_via1", "Via1", vee, I_VEE)
x = vee.left + 2.0
while x + TIE.dbbox().width() < vee.right:
    Part(sheet, TIE, x, vee.center().y - TIE.dbbox().height() / 2)
    x += 20.0

for tracks, names, left in ((lower, LEFT_PORTS, True), (lower, RIGHT_PORTS, False),
                            (upper, ["VCC"], True), (upper, ["VCC"], False)):
    for net in names:
        box = tracks[net]
        x = box.left if left else box.right - 1.0
        label(net, "Metal2", db.DBox(x, box.bottom, x + 1.0, box.top))

# ============================================================================
# Output
# ============================================================================

sheet.write(args.out, args.png)
