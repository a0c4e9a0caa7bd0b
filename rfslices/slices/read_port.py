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
    "out_n":    (0.66, L),      # each of two fingers, data and enable
    "out_p":    (0.98, L),
    "reinv_n":  (0.66, L),
    "reinv_p":  (0.98, L),
    "zinv_n":   (0.66, L),      # z -> zb, drives the output gates
    "zinv_p":   (0.98, L),
    "zkeep_n":  (0.15, 0.50),   # zb -> z, the C-element's keeper
    "zkeep_p":  (0.15, 0.50),
    "ainv_n":   (0.50, L),      # RBL -> a, low threshold
    "ainv_p":   (0.30, L),
    "binv_n":   (0.30, L),      # RBLB -> b
    "binv_p":   (0.30, L),
    "bus_keep": (0.15, 1.00),   # a -> RBL, b -> RBLB, both devices
    "c_n":      (0.50, L),
    "c_p":      (0.60, L),
}

# --- floorplan (um; y in each row's own frame, VSS rail at 0) -----------------------------
N_Y = {"lower": 0.81, "upper": 0.80}     # NMOS centre line of each row
P_Y = 2.81                              # PMOS centre line of both rows
TRACKS = (1.36, 1.73, 2.10)             # gate contacts and wires between NMOS and PMOS
LOWER_X = 0.39                          # output strip, first contact column (REB)
ZKEEP_X = 6.80                          # C-element keeper strip, VSS column
A_X = 0.93                              # a / RBL strip, first contact column
B_X = 3.99                              # RBLB inverter, VSS column
RE_TRACK = 1.68                         # Metal3 track of RE, row 0
RE_VIA_X = 0.90
VSS_STRAP_X = 6.24                      # Metal2 joining the two VSS rails


def _off(w: float, l: float) -> float:
    """Contact column centre to gate centre of one generated transistor."""
    # The generator draws a dog-bone below 0.3 um: its contacts sit 0.03 um farther out.
    return round(l / 2 + (0.22 if w < 0.3 else 0.19), 3)


