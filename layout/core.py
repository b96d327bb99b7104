#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# core.py    layout of the Gilbert core and balun
# ----------------------------------------------------------------------------

import argparse
from pathlib import Path

import klayout.db as db

from place import COLLECTOR, END, PAD, SPACE, STRAP, Part, Rows, Sheet, Unit

parser = argparse.ArgumentParser(description="Draw the core cell.")
parser.add_argument("--out", type=Path, required=True, help="GDS to write")
parser.add_argument("--png", type=Path, help="also render a picture here")
args = parser.parse_args()

# ============================================================================
# Device sizes
# ============================================================================

# PCell devices of cells/gilbert_core.sp and cells/balun.sp, w and l in um.
# Each size is drawn rounded to the 5 nm grid, well inside the 1 % that LVS
# allows (0.962 um becomes 0.96 um).
SIZES = {
    # instance      model       w       l
    "xgc.xrtp":   ("rppd",    10.0,   1.65),
    "xgc.xrtm":   ("rppd",    10.0,   1.65),
    **{f"xgc.xrg{side}{number}": ("rppd", 2.0, 4.05) for side in "pm" for number in range(1, 13)},
    "xgc.xrlp1":  ("rppd",     4.0,   1.425),
    "xgc.xrlp2":  ("rppd",     4.0,   1.425),
    "xgc.xrlm1":  ("rppd",     4.0,   1.425),
    "xgc.xrlm2":  ("rppd",     4.0,   1.425),
    "xgc.xrba":   ("rppd",     1.0,   7.47),
    "xgc.xrbb":   ("rppd",     1.0,   7.47),
    "xgc.xclm1":  ("cmim",    57.7,  57.7),
    "xgc.xclm2":  ("cmim",    57.7,  57.7),
    "xbal.xccp":  ("cmim",    36.5,  36.5),
    "xbal.xccm":  ("cmim",    36.5,  36.5),
    "xbal.xrbef": ("rppd",     1.0,   7.4),
    "xbal.xrbce": ("rppd",     1.0,   7.4),
    "xbal.xrcef": ("rppd",    14.0,   1.45),
    "xbal.xcef1": ("cmim",    57.7,  57.7),
    "xbal.xcef2": ("cmim",    57.7,  57.7),
    "xbal.xr11":  ("rsil",    18.0,  60.43),
    "xbal.xr12":  ("rsil",    18.0,  38.795),
    "xbal.xcou1": ("cmim",    57.7,  57.7),
    "xbal.xcou2": ("cmim",    57.7,  57.7),
}

# ============================================================================
# Matching patterns
# ============================================================================

# Gm units by column, lower row then upper row, P on IFP and CP, M on IFM and
# CM. The upper row swaps the sides of the lower one, so both sides share one
# centre in x and y.
GM_ROWS = ["PMMPPMMPPMMP", "MPPMMPPMMPPM"]

# Quad device by column, lower row then upper row. The upper row is the lower
# one reversed and stands half a column to the right, so its straps pass
# between the lower units. All six units of every device then share one
# centroid, a quarter column right of the lower row's middle.
QUAD_ROWS = ["143242313214", "412313242341"]
QUAD_NETS = {
    # device  collector  base    emitter
    "1":     ("OUTP",    "LOP",  "CP"),
    "2":     ("OUTM",    "LOM",  "CP"),
    "3":     ("OUTP",    "LOM",  "CM"),
    "4":     ("OUTM",    "LOP",  "CM"),
}

# Load halves, left to right, with the nets of their lower and upper ends
LOADS = [
    ("xgc.xrlp1", "VCC",  "OUTPT"),
    ("xgc.xrlm1", "VCC",  "OUTMT"),
    ("xgc.xrlm2", "OUTM", "OUTMT"),
    ("xgc.xrlp2", "OUTP", "OUTPT"),
]

# ============================================================================
# Wire widths
# ============================================================================

