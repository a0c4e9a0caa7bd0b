# ----------------------------------------------------------------------------
# __main__.py          characteriser command line
# ----------------------------------------------------------------------------
"""python3 -m rfslices.characterise --corner C [--corner C ...] --cells A B --out lib/{corner}/rfslices.lib"""
from __future__ import annotations

import argparse
import json
import os
import shlex
import sys
from pathlib import Path

from .. import spice
from . import liberty, run


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m rfslices.characterise")
    ap.add_argument("--corner", action="append", required=True,
                    help="a corner of the locked limits; repeat for more, or 'all'")
    ap.add_argument("--cells", nargs="+", required=True)
    ap.add_argument("--out", required=True, help="Liberty path; {corner} is replaced")
    ap.add_argument("--library", default="rfslices_{corner}", help="library name; {corner} is replaced")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="parallel ngspice runs (one thread each)")
    args = ap.parse_args(argv)

    corner_names = list(spice.corners()) if args.corner == ["all"] else args.corner
    if len(corner_names) > 1 and "{corner}" not in args.out:
        ap.error("--out needs {corner} when more than one corner is characterised")
    # the command as written into each Liberty: --jobs changes no figure, so it is left out
    words = ["--corner", *args.corner, "--cells", *args.cells, "--out", args.out]
    if args.library != ap.get_default("library"):
        words += ["--library", args.library]
    command = "python3 -m rfslices.characterise " + " ".join(shlex.quote(a) for a in words)

    total_runs, total_seconds = 0, 0.0
    for name in corner_names:
        results, jobs, header, corner = run.characterise(args.cells, name, args.jobs)
        out = Path(args.out.replace("{corner}", name))
        liberty.write(out, header, corner, args.library.replace("{corner}", name), results, command)
        # bench figures beside the Liberty, for the datasheets
        figures = {c.name: {"folder": c.folder, "runs": c.runs, "figures": c.figures} for c in results if c.figures}
        if figures:
            out.with_suffix(".figures.json").write_text(json.dumps(figures, indent=1, sort_keys=True) + "\n")
        for cell in args.cells:
            mine = [j for j in jobs if j.cell == cell]
            seconds = sum(j.seconds for j in mine)
            print(f"{cell} at {name}: {sum(j.runs for j in mine)} ngspice runs, {seconds:.1f} core-s")
        total_runs += sum(j.runs for j in jobs)
        total_seconds += sum(j.seconds for j in jobs)
        print(f"wrote {out}")
    print(f"total: {total_runs} ngspice runs, {total_seconds:.1f} core-s ({total_seconds / 60:.2f} core-min)")
    return 0


def _main_one_line() -> int:
    try:
        return main()
    except (run.CharacteriseError, liberty.LibertyError, spice.SpiceError) as exc:
        print(f"characterise: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(_main_one_line())