class Row:
    """One row of the slice in its own frame (VSS at y = 0); the upper row is mirrored."""

    def __init__(self, sl: Slice, base: float, flip: bool, n_y: float):
        self.sl, self.base, self.flip, self.n_y = sl, base, flip, n_y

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
            self.place(dev.Mos("sg13_lv_pmos", pw, pl), g, P_Y)
        return cols, gx

    # --- gates ------------------------------------------------------------------------------
    def gate(self, x, n, p, track):
        """Poly from NMOS to PMOS, contacted on a track."""
        (nw, nl), (pw, pl) = n, p
        lo = self.n_y + nw / 2 + 0.18 - 0.01
        hi = P_Y - pw / 2 - 0.18 + 0.01
        l = min(nl, pl)
        self.box("GatPoly", x - l / 2, lo, x + l / 2, hi)
        self.poly_contact(x, TRACKS[track])

    def split_gate(self, x, n, p):
        """NMOS gate contacted on the lowest track, PMOS gate on the highest."""
        (nw, nl), (pw, pl) = n, p
        self.box("GatPoly", x - nl / 2, self.n_y + nw / 2 + 0.17, x + nl / 2, TRACKS[0])
        self.poly_contact(x, TRACKS[0])
        self.box("GatPoly", x - pl / 2, TRACKS[2], x + pl / 2, P_Y - pw / 2 - 0.17)
        self.poly_contact(x, TRACKS[2])

    # --- wires ------------------------------------------------------------------------------
    def wire(self, track, x0, x1):
        """Metal1 along a track between two gate contacts or vias."""
        y = TRACKS[track]
        self.box("Metal1", min(x0, x1) - 0.13, y - 0.08, max(x0, x1) + 0.13, y + 0.08)

    def rail_strap(self, x):
        """A source column to its rails: VSS under the NMOS, VDD over the PMOS."""
        self.box("Metal1", x - 0.13, 0.21, x + 0.13, self.n_y)
        self.box("Metal1", x - 0.13, P_Y, x + 0.13, self.sl.tpl.height - 0.21)

    def link(self, x, track=None, rail_end=False):
        """Metal2 from an NMOS drain to the PMOS drain above it, and on to the row's VSS
        edge when asked; a Via1 onto a track's wire."""
        for y in (self.n_y, P_Y):
            self.via("Metal1", "Metal2", x, y, lower_dir="h")
            self.box("Metal1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)    # M1.d
        start = 0.0 if rail_end else self.n_y - 0.145
        self.box("Metal2", x - 0.105, start, x + 0.105, P_Y + 0.145)
        if track is not None:
            self.via("Metal1", "Metal2", x, TRACKS[track], lower_dir="h")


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

    # --- lower row: RE inverter, tri-state output, z -> zb ----------------------------------
    lo = Row(sl, 0.0, False, N_Y["lower"])
    gates = [(s["reinv_n"], s["reinv_p"]), (s["out_n"], s["out_p"]), (s["out_n"], s["out_p"]),
             (s["out_n"], s["out_p"]), (s["out_n"], s["out_p"]), (s["zinv_n"], s["zinv_p"])]
    c, g = lo.strip(LOWER_X, gates)
    # columns: REB | RE | VSS | EN | n | zb | DOUT | zb | n | EN | VSS | z | zb
    lo.gate(g[0], *gates[0], track=0)
    lo.split_gate(g[1], *gates[1])
    lo.gate(g[2], *gates[2], track=1)
    lo.gate(g[3], *gates[3], track=1)
    lo.split_gate(g[4], *gates[4])
    lo.gate(g[5], *gates[5], track=0)
    for x in (c[1], c[5]):
        lo.rail_strap(x)

    # C-element keeper: VSS | zb | z
    kn, kp = s["zkeep_n"], s["zkeep_p"]
    kc, kg = lo.strip(ZKEEP_X, [(kn, kp)])
    lo.gate(kg[0], kn, kp, track=1)
    lo.rail_strap(kc[0])

    # RE: gate of the inverter and both enable NMOS, up to its Metal3 track
    lo.wire(0, g[0], g[4])
    lo.via("Metal1", "Metal2", RE_VIA_X, TRACKS[0], lower_dir="h")
    sl.box("Metal2", RE_VIA_X - 0.105, TRACKS[0] - 0.145, RE_VIA_X + 0.105, TRACKS[0] + 0.545)
    sl.via("Metal2", "Metal3", RE_VIA_X, RE_TRACK)
    sl.box("Metal3", 0, RE_TRACK - 0.10, W, RE_TRACK + 0.10)
    sl.pin("Metal3", "RE", 0, RE_TRACK - 0.10, W, RE_TRACK + 0.10)

    # REB: inverter drain to both enable PMOS
    lo.link(c[0], track=2)
    lo.wire(2, c[0], g[4])

    # zb: both data gates, the z inverter's drain and the keeper's gate
    lo.link(c[6], track=1)
    lo.wire(1, g[2], kg[0])

    # DOUT, on the Metal2 pitch and off every bit-line track
    assert abs(c[3] / bl["pitch_um"] - round(c[3] / bl["pitch_um"])) < 1e-6
    assert all(abs(c[3] - bl[n]) > 0.4 for n in BITLINES)
    lo.link(c[3])
    sl.pin("Metal2", "DOUT", c[3] - 0.105, N_Y["lower"] - 0.145, c[3] + 0.105, P_Y + 0.145)

    # z: from the C-element above, to the z inverter's gate and the keeper's drain
    lo.link(kc[1], track=0)
    lo.wire(0, g[5], kc[1])

    # --- upper row: bus holders and the C-element --------------------------------------------
    up = Row(sl, 2 * H, True, N_Y["upper"])
    bk = s["bus_keep"]
    # a / RBL holder: a | RBL | VSS | a~ | RBL
    ac, ag = up.strip(A_X, [(s["ainv_n"], s["ainv_p"]), (bk, bk)])
    # RBLB inverter: VSS | RBLB | b
    bc, bg = up.strip(B_X, [(s["binv_n"], s["binv_p"])])
    # C-element and RBLB keeper: RBLB | b~ | VSS | RBLB | nc | a | z
    cc, cg = up.strip(bl["RBLB"], [(bk, bk), (s["c_n"], s["c_p"]), (s["c_n"], s["c_p"])])
    assert ac[2] == bl["RBL"] and cc[0] == bl["RBLB"] and cc[3] == kc[1], (ac, cc, kc)

    up.gate(ag[0], s["ainv_n"], s["ainv_p"], track=0)
    up.gate(ag[1], bk, bk, track=1)
    up.gate(bg[0], s["binv_n"], s["binv_p"], track=0)
    up.gate(cg[0], bk, bk, track=2)
    up.gate(cg[1], s["c_n"], s["c_p"], track=0)
    up.gate(cg[2], s["c_n"], s["c_p"], track=1)
    for x in (ac[1], bc[0], cc[1]):
        up.rail_strap(x)

    # RBL and RBLB: the keepers' drains on their own bit-line tracks, up to the top edge
    for name, x in (("RBL", ac[2]), ("RBLB", cc[0])):
        up.link(x, track=0, rail_end=True)
        sl.pin("Metal2", name, x - 0.10, 2 * H - 0.40, x + 0.10, 2 * H)
    up.wire(0, ag[0], ac[2])
    up.wire(0, bg[0], cg[1])

    # a: the inverter's drain to the keeper's gate and the C-element
    up.link(ac[0], track=1)
    up.wire(1, ac[0], cg[2])

    # b: the inverter's drain to the RBLB keeper's gate
    up.link(bc[1], track=2)
    up.wire(2, bc[1], cg[0])

    # z: the C-element's output, down to the lower row
    up.link(cc[3])
    sl.box("Metal2", cc[3] - 0.105, lo.y(N_Y["lower"]) - 0.145, cc[3] + 0.105, up.y(up.n_y) + 0.145)

    # --- the two VSS rails joined ------------------------------------------------------------
    x = VSS_STRAP_X
    for row in (lo, up):
        row.box("Metal1", x - 0.145, 0.0, x + 0.145, 0.545)
        row.via("Metal1", "Metal2", x, 0.40)
    sl.box("Metal2", x - 0.105, 0.255, x + 0.105, 2 * H - 0.255)

    sl.box("prBoundary", 0, 0, W, 2 * H)
    return sl