SIGNAL  = 1.2       # bias and IF lines
SIDE    = 3.0       # CP, CM, OUTP and OUTM at 3 mA
SUPPLY  = 6.0       # core VCC at 6 mA
STACK   = 10.0      # balun stack at 11.8 mA, on Metal2 and up
RETURN  = 18.0      # VEE return of the whole part, Metal1 and Metal2
LEAD    = 2.0       # OUTMT and IF termination leads

# Every width carries its ff_hot current at no more than 0.8 of the kit's
# limit: 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5.

# ============================================================================
# Drawing helpers
# ============================================================================

sheet = Sheet("core")
rect, via, strap, land, lead, label = sheet.rect, sheet.via, sheet.strap, sheet.land, sheet.lead, sheet.label
NPN, TIE = sheet.npn, sheet.tie
rotated = db.DTrans(1, False, 0, 0)


def shapes(cell, layer):
    return sheet.shapes(cell, layer)


def device(instance):
    return sheet.device(*SIZES[instance])


# Currents of the current-density bench that the straps carry. The two load
# sides carry equal DC, so twice the OUTMT half is the whole load current.
# Each unit's straps carry the largest unit current on its collector net.
STACK_CURRENT = "i_xcore_xbal_cee__vee_ma"
HALF_LOAD     = "i_xcore_outmt__vcc_ma"
LOAD_CURRENT  = f"{HALF_LOAD}+{HALF_LOAD}"
CE_UNIT       = "i_xcore_xbal_node_unit_ma"
EF_UNIT       = "i_xcore_xbal_efc_unit_ma"
GM_UNITS      = {"P": "i_xcore_xgc_cp_unit_ma", "M": "i_xcore_xgc_cm_unit_ma"}
emitter_straps = []


def record_stack(name, pad, bus, layer, cuts):
    """A resistor end's strap to its bus, cut beside the bus, and its cuts."""
    y = bus.top + 0.2 if pad.bottom > bus.top else bus.bottom - 0.2
    sheet.record_wire(name, layer, pad.left - 0.3, y, pad.right + 0.3, y, STACK_CURRENT)
    for cut in cuts:
        sheet.record_via(f"{name}_{cut.lower()}", cut, pad, STACK_CURRENT)


def clear_of_units(x):
    """The point nearest x halfway between two balun emitter straps."""
    middles = [(a + b) / 2 for a, b in zip(emitter_straps, emitter_straps[1:])]
    return min(middles, key=lambda point: abs(point - x))


def end_pad(pin, outwards):
    """Pad of the stack width on the outer side of a flat resistor's end."""
    if outwards < 0:
        return db.DBox(pin.right - STACK, pin.bottom, pin.right, pin.top)
    return db.DBox(pin.left, pin.bottom, pin.left + STACK, pin.top)


# ============================================================================
# Cells and floor plan
# ============================================================================

npn = NPN.dbbox()
big_cap = device("xgc.xclm1").dbbox()
small_cap = device("xbal.xccp").dbbox()
bias_res = device("xbal.xrbef").dbbox()
# Core columns: two Gm units and their emitter resistors under each quad unit
left = 2 * device("xgc.xrtp").dbbox().width() + SPACE
x_core = left + 2 * SPACE
degeneration = device("xgc.xrgp1")
column = npn.width() + SPACE + degeneration.dbbox().width()
pitch = column + 2 * SPACE
columns = [x_core + k * pitch for k in range(len(GM_ROWS[0]))]
x_right = columns[-1] + column + pitch / 2

# Emitter resistors hang below their units, with the upper end at emitter height
emitter = shapes(NPN, "Metal2.pin")[0]
head = shapes(degeneration, "Metal1.pin")[1]
hang = (head.center().y - degeneration.dbbox().bottom) - (emitter.center().y - npn.bottom)

# Coupling capacitors, then the balun rows and the output capacitors
x_outp = x_right + SPACE
x_outmt = x_outp + PAD + SPACE
x_caps = x_outmt + PAD + 2 * SPACE
x_efc = x_caps + small_cap.width() + 2 * SPACE
x_balun = x_efc + PAD + 2 * SPACE
balun_pitch = npn.width() + 2 * SPACE
x_rows = x_balun + 8 * balun_pitch - 2 * SPACE
x_bias = x_rows + 2 * SPACE
x_node = x_bias + bias_res.width() + 2 * SPACE
x_cou = x_node + PAD + 2 * SPACE

