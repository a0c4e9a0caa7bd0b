# ----------------------------------------------------------------------------
# wl_driver.py         word-line driver slice generator
# ----------------------------------------------------------------------------
"""rfs_wl_driver_1: WWL = WPA & WPB, RWL = RPA & RPB, RWLB = !RWL, one row with rail ties."""
from __future__ import annotations

import math

from ..layout import Slice, Strip, bit_frame, rail_ties
from ..template import Template

NAME = "rfs_wl_driver_1"
CLASS = "CORE"
PINS = {
    "WPA": ("INPUT", "SIGNAL"), "WPB": ("INPUT", "SIGNAL"),
    "RPA": ("INPUT", "SIGNAL"), "RPB": ("INPUT", "SIGNAL"),
    "WWL": ("OUTPUT", "SIGNAL"), "RWL": ("OUTPUT", "SIGNAL"), "RWLB": ("OUTPUT", "SIGNAL"),
    "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"),
}

# Metal3 tracks where a tiler lands each input (um from the row's bottom). They lie
# between the word-line tracks, which this slice keeps for its outputs.
INPUT_TRACKS = {"WPA": 0.84, "WPB": 1.68, "RPA": 2.10, "RPB": 2.94}

# Every strip has four fingers of one size.
SIZES = {"n_w": 0.72, "p_w": 1.20, "l": 0.13}

# Rows of the floorplan (um from the row's bottom)
PLAN = {
    "n_bottom": 0.48,       # pSD.j: NMOS gate 0.30 above the VSS tie's pSD
    "p_top": 3.30,          # pSD.i: the device's pSD stays inside the row's band
    "lower_y": 1.455,       # band track: Cnt.e and M1.b above the NMOS
    "upper_y": 1.845,       # band track: Cnt.e and M1.b below the PMOS
    "p_out_y": 2.90,        # NAND output: Via1 on its PMOS drains, Metal2 onwards
    "first_x": 0.48,        # first contact column, on the Metal2 pitch
    "strip_gap": 0.51,      # contact column to contact column across two strips (Act.b)
    "edge_x": 0.26,         # last column to the right edge: PMOS pSD and NWell within the kit's
}

GRID = 0.005
PAD_H = 0.21                # Metal1 band wire that holds a Via1
HEAD = 0.15                 # half a poly contact head (Cnt.a/2 + Cnt.d)
POLY_EXT = 0.18             # Gat.c: the generator's end cap
M2_MIN_LEN = 0.72           # M2.d at 0.20 um width
M2_CLEAR = 0.41             # Metal2 centre to centre: 0.20 wide, M2.b 0.21


def _snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 3)


def _m2(sl, x, y0, y1):
    """A vertical Metal2 wire through two via centres, lengthened for M2.d."""
    lo, hi = min(y0, y1) - 0.145, max(y0, y1) + 0.145
    if hi - lo < M2_MIN_LEN:
        hi = lo + M2_MIN_LEN
    sl.box("Metal2", x - 0.10, _snap(lo), x + 0.10, _snap(hi))


def _grid_in(lo: float, hi: float, pitch: float) -> float:
    """The Metal2 pitch point nearest the middle of [lo, hi]."""
    k = round((lo + hi) / 2 / pitch)
    x = round(k * pitch, 3)
    if not lo - 1e-9 <= x <= hi + 1e-9:
        x = round(math.ceil(lo / pitch - 1e-9) * pitch, 3)
    assert lo - 1e-9 <= x <= hi + 1e-9, (lo, hi)
    return x


