# ----------------------------------------------------------------------------
# spacing.py           sensitive-pair spacing from the GDS
# ----------------------------------------------------------------------------
"""Sensitive-pair spacing of a bit cell, measured from its GDS."""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

from ..gdsio import read_cell

DBU = 0.001

# connectivity layers
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
}
# p+ diffusion lies under pSD; the rest of Activ is n+
PSD = (14, 0)

# label purposes: text and pin
TEXTS = {"Metal1": ((8, 25), (8, 2)), "Metal2": ((10, 25), (10, 2)), "Metal3": ((30, 25), (30, 2))}


class SpacingError(RuntimeError):
    """A layout or netlist cannot be measured as asked."""


def _layer(ly, ld):
    li = ly.find_layer(*ld)
    return li if li is not None else ly.layer(*ld)


def node_diffusions(gds, cell: str, nodes) -> dict:
    """{node: Region of its source/drain diffusion (dbu)} found by connectivity."""
    return {n: parts["all"] for n, parts in node_junctions(gds, cell, nodes).items()}


def node_junctions(gds, cell: str, nodes) -> dict:
    """{node: {'all', 'n', 'p': Region (dbu)}}: a node's source/drain diffusion, and its n+
    and p+ parts split by pSD."""
    # source/drain diffusion up to Metal3, where the cells route their nodes
    ly, top = read_cell(gds, cell, SpacingError)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    reg = {n: l2n.make_layer(_layer(ly, ld), n) for n, ld in LAYERS.items()}
    sd = reg["Activ"] - reg["GatPoly"]
    l2n.register(sd, "sd")
    chain = [sd, reg["Cont"], reg["Metal1"], reg["Via1"], reg["Metal2"], reg["Via2"], reg["Metal3"]]
    for r in chain:
        l2n.connect(r)
    for a, b in zip(chain, chain[1:]):
        l2n.connect(a, b)

    # labels
    for metal, lds in TEXTS.items():
        for i, ld in enumerate(lds):
            t = l2n.make_text_layer(_layer(ly, ld), f"{metal}_t{i}")
            l2n.connect(reg[metal], t)

    psd = db.Region(db.RecursiveShapeIterator(ly, top, _layer(ly, PSD)))
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell)
    if circuit is None:
        raise SpacingError(f"no circuit {cell} after extraction")
    out = {}
    for node in nodes:
        nets = [n for n in circuit.each_net() if n.name == node]
        if not nets:
            raise SpacingError(f"{cell}: no label {node} on a metal of the top cell")
        if len(nets) > 1:
            raise SpacingError(f"{cell}: label {node} names {len(nets)} separate nets")
        region = l2n.shapes_of_net(nets[0], sd, True)
        if region.is_empty():
            raise SpacingError(f"{cell}: node {node} reaches no source/drain diffusion")
        region = region.merged()
        out[node] = {"all": region, "n": region - psd, "p": region & psd}
    return out


def min_distance(a: db.Region, b: db.Region) -> float:
    """Least Euclidean edge-to-edge distance in um between two Manhattan regions (0 if they
    touch or overlap)."""
    if a.is_empty() or b.is_empty():
        raise SpacingError("a region to measure is empty")

    def boxes(r):
        out = []
        for p in r.each():
            for part in p.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                out.append(part.bbox())
        return out

    best = math.inf
    for ba in boxes(a):
        for bb in boxes(b):
            dx = max(0, bb.left - ba.right, ba.left - bb.right)
            dy = max(0, bb.bottom - ba.top, ba.bottom - bb.top)
            best = min(best, math.hypot(dx, dy))
    return best * DBU


def netlist_nets(path) -> set:
    """Net names (upper case) of a SPICE netlist: every token of its element lines but the
    first and the model or subcircuit name and parameters."""
    p = Path(path)
    if not p.is_file():
        raise SpacingError(f"netlist {path} does not exist")
    nets = set()
    lines = p.read_text(errors="replace").splitlines()
    for raw in lines:
        line = raw.strip()
        if not line or line[0] in "*.+":
            if line.upper().startswith(".SUBCKT"):
                nets.update(t.upper() for t in line.split()[2:] if "=" not in t)
            continue
        toks = [t for t in line.split() if "=" not in t]
        if line[0] in "XxMm":
            nets.update(t.upper() for t in toks[1:-1])
        elif line[0] in "CcRr":
            nets.update(t.upper() for t in toks[1:3])
    if not nets:
        raise SpacingError(f"netlist {path} has no element lines")
    return nets


