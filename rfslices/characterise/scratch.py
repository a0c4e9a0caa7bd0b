# ----------------------------------------------------------------------------
# scratch.py           scratch signoff configuration for written Liberty
# ----------------------------------------------------------------------------
"""A kind-cells configuration under build/ that points signoff's models checks at written Liberty.

    python3 -m rfslices.characterise.scratch --cells sg13g2_inv_1 \\
        --lib 'build/characterise/lib/{corner}/rfslices.lib' --out build/characterise/signoff/kit.toml
    signoff run build/characterise/signoff/kit.toml --only liberty,arcs,logic -v
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .. import spice
from . import cells as described

KIT_VIEWS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell"


def render(names: list, lib: str, kind: str = "cells") -> str:
    out = ["# written by `python3 -m rfslices.characterise.scratch`: a scratch check of written Liberty,",
           "# not the project's sign-off configuration",
           f'kind = "{kind}"', 'kit = "ihp-sg13g2"', ""]
    for corner in spice.corners().values():
        out += ["[[corner]]", f'name = "{corner.name}"', f'process = "{corner.process}"',
                f"vdd = {corner.vdd:g}", f"temp = {corner.temp:g}", f'lib = ["{lib.replace("{corner}", corner.name)}"]', ""]
    out += ["[library]", f"cells = [{', '.join(repr(n).replace(chr(39), chr(34)) for n in names)}]"]
    kit = [n for n in names if n in described.KIT]
    if kit and len(kit) != len(names):
        raise SystemExit("kit cells and the project's cells take separate scratch configurations")
    if kit:
        out += [f'verilog = ["{KIT_VIEWS}/verilog/sg13g2_stdcell.v", "{KIT_VIEWS}/verilog/sg13g2_udp.v"]',
                f'lef = ["{KIT_VIEWS}/lef/sg13g2_stdcell.lef"]']
        if kind == "models":
            out.append('parasitics = "c"')
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m rfslices.characterise.scratch")
    ap.add_argument("--cells", nargs="+", required=True)
    ap.add_argument("--lib", required=True, help="Liberty path with {corner}")
    ap.add_argument("--kind", default="cells", choices=("cells", "models"))
    ap.add_argument("--out", required=True)
    args = ap.parse_args(argv)
    out = Path(args.out)
    if out.resolve().is_relative_to(spice.ROOT / "signoff"):
        raise SystemExit("a scratch configuration goes under build/, never into signoff/")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(args.cells, args.lib, args.kind))
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