class Stage:
    """An NMOS strip under a PMOS strip on the same contact columns, four gates each,
    the gates joined through the band between them."""

    def __init__(self, sl: Slice, x: float):
        s, p = SIZES, PLAN
        l = s["l"]
        self.sl = sl
        self.n = Strip(sl, "sg13_lv_nmos", s["n_w"], p["n_bottom"], x, [l] * 4)
        self.p = Strip(sl, "sg13_lv_pmos", s["p_w"], round(p["p_top"] - s["p_w"], 3), x, [l] * 4)
        assert self.n.contacts == self.p.contacts
        self.c = self.n.contacts
        self.g = self.n.gates
        for g in self.g:
            sl.box("GatPoly", g - l / 2, self.n.y1 + POLY_EXT - 0.01, g + l / 2,
                   self.p.y0 - POLY_EXT + 0.01)

    def poly_block(self, x0: float, x1: float, y: float) -> None:
        """Poly as tall as a contact head, so that head and gates leave no notch."""
        self.sl.box("GatPoly", x0, y - HEAD, x1, y + HEAD)

    def to_vss(self, cols) -> None:
        vss = self.sl.tpl.get("rails", "vss_um")
        for k in cols:
            x = self.c[k]
            self.sl.box("Metal1", x - 0.13, vss[1] - 0.01, x + 0.13, self.n.m1[0] + 0.01)

    def to_vdd(self, cols) -> None:
        vdd = self.sl.tpl.get("rails", "vdd_um")
        for k in cols:
            x = self.c[k]
            self.sl.box("Metal1", x - 0.13, self.p.m1[1] - 0.01, x + 0.13, vdd[0] + 0.01)

    def band_wire(self, x0: float, x1: float, y: float) -> None:
        self.sl.box("Metal1", x0, y - PAD_H / 2, x1, y + PAD_H / 2)

    @property
    def right(self) -> float:
        return self.c[-1]


class Nand2(Stage):
    """Two series stacks in parallel: NMOS VSS|a|m|b|Y|b|m|a|VSS, PMOS VDD|a|Y|b|VDD|b|Y|a|VDD.
    Input a on the outer gates (contacted at both ends on the upper track), input b on the
    inner pair (one head between them on the lower track). Y leaves on Metal2."""

    def __init__(self, sl: Slice, x: float):
        super().__init__(sl, x)
        c, g, l = self.c, self.g, SIZES["l"]
        y_lo, y_up = PLAN["lower_y"], PLAN["upper_y"]

        # input b: inner gates, head on the middle column
        self.poly_block(g[1] - l / 2, g[2] + l / 2, y_lo)
        sl.poly_contact(c[2], y_lo)
        # input a: outer gates, heads on the end columns, joined on Metal1
        self.poly_block(c[0] - HEAD, g[0] + l / 2, y_up)
        self.poly_block(g[3] - l / 2, c[4] + HEAD, y_up)
        sl.poly_contact(c[0], y_up)
        sl.poly_contact(c[4], y_up)
        self.band_wire(c[0] - 0.145, c[4] + 0.145, y_up)

        # rails
        self.to_vss((0, 4))
        self.to_vdd((0, 2, 4))

        # output: NMOS middle drain and both PMOS drains on Metal2
        y_p = PLAN["p_out_y"]
        sl.via("Metal1", "Metal2", c[2], self.n.mid, lower_dir="v")
        for k in (1, 3):
            sl.via("Metal1", "Metal2", c[k], y_p, lower_dir="v")
        _m2(sl, c[2], self.n.mid, y_p)
        self.y_out = y_p

    def input_a(self, name: str, x_min: float) -> None:
        """Input a: Via1 on the upper track's wire, Metal2 to its landing track."""
        sl, c = self.sl, self.c
        pitch = sl.tpl.get("bitlines", "pitch_um")
        x = _grid_in(max(x_min, c[0] - 0.56), c[0] + 0.10, pitch)
        if x - 0.145 < c[0] - 0.145:
            self.band_wire(x - 0.145, c[0], PLAN["upper_y"])
        self._pin(name, x, PLAN["upper_y"])

    def input_b(self, name: str) -> None:
        """Input b: the head's wire runs right along the lower track to a Metal2 pitch point."""
        sl, c = self.sl, self.c
        pitch = sl.tpl.get("bitlines", "pitch_um")
        x = _grid_in(c[2] + M2_CLEAR, c[4] - 0.10, pitch)
        self.band_wire(c[2] - 0.13, x + 0.145, PLAN["lower_y"])
        self._pin(name, x, PLAN["lower_y"])

    def _pin(self, name: str, x: float, y_via: float) -> None:
        sl = self.sl
        y = INPUT_TRACKS[name]
        sl.via("Metal1", "Metal2", x, y_via, lower_dir="h")
        _m2(sl, x, y_via, y)
        # landing of a tiler's Via2 from the Metal3 track
        sl.pin("Metal2", name, x - 0.10, y - 0.145, x + 0.10, y + 0.145)

    def drive(self, stage: "Inverter") -> None:
        """Y on Metal2 along the PMOS row to the next stage's input head."""
        sl, c = self.sl, self.c
        x_in = stage.c[0]
        sl.box("Metal2", c[1] - 0.10, self.y_out - 0.10, x_in + 0.10, self.y_out + 0.10)
        sl.via("Metal1", "Metal2", x_in, PLAN["upper_y"], lower_dir="h")
        _m2(sl, x_in, PLAN["upper_y"], self.y_out)


