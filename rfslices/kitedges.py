# ----------------------------------------------------------------------------
# kitedges.py          edge figures of the kit's standard cells
# ----------------------------------------------------------------------------
"""Measures where the kit's standard cells keep wells, implants and ties near their sides."""
from __future__ import annotations

import os
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

# kit layers (layer, datatype)
ACTIV, PSD, NWELL, CONT, BOUND = (1, 0), (14, 0), (31, 0), (6, 0), (189, 4)
DBU = 0.001


class KitError(RuntimeError):
    """The kit's cell library cannot be found or holds no cell to measure."""


def kit_gds() -> Path:
    """The kit's sg13g2_stdcell.gds; raises KitError if PDK_ROOT or the file is missing."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise KitError("PDK_ROOT is not set")
    p = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
    if not p.is_file():
        raise KitError(f"{p} does not exist")
    return p


def _region(ly, cell, ld):
    li = ly.find_layer(*ld)
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li)).merged()


def measure(gds: Path | None = None, height: float = 3.78, band: float = 0.6,
            side: float = 0.55) -> dict:
    """Edge figures in um of every kit cell with NWell and a row-high prBoundary, by name."""
    # Activ within `band` of a side counts as at the side. The NWell bottom is read within
    # `side` of a side: the 0.24 um overhang plus NW.d 0.31 um.
    ly = db.Layout()
    ly.read(str(gds or kit_gds()))
    h = int(round(height / DBU))
    b = int(round(band / DBU))
    side_band = int(round(side / DBU))
    cells = {}
    for cell in ly.each_cell():
        if not cell.name.startswith("sg13g2_"):
            continue
        bound = _region(ly, cell, BOUND)
        nwell = _region(ly, cell, NWELL)
        if bound.is_empty() or nwell.is_empty():
            continue
        bb = bound.bbox()
        if bb.height() != h:
            continue
        w = bb.width()

        # layers of the cell
        activ = _region(ly, cell, ACTIV)
        psd = _region(ly, cell, PSD)
        cont = _region(ly, cell, CONT)

        # rail ties and inner diffusion
        vss_tie = activ & db.Region(db.Box(-10**6, -150, 10**6, 150))
        vdd_tie = activ & db.Region(db.Box(-10**6, h - 150, 10**6, h + 150))
        inner = activ - db.Region(db.Box(-10**6, -150, 10**6, 150)) \
                       - db.Region(db.Box(-10**6, h - 150, 10**6, h + 150))
        nplus = inner - psd - nwell     # N+ in the substrate (NMOS diffusion)
        pplus = inner & psd & nwell     # P+ in NWell (PMOS diffusion)

        # side bands
        left = db.Region(db.Box(-10**6, -10**6, b, 10**6))
        right = db.Region(db.Box(w - b, -10**6, 10**6, 10**6))

        def gap(region, side):
            sel = region & (left if side == "left" else right)
            if sel.is_empty():
                return None
            box = sel.bbox()
            return (box.left if side == "left" else w - box.right) * DBU

        def y_span(region, side):
            sel = region & (left if side == "left" else right)
            if sel.is_empty():
                return None
            return (sel.bbox().bottom * DBU, sel.bbox().top * DBU)

        # NWell near the sides
        near = db.Region(db.Box(-10**6, -10**6, side_band, 10**6)) + \
            db.Region(db.Box(w - side_band, -10**6, 10**6, 10**6))
        nw_side = nwell & near
        # pSD past a side at the height of the PMOS band, where a neighbour's N+ (a tap's
        # ntap1 body) may stand.
        beyond = (psd - db.Region(db.Box(0, -10**6, w, 10**6))) & db.Region(db.Box(-10**6, 1000, 10**6, h))
        # VSS rail contacts
        cont_x = sorted({(s.bbox().left) for s in cont.each()
                         if s.bbox().bottom >= -100 and s.bbox().top <= 100})

        # figures of the cell
        cells[cell.name] = {
            "width": w * DBU,
            "nwell_bottom": nwell.bbox().bottom * DBU,
            "nwell_top": nwell.bbox().top * DBU,
            "nwell_left": -nwell.bbox().left * DBU,
            "nwell_right": (nwell.bbox().right - w) * DBU,
            "psd_left": -psd.bbox().left * DBU if not psd.is_empty() else None,
            "psd_bottom": psd.bbox().bottom * DBU if not psd.is_empty() else None,
            "psd_top": psd.bbox().top * DBU if not psd.is_empty() else None,
            "vss_tie": (vss_tie.bbox().bottom * DBU, vss_tie.bbox().top * DBU,
                        vss_tie.bbox().left * DBU, vss_tie.bbox().right * DBU) if not vss_tie.is_empty() else None,
            "vdd_tie": (vdd_tie.bbox().bottom * DBU, vdd_tie.bbox().top * DBU,
                        vdd_tie.bbox().left * DBU, vdd_tie.bbox().right * DBU) if not vdd_tie.is_empty() else None,
            "rail_cont_x_mod_site": sorted({round((x % 480) * DBU, 3) for x in cont_x}),
            "nwell_bottom_at_side": nw_side.bbox().bottom * DBU if not nw_side.is_empty() else None,
            "psd_reach": max((max(-p.bbox().left, p.bbox().right - w) for p in beyond.each()), default=0) * DBU,
            "nplus_gap": min([g for g in (gap(nplus, "left"), gap(nplus, "right")) if g is not None], default=None),
            "nplus_top_at_side": max([s[1] for s in (y_span(nplus, "left"), y_span(nplus, "right")) if s], default=None),
            "pplus_gap": min([g for g in (gap(pplus, "left"), gap(pplus, "right")) if g is not None], default=None),
            "pplus_bottom_at_side": min([s[0] for s in (y_span(pplus, "left"), y_span(pplus, "right")) if s], default=None),
        }
    if not cells:
        raise KitError("no kit cell with NWell and a 3.78 um prBoundary was found")
    return cells


def summary(cells: dict) -> dict:
    """Counts and extremes of the figures over all measured cells."""
    def values(key):
        return [c[key] for c in cells.values() if c[key] is not None]

    return {
        "cells": len(cells),
        "nwell_bottom": Counter(round(v, 3) for v in values("nwell_bottom")),
        "nwell_top": Counter(round(v, 3) for v in values("nwell_top")),
        "nwell_overhang": Counter(round(v, 3) for v in values("nwell_left") + values("nwell_right")),
        "psd_left": Counter(round(v, 3) for v in values("psd_left")),
        "psd_bottom": Counter(round(v, 3) for v in values("psd_bottom")),
        "psd_top": Counter(round(v, 3) for v in values("psd_top")),
        "vss_tie": Counter((round(v[0], 3), round(v[1], 3)) for v in values("vss_tie")),
        "vdd_tie": Counter((round(v[0], 3), round(v[1], 3)) for v in values("vdd_tie")),
        "rail_cont_x": Counter(tuple(v) for v in values("rail_cont_x_mod_site")),
        "nwell_bottom_at_side_min": min(values("nwell_bottom_at_side")),
        "nwell_bottom_at_side_cells": sorted(n for n in cells if cells[n]["nwell_bottom_at_side"] is not None
                                             and cells[n]["nwell_bottom_at_side"] == min(values("nwell_bottom_at_side"))),
        "psd_reach_max": max(values("psd_reach")),
        "psd_reach_cells": sorted(n for n in cells if cells[n]["psd_reach"] == max(values("psd_reach"))),
        "nplus_gap_min": min(values("nplus_gap")),
        "nplus_gap_cell": min(cells, key=lambda n: cells[n]["nplus_gap"] if cells[n]["nplus_gap"] is not None else 9),
        "nplus_top_at_side_max": max(values("nplus_top_at_side")),
        "nplus_top_cell": max(cells, key=lambda n: cells[n]["nplus_top_at_side"] or -9),
        "pplus_gap_min": min(values("pplus_gap")),
        "pplus_gap_cell": min(cells, key=lambda n: cells[n]["pplus_gap"] if cells[n]["pplus_gap"] is not None else 9),
        "pplus_bottom_at_side_min": min(values("pplus_bottom_at_side")),
        "pplus_bottom_cell": min(cells, key=lambda n: cells[n]["pplus_bottom_at_side"] or 9),
    }


def main(argv=None) -> int:
    """Prints the summary of the kit's cells, one figure a line."""
    cells = measure()
    s = summary(cells)
    for k, v in s.items():
        print(f"{k} = {dict(v) if isinstance(v, Counter) else v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
