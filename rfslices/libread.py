# ----------------------------------------------------------------------------
# libread.py           reads the project's Liberty into tables
# ----------------------------------------------------------------------------
"""A small reader of NLDM Liberty: cells, pins, timing and power tables, leakage."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyReadError(ValueError):
    """A Liberty file, cell or table that cannot be read as the project writes them."""


@dataclass
class Table:
    slews: list
    loads: list
    rows: list

    def interp(self, slew: float, load: float) -> float:
        """Bilinear between the grid points around (`slew`, `load`); outside the grid is an error."""
        def bracket(axis, v, what):
            if len(axis) == 1:
                return 0, 0, 0.0      # a scalar or a one-axis table
            if not axis[0] - 1e-12 <= v <= axis[-1] + 1e-12:
                raise LibertyReadError(f"{what} {v} lies outside the table's {axis[0]} .. {axis[-1]}")
            k = max(i for i in range(len(axis) - 1) if axis[i] <= v + 1e-12) if v > axis[0] else 0
            k = min(k, len(axis) - 2)
            return k, k + 1, (v - axis[k]) / (axis[k + 1] - axis[k])
        i0, i1, fi = bracket(self.slews, slew, "slew")
        j0, j1, fj = bracket(self.loads, load, "load")
        r = self.rows
        low = r[i0][j0] + (r[i0][j1] - r[i0][j0]) * fj
        high = r[i1][j0] + (r[i1][j1] - r[i1][j0]) * fj
        return low + (high - low) * fi

    def at(self, slew: float, load: float) -> float:
        """The entry at the index values nearest `slew` and `load`."""
        i = min(range(len(self.slews)), key=lambda k: abs(self.slews[k] - slew))
        j = min(range(len(self.loads)), key=lambda k: abs(self.loads[k] - load))
        return self.rows[i][j]


@dataclass
class Timing:
    related: str
    sense: str
    kind: str
    tables: dict


@dataclass
class Pin:
    name: str
    direction: str
    function: str = ""
    three_state: str = ""
    capacitance: float | None = None
    timing: list = field(default_factory=list)
    power: list = field(default_factory=list)      # (related pin, {table name: Table})


@dataclass
class Cell:
    name: str
    area: float
    leakage: float
    leakage_states: list
    pins: dict
    latch: tuple = ()               # (enable, data_in) of a latch group


# ---------------------------------------------------------------------------- groups
def _block(text: str, start: int) -> tuple:
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return text[i + 1:j], j + 1
    raise LibertyReadError("unbalanced braces")


def groups(text: str, name: str):
    """(argument, body) of each group `name (...) { ... }` at the top level of `text`."""
    pos = 0
    pattern = re.compile(rf"\b{name}\s*\(([^)]*)\)\s*\{{")
    while True:
        m = pattern.search(text, pos)
        if not m:
            return
        body, end = _block(text, m.start())
        yield m.group(1).strip().strip('"'), body
        pos = end


def _attr(body: str, name: str) -> str | None:
    m = re.search(rf"(?:^|[;{{])\s*{name}\s*:\s*\"?([^\";]*)\"?\s*;", body, re.M)
    return m.group(1).strip() if m else None


def _numbers(s: str) -> list:
    return [float(v) for v in re.findall(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", s)]


def _table(body: str, template: str = "", templates: dict | None = None) -> Table:
    """A table; an index it does not give is taken from its template, as Liberty allows."""
    base = (templates or {}).get(template, "")
    idx1 = re.search(r"index_1\s*\(\s*\"([^\"]*)\"", body) or re.search(r"index_1\s*\(\s*\"([^\"]*)\"", base)
    idx2 = re.search(r"index_2\s*\(\s*\"([^\"]*)\"", body) or re.search(r"index_2\s*\(\s*\"([^\"]*)\"", base)
    vals = re.search(r"values\s*\((.*?)\);", body, re.S)
    if vals and not idx1 and template == "scalar":
        flat = _numbers(vals.group(1))
        if len(flat) != 1:
            raise LibertyReadError(f"a scalar table holds {len(flat)} values")
        return Table([0.0], [0.0], [flat])
    if not (idx1 and vals):
        raise LibertyReadError("a table without index_1 or values")
    slews = _numbers(idx1.group(1))
    loads = _numbers(idx2.group(1)) if idx2 else [0.0]
    flat = _numbers(vals.group(1).replace("\\", " "))
    if len(flat) != len(slews) * len(loads):
        raise LibertyReadError(f"a table of {len(slews)} x {len(loads)} holds {len(flat)} values")
    return Table(slews, loads, [flat[k * len(loads):(k + 1) * len(loads)] for k in range(len(slews))])


# ---------------------------------------------------------------------------- cells
def _pin(name: str, body: str, templates: dict) -> Pin:
    cap = _attr(body, "capacitance")
    pin = Pin(name, _attr(body, "direction") or "", _attr(body, "function") or "",
              _attr(body, "three_state") or "", float(cap) if cap is not None else None)
    for _, t in groups(body, "timing"):
        related = _attr(t, "related_pin")
        if not related:
            raise LibertyReadError(f"pin {name}: a timing group without related_pin")
        tables = {}
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                     "rise_constraint", "fall_constraint"):
            for tname, tb in groups(t, kind):
                tables[kind] = _table(tb, tname, templates)
        pin.timing.append(Timing(related, _attr(t, "timing_sense") or "", _attr(t, "timing_type") or "combinational", tables))
    for _, p in groups(body, "internal_power"):
        tables = {kind: _table(tb, tname, templates) for kind in ("rise_power", "fall_power")
                  for tname, tb in groups(p, kind)}
        pin.power.append((_attr(p, "related_pin") or "", tables))
    return pin


def read(path: Path | str) -> dict:
    """{cell name: Cell} of a Liberty file."""
    p = Path(path)
    if not p.is_file():
        raise LibertyReadError(f"{p} does not exist")
    text = re.sub(r"/\*.*?\*/", "", p.read_text(), flags=re.S)
    libs = list(groups(text, "library"))
    if len(libs) != 1:
        raise LibertyReadError(f"{p}: expected one library group, found {len(libs)}")
    templates = {n: b for kind in ("lu_table_template", "power_lut_template")
                 for n, b in groups(libs[0][1], kind)}
    out = {}
    for name, body in groups(libs[0][1], "cell"):
        area, leak = _attr(body, "area"), _attr(body, "cell_leakage_power")
        if area is None:
            raise LibertyReadError(f"{p}: cell {name} has no area")
        states = [(_attr(b, "when") or "", float(_attr(b, "value") or "nan")) for _, b in groups(body, "leakage_power")]
        pins = {pn: _pin(pn, pb, templates) for pn, pb in groups(body, "pin")}
        latch = next(((_attr(b, "enable") or "", _attr(b, "data_in") or "") for _, b in groups(body, "latch")), ())
        out[name] = Cell(name, float(area), float(leak) if leak is not None else float("nan"), states, pins, latch)
    if not out:
        raise LibertyReadError(f"{p}: no cell")
    return out
