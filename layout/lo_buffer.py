#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lo_buffer.py    layout of the LO termination and CE buffer
# ----------------------------------------------------------------------------

import argparse
from pathlib import Path

import klayout.db as db

from place import COLLECTOR, PAD, SPACE, Part, Rows, Sheet, Unit

parser = argparse.ArgumentParser(description="Draw the lo_buffer cell.")
parser.add_argument("--out", type=Path, required=True, help="GDS to write")
parser.add_argument("--png", type=Path, help="also render a picture here")
args = parser.parse_args()

# ============================================================================
# Device sizes
# ============================================================================

# PCell devices of cells/lo_buffer.sp, w and l in um
SIZES = {
    # instance   model     w       l
    "xrt1":    ("rsil",    5.0,   26.6),
    "xrt2":    ("rsil",    5.0,    6.57),
    "xcin":    ("cmim",   36.5,   36.5),
    "xrb":     ("rppd",    1.0,    7.4),
    "xrue":    ("rppd",   10.0,    0.88),
    "xrbe":    ("rppd",    7.0,    3.77),
    "xcbe1":   ("cmim",   57.7,   57.7),
    "xcbe2":   ("cmim",   57.7,   57.7),
    "xrc":     ("rppd",    7.0,    4.71),
    "xcout":   ("cmim",   36.5,   36.5),
}
UNITS = 4

# ============================================================================
# Wire widths
# ============================================================================

SIGNAL    = 1.2     # LB and VLO
SUPPLY    = 4.0     # VCC and LC at 5.7 mA, Metal2
EMITTER   = 4.0     # EB at 5.7 mA, Metal3
RETURN    = 4.5     # VEELO at 5.7 mA, Metal2
TIES      = 2.4     # VEE, substrate ties only
LEAD      = 6.0     # capacitor plate leads

# Every width carries its ff_hot current at no more than 0.8 of the kit's
# limit: 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5.

# ============================================================================
# Drawing helpers
# ============================================================================

sheet = Sheet("lo_buffer")
rect, via, strap, land, lead, label = sheet.rect, sheet.via, sheet.strap, sheet.land, sheet.lead, sheet.label
record_wire, record_via = sheet.record_wire, sheet.record_via
NPN, TIE = sheet.npn, sheet.tie


def device(instance):
    return sheet.device(*SIZES[instance])


def across(box):
    """Horizontal cut through the middle of a vertical wire."""
    y = box.center().y
    return box.left - 0.1, y, box.right + 0.1, y


def along(box, x):
    """Vertical cut through a horizontal bus at x."""
    return x, box.bottom - 0.1, x, box.top + 0.1


# ============================================================================
# Cells and floor plan
# ============================================================================

npn = NPN.dbbox()
rsil = device("xrt1").dbbox()
small_cap = device("xcin").dbbox()
big_cap = device("xcbe1").dbbox()
feed = device("xrb").dbbox()
pitch = npn.width() + 2 * SPACE

# Termination, input capacitor, LB stack and base feed, units, LC stack,
# output capacitor and LOP pad, left to right
x_cin = rsil.width() + 2 * SPACE
x_lb = x_cin + small_cap.width() + 2 * SPACE
x_feed = x_lb + PAD + 2 * SPACE
x_units = x_feed + feed.width() + 2 * SPACE
x_units_right = x_units + UNITS * pitch - 2 * SPACE
x_middle = (x_units + x_units_right) / 2
x_lc = x_units_right + 2 * SPACE
x_cout = x_lc + PAD + 2 * SPACE
x_lop = x_cout + small_cap.width() + 2 * SPACE

# Bypass capacitors meet under the middle of the units
x_cbe = [x_middle - SPACE - big_cap.width(), x_middle + SPACE]
x_right = max(x_lop + PAD, x_cbe[1] + big_cap.width())

# ============================================================================
# Rows
# ============================================================================

rows = Rows(sheet, 0.0)
cbe_bottom = rows.row(big_cap.height())
vee = rows.bus("Metal1", TIES, 0.0, x_right)
veelo = rows.bus("Metal2", RETURN, 0.0, x_right)
tier = rows.y

# Emitter network under the middle of the units: xrbe on VEELO, the EB2
# joint, then xrue up to the emitter strap
rbe = Part(sheet, device("xrbe"), x_middle - device("xrbe").dbbox().width() / 2, tier)
rbe_lower, rbe_upper = rbe.ends()
ue_cell = device("xrue")
ue_lower_pin = sheet.shapes(ue_cell, "Metal1.pin")[0]
ue_y = rbe_upper.bottom + PAD - (ue_lower_pin.top - ue_cell.dbbox().bottom)
rue = Part(sheet, ue_cell, x_middle - ue_cell.dbbox().width() / 2, ue_y)
rue_lower, rue_upper = rue.ends()