class Inverter(Stage):
    """Four fingers: VSS|Y|VSS|Y|VSS under VDD|Y|VDD|Y|VDD. The gates are joined by poly
    along the upper track and contacted on the first column; the drains meet on the lower."""

    def __init__(self, sl: Slice, x: float):
        super().__init__(sl, x)
        c, g, l = self.c, self.g, SIZES["l"]
        y_lo, y_up = PLAN["lower_y"], PLAN["upper_y"]

        # input: one poly bar, head on the first column
        self.poly_block(c[0] - HEAD, g[3] + l / 2, y_up)
        sl.poly_contact(c[0], y_up)
        sl.box("Metal1", c[0] - 0.13, y_lo - 0.05, c[0] + 0.13, y_up + PAD_H / 2)    # M1.d

        # rails
        self.to_vss((0, 2, 4))
        self.to_vdd((0, 2, 4))

        # output: drain straps through the band, joined on the lower track
        for k in (1, 3):
            sl.box("Metal1", c[k] - 0.13, self.n.m1[1] - 0.01, c[k] + 0.13, self.p.m1[0] + 0.01)
        self.band_wire(c[1] - 0.13, c[3] + 0.13, y_lo)

    def output(self, name: str, width: float) -> None:
        """Y from the middle column on Metal2 to its word-line track, then Metal3 to the
        right edge."""
        sl, x = self.sl, self.c[2]
        wl = sl.tpl["wordlines"]
        y = wl[name]
        h = wl["width_um"] / 2
        sl.via("Metal1", "Metal2", x, PLAN["lower_y"], lower_dir="h")
        sl.via("Metal2", "Metal3", x, y)
        _m2(sl, x, PLAN["lower_y"], y)
        sl.box("Metal3", x - 0.145, y - h, width, y + h)
        sl.pin("Metal3", name, x - 0.145, y - h, width, y + h)

    def drive(self, stage: "Inverter") -> None:
        """Y on Metal1 along the upper track to the next inverter's input head."""
        self.band_wire(self.c[3] - 0.13, stage.c[0] + 0.145, PLAN["upper_y"])


def build(tpl: Template) -> Slice:
    p = PLAN
    site = tpl.site
    gap = p["strip_gap"]

    # --- stages, left to right --------------------------------------------------------
    # Placed on a scratch slice first: the width follows from the last column.
    def place(sl):
        nand_w = Nand2(sl, p["first_x"])
        inv_w = Inverter(sl, round(nand_w.right + gap, 3))
        nand_r = Nand2(sl, round(inv_w.right + gap, 3))
        inv_r = Inverter(sl, round(nand_r.right + gap, 3))
        inv_rb = Inverter(sl, round(inv_r.right + gap, 3))
        return nand_w, inv_w, nand_r, inv_r, inv_rb

    span = Slice(NAME, 0.0, tpl)
    last = place(span)[-1].right
    width = round(math.ceil((last + p["edge_x"]) / site - 1e-9) * site, 3)

    sl = Slice(NAME, width, tpl)
    nand_w, inv_w, nand_r, inv_r, inv_rb = place(sl)

    # --- wells, implants, rails, ties -------------------------------------------------------
    bit_frame(sl)
    rail_ties(sl)

    # --- write word line ------------------------------------------------------------------
    # a's Via1 no further left than its pad's M1.b from the left edge
    nand_w.input_a("WPA", 0.26)
    nand_w.input_b("WPB")
    nand_w.drive(inv_w)
    inv_w.output("WWL", width)

    # --- read word line and its complement ------------------------------------------------
    # a's Via1 pad kept M1.b from the WWL inverter's last drain strap
    nand_r.input_a("RPB", inv_w.c[3] + 0.13 + 0.18 + 0.145)
    nand_r.input_b("RPA")
    nand_r.drive(inv_r)
    inv_r.output("RWL", width)
    inv_r.drive(inv_rb)
    inv_rb.output("RWLB", width)

    sl.boundary()
    return sl