def pair_spacing(gds, cell: str, pairs, netlist=None) -> dict:
    """{(a, b): um} for each pair, and 'min' for the least."""
    if not pairs:
        raise SpacingError("no pair to measure")
    nodes = sorted({n for p in pairs for n in p})
    # The nodes must be nets of the netlist that signoff extracted from the same layout, so
    # that the figure belongs to the circuit signed off.
    if netlist is not None:
        nets = netlist_nets(netlist)
        missing = [n for n in nodes if n.upper() not in nets]
        if missing:
            raise SpacingError(f"netlist {netlist} has no net {', '.join(missing)}")
    diff = node_diffusions(gds, cell, nodes)
    out = {tuple(p): min_distance(diff[p[0]], diff[p[1]]) for p in pairs}
    out["min"] = min(out[tuple(p)] for p in pairs)
    return out


def word_spacing(gds, cell: str, nodes, word: str, netlist=None) -> dict:
    """{(a, b, value): um} for every two nodes in a stored 1 (`word`, one level a node) and a
    stored 0 (its complement), between exactly the junctions that each level makes
    sensitive: n+ of a node at 1, p+ of a node at 0. 'min' holds the least."""
    nodes = list(nodes)
    if len(nodes) < 2:
        raise SpacingError("a word needs two nodes or more")
    if len(word) != len(nodes) or set(word) - {"0", "1"}:
        raise SpacingError(f"word {word!r} is not one 0 or 1 for each of {len(nodes)} nodes")
    if netlist is not None:
        nets = netlist_nets(netlist)
        missing = [n for n in nodes if n.upper() not in nets]
        if missing:
            raise SpacingError(f"netlist {netlist} has no net {', '.join(missing)}")
    parts = node_junctions(gds, cell, nodes)
    out = {}
    for value in (1, 0):
        level = {n: int(c) if value else 1 - int(c) for n, c in zip(nodes, word)}
        for i, a in enumerate(nodes):
            for b in nodes[i + 1:]:
                ja, jb = ("n" if level[a] else "p"), ("n" if level[b] else "p")
                for node, j in ((a, ja), (b, jb)):
                    if parts[node][j].is_empty():
                        raise SpacingError(f"{cell}: node {node} has no {j}+ diffusion")
                out[(a, b, value)] = min_distance(parts[a][ja], parts[b][jb])
    out["min"] = min(v for k, v in out.items())
    return out


def main(argv=None) -> int:
    """Prints pair_A_B_um for each pair and pair_min_um; exit 1 when it cannot measure, 2 on a bad --pair."""
    ap = argparse.ArgumentParser(prog="python3 -m rfslices.see.spacing", description=__doc__.split("\n")[0])
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("--pair", action="append", help="two node labels, A,B: any diffusion")
    ap.add_argument("--nodes", help="storage node labels, A,B,C,..., for --word")
    ap.add_argument("--word", help="their levels in a stored 1, e.g. 1010: every two nodes "
                    "in both stored values, on the junctions that the levels make sensitive")
    ap.add_argument("--netlist", help="extracted netlist that must hold each node as a net")
    args = ap.parse_args(argv)
    if bool(args.nodes) != bool(args.word) or bool(args.pair) == bool(args.nodes):
        print("spacing: give --pair A,B (repeatable), or --nodes with --word", file=sys.stderr)
        return 2
    if args.nodes:
        nodes = args.nodes.split(",")
        if not all(nodes):
            print(f"spacing: --nodes {args.nodes!r} has an empty label", file=sys.stderr)
            return 2
        try:
            res = word_spacing(args.gds, args.cell, nodes, args.word, args.netlist)
        except SpacingError as exc:
            print(f"spacing: {exc}", file=sys.stderr)
            return 1
        for (a, b, value), um in ((k, v) for k, v in res.items() if k != "min"):
            print(f"pair_{a.lower()}_{b.lower()}_s{value}_um = {um:.4f}")
        print(f"pair_min_um = {res['min']:.4f}")
        return 0
    pairs = []
    for text in args.pair:
        parts = text.split(",")
        if len(parts) != 2 or not all(parts):
            print(f"spacing: --pair {text!r} is not two labels A,B", file=sys.stderr)
            return 2
        pairs.append(tuple(parts))
    try:
        res = pair_spacing(args.gds, args.cell, pairs, args.netlist)
    except SpacingError as exc:
        print(f"spacing: {exc}", file=sys.stderr)
        return 1
    for a, b in pairs:
        print(f"pair_{a}_{b}_um = {res[(a, b)]:.4f}")
    print(f"pair_min_um = {res['min']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