# ============================================================================
# Gilbert core
# ============================================================================

core = Rows(sheet, 0.0)
vee = via(core.bus("Metal1", RETURN, 0.0, x_node + PAD), "Metal1", "Metal2")
ifm = core.bus("Metal2", SIGNAL, 0.0, x_right)
ifp = core.bus("Metal2", SIGNAL, 0.0, x_right)
gm_bottoms = [core.row(hang + npn.height()) for _ in GM_ROWS]
cm = core.bus("Metal2", SIDE, x_core, x_right)
cp = core.bus("Metal2", SIDE, x_core, x_right)
lom = core.bus("Metal2", SIGNAL, SPACE, x_right)
lop = core.bus("Metal2", SIGNAL, 0.0, x_right)
quad_bottoms = [core.row(npn.height()) for _ in QUAD_ROWS]
outp = core.bus("Metal2", SIDE, x_core, x_outp + PAD)
outm = core.bus("Metal2", SIDE, x_core, x_right)
vcc = core.bus("Metal2", SUPPLY, x_core, x_right)
load_bottom = core.y
buses = {"IFP": ifp, "IFM": ifm, "CP": cp, "CM": cm, "LOP": lop, "LOM": lom,
         "OUTP": outp, "OUTM": outm, "VCC": vcc}

# Gm units, emitter resistor on the right in the lower row and on the left in
# the upper one. The upper base and resistor straps then pass down beside the
# lower units, and the lower collector straps pass up between the upper
# resistors and units, all on Metal1.
count = {"P": 0, "M": 0}
for bottom, order, flipped in zip(gm_bottoms, GM_ROWS, (False, True)):
    for x, side in zip(columns, order):
        count[side] += 1
        resistor = device(f"xgc.xrg{side.lower()}{count[side]}")
        if flipped:
            x_unit, x_resistor = x + column - npn.width(), x
        else:
            x_unit, x_resistor = x, x + npn.width() + SPACE
        unit = Unit(sheet, x_unit, bottom + hang)
        own_head = shapes(resistor, "Metal1.pin")[1]
        y = unit.emitter.center().y - own_head.center().y + resistor.dbbox().bottom
        lower, upper = Part(sheet, resistor, x_resistor, y).ends()

        base, collector = buses["IF" + side], buses["C" + side]
        land(strap("Metal1", unit.base, base.center().y), base, "Metal1", "Metal2")
        land(strap("Metal1", unit.collector, collector.center().y), collector, "Metal1", "Metal2")
        contact = via(db.DBox(upper.left, upper.bottom, upper.right, upper.top + END), "Metal1", "Metal2")
        rect("Metal2", unit.emitter.center().x, contact.bottom, contact.center().x, contact.top)
        ground = strap("Metal1", lower, vee.center().y)
        y = vee.top + SPACE / 2
        sheet.record_wire(f"gm{side.lower()}{count[side]}_vee", "Metal1", ground.left - 0.3, y,
                          ground.right + 0.3, y, GM_UNITS[side])

# Quad rows, the lower one centred over the Gm columns
for row, (bottom, order) in enumerate(zip(quad_bottoms, QUAD_ROWS)):
    for x, number in zip(columns, order):
        unit = Unit(sheet, x + row * pitch / 2 + (column - npn.width()) / 2, bottom)
        collector, base, emitter = (buses[net] for net in QUAD_NETS[number])
        land(strap("Metal1", unit.collector, collector.center().y), collector, "Metal1", "Metal2")
        land(strap("Metal1", unit.base, base.center().y), base, "Metal1", "Metal2")
        land(unit.strap_emitter(emitter), emitter, "Metal2", "Metal3")

