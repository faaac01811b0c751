# Drawing primitives that every block script in layout/ imports: shapes, cut arrays,
# vias, labels, the kit's PCells and fixed cells, and the contacts that a MOS PCell
# leaves out (gate heads and straps, wide source and drain strips).
import atexit
import os
import shutil
import sys
import tempfile

import klayout.db as db

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
sys.path[:0] = [KIT + "/libs.tech/klayout/python", KIT + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]

# The kit's PCell library writes its preprocessed modules under one fixed name in the temp
# folder and removes them; two drawings at once (signoff builds its faults side by side)
# removed each other's file. Each drawing gets a temp folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="vildualref_layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, ignore_errors=True)
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25),
          "TopMetal1": (126, 25)}
# cut size and pitch; TopVia1 is 0.42 um at 0.84 um
CUTS = {"Cont": (0.16, 0.36), "Via1": (0.19, 0.48), "Via2": (0.19, 0.48), "Via3": (0.19, 0.48),
        "Via4": (0.19, 0.48), "TopVia1": (0.42, 0.84)}
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}
ABOVE = {"Metal1": "Metal2", "Metal2": "Metal3", "Metal3": "Metal4", "Metal4": "Metal5", "Metal5": "TopMetal1"}
# enclosure of a via's cuts by the metals on both sides
ENCLOSURE = {"Metal1": 0.06, "Metal2": 0.06, "Metal3": 0.06, "Metal4": 0.06, "Metal5": 0.42}

# MOS PCells (pmosHV, nmosHV): fingers at l + 0.38 um, the diffusion 0.3 um past the
# last gate, source and drain strips 0.3 um wide from each finger's start
STRIP = 0.3
GAP = 0.38


class Mos:
    """A placed pmosHV or nmosHV: where its strips and gates are."""

    def __init__(self, x, y, width, length, fingers):
        self.x, self.y, self.width, self.length, self.fingers = x, y, width, length, fingers
        self.pitch = length + GAP
        self.right = x + self.pitch * fingers + STRIP
        self.top = y + width

    def strip(self, k):
        """Left edge of source/drain strip k, 0 to fingers."""
        return self.x + self.pitch * k

    def gate(self, j):
        """Left edge of gate finger j, 0 to fingers - 1."""
        return self.x + self.pitch * j + GAP - 0.04


