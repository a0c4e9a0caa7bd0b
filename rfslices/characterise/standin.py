# ----------------------------------------------------------------------------
# standin.py           a latch's written constraints, simulated again
# ----------------------------------------------------------------------------
"""Signoff's arcs check cannot move a bit cell's write lines together, so it leaves the setup,
hold and pulse width of the Liberty and the write lines' capacitance unsimulated. This bench
stands in: at one corner, on the netlist signoff gives, each constraint must give a clean write
and one 30% short of it must not, and each write line's capacitance must lie within the factor
that signoff allows a pin's.

    python3 -m rfslices.characterise.standin rfs_dice_bit --lib 'lib/{corner}/rfslices.lib'
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from .. import libread, spice
from . import cells as described
from . import liberty, tables, write

# signoff's bound on a pin's capacitance against its charge over a swing
CAPACITANCE_FACTOR = 1.35


class StandinError(RuntimeError):
    """A Liberty or corner the bench cannot read."""


def items(cell: described.Cell, lib: libread.Cell, unit: float = 1e-9) -> list:
    """(label, kind, value written, Liberty value in s) of every write constraint of the cell;
    `unit` is the library's time unit."""
    latch = cell.latch
    lines = dict(latch.lines)
    out = []
    for pin in [latch.enable, *latch.constrained]:
        if pin not in lib.pins:
            raise StandinError(f"{cell.name}: pin {pin} is not in the Liberty")
        for t in lib.pins[pin].timing:
            for name in ("rise_constraint", "fall_constraint"):
                if name not in t.tables:
                    continue
                value = t.tables[name].at(0, 0) * unit
                if t.kind == "min_pulse_width":
                    for written in (0, 1):
                        out.append((f"pulse_{written}", "pulse", written, value))
                elif t.kind in ("setup_falling", "hold_falling"):
                    rising = name == "rise_constraint"
                    written = int(rising == lines[pin])
                    out.append((f"{t.kind.split('_')[0]}_{pin}_{name.split('_')[0]}", t.kind.split("_")[0], written, value))
    kinds = {k for _, k, _, _ in out}
    if kinds != {"pulse", "setup", "hold"}:
        raise StandinError(f"{cell.name}: the Liberty lacks {', '.join(sorted({'pulse', 'setup', 'hold'} - kinds))}")
    return out


def shorter(value: float) -> float:
    """The constraint 30% of its size short of itself, towards less margin."""
    return value - write.SHORT * abs(value)


def judge(cell, corner, netlist: Path, found: list, folder: Path) -> dict:
    """Figures: each item's outcome at its value (1 clean) and 30% short (1 disturbed), and misses."""
    figures, misses = {}, 0
    for written in (0, 1):
        mine = [f for f in found if f[2] == written]
        if not mine:
            continue
        # write lines with equal constraints share their two runs
        distinct = sorted({(kind, value) for _, kind, _, value in mine})
        variants = []
        for kind, value in distinct:
            variants += [write.variant(kind, written, value), write.variant(kind, written, shorter(value))]
        deck = write.sweep_deck(cell, corner, netlist, variants, f"{cell.name} constraints, value {written}")
        got = spice.run(_header(deck.text, corner), folder / f"value{written}", deck.want)
        for label, kind, _, value in mine:
            k = distinct.index((kind, value))
            clean, _ = write.outcome(cell, got, deck.plan, 2 * k)
            short_clean, _ = write.outcome(cell, got, deck.plan, 2 * k + 1)
            figures[f"{label}_clean"] = int(clean)
            figures[f"{label}_short_disturbed"] = int(not short_clean)
            misses += int(not clean) + int(short_clean)
    figures["constraint_misses"] = misses
    return figures


def capacitance_misses(cell, lib: libread.Cell, measured: dict) -> dict:
    """Each write line's Liberty capacitance against the charge measured now: 1 where the two
    differ by more than the factor either way."""
    out = {}
    for pin, _ in cell.latch.lines:
        if lib.pins.get(pin) is None or lib.pins[pin].capacitance is None:
            raise StandinError(f"{cell.name}: {pin} has no capacitance in the Liberty")
        given = lib.pins[pin].capacitance * 1e-12
        got = sum(measured[pin]) / 2
        out[f"capacitance_{pin}_ratio"] = given / got
        out[f"capacitance_{pin}_miss"] = int(not 1 / CAPACITANCE_FACTOR <= given / got <= CAPACITANCE_FACTOR)
    return out


def line_capacitance(cell, corner, netlist: Path, folder: Path) -> dict:
    deck = write.misc_deck(cell, corner, netlist)
    got = spice.run(_header(deck.text, corner), folder / "capacitance", deck.want)
    result = tables.CellTables(cell.name, cell.pins, 0.0, [], [])
    write.assemble_misc(cell, got, deck.plan, result)
    return result.capacitance


def _header(text: str, corner) -> str:
    """Under signoff, its own models and options of the corner."""
    if os.environ.get("SIGNOFF_HEADER"):
        return text.replace(spice.header(corner).rstrip("\n"), f".include {os.environ['SIGNOFF_HEADER']}")
    return text


def corner_from_env() -> spice.Corner:
    try:
        return spice.Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as exc:
        raise StandinError(f"{exc} is not set: run this under signoff, or give --corner") from exc


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m rfslices.characterise.standin")
    ap.add_argument("cell")
    ap.add_argument("--lib", default="lib/{corner}/rfslices.lib", help="Liberty path; {corner} is replaced")
    ap.add_argument("--corner", help="a corner of the locked limits (default: signoff's)")
    ap.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", ""))
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/standin"))
    args = ap.parse_args(argv)
    try:
        cell = described.lookup(args.cell)
        if not cell.latch:
            raise StandinError(f"{cell.name} is no latch")
        corner = spice.corners()[args.corner] if args.corner else corner_from_env()
        netlist = Path(args.netlist) if args.netlist else spice.netlist(cell.name)
        if not netlist.is_file():
            raise StandinError(f"no netlist at {netlist}")
        lib = libread.read(args.lib.replace("{corner}", corner.name))
        if cell.name not in lib:
            raise StandinError(f"{cell.name} is not in {args.lib}")
        unit = liberty.kit_header(corner.name).unit("time_unit")
        figures = judge(cell, corner, netlist.resolve(), items(cell, lib[cell.name], unit), Path(args.out))
        caps = capacitance_misses(cell, lib[cell.name], line_capacitance(cell, corner, netlist.resolve(), Path(args.out)))
        figures |= caps
        figures["capacitance_misses"] = sum(v for k, v in caps.items() if k.endswith("_miss"))
    except (StandinError, described.DescriptionError, libread.LibertyReadError, spice.SpiceError,
            tables.MeasureError, liberty.LibertyError, KeyError) as exc:
        print(f"standin: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
