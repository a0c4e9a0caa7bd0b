# ----------------------------------------------------------------------------
# tiler.py             slices placed in rows and columns
# ----------------------------------------------------------------------------
"""The tiler: places slices in rows and columns and wires word and bit lines by abutment."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from .gdsio import read_cell
from .layout import DBU, LAYERS, um
from .template import BITLINES, WORDLINES, Template

# Two 2-to-4 predecoders decode 16 words at most, and no address may be left without a word.
WORD_COUNTS = (4, 8, 12, 16)
BITS_MAX = 32


class TilerError(ValueError):
    """The tiler was asked for an array it does not draw."""


def check_words(words) -> int:
    if isinstance(words, bool) or not isinstance(words, int) or words not in WORD_COUNTS:
        raise TilerError(f"words = {words!r}: a register file has 4, 8, 12 or 16 words "
                         "(two 2-to-4 predecoders; no address may be left without a word)")
    return words


def check_bits(bits) -> int:
    if isinstance(bits, bool) or not isinstance(bits, int) or not 1 <= bits <= BITS_MAX:
        raise TilerError(f"bits = {bits!r}: a register file has 1 to {BITS_MAX} bits")
    return bits


def columns(bits: int, interval: int) -> list:
    """Column order: 'tap' or a bit index; taps at both ends and after every `interval` bits."""
    out = ["tap"]
    for b in range(bits):
        out.append(b)
        if (b + 1) % interval == 0 and b + 1 < bits:
            out.append("tap")
    out.append("tap")
    return out


def _load(layout: db.Layout, gds: Path, name: str) -> db.Cell:
    src, cell = read_cell(gds, name, TilerError)
    bl = src.find_layer(*LAYERS["prBoundary"])
    if bl is None or cell.bbox_per_layer(bl).empty():
        raise TilerError(f"{gds}: {name} has no prBoundary to place it by")
    target = layout.create_cell(name)
    target.copy_tree(cell)
    return target


def _draw(name: str, bit_name: str, bit_gds: Path, tap_gds: Path, rows: int, bits: int,
          tpl: Template) -> db.Layout:
    ly = db.Layout()
    ly.dbu = DBU
    top = ly.create_cell(name)
    bit = _load(ly, Path(bit_gds), bit_name)
    tap = _load(ly, Path(tap_gds), "rfs_tap_edge")

    # slice sizes against the template
    H = tpl.height
    pitch = tpl.bit_width
    tap_w = tpl.get("taps", "width_um")
    for cell, want in ((bit, pitch), (tap, tap_w)):
        b = cell.dbbox_per_layer(ly.layer(*LAYERS["prBoundary"]))
        if abs(b.width() - want) > 1e-6 or abs(b.height() - H) > 1e-6 or b.left != 0 or b.bottom != 0:
            raise TilerError(f"{cell.name} is {b.width():g} x {b.height():g} um at ({b.left:g}, {b.bottom:g}); "
                             f"the template places it as {want:g} x {H:g} um at the origin")

    # column positions
    order = columns(bits, tpl.get("taps", "interval_columns"))
    xs = []
    x = 0.0
    for col in order:
        xs.append((col, round(x, 3)))
        x += tap_w if col == "tap" else pitch
    width = round(x, 3)

    # instances, odd rows mirrored about x onto the shared rail
    for r in range(rows):
        flip = r % 2 == 1
        for col, x0 in xs:
            cell = tap if col == "tap" else bit
            if flip:
                t = db.Trans(db.Trans.M0, um(x0), um((r + 1) * H))
            else:
                t = db.Trans(db.Trans.R0, um(x0), um(r * H))
            top.insert(db.CellInstArray(cell.cell_index(), t))

    def layer(n):
        return ly.layer(*LAYERS[n])

    def pin(metal, net, box):
        top.shapes(layer(metal + ".pin")).insert(box)
        t = db.Text(net, db.Trans(box.center().x, box.center().y))
        t.size = um(0.1)
        top.shapes(layer(metal + ".text")).insert(t)

    # word-line pins on the first tap
    wl = tpl["wordlines"]
    hw = wl["width_um"] / 2
    for r in range(rows):
        for n in WORDLINES:
            y = (r + 1) * H - wl[n] if r % 2 else r * H + wl[n]
            pin("Metal3", f"{n}{r}", db.Box(0, um(y - hw), um(tap_w), um(y + hw)))

    # bit-line pins at the bottom edge
    bl = tpl["bitlines"]
    hb = bl["width_um"] / 2
    for col, x0 in xs:
        if col == "tap":
            continue
        for n in BITLINES:
            x = x0 + bl[n]
            pin("Metal2", f"{n}{col}", db.Box(um(x - hb), 0, um(x + hb), um(0.40)))

    # rail pins
    # Every rail is a pin of its own; the level above joins the pieces of each supply.
    vss = tpl.get("rails", "vss_um")
    vdd = tpl.get("rails", "vdd_um")
    for k in range(rows + 1):
        y = k * H
        if k % 2 == 0:
            lo, hi, net = vss[0], vss[1], "VSS"
        else:
            lo, hi, net = vdd[0] - H, vdd[1] - H, "VDD"
        pin("Metal1", net, db.Box(0, um(y + lo), um(width), um(y + hi)))

    top.shapes(layer("prBoundary")).insert(db.Box(0, 0, um(width), um(rows * H)))
    return ly


def tile(name: str, bit_name: str, bit_gds, tap_gds, words: int, bits: int,
         tpl: Template, out) -> Path:
    """The register file's array of `words` rows and `bits` columns."""
    # The array's CDL is hand-written rather than derived here, so that LVS compares two
    # descriptions.
    check_words(words)
    check_bits(bits)
    return _write(_draw(name, bit_name, bit_gds, tap_gds, words, bits, tpl), out)


def tile_test(name: str, bit_name: str, bit_gds, tap_gds, rows: int, bits: int,
              tpl: Template, out) -> Path:
    """A small test array that the sign-off lists as a cell: 1 to 16 rows, no decoder."""
    if isinstance(rows, bool) or not isinstance(rows, int) or not 1 <= rows <= 16:
        raise TilerError(f"rows = {rows!r}: a test array has 1 to 16 rows")
    check_bits(bits)
    return _write(_draw(name, bit_name, bit_gds, tap_gds, rows, bits, tpl), out)


def _write(ly: db.Layout, out) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out