class Drawing:
    """One top cell and its layout, the shapes in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self.kit = None

    def rect(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cuts(self, name, x1, y1, x2, y2):
        """An array of cuts centred in the box."""
        size, pitch = CUTS[name]
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        left = round(((x1 + x2) - (nx - 1) * pitch - size) / 2, 3)
        bottom = round(((y1 + y2) - (ny - 1) * pitch - size) / 2, 3)
        for i in range(nx):
            for j in range(ny):
                x, y = left + i * pitch, bottom + j * pitch
                self.rect(name, x, y, x + size, y + size)

    def via(self, lower, x1, y1, x2, y2, upper=None):
        """Cuts from one metal up to the next (or to upper) over the box, each metal covering it."""
        while True:
            above = ABOVE[lower]
            inset = ENCLOSURE[lower]
            self.rect(lower, x1, y1, x2, y2)
            self.rect(above, x1, y1, x2, y2)
            self.cuts(VIAS[lower], x1 + inset, y1 + inset, x2 - inset, y2 - inset)
            if upper in (None, above):
                return
            lower = above

    def label(self, metal, text, x, y):
        self.top.shapes(self.layout.layer(*LABELS[metal])).insert(db.DText(text, db.DTrans(x, y)))

    def place(self, cell, x, y, rotation=0, mirror=False):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, mirror, x, y)))

    def pcell(self, name, **params):
        return self.layout.create_cell(name, "SG13_dev",
                                       {key: value if isinstance(value, int) else str(value) for key, value in params.items()})

    def kit_cell(self, name):
        """A copy of one of the kit's fixed cells (npn13G2 passes the DRC deck, its generator's does not)."""
        if self.kit is None:
            self.kit = db.Layout()
            self.kit.read(KIT + "/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
        cell = self.layout.cell(name)
        if cell is None:
            cell = self.layout.create_cell(name)
            cell.copy_tree(self.kit.cell(name))
        return cell

    def tap(self, kind, x, y, length, height):
        """A substrate (ptap1) or well (ntap1) tie, length along x."""
        self.place(self.pcell(kind, w=f"{length:.3f}u", l=f"{height:.2f}u"), x, y)

    def mos(self, kind, x, y, width, length, fingers):
        """A pmosHV or nmosHV of `fingers` fingers, each `width` wide; the thick-oxide
        marker is grown to cover gate heads up to 1.1 um beyond the diffusion."""
        self.place(self.pcell(kind, w=f"{width * fingers:g}u", l=f"{length:g}u", ng=fingers), x, y)
        device = Mos(x, y, width, length, fingers)
        self.rect("ThickGateOx", x - 0.62, y - 1.4, device.right + 0.62, device.top + 1.4)
        return device

    def strips(self, device, ks, y1=None, y2=None):
        """Widens source/drain strips ks to 0.26 um of Metal1, from y1 to y2 (default: the diffusion)."""
        y1 = device.y if y1 is None else y1
        y2 = device.top if y2 is None else y2
        for k in ks:
            x = device.strip(k)
            self.rect("Metal1", x + 0.02, y1, x + 0.28, y2)

    def gate_strap(self, device, js, side):
        """Poly heads on gate fingers js at the top (side 1) or bottom (side -1), contacted,
        joined by a Metal1 strap 0.05 um beyond the end contacts; returns the strap's box."""
        base = device.top if side > 0 else device.y
        y_head = (base + 0.18, base + 1.1) if side > 0 else (base - 1.1, base - 0.18)
        y_cut = (base + 0.58, base + 0.95) if side > 0 else (base - 0.95, base - 0.58)
        for j in js:
            x = device.gate(j)
            self.rect("GatPoly", x, y_head[0], x + device.length, y_head[1])
            self.cuts("Cont", x + 0.2, y_cut[0], x + device.length - 0.2, y_cut[1])
        box = (device.gate(min(js)) + 0.15, base + 0.45 if side > 0 else base - 0.95,
               device.gate(max(js)) + device.length - 0.15, base + 0.95 if side > 0 else base - 0.45)
        self.rect("Metal1", *box)
        return box

    def mos_pieces(self, kind, x0, y0, width, length, pieces, gap, tie="AVSS", drop=2.8):
        """Devices side by side, gap apart, one a piece. A piece lists the nets of its strips,
        with a finger between each pair. Every strip gets 0.26 um of Metal1 over the
        diffusion, and the tie net's strips run on down by drop. Returns the strips as
        (x, net), each piece's left edge and the row's right edge."""
        pitch = length + GAP
        strips, starts, x = [], [], x0
        for piece in pieces:
            fingers = len(piece) - 1
            self.place(self.pcell(kind, w=f"{width * fingers:g}u", l=f"{length:g}u", ng=fingers), x, y0)
            starts.append(x)
            strips += [(x + pitch * k, net) for k, net in enumerate(piece)]
            x += pitch * fingers + STRIP + gap
        for left, net in strips:
            self.rect("Metal1", left + 0.02, y0 - drop if net == tie else y0, left + 0.28, y0 + width)
        return strips, starts, x - gap

    def tied_gate(self, x, y0, length):
        """A bottom gate head on the finger right of strip x, contacted and tied to that strip."""
        self.rect("GatPoly", x + 0.34, y0 - 1.1, x + 0.34 + length, y0 - 0.18)
        self.cuts("Cont", x + 0.64, y0 - 0.95, x + 0.04 + length, y0 - 0.43)
        self.rect("Metal1", x + 0.02, y0 - 1.0, x + length + GAP + 0.28, y0 - 0.38)

    def joined_gates(self, first, last, top):
        """One poly strap over the gates between strips first and last, contacted along its
        length and taken up to Metal2."""
        x1, x2 = first + 0.34, last - 0.04
        self.rect("GatPoly", x1, top + 0.18, x2, top + 1.1)
        self.cuts("Cont", x1 + 0.2, top + 0.5, x2 - 0.2, top + 0.9)
        self.via("Metal1", first + 0.02, top + 0.45, last + 0.28, top + 0.95)

    def pad_stub(self, x, pad_bottom, pad_top, y):
        """Metal1 from a resistor unit's end pad to height y: from the top pad if y lies above
        the unit, else from the bottom one."""
        above = y > (pad_bottom + pad_top) / 2
        self.rect("Metal1", x - 0.2, pad_top - 0.1 if above else pad_bottom + 0.1, x + 0.2, y)

    def pad_to_track(self, x, pad_bottom, pad_top, y):
        """A pad stub and a via onto a 0.5 um Metal2 track whose lower edge is at y."""
        above = y > (pad_bottom + pad_top) / 2
        self.pad_stub(x, pad_bottom, pad_top, y + 0.5 if above else y)
        self.via("Metal1", x - 0.2, y, x + 0.2, y + 0.5)

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