# Loads, lower ends on Metal3 straps down to their buses
cells = [device(name) for name, *_ in LOADS]
width = sum(cell.dbbox().width() for cell in cells) + 2 * SPACE * (len(cells) - 1)
x = (x_core + x_right - width) / 2
taps = {}
for (name, net, tap), cell in zip(LOADS, cells):
    lower, upper = Part(sheet, cell, x, load_bottom).ends()
    x += cell.dbbox().width() + 2 * SPACE
    pad = via(db.DBox(lower.left, lower.bottom - END, lower.right, lower.top), "Metal1", "Metal3")
    drop = rect("Metal3", pad.left, pad.top, pad.right, buses[net].center().y)
    landing = land(drop, buses[net], "Metal2", "Metal3")
    taps.setdefault(tap, []).append(upper)
    if net == "VCC":
        stem = name.split(".")[-1][1:]
        y = (landing.top + pad.bottom) / 2
        sheet.record_wire(f"{stem}_vcc", "Metal3", drop.left - 0.3, y, drop.right + 0.3, y, HALF_LOAD)
        for cut in ("Via1", "Via2"):
            sheet.record_via(f"{stem}_vcc_{cut.lower()}", cut, pad, HALF_LOAD)
        sheet.record_via(f"{stem}_vcc_land_via2", "Via2", landing, HALF_LOAD)

# Load midpoints: OUTMT between the inner halves, OUTPT over them
inner = [via(db.DBox(end.left, end.bottom, end.right, end.bottom + SIDE), "Metal1", "Metal2")
         for end in taps["OUTMT"]]
outmt = rect("Metal2", inner[0].center().x, inner[0].bottom, inner[1].center().x, inner[0].top)
outer = taps["OUTPT"]
outpt = rect("Metal2", outer[0].left, outmt.top + SPACE, outer[1].right, outmt.top + SPACE + SIDE)
for end in outer:
    land(strap("Metal1", end, outpt.center().y, end.width()), outpt, "Metal1", "Metal2")

# OUTMT out to its coupling capacitor on Metal4
middle = outmt.center().x
via(db.DBox(middle - LEAD / 2, outmt.bottom, middle + LEAD / 2, outmt.top), "Metal2", "Metal4")
y_route = outpt.top + SPACE
rect("Metal4", middle - LEAD / 2, outmt.bottom, middle + LEAD / 2, y_route + LEAD)
rect("Metal4", middle - LEAD / 2, y_route, x_outmt + LEAD, y_route + LEAD)

# ============================================================================
# IF termination and quad base bias
# ============================================================================

vb = []
x = 0.0
for name, bus in (("xgc.xrtp", ifp), ("xgc.xrtm", ifm)):
    part = Part(sheet, device(name), x, ifp.top + SPACE)
    lower, upper = part.ends()
    land(strap("Metal1", lower, bus.center().y, LEAD), bus, "Metal1", "Metal2")
    vb.append(upper)
    x = part.box.right + SPACE
vb = rect("Metal1", vb[0].left, vb[0].bottom, vb[1].right, vb[1].top + END)

lom_stack = via(db.DBox(SPACE, lom.bottom - 0.4, SPACE + PAD, lom.top + 0.4), "Metal2", "TopMetal1")
vlob = []
x = lom_stack.right + 2 * SPACE
for name, bus in (("xgc.xrba", lop), ("xgc.xrbb", lom)):
    part = Part(sheet, device(name), x, lop.top + SPACE)
    lower, upper = part.ends()
    land(strap("Metal1", lower, bus.center().y, lower.width()), bus, "Metal1", "Metal2")
    vlob.append(upper)
    x = part.box.right + 2 * SPACE
vlob = rect("Metal1", vlob[0].left, vlob[0].bottom, vlob[1].right, vlob[1].top + END)

# ============================================================================
# Balun
# ============================================================================

