# ----------------------------------------------------------------------------
# place.py    placement helpers shared by the layout scripts
# ----------------------------------------------------------------------------

import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

# The kit's PCell library writes its preprocessed modules under fixed names
# in the temporary folder and deletes them, so two layout runs at once (the
# sign-off builds its faults in parallel) race on them. Each run takes a
# folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="layout_pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
sys.path += [str(KIT / "libs.tech/klayout/python"),
             str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# ============================================================================
# Layers and rules
# ============================================================================

LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# Cut between each metal and the next: size, space, lower and upper enclosure.
# Arrays keep the 0.29 um space of large arrays and the 0.05 um endcap all round.
CUTS = [
    ("Via1",     0.19,  0.29,  0.05,  0.05),
    ("Via2",     0.19,  0.29,  0.05,  0.05),
    ("Via3",     0.19,  0.29,  0.05,  0.05),
    ("Via4",     0.19,  0.29,  0.05,  0.05),
    ("TopVia1",  0.42,  0.42,  0.10,  0.42),
    ("TopVia2",  0.90,  1.06,  0.50,  0.50),
]

GRID      = 0.005
SPACE     = 0.8     # between own wires, buses and device boxes
STRAP     = 1.6     # strap on one npn13G2 unit
COLLECTOR = 2.0     # Metal1 collector strap of a unit at up to 1.6 mA
PAD       = 3.0     # via stack at the end of a bus
END       = 0.6     # landing metal beyond a resistor end

# Per-layer current-density limits of the SG13G2 Process Specification
# (section 2.15, 11 years at 105 C), mA per um of width or per cut
LIMITS = {
    "Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
    "TopMetal1": 15.0, "TopMetal2": 16.0,
    "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0,
}


def snap(value):
    return round(value / GRID) * GRID


# ============================================================================
# Sheet
# ============================================================================

class Sheet:
    """One flat cell drawn from kit cells, PCells and straight wires."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.lib = db.Library.library_by_name("SG13_dev")
        self.straps = []

        kit = db.Layout()
        kit.read(str(KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
        self.npn = self.layout.create_cell("npn13G2")
        self.npn.copy_tree(kit.cell("npn13G2"))
        self.tie = self.pcell("ptap1", {"w": "2u", "l": "2u"})

    # Shapes
    def rect(self, layer, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(box)
        return box

    def via(self, box, lower, upper):
        """Metal on every level from lower to upper over box, with cut arrays."""
        low, high = METALS.index(lower), METALS.index(upper)
        for metal in METALS[low:high + 1]:
            self.rect(metal, box.left, box.bottom, box.right, box.top)
        for cut, size, space, *enclosure in CUTS[low:high]:
            inner = box.enlarged(-max(enclosure), -max(enclosure))
            if inner.width() < size or inner.height() < size:
                raise ValueError(f"no room for {cut} in {box}")
            pitch = size + space
            count_x = int((inner.width() - size) / pitch + 1e-6) + 1
            count_y = int((inner.height() - size) / pitch + 1e-6) + 1
            x0 = snap(inner.center().x - (count_x * pitch - space) / 2)
            y0 = snap(inner.center().y - (count_y * pitch - space) / 2)
            for i in range(count_x):
                for j in range(count_y):
                    self.rect(cut, x0 + i * pitch, y0 + j * pitch,
                              x0 + i * pitch + size, y0 + j * pitch + size)
        return box

    def strap(self, layer, pin, y, width=STRAP):
        """Vertical wire from a pin to height y."""
        x = pin.center().x
        return self.rect(layer, x - width / 2, min(pin.bottom, y), x + width / 2, max(pin.top, y))

    def land(self, wire, bus, lower, upper):
        """Cuts where a vertical wire ends on a horizontal bus."""
        # Cuts stay 0.15 um off the bus centre line, where a wire from the other
        # side may end with cuts of its own.
        if wire.bottom < bus.bottom:
            box = db.DBox(wire.left, bus.bottom, wire.right, min(wire.top, bus.top) - 0.15)
        else:
            box = db.DBox(wire.left, max(wire.bottom, bus.bottom) + 0.15, wire.right, bus.top)
        return self.via(box, lower, upper)

    def lead(self, layer, pad, plate):
        """Wire from a via stack at its own height into a capacitor plate."""
        x = plate.left + PAD if pad.center().x < plate.center().x else plate.right - PAD
        y = min(max(pad.center().y, plate.bottom + PAD), plate.top - PAD)
        self.rect(layer, pad.center().x, pad.bottom, x + PAD / 2, pad.top)
        if abs(y - pad.center().y) > GRID:
            self.rect(layer, x - PAD / 2, pad.center().y, x + PAD / 2, y)

    def label(self, name, layer, box):
        number = LAYERS[layer][0]
        text = db.DText(name, db.DTrans(snap(box.center().x), snap(box.center().y)))
        self.top.shapes(self.layout.layer(number, 25)).insert(text)

    def shapes(self, cell, layer, trans=db.DTrans()):
        index = self.layout.layer(*LAYERS[layer])
        found = [item.shape().bbox().transformed(item.trans()).to_dtype(self.layout.dbu).transformed(trans)
                 for item in cell.begin_shapes_rec(index).each() if not item.shape().is_text()]
        return sorted(found, key=lambda box: (round(box.center().x, 3), box.center().y))

    # Devices
    def pcell(self, model, params):
        return self.layout.cell(self.layout.add_pcell_variant(
            self.lib, self.lib.layout().pcell_id(model), params))

    def device(self, model, width, length):
        """rppd, rsil or cmim PCell, w and l in um, rounded to the grid."""
        params = {"w": f"{snap(width):.3f}u", "l": f"{snap(length):.3f}u"}
        if model == "rppd":
            params["b"] = "0"
        return self.pcell(model, params)

    # Current-density record
    def record_wire(self, name, layer, x0, y0, x1, y1, current):
        """A cut across a wire that carries one of the em bench's currents."""
        self.straps.append((name, "wire", layer, x0, y0, x1, y1, current))

    def record_via(self, name, layer, box, current):
        """A box that holds one cut array carrying one of the em bench's currents."""
        self.straps.append((name, "via", layer, box.left, box.bottom, box.right, box.top, current))

    # Output
    def write(self, out, png=None, size=(900, 540)):
        """Flatten, move the origin to the lower left corner and write GDS."""
        self.top.flatten(True)
        box = self.top.bbox()
        self.top.transform(db.Trans(-box.left, -box.bottom))
        shift = db.DVector(-box.left * self.layout.dbu, -box.bottom * self.layout.dbu)
        out.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(str(out), options)
        print(f"{out}: {self.top.dbbox().width():.1f} um x {self.top.dbbox().height():.1f} um")
        self._write_straps(out.with_suffix(".straps.csv"), shift)
        if png:
            render(out, png, size)

    def _write_straps(self, path, shift):
        # Generated beside the GDS by the layout script, in the written
        # coordinates
        lines = ["name,kind,layer,x0,y0,x1,y1,current"]
        for name, kind, layer, x0, y0, x1, y1, current in self.straps:
            lines.append(f"{name},{kind},{layer},{x0 + shift.x:.3f},{y0 + shift.y:.3f},"
                         f"{x1 + shift.x:.3f},{y1 + shift.y:.3f},{current}")
        path.write_text("\n".join(lines) + "\n")


def render(gds, png, size=(900, 540)):
    """Picture without the kit's text, substrate and thermal marker layers."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(KIT / "libs.tech/klayout/tech/sg13g2.lyp"))
    for layer in view.each_layer():
        if layer.source_layer in (40, 51, 52, 63):
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), *size)


# ============================================================================
# Placed cells
# ============================================================================

class Part:
    """A cell placed with the lower left corner of its box at (x, y)."""

    def __init__(self, sheet, cell, x, y, rotation=0):
        box = cell.dbbox().transformed(db.DTrans(rotation, False, 0, 0))
        self.sheet = sheet
        self.trans = db.DTrans(rotation, False, snap(x - box.left), snap(y - box.bottom))
        self.cell = cell
        self.box = cell.dbbox().transformed(self.trans)
        sheet.top.insert(db.DCellInstArray(cell.cell_index(), self.trans))

    def shapes(self, layer):
        return self.sheet.shapes(self.cell, layer, self.trans)

    def ends(self):
        """Resistor ends, lower or left first."""
        return self.shapes("Metal1.pin")

    def plates(self):
        """Capacitor plates, bottom (Metal5) and top (TopMetal1)."""
        return self.shapes("Metal5")[0], self.shapes("TopMetal1")[0]


class Unit(Part):
    """One npn13G2 with its collector, base and emitter pins."""

    def __init__(self, sheet, x, y):
        super().__init__(sheet, sheet.npn, x, y)
        self.base, self.collector = self.shapes("Metal1.pin")
        self.emitter = self.shapes("Metal2.pin")[0]

    def strap_emitter(self, bus, width=STRAP):
        """Metal3 strap from the emitter down to a bus."""
        x = self.emitter.center().x
        self.emitter_cuts = self.sheet.via(
            db.DBox(x - width / 2, self.emitter.bottom, x + width / 2, self.emitter.top), "Metal2", "Metal3")
        return self.sheet.rect("Metal3", x - width / 2, self.emitter.top, x + width / 2, bus.center().y)

    def record(self, name, landing, emitter_bus, current):
        """Collector strap above the unit and its landing cuts, emitter cuts and strap below it."""
        sheet = self.sheet
        y = (self.collector.top + landing.bottom) / 2
        sheet.record_wire(f"{name}_collector", "Metal1", self.collector.left - 0.3, y,
                          self.collector.right + 0.3, y, current)
        sheet.record_via(f"{name}_collector_via1", "Via1", landing, current)
        sheet.record_via(f"{name}_emitter_via2", "Via2", self.emitter_cuts, current)
        y = (self.emitter.bottom + emitter_bus.top) / 2
        sheet.record_wire(f"{name}_emitter", "Metal3", self.emitter.left - 0.3, y,
                          self.emitter.right + 0.3, y, current)


class Rows:
    """Buses and device rows laid upwards."""

    def __init__(self, sheet, y):
        self.sheet = sheet
        self.y = y

    def bus(self, layer, width, x0, x1):
        box = self.sheet.rect(layer, x0, self.y, x1, self.y + width)
        self.y += width + SPACE
        return box

    def row(self, height):
        bottom = self.y
        self.y += height + SPACE
        return bottom
