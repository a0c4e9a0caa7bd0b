# ----------------------------------------------------------------------------
# datasheet.py         one-page datasheets from Liberty, LEF and layout
# ----------------------------------------------------------------------------
"""Fills a cell's hand-written datasheet source with tables read from its views."""
from __future__ import annotations

import os
import re
from pathlib import Path

from . import libread, spice
from .characterise import logic
from .verilog import LOAD_PF, LOAD_PF_DEFAULT, SLEW_NS

ROOT = Path(__file__).resolve().parent.parent
SOURCE = "cells/{cell}/datasheet.md"
PLACES = ("function", "pins", "size", "layout", "timing", "power")


class DatasheetError(ValueError):
    """A datasheet source or view that the generator cannot read."""


# ---------------------------------------------------------------------------- views
def lef_pins(lef: Path) -> dict:
    """{pin: (direction, layers)} of a LEF macro."""
    if not lef.is_file():
        raise DatasheetError(f"{lef} does not exist")
    out = {}
    for m in re.finditer(r"^\s*PIN (\S+)(.*?)^\s*END \1", lef.read_text(), re.S | re.M):
        body = m.group(2)
        d = re.search(r"DIRECTION ([^;]+);", body)
        layers = sorted(set(re.findall(r"LAYER (\S+) ;", body)))
        out[m.group(1)] = ((d.group(1).strip().lower() if d else ""), ", ".join(layers))
    return out


def lef_size(lef: Path) -> tuple:
    m = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", lef.read_text())
    if not m:
        raise DatasheetError(f"{lef} has no SIZE")
    return float(m.group(1)), float(m.group(2))


def layout_png(gds: Path, cell: str, out: Path, aspect: float) -> Path:
    """A picture of the layout with the kit's layer colours, drawn by KLayout in batch."""
    import klayout.lay as lay
    if not gds.is_file():
        raise DatasheetError(f"{gds} does not exist")
    props = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not props.is_file():
        raise DatasheetError(f"{props} does not exist")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.load_layer_props(str(props))
    view.zoom_fit()
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), 1200, int(round(1200 * aspect)))
    return out


# ---------------------------------------------------------------------------- tables
def _function(cell: libread.Cell, legal: str) -> list:
    inputs = [p for p, v in cell.pins.items() if v.direction == "input"]
    outputs = [p for p, v in cell.pins.items() if v.direction == "output"]
    rows = ["| " + " | ".join(inputs + outputs) + " |", "|" + "---|" * (len(inputs) + len(outputs))]
    for levels in logic.states(inputs, legal):
        vals = []
        for o in outputs:
            pin = cell.pins[o]
            if pin.three_state and logic.evaluate(pin.three_state, levels):
                vals.append("Z")
            else:
                vals.append(str(logic.evaluate(pin.function, levels)))
        rows.append("| " + " | ".join(str(levels[i]) for i in inputs) + " | " + " | ".join(vals) + " |")
    return rows


def _pins(cell: libread.Cell, lef: Path) -> list:
    pins = lef_pins(lef)
    rows = ["| pin | direction | layer | capacitance at typ_1p20V_25C (fF) |", "|---|---|---|---|"]
    for name, (direction, layers) in pins.items():
        p = cell.pins.get(name)
        cap = f"{p.capacitance * 1000:.2f}" if p is not None and p.capacitance is not None else "-"
        rows.append(f"| {name} | {direction} | {layers} | {cap} |")
    return rows


def _size(lef: Path, site: float) -> list:
    w, h = lef_size(lef)
    return ["| width | height | sites | area |", "|---|---|---|---|",
            f"| {w:g} um | {h:g} um | {round(w / site)} | {w * h:.2f} um2 |"]


def _arcs(cell: libread.Cell):
    for pname, pin in cell.pins.items():
        for t in pin.timing:
            yield pname, t