r12 = device("xbal.xr12")
r11 = device("xbal.xr11")
stack = Rows(sheet, vee.top + SPACE)
r12_bottom = stack.row(r12.dbbox().transformed(rotated).height())
cee = stack.bus("Metal3", STACK, x_balun, x_rows)
ceb = stack.bus("Metal2", SIGNAL, x_efc, x_bias + bias_res.width())
ce_bottom = stack.row(npn.height())
node = stack.bus("Metal2", STACK, x_balun, x_node + PAD)
r11_bottom = stack.row(r11.dbbox().transformed(rotated).height())
efe = stack.bus("Metal3", STACK, x_balun, x_rows)
efb = stack.bus("Metal2", SIGNAL, x_efc, x_bias + bias_res.width())
ef_bottom = stack.row(npn.height())
efc = stack.bus("Metal2", STACK, x_efc, x_rows)
rcef_bottom = stack.y

# Degenerated CE and emitter follower, eight units each
for k in range(8):
    x = x_balun + k * balun_pitch
    unit = Unit(sheet, x, ce_bottom)
    landing = land(strap("Metal1", unit.collector, node.center().y, COLLECTOR), node, "Metal1", "Metal2")
    land(strap("Metal1", unit.base, ceb.center().y), ceb, "Metal1", "Metal2")
    unit.strap_emitter(cee)
    unit.record(f"ce{k + 1}", landing, cee, CE_UNIT)
    emitter_straps.append(unit.emitter.center().x)
    unit = Unit(sheet, x, ef_bottom)
    landing = land(strap("Metal1", unit.collector, efc.center().y, COLLECTOR), efc, "Metal1", "Metal2")
    land(strap("Metal1", unit.base, efb.center().y), efb, "Metal1", "Metal2")
    unit.strap_emitter(efe)
    unit.record(f"ef{k + 1}", landing, efe, EF_UNIT)

# R12 from CEE to VEE, R11 from EFE to the output node, both lying flat
middle = (x_balun + x_rows) / 2
part = Part(sheet, r12, middle - r12.dbbox().height() / 2, r12_bottom, rotation=1)
left_end, right_end = part.ends()
pad = via(end_pad(left_end, -1), "Metal1", "Metal3")
rect("Metal3", pad.left, pad.bottom, pad.right, cee.center().y)
record_stack("r12_cee", pad, cee, "Metal3", ("Via1", "Via2"))
pad = end_pad(right_end, 1)
rect("Metal1", pad.left, pad.top, pad.right, vee.center().y)
rect("Metal2", pad.left, pad.top, pad.right, vee.center().y)
cuts = via(db.DBox(pad.left, vee.top + 0.4, pad.right, pad.top), "Metal1", "Metal2")
record_stack("r12_vee", pad, vee, "Metal2", ())
sheet.record_via("r12_vee_via1", "Via1", cuts, STACK_CURRENT)

part = Part(sheet, r11, middle - r11.dbbox().height() / 2, r11_bottom, rotation=1)
left_end, right_end = part.ends()
pad = via(end_pad(left_end, -1), "Metal1", "Metal2")
rect("Metal2", pad.left, pad.top, pad.right, node.center().y)
record_stack("r11_node", pad, node, "Metal2", ("Via1",))
pad = via(end_pad(right_end, 1), "Metal1", "Metal3")
rect("Metal3", pad.left, pad.bottom, pad.right, efe.center().y)
record_stack("r11_efe", pad, efe, "Metal3", ("Via1", "Via2"))

# The stack buses, each cut beside its own landing
for name, bus, layer in (("cee", cee, "Metal3"), ("node", node, "Metal2"),
                         ("efe", efe, "Metal3"), ("efc", efc, "Metal2")):
    x = clear_of_units(middle)
    sheet.record_wire(f"{name}_bus", layer, x, bus.bottom - 0.3, x, bus.top + 0.3, STACK_CURRENT)

# Collector drop from VCC
cell = device("xbal.xrcef")
lower, upper = Part(sheet, cell, x_rows - cell.dbbox().width(), rcef_bottom).ends()
# Metal2 beside Metal1 down into the bus, cuts only above it, clear of the EF
# collector landings
drop = strap("Metal1", lower, efc.top - PAD, lower.width())
rect("Metal2", drop.left, drop.bottom, drop.right, drop.top)
drop_cuts = via(db.DBox(drop.left, efc.top + 0.4, drop.right, lower.top), "Metal1", "Metal2")
rcef_stack = via(db.DBox(upper.left, upper.bottom, upper.right, upper.top + PAD), "Metal1", "TopMetal2")
sheet.record_wire("rcef_drop", "Metal2", drop.left - 0.3, efc.top + 0.2, drop.right + 0.3, efc.top + 0.2,
                  STACK_CURRENT)
