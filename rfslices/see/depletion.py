# ----------------------------------------------------------------------------
# depletion.py         collection depth from the kit's model cards
# ----------------------------------------------------------------------------
"""Depletion and funnel depth of the n+ and p+ drain junctions, from sg13_lv model cards."""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

EPS_SI = 11.7 * 8.8541878128e-12  # F/m
Q_E = 1.602176634e-19             # C
PARM = "libs.tech/ngspice/models/sg13g2_moslv_parm.lib"

# PSP model cards of the two junction kinds
CARDS = {"n": "sg13g2_lv_nmos_psp", "p": "sg13g2_lv_pmos_psp"}
WANTED = ("nsubo", "uo", "cjorbot", "vbirbot", "pbot")


class DepletionError(RuntimeError):
    """A model card or one of its parameters cannot be read."""


@dataclass(frozen=True)
class Card:
    name: str
    nsubo: float                  # m-3, substrate doping under the channel
    uo: float                     # m2/Vs, zero-field mobility
    cjorbot: float                # F/m2, bottom junction capacitance at zero bias
    vbirbot: float                # V, its built-in voltage
    pbot: float                   # its grading coefficient


def parm_file() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DepletionError("PDK_ROOT is not set: the model cards cannot be found")
    path = Path(root) / "ihp-sg13g2" / PARM
    if not path.is_file():
        raise DepletionError(f"{path} does not exist")
    return path


def read_card(text: str, name: str) -> Card:
    """The parameters of `.model NAME` in a model file. A value written as 'number*factor'
    is taken at its number: the corner factors are 1 in the typical corner."""
    m = re.search(rf"(?im)^\.model\s+{re.escape(name)}\s+\S+(.*?)(?=^\.model|\Z)", text, re.S)
    if m is None:
        raise DepletionError(f"no .model {name} in the model file")
    found = {}
    for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", m.group(1)):
        found.setdefault(key.lower(), value.strip("'"))
    out = {}
    for key in WANTED:
        if key not in found:
            raise DepletionError(f".model {name} has no {key}")
        number = re.match(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", found[key])
        if number is None:
            raise DepletionError(f".model {name}: {key} = {found[key]!r} is not a number")
        out[key] = float(number.group(1))
        if out[key] <= 0:
            raise DepletionError(f".model {name}: {key} = {out[key]:g} is not positive")
    return Card(name, **out)


def cards(path: Path | str | None = None) -> dict:
    """{'n': Card, 'p': Card} of the kit's sg13_lv devices."""
    text = Path(path or parm_file()).read_text(errors="replace")
    return {kind: read_card(text, name) for kind, name in CARDS.items()}


def depth_from_doping(n_m3: float, v_bi: float, v_bias: float) -> float:
    """One-sided junction: x_d = sqrt(2 eps (V_bi + V) / (q N)), in um."""
    if n_m3 <= 0 or v_bi + v_bias <= 0:
        raise ValueError("the doping and the junction voltage must be positive")
    return math.sqrt(2 * EPS_SI * (v_bi + v_bias) / (Q_E * n_m3)) * 1e6


def depth_from_capacitance(cj0: float, v_bi: float, grading: float, v_bias: float) -> float:
    """x_d = eps / C_j(V), C_j(V) = C_j0 (1 + V / V_bi)^-p, in um."""
    if cj0 <= 0 or v_bi <= 0:
        raise ValueError("the capacitance and the built-in voltage must be positive")
    return EPS_SI / cj0 * (1 + v_bias / v_bi) ** grading * 1e6


@dataclass(frozen=True)
class Depths:
    vdd: float
    x_p: float                    # um, under an n+ drain (p substrate), from NSUBO
    x_n: float                    # um, under a p+ drain (NWell), from NSUBO
    x_p_cj: float                 # um, the same from the bottom junction capacitance
    x_n_cj: float
    mu_ratio: float               # mu_n / mu_p
    dx_n: float                   # um, collection depth of an n+ drain (NMOS)
    dx_p: float                   # um, of a p+ drain (PMOS)

    def dx(self, junction: str) -> float:
        return {"n": self.dx_n, "p": self.dx_p}[junction]


def depths(vdd: float, found: dict | None = None) -> Depths:
    """Depths at a supply of vdd: the depletion width by NSUBO, the SET study's funnel factor
    (1 + mu_n/mu_p) for NMOS and (1 + mu_p/mu_n) for PMOS, and the cross-check by C_j."""
    c = found or cards()
    n, p = c["n"], c["p"]
    x_p = depth_from_doping(n.nsubo, n.vbirbot, vdd)
    x_n = depth_from_doping(p.nsubo, p.vbirbot, vdd)
    ratio = n.uo / p.uo
    return Depths(vdd, x_p, x_n,
                  depth_from_capacitance(n.cjorbot, n.vbirbot, n.pbot, vdd),
                  depth_from_capacitance(p.cjorbot, p.vbirbot, p.pbot, vdd),
                  ratio, (1 + ratio) * x_p, (1 + 1 / ratio) * x_n)


def main(argv=None) -> int:
    """Prints the model cards' figures and the depths at each supply asked."""
    ap = argparse.ArgumentParser(prog="python3 -m rfslices.see.depletion", description=__doc__)
    ap.add_argument("--vdd", type=float, action="append", help="supply in V (repeatable)")
    args = ap.parse_args(argv)
    try:
        found = cards()
    except DepletionError as exc:
        print(f"depletion: {exc}", file=sys.stderr)
        return 1
    for kind, c in found.items():
        print(f"{kind}_nsubo_cm3 = {c.nsubo * 1e-6:.5g}")
        print(f"{kind}_uo_cm2 = {c.uo * 1e4:.5g}")
        print(f"{kind}_cjorbot_ff_um2 = {c.cjorbot * 1e3:.5g}")
        print(f"{kind}_vbirbot_v = {c.vbirbot:.5g}")
        print(f"{kind}_pbot = {c.pbot:.5g}")
    for vdd in args.vdd or [1.2]:
        d = depths(vdd, found)
        tag = f"{vdd:g}".replace(".", "p")
        for key in ("x_p", "x_n", "x_p_cj", "x_n_cj", "dx_n", "dx_p"):
            print(f"{key}_um_{tag}v = {getattr(d, key):.4f}")
        print(f"mu_ratio = {d.mu_ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
