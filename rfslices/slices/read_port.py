# ----------------------------------------------------------------------------
# read_port.py         column read port generator, two rows
# ----------------------------------------------------------------------------
"""rfs_read_port_1: two rows at the column pitch; the front end in the upper row."""
from __future__ import annotations

from .. import devices as dev
from ..layout import Slice, bit_frame, rail_ties
from ..template import BITLINES, Template

NAME = "rfs_read_port_1"
CLASS = "CORE"
PINS = {
    "RBL": ("INPUT", "SIGNAL"), "RBLB": ("INPUT", "SIGNAL"), "RE": ("INPUT", "SIGNAL"),
    "DOUT": ("OUTPUT TRISTATE", "SIGNAL"),
    "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"),
}

# --- sizes (w, l in um) -------------------------------------------------------------------
L = 0.13
SIZES = {
    "out_n":    (0.70, L),      # each of two fingers, data and enable
    "out_p":    (1.00, L),
    "reinv_n":  (0.70, L),      # as the output devices, whose diffusion it shares
    "reinv_p":  (1.00, L),
    "c_n":      (0.62, L),      # each of two C-element fingers, RBL and b stacked
    "c_p":      (0.96, L),
    "zinv_n":   (0.15, L),      # z -> zb, the keeper's gate only
    "zinv_p":   (0.15, L),
    "zkeep_n":  (0.15, 0.50),   # zb -> z, the C-element's keeper
    "zkeep_p":  (0.15, 0.50),
    "binv_n":   (0.62, L),      # each of two fingers, RBLB -> b, on the data path
    "binv_p":   (0.98, L),
    "ainv_n":   (0.60, L),      # RBL -> a, low threshold: the holder lets go early in a slow rise
    "ainv_p":   (0.30, L),
    "bus_keep": (0.15, 1.00),   # a -> RBL, b -> RBLB, both devices
}

# --- floorplan (um; y in each row's own frame, VSS rail at 0) -----------------------------
# Each row's lines: NMOS and PMOS centres, then the gate tracks between them. The output
# stage's tracks lie 0.34 um apart, as no via sits beside a wire there, so its devices reach
# the row's limits: pSD.j to the VSS tie's pSD below, the generator's pSD (0.30 um over the
# PMOS) under the VDD tie's nSD above, and Cnt.e to the gate contacts between.
ROWS = {
    "output": (0.83, 2.80, (1.40, 1.74, 2.08)),
    "lower":  (0.83, 2.815, (1.36, 1.74, 2.11)),
    "upper":  (0.80, 2.81, (1.36, 1.73, 2.10)),
}
LOWER_X = 0.39                          # output strip, first contact column (REB)
C_X = 3.45                              # C-element strip, first contact column
ZKEEP_X = 6.00                          # C-element keeper strip, z column
A_X = 0.93                              # a / RBL strip, first contact column
B_DROP_X = 3.45                         # Metal2 of b down to the C-element
RBL_DROP_X = 3.96                       # Metal2 of RBL down to the C-element
RE_TRACK = 1.68                         # Metal3 track of RE, row 0
RE_VIA_X = 0.90
VSS_STRAP_X = 6.72                      # Metal2 joining the two VSS rails


def _off(w: float, l: float) -> float:
    """Contact column centre to gate centre of one generated transistor."""
    # The generator draws a dog-bone below 0.3 um: its contacts sit 0.03 um farther out.
    return round(l / 2 + (0.22 if w < 0.3 else 0.19), 3)