rows.y = rue.box.top + SPACE
eb = rows.bus("Metal3", EMITTER, x_units, x_units_right)
lb = rows.bus("Metal2", SIGNAL, x_lb, x_units_right)
unit_bottom = rows.row(npn.height())
lc = rows.bus("Metal2", SUPPLY, x_units, x_lc + PAD)
rc_bottom = rows.row(device("xrc").dbbox().height())

# ============================================================================
# Termination
# ============================================================================

# xrt2 stands on VEELO with xrt1 above it. The LOT joint between them feeds
# the input capacitor's top plate.
rt2 = Part(sheet, device("xrt2"), 0.0, tier)
rt2_lower, rt2_upper = rt2.ends()
rt1_cell = device("xrt1")
rt1_lower_pin = sheet.shapes(rt1_cell, "Metal1.pin")[0]
rt1 = Part(sheet, rt1_cell, 0.0, rt2_upper.bottom + PAD - (rt1_lower_pin.top - rt1_cell.dbbox().bottom))
rt1_lower, rt1_upper = rt1.ends()

via(db.DBox(rt2_lower.left, veelo.bottom, rt2_lower.right, rt2_lower.top), "Metal1", "Metal2")
lot = via(db.DBox(rt2_upper.left, rt2_upper.bottom, rt2_upper.right, rt1_lower.top), "Metal1", "TopMetal1")
lo = via(db.DBox(0.0, rt1_upper.bottom, rt1_upper.right, rt1_upper.bottom + PAD), "Metal1", "Metal2")

# VCC runs over the whole cell, clear of the LO pad
rows.y = max(rows.y, lo.top + SPACE)
vcc = rows.bus("Metal2", SUPPLY, 0.0, x_right)
top = vcc.top

# ============================================================================
# Input coupling and base feed
# ============================================================================

cin = Part(sheet, device("xcin"), x_cin, tier)
bottom, plate = cin.plates()
lead("TopMetal1", lot, plate)
lb_stack = via(db.DBox(x_lb, lb.bottom - 0.4, x_lb + PAD, lb.top + 0.4), "Metal2", "Metal5")
lead("Metal5", lb_stack, bottom)

lower, upper = Part(sheet, device("xrb"), x_feed, lb.top + SPACE).ends()
land(strap("Metal1", lower, lb.center().y, lower.width()), lb, "Metal1", "Metal2")
vlo = rect("Metal1", upper.left, upper.bottom, upper.right, top)

# ============================================================================
# CE units
# ============================================================================

for k in range(UNITS):
    unit = Unit(sheet, x_units + k * pitch, unit_bottom)
    landing = land(strap("Metal1", unit.collector, lc.center().y, COLLECTOR), lc, "Metal1", "Metal2")
    land(strap("Metal1", unit.base, lb.center().y), lb, "Metal1", "Metal2")
    unit.strap_emitter(eb)
    unit.record(f"q{k + 1}", landing, eb, "i_xbuf_lc_unit_ma")

# ============================================================================
# Emitter network
# ============================================================================

eb_pad = via(db.DBox(rue_upper.left, rue_upper.bottom, rue_upper.right, eb.top), "Metal1", "Metal3")
eb2 = via(db.DBox(rue_lower.left, rbe_upper.bottom, rue_lower.right, rue_lower.top), "Metal1", "TopMetal1")
veelo_pad = via(db.DBox(rbe_lower.left, veelo.bottom, rbe_lower.right, rbe_lower.top), "Metal1", "Metal2")

# Bypass capacitors, top plates joined over their gap and up to EB2
cbe = [Part(sheet, device(name), x, cbe_bottom) for name, x in zip(("xcbe1", "xcbe2"), x_cbe)]
plate = cbe[0].plates()[1]
rect("TopMetal1", x_middle - LEAD, plate.top - PAD, x_middle + LEAD, eb2.top)

# Bottom plates up to VEELO at their outer sides
for part, outwards in zip(cbe, (-1, 1)):
    plate = part.plates()[0]
    x = plate.left + PAD if outwards < 0 else plate.right - PAD - LEAD
    rect("Metal5", x, plate.top - PAD, x + LEAD, veelo.top)
    via(db.DBox(x, veelo.bottom, x + LEAD, veelo.top), "Metal2", "Metal5")

# ============================================================================
# Collector load and output coupling
# ============================================================================