def _timing(name: str, libs: dict) -> list:
    load = LOAD_PF.get(name, LOAD_PF_DEFAULT)
    rows = ["| arc | kind | corner | delay rise (ps) | delay fall (ps) | transition rise (ps) | transition fall (ps) |",
            "|---|---|---|---|---|---|---|"]
    first = next(iter(libs.values()))[name]
    for k, (pname, t0) in enumerate(_arcs(first)):
        for corner, cells in libs.items():
            pname_c, t = list(_arcs(cells[name]))[k]
            val = [f"{t.tables[n].at(SLEW_NS, load) * 1000:.1f}" if n in t.tables else "-"
                   for n in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
            rows.append(f"| {t.related} -> {pname} | {t.kind} | {corner} | " + " | ".join(val) + " |")
    return rows


def _power(name: str, libs: dict) -> list:
    load = LOAD_PF.get(name, LOAD_PF_DEFAULT)
    rows = ["| corner | leakage, mean over states (nW) | leakage, least and greatest (nW) | internal energy, rise + fall, by arc (fJ) |",
            "|---|---|---|---|"]
    for corner, cells in libs.items():
        c = cells[name]
        states = [v for _, v in c.leakage_states] or [c.leakage]
        energy = []
        for pname, pin in c.pins.items():
            for related, tables in pin.power:
                total = sum(tb.at(SLEW_NS, load) for tb in tables.values())
                energy.append(f"{related} -> {pname} {total * 1000:.1f}")
        rows.append(f"| {corner} | {c.leakage / 1000:.3f} | {min(states) / 1000:.3f} .. {max(states) / 1000:.3f} | "
                    + ", ".join(energy) + " |")
    return rows


# ---------------------------------------------------------------------------- page
def render(name: str, source: str, libs: dict, lef: Path, picture: str, legal: str, site: float) -> str:
    missing = [p for p in PLACES if "{{" + p + "}}" not in source]
    if missing:
        raise DatasheetError(f"{name}: the datasheet source lacks {', '.join('{{' + p + '}}' for p in missing)}")
    for corner, cells in libs.items():
        if name not in cells:
            raise DatasheetError(f"{name}: not in the Liberty of {corner}")
    typ = next(iter(libs.values()))[name]
    load = LOAD_PF.get(name, LOAD_PF_DEFAULT)
    point = f"Timing and energy are read at {SLEW_NS * 1000:g} ps input slew and {load * 1000:g} fF load."
    fills = {
        "function": "\n".join(_function(typ, legal)),
        "pins": "\n".join(_pins(typ, lef)),
        "size": "\n".join(_size(lef, site)),
        "layout": f"![layout of {name}]({picture})",
        "timing": point + "\n\n" + "\n".join(_timing(name, libs)),
        "power": point + "\n\n" + "\n".join(_power(name, libs)),
    }
    head = (f"<!-- Generated by rfslices/datasheet.py from {SOURCE.format(cell=name)}, lib/*/rfslices.lib, "
            f"lef/{name}.lef and the layout (`make datasheets`). Do not edit. -->\n")
    text = source
    for key, value in fills.items():
        text = text.replace("{{" + key + "}}", value)
    return head + text


def build(name: str, out_dir: Path, lib_dir: Path, lef_dir: Path, legal: str = "", site: float = 0.48) -> Path:
    src = ROOT / SOURCE.format(cell=name)
    if not src.is_file():
        raise DatasheetError(f"{name}: no datasheet source at {src}")
    libs = {}
    for corner in spice.corners():
        try:
            libs[corner] = libread.read(lib_dir / corner / "rfslices.lib")
        except libread.LibertyReadError as exc:
            raise DatasheetError(f"{name}: {exc}") from exc
    out = out_dir / f"{name}.md"
    lef = lef_dir / f"{name}.lef"
    w, h = lef_size(lef)
    layout_png(ROOT / "build" / "gds" / f"{name}.gds", name, out_dir / "img" / f"{name}.png", h / w)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(name, src.read_text(), libs, lef,
                          f"img/{name}.png", legal, site))
    return out