sheet.record_via("rcef_drop_via1", "Via1", drop_cuts, STACK_CURRENT)
for cut in ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"):
    sheet.record_via(f"rcef_stack_{cut.lower()}", cut, rcef_stack, STACK_CURRENT)

# Base feeds from VEF and VCE
feeds = {}
for name, port, bus in (("xbal.xrbef", "VEF", efb), ("xbal.xrbce", "VCE", ceb)):
    lower, upper = Part(sheet, device(name), x_bias, bus.top + SPACE).ends()
    land(strap("Metal1", lower, bus.center().y, lower.width()), bus, "Metal1", "Metal2")
    feeds[port] = rect("Metal1", upper.left, upper.bottom, upper.right, upper.top + END)

# ============================================================================
# Capacitors
# ============================================================================

# Coupling capacitors: OUTP to EFB on top, OUTMT to CEB below it
efb_stack = via(db.DBox(x_efc, efb.bottom - 0.4, x_efc + PAD, efb.top + 0.4), "Metal2", "Metal5")
ceb_stack = via(db.DBox(x_efc, ceb.bottom - 0.4, x_efc + PAD, ceb.top + 0.4), "Metal2", "Metal5")
ccp = Part(sheet, device("xbal.xccp"), x_caps, efb_stack.top + SPACE - small_cap.height())
ccm = Part(sheet, device("xbal.xccm"), x_caps, ccp.box.bottom - 2 * SPACE - small_cap.height())
bottom, plate = ccp.plates()
# OUTP rises beside the capacitors before it turns in, clear of the OUTMT plate
outp_stack = via(db.DBox(x_outp, outp.bottom, x_outp + PAD, outp.top), "Metal2", "TopMetal1")
y = min(max(outp_stack.center().y, plate.bottom + PAD), plate.top - PAD)
rect("TopMetal1", outp_stack.left, outp_stack.bottom, outp_stack.right, y + PAD / 2)
lead("TopMetal1", db.DBox(outp_stack.left, y - PAD / 2, outp_stack.right, y + PAD / 2), plate)
lead("Metal5", efb_stack, bottom)
bottom, plate = ccm.plates()
outmt_stack = via(db.DBox(x_outmt, plate.center().y - PAD / 2, x_outmt + PAD, plate.center().y + PAD / 2),
                  "Metal4", "TopMetal1")
rect("Metal4", x_outmt, outmt_stack.bottom, x_outmt + LEAD, y_route + LEAD)
lead("TopMetal1", outmt_stack, plate)
lead("Metal5", ceb_stack, bottom)

# LOM and EFC decoupling under the core and balun, bottom plates on VEE
y = vee.bottom - SPACE - big_cap.height()
clm = [Part(sheet, device("xgc.xclm1"), 0.0, y)]
clm.append(Part(sheet, device("xgc.xclm2"), clm[0].box.right + 2 * SPACE, y))
cef = [Part(sheet, device("xbal.xcef1"), x_caps, y)]
cef.append(Part(sheet, device("xbal.xcef2"), cef[0].box.right + 2 * SPACE, y))
for first, second in (clm, cef):
    low, high = first.plates()[1], second.plates()[1]
    rect("TopMetal1", low.right - PAD, low.top - STACK - PAD, high.left + PAD, low.top - PAD)
low = clm[0].plates()[1]
rect("TopMetal1", lom_stack.left, low.top - PAD, lom_stack.right, lom_stack.top)
low = cef[0].plates()[1]
efc_stack = via(db.DBox(x_efc, efc.bottom, x_efc + PAD, efc.top), "Metal2", "TopMetal1")
rect("TopMetal1", efc_stack.left, low.top - PAD, efc_stack.right, efc_stack.top)