rc_cell = device("xrc")
lower, upper = Part(sheet, rc_cell, x_middle - rc_cell.dbbox().width() / 2, rc_bottom).ends()
# The lower pad stops at the edge of the LC bus. Inside the bus its cuts
# would sit off the pitch of the middle collectors' landing cuts.
lc_pad = via(db.DBox(lower.left, lc.top, lower.right, lower.top), "Metal1", "Metal2")
vcc_pad = via(db.DBox(upper.left, upper.bottom, upper.right, vcc.top), "Metal1", "Metal2")

cout = Part(sheet, device("xcout"), x_cout, tier)
bottom, plate = cout.plates()
lc_stack = via(db.DBox(x_lc, lc.bottom - 0.4, x_lc + PAD, lc.top + 0.4), "Metal2", "TopMetal1")
lead("TopMetal1", lc_stack, plate)
y = bottom.center().y
lop = via(db.DBox(x_right - PAD, y - PAD / 2, x_right, y + PAD / 2), "Metal2", "Metal5")
lead("Metal5", lop, bottom)

# ============================================================================
# Substrate ties
# ============================================================================

# Every tie is on VEE, never VEELO, because the extraction shorts two grounds
# that both tap the substrate.
x = 2.0
while x + TIE.dbbox().width() < vee.right:
    Part(sheet, TIE, x, vee.center().y - TIE.dbbox().height() / 2)
    x += 20.0

# ============================================================================
# Current-density record
# ============================================================================

x_left = (rt2_lower.right + veelo_pad.left) / 2
x_first = x_units + pitch - SPACE

record_wire("vcc_left", "Metal2", *along(vcc, (lo.right + vcc_pad.left) / 2), "i_xbuf_lc__vcc_ma")
record_wire("vcc_right", "Metal2", *along(vcc, (vcc_pad.right + x_right) / 2), "i_xbuf_lc__vcc_ma")
record_wire("vcc_pad", "Metal2", *across(vcc_pad), "i_xbuf_lc__vcc_ma")
record_via("vcc_pad_via1", "Via1", vcc_pad, "i_xbuf_lc__vcc_ma")
record_wire("lc_pad", "Metal2", *across(lc_pad), "i_xbuf_lc__vcc_ma")
record_via("lc_pad_via1", "Via1", lc_pad, "i_xbuf_lc__vcc_ma")
record_wire("lc_bus", "Metal2", *along(lc, x_first), "i_xbuf_lc__vcc_ma")
record_wire("eb_bus", "Metal3", *along(eb, x_first), "i_xbuf_eb__eb2_ma")
record_via("eb_pad_via1", "Via1", eb_pad, "i_xbuf_eb__eb2_ma")
record_via("eb_pad_via2", "Via2", eb_pad, "i_xbuf_eb__eb2_ma")
record_wire("eb2_joint", "Metal1", *across(eb2), "i_xbuf_eb2__veelo_ma")
record_wire("veelo_pad", "Metal2", *across(veelo_pad), "i_xbuf_eb2__veelo_ma")
record_via("veelo_pad_via1", "Via1", veelo_pad, "i_xbuf_eb2__veelo_ma")
record_wire("veelo_left", "Metal2", *along(veelo, x_left), "i_veelo_ma")
record_wire("veelo_right", "Metal2", *along(veelo, (veelo_pad.right + x_right) / 2), "i_veelo_ma")

# ============================================================================
# Ports
# ============================================================================

edge = 1.0
for name, layer, box in (
        ("VCC",   "Metal2",  db.DBox(0.0, vcc.bottom, edge, vcc.top)),
        ("VCC",   "Metal2",  db.DBox(x_right - edge, vcc.bottom, x_right, vcc.top)),
        ("VEE",   "Metal1",  db.DBox(0.0, vee.bottom, edge, vee.top)),
        ("VEE",   "Metal1",  db.DBox(x_right - edge, vee.bottom, x_right, vee.top)),
        ("VEELO", "Metal2",  db.DBox(0.0, veelo.bottom, edge, veelo.top)),
        ("VEELO", "Metal2",  db.DBox(x_right - edge, veelo.bottom, x_right, veelo.top)),
        ("LO",    "Metal2",  db.DBox(0.0, lo.bottom, edge, lo.top)),
        ("VLO",   "Metal1",  db.DBox(vlo.left, top - edge, vlo.right, top)),
        ("LOP",   "Metal2",  db.DBox(x_right - edge, lop.bottom, x_right, lop.top))):
    label(name, layer, box)

# ============================================================================
# Output
# ============================================================================

sheet.write(args.out, args.png)