class Row:
    """One row of the slice in its own frame (VSS at y = 0); the upper row is mirrored."""

    def __init__(self, sl: Slice, base: float, flip: bool, key: str):
        self.sl, self.base, self.flip = sl, base, flip
        self.n_y, self.p_y, self.tracks = ROWS[key]

    def y(self, v: float) -> float:
        return round(self.base - v if self.flip else self.base + v, 3)

    def box(self, layer, x0, y0, x1, y1):
        self.sl.box(layer, x0, self.y(y0), x1, self.y(y1))

    def place(self, device, x, y):
        return self.sl.place(device, x, self.y(y), mirror_x=self.flip)

    def poly_contact(self, x, y):
        self.sl.poly_contact(x, self.y(y))

    def via(self, lower, upper, x, y, lower_dir=None, upper_dir=None):
        self.sl.via(lower, upper, x, self.y(y), lower_dir, upper_dir)

    # --- a strip of transistors, NMOS and PMOS on the same columns --------------------------
    def strip(self, x0, gates):
        """gates: [(nmos (w, l), pmos (w, l)), ...]; returns (contact xs, gate xs)."""
        cols, gx = [round(x0, 3)], []
        for (nw, nl), (pw, pl) in gates:
            off = max(_off(nw, nl), _off(pw, pl))
            g = round(cols[-1] + off, 3)
            gx.append(g)
            cols.append(round(g + off, 3))
            self.place(dev.Mos("sg13_lv_nmos", nw, nl), g, self.n_y)
            self.place(dev.Mos("sg13_lv_pmos", pw, pl), g, self.p_y)
        return cols, gx

    # --- gates ------------------------------------------------------------------------------
    def gate(self, x, n, p, track):
        """Poly from NMOS to PMOS, contacted on a track."""
        (nw, nl), (pw, pl) = n, p
        lo = self.n_y + nw / 2 + 0.18 - 0.01
        hi = self.p_y - pw / 2 - 0.18 + 0.01
        l = min(nl, pl)
        self.box("GatPoly", x - l / 2, lo, x + l / 2, hi)
        self.poly_contact(x, self.tracks[track])

    def split_gate(self, x, n, p):
        """NMOS gate contacted on the lowest track, PMOS gate on the highest."""
        (nw, nl), (pw, pl) = n, p
        t = self.tracks
        self.box("GatPoly", x - nl / 2, self.n_y + nw / 2 + 0.17, x + nl / 2, t[0])
        self.poly_contact(x, t[0])
        self.box("GatPoly", x - pl / 2, t[2], x + pl / 2, self.p_y - pw / 2 - 0.17)
        self.poly_contact(x, t[2])

    # --- wires ------------------------------------------------------------------------------
    def wire(self, track, x0, x1):
        """Metal1 along a track between two gate contacts or vias."""
        y = self.tracks[track]
        self.box("Metal1", min(x0, x1) - 0.13, y - 0.08, max(x0, x1) + 0.13, y + 0.08)

    def rail_strap(self, x):
        """A source column to its rails: VSS under the NMOS, VDD over the PMOS."""
        self.box("Metal1", x - 0.13, 0.21, x + 0.13, self.n_y)
        self.box("Metal1", x - 0.13, self.p_y, x + 0.13, self.sl.tpl.height - 0.21)

    def link(self, x, track=None, rail_end=False):
        """Metal2 from an NMOS drain to the PMOS drain above it, and on to the row's VSS
        edge when asked; a Via1 onto a track's wire."""
        for y in (self.n_y, self.p_y):
            self.via("Metal1", "Metal2", x, y, lower_dir="h")
            self.box("Metal1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)    # M1.d
        start = 0.0 if rail_end else self.n_y - 0.145
        self.box("Metal2", x - 0.105, start, x + 0.105, self.p_y + 0.145)
        if track is not None:
            self.via("Metal1", "Metal2", x, self.tracks[track], lower_dir="h")

    def drop(self, x, track, to_row, to_track):
        """Metal2 from a Via1 on this row's track to one on another row's track."""
        y0, y1 = self.y(self.tracks[track]), to_row.y(to_row.tracks[to_track])
        self.via("Metal1", "Metal2", x, self.tracks[track], lower_dir="h")
        to_row.via("Metal1", "Metal2", x, to_row.tracks[to_track], lower_dir="h")
        self.sl.box("Metal2", x - 0.105, min(y0, y1) - 0.145, x + 0.105, max(y0, y1) + 0.145)


def _frame_upper(sl: Slice) -> None:
    """The upper row's NWell, pSD bands, VSS rail and tie, mirrored about the VDD rail."""
    tpl, W = sl.tpl, sl.width
    top = 2 * tpl.height
    nw = tpl["nwell"]
    sl.box("NWell", -nw["overhang_um"], top - nw["top_um"], W + nw["overhang_um"], top - nw["bottom_um"])
    ov = tpl.get("psd", "overhang_um")
    for lo, hi in (tpl.get("psd", "pmos_um"), tpl.get("psd", "tie_um")):
        sl.box("pSD", -ov, top - hi, W + ov, top - lo)
    lo, hi = tpl.get("rails", "vss_um")
    sl.box("Metal1", 0, top - hi, W, top - lo)
    sl.pin("Metal1", "VSS", 0, top - hi, W, top - lo)
    t = tpl["ties"]
    a_lo, a_hi = t["vss_activ_um"]
    c_lo, c_hi = t["vss_cont_um"]
    cols = [round(t["cont_x0_um"] + k * tpl.site, 3) for k in range(int(round(W / tpl.site)))]
    sl.place(dev.Tie("ptap1", (0.0, round(top - a_hi, 3), W, round(top - a_lo, 3)),
                     tuple((x, round(top - c_hi, 3)) for x in cols)), 0, 0)


def build(tpl: Template) -> Slice:
    W = tpl.bit_width
    H = tpl.height
    sl = Slice(NAME, W, tpl)
    s = SIZES
    bl = tpl["bitlines"]

    # --- frame: two rows sharing the VDD rail ------------------------------------------------
    bit_frame(sl)
    rail_ties(sl)
    _frame_upper(sl)

    # --- lower row: RE inverter and tri-state output; C-element; keeper stage ---------------
    lo = Row(sl, 0.0, False, "output")
    out = (s["out_n"], s["out_p"])
    gates = [(s["reinv_n"], s["reinv_p"]), out, out, out, out]
    c, g = lo.strip(LOWER_X, gates)
    # columns: REB | RE | rail | EN | n | z | DOUT | z | n | EN | rail
    lo.gate(g[0], *gates[0], track=0)
    lo.split_gate(g[1], *gates[1])
    lo.gate(g[2], *gates[2], track=1)
    lo.gate(g[3], *gates[3], track=1)
    lo.split_gate(g[4], *gates[4])
    for x in (c[1], c[5]):
        lo.rail_strap(x)

    # C-element, two fingers: rail | b | nc | RBL | z | RBL | nc | b | rail
    lc = Row(sl, 0.0, False, "lower")
    cel = (s["c_n"], s["c_p"])
    cc, cg = lc.strip(C_X, [cel] * 4)
    for k in (0, 3):
        lc.gate(cg[k], *cel, track=0)
    for k in (1, 2):
        lc.gate(cg[k], *cel, track=2)
    for x in (cc[0], cc[4]):
        lc.rail_strap(x)

    # C-element keeper and its inverter: z | zb~ | VSS | z~ | zb
    kn, kp = s["zkeep_n"], s["zkeep_p"]
    zn, zp = s["zinv_n"], s["zinv_p"]
    kc, kg = lc.strip(ZKEEP_X, [(kn, kp), (zn, zp)])
    lc.gate(kg[0], kn, kp, track=0)
    lc.gate(kg[1], zn, zp, track=1)
    lc.rail_strap(kc[1])

    # RE: gate of the inverter and both enable NMOS, up to its Metal3 track
    t0 = lo.tracks[0]
    lo.wire(0, g[0], g[4])
    lo.via("Metal1", "Metal2", RE_VIA_X, t0, lower_dir="h")
    sl.box("Metal2", RE_VIA_X - 0.105, t0 - 0.145, RE_VIA_X + 0.105, t0 + 0.545)
    sl.via("Metal2", "Metal3", RE_VIA_X, RE_TRACK)
    sl.box("Metal3", 0, RE_TRACK - 0.10, W, RE_TRACK + 0.10)
    sl.pin("Metal3", "RE", 0, RE_TRACK - 0.10, W, RE_TRACK + 0.10)

    # REB: inverter drain to both enable PMOS
    lo.link(c[0], track=2)
    lo.wire(2, c[0], g[4])

    # z: the C-element's drains, both data gates, the keeper's drain and its inverter's gate
    assert lo.tracks[1] == lc.tracks[1]
    lc.link(cc[2], track=1)
    lc.link(kc[0], track=1)
    lc.wire(1, g[2], kg[1])

    # zb: the keeper inverter's drain to the keeper's gate
    lc.link(kc[2], track=0)
    lc.wire(0, kg[0], kc[2])

    # DOUT, on the Metal2 pitch and off every bit-line track
    assert abs(c[3] / bl["pitch_um"] - round(c[3] / bl["pitch_um"])) < 1e-6
    assert all(abs(c[3] - bl[n]) > 0.4 for n in BITLINES)
    lo.link(c[3])
    sl.pin("Metal2", "DOUT", c[3] - 0.105, lo.n_y - 0.145, c[3] + 0.105, lo.p_y + 0.145)

    # --- upper row: bus holders and the b inverter -------------------------------------------
    up = Row(sl, 2 * H, True, "upper")
    bk = s["bus_keep"]
    binv = (s["binv_n"], s["binv_p"])
    # a / RBL holder: a | RBL | VSS | a~ | RBL
    ac, ag = up.strip(A_X, [(s["ainv_n"], s["ainv_p"]), (bk, bk)])
    # RBLB holder and the b inverter: RBLB | b~ | VSS | RBLB | b | RBLB | rail
    bc, bg = up.strip(bl["RBLB"], [(bk, bk), binv, binv])
    assert ac[2] == bl["RBL"] and bc[0] == bl["RBLB"], (ac, bc)
    assert cc[0] == B_DROP_X and cc[1] == RBL_DROP_X, cc

    up.gate(ag[0], s["ainv_n"], s["ainv_p"], track=0)
    up.gate(ag[1], bk, bk, track=1)
    up.gate(bg[0], bk, bk, track=2)
    up.gate(bg[1], *binv, track=0)
    up.gate(bg[2], *binv, track=0)
    for x in (ac[1], bc[1], bc[3]):
        up.rail_strap(x)

    # RBL and RBLB: the keepers' drains on their own bit-line tracks, up to the top edge
    for name, x in (("RBL", ac[2]), ("RBLB", bc[0])):
        up.link(x, track=0, rail_end=True)
        sl.pin("Metal2", name, x - 0.10, 2 * H - 0.40, x + 0.10, 2 * H)
    up.wire(0, ag[0], RBL_DROP_X)
    up.wire(0, bc[0], bg[2])

    # a: the inverter's drain to the RBL keeper's gate
    up.link(ac[0], track=1)
    up.wire(1, ac[0], ag[1])

    # b: both inverter drains to the RBLB keeper's gate, and down to the C-element
    up.link(bc[2], track=2)
    up.wire(2, B_DROP_X, bc[2])

    # RBL and b down to the C-element's inner and outer gates
    up.drop(RBL_DROP_X, 0, lc, 2)
    lc.wire(2, RBL_DROP_X, cg[2])
    up.drop(B_DROP_X, 2, lc, 0)
    lc.wire(0, B_DROP_X, cg[3])

    # --- the two VSS rails joined ------------------------------------------------------------
    x = VSS_STRAP_X
    for row in (lc, up):
        row.box("Metal1", x - 0.145, 0.0, x + 0.145, 0.545)
        row.via("Metal1", "Metal2", x, 0.40)
    sl.box("Metal2", x - 0.105, 0.255, x + 0.105, 2 * H - 0.255)

    sl.box("prBoundary", 0, 0, W, 2 * H)
    return sl
