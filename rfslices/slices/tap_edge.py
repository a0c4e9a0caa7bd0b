# ----------------------------------------------------------------------------
# tap_edge.py          tap slice generator
# ----------------------------------------------------------------------------
"""rfs_tap_edge: the array's tap slice, with wells finished so that it can end an array."""
from __future__ import annotations

from ..devices import Tie
from ..layout import Slice, rail_ties, word_lines
from ..template import Template

NAME = "rfs_tap_edge"
CLASS = "CORE WELLTAP"
PINS = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"),
        "WWL": ("INPUT", "SIGNAL"), "RWL": ("INPUT", "SIGNAL"), "RWLB": ("INPUT", "SIGNAL")}

# tie body rules
NW_E = 0.24     # NW.e: NWell enclosure of an NWell tie
NW_F = 0.24     # NW.f: NWell space to a substrate tie
PSD_B = 0.31    # pSD.b: pSD space
PSD_C1 = 0.03   # pSD.c1: pSD enclosure of P+Activ in PWell
PSD_D1 = 0.03   # pSD.d1: pSD space to N+Activ in NWell
CNT_C = 0.07    # Cnt.c: Activ enclosure of Cont
# The farthest a kit cell's pSD reaches past its side at the PMOS band's height, as
# rfslices/kitedges.py measures it (psd_reach_max); a test keeps the two equal.
KIT_PSD_REACH = 0.16
CNT_B = 0.18    # Cnt.b: Cont space
M1_C1 = 0.05    # M1.c1: Metal1 endcap enclosure of Cont


def _contacts(x_cols, y_lo, y_hi):
    """Rows of contacts, 0.16 um, at the given left edges, packed from y_hi downwards."""
    out = []
    y = y_hi - 0.16
    while y >= y_lo - 1e-9:
        out.extend((x, round(y, 3)) for x in x_cols)
        y = round(y - 0.16 - CNT_B, 3)
    return tuple(out)


def tie_extents(tpl: Template) -> dict:
    """x extents (um, from the slice's left edge) of the ntap1 and ptap1 bodies."""
    w = tpl.get("taps", "width_um")
    px0 = round(PSD_B / 2 + PSD_C1, 3)
    nx0 = round(KIT_PSD_REACH + PSD_D1, 3)
    return {"ptap1": (px0, round(w - px0, 3)), "ntap1": (nx0, round(w - nx0, 3))}


def build(tpl: Template) -> Slice:
    w = tpl.get("taps", "width_um")
    h = tpl.height
    sl = Slice(NAME, w, tpl)
    t = tpl["ties"]

    # pSD over the VSS tie and ptap1
    # The body's block stays pSD.b/2 in from each side, because two taps may abut, and pSD.b
    # below the neighbours' PMOS band.
    psd_ov = tpl.get("psd", "overhang_um")
    tie_lo, tie_hi = tpl.get("psd", "tie_um")
    pmos_lo = tpl.get("psd", "pmos_um")[0]
    body_psd_top = round(pmos_lo - PSD_B, 3)
    body_psd_in = round(PSD_B / 2, 3)
    sl.box("pSD", -psd_ov, tie_lo, w + psd_ov, tie_hi)
    sl.box("pSD", body_psd_in, tie_lo, w - body_psd_in, body_psd_top)

    # ptap1 body, contacts at the middle
    nw_lo = tpl.get("nwell", "bottom_um")
    vss_a = t["vss_activ_um"]
    mid = round(w / 2 - 0.08, 3)
    body_top = round(min(body_psd_top - PSD_C1, nw_lo - NW_F), 3)
    px0 = tie_extents(tpl)["ptap1"][0]
    body = Tie("ptap1", (px0, vss_a[1], round(w - px0, 3), body_top),
               _contacts([mid], t["vss_cont_um"][1] + CNT_B, body_top - CNT_C))
    sl.place(body, 0, 0)

    # ntap1 body
    # The body stays pSD.d1 from the widest kit pSD that can reach into the slice.
    vdd_a = t["vdd_activ_um"]
    nx0 = tie_extents(tpl)["ntap1"][0]
    nbody_lo = round(nw_lo + NW_E, 3)
    nbody = Tie("ntap1", (nx0, nbody_lo, round(w - nx0, 3), vdd_a[0]),
                _contacts([mid], nbody_lo + CNT_C, t["vdd_cont_um"][0] - CNT_B))
    sl.place(nbody, 0, 0)

    # rail ties, as the kit's
    rail_ties(sl)

    # NWell, kit overhang past both sides
    nw = tpl["nwell"]
    sl.box("NWell", -nw["overhang_um"], nw["bottom_um"], w + nw["overhang_um"], nw["top_um"])

    # rails and tie straps
    vss = tpl.get("rails", "vss_um")
    vdd = tpl.get("rails", "vdd_um")
    sl.box("Metal1", 0, vss[0], w, vss[1])
    sl.box("Metal1", 0, vdd[0], w, vdd[1])
    bx = [c[0] for c in body.contacts]
    sl.box("Metal1", min(bx) - M1_C1, vss[1] - 0.01, max(bx) + 0.16 + M1_C1,
           max(c[1] for c in body.contacts) + 0.16 + M1_C1)
    nxs = [c[0] for c in nbody.contacts]
    sl.box("Metal1", min(nxs) - M1_C1, min(c[1] for c in nbody.contacts) - M1_C1,
           max(nxs) + 0.16 + M1_C1, vdd[0] + 0.01)
    sl.pin("Metal1", "VSS", 0, vss[0], w, vss[1])
    sl.pin("Metal1", "VDD", 0, vdd[0], w, vdd[1])

    # word lines passed through
    word_lines(sl)

    sl.boundary()
    return sl