# Bottom plates up to the VEE bus, clear of the coupling capacitor above it
for part in clm + cef:
    plate = part.plates()[0]
    x = plate.left + PAD
    if x < ccm.box.right + 2 * SPACE and x + STACK > ccm.box.left - 2 * SPACE:
        x = ccm.box.right + 2 * SPACE
    rect("Metal5", x, plate.top - PAD, x + STACK, vee.top - 1.0)
    via(db.DBox(x, vee.bottom + 1.0, x + STACK, vee.top - 1.0), "Metal2", "Metal5")

# Output DC block, one half beside the output node and one below it
x = max(x_cou, cef[1].box.right + 2 * SPACE)
cou = [Part(sheet, device("xbal.xcou1"), x, node.top + 2 * SPACE - big_cap.height()),
       Part(sheet, device("xbal.xcou2"), x, y)]
(rf_high, node_high), (rf_low, node_low) = (part.plates() for part in cou)
lead("TopMetal1", via(db.DBox(x_node, node.bottom, x_node + PAD, node.top), "Metal2", "TopMetal1"), node_high)
rect("TopMetal1", node_low.left, node_low.top - PAD, node_low.left + STACK, node_high.bottom + PAD)
rf = rect("Metal5", rf_low.right - STACK, rf_low.top - PAD, rf_low.right, rf_high.bottom + PAD)

# ============================================================================
# Supply and substrate ties
# ============================================================================

# VCC from the core bus to the balun collector drop on TopMetal2
core_stack = via(db.DBox(x_core, vcc.bottom, x_core + SUPPLY, vcc.top), "Metal2", "TopMetal2")
for cut in ("Via2", "Via3", "Via4", "TopVia1", "TopVia2"):
    sheet.record_via(f"vcc_stack_{cut.lower()}", cut, core_stack, f"{STACK_CURRENT}+{LOAD_CURRENT}")
x = core_stack.right + 0.5
sheet.record_wire("vcc_bus", "Metal2", x, vcc.bottom - 0.3, x, vcc.top + 0.3, LOAD_CURRENT)
sheet.record_wire("vee_bus", "Metal2", 0.5, vee.bottom - 0.3, 0.5, vee.top + 0.3, "i_vee_ma")
riser = rect("TopMetal2", core_stack.left, core_stack.bottom, core_stack.right, rcef_stack.top)
rect("TopMetal2", core_stack.left, rcef_stack.top - SUPPLY, rcef_stack.right, rcef_stack.top)
y = (core_stack.top + rcef_stack.top - SUPPLY) / 2
sheet.record_wire("vcc_riser", "TopMetal2", riser.left - 0.3, y, riser.right + 0.3, y,
                  f"{STACK_CURRENT}+{LOAD_CURRENT}")

# ptap1 ties every 20 um along the VEE bus
x = 2.0
while x + TIE.dbbox().width() < vee.right:
    Part(sheet, TIE, x, vee.center().y - TIE.dbbox().height() / 2)
    x += 20.0

# ============================================================================
# Ports
# ============================================================================

for name, layer, box in (
        ("VCC",  "Metal2",    core_stack),
        ("VEE",  "Metal1",    db.DBox(0.0, vee.bottom, 1.0, vee.top)),
        ("IFP",  "Metal2",    db.DBox(0.0, ifp.bottom, 1.0, ifp.top)),
        ("IFM",  "Metal2",    db.DBox(0.0, ifm.bottom, 1.0, ifm.top)),
        ("VB",   "Metal1",    vb),
        ("LOP",  "Metal2",    db.DBox(0.0, lop.bottom, 1.0, lop.top)),
        ("VLOB", "Metal1",    vlob),
        ("VEF",  "Metal1",    feeds["VEF"]),
        ("VCE",  "Metal1",    feeds["VCE"]),
        ("RF",   "Metal5",    rf)):
    label(name, layer, box)

# ============================================================================
# Output
# ============================================================================

sheet.write(args.out, args.png)
