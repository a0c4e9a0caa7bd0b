# ----------------------------------------------------------------------------
# spice.py             ngspice runs on extracted netlists, one thread each
# ----------------------------------------------------------------------------
"""One ngspice run in its own folder: the corner's header, the deck, the printed figures."""
from __future__ import annotations

import os
import re
import resource
import shutil
import subprocess
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# CI names one ledger for the project and the copies that signoff plants faults in.
LEDGER = Path(os.environ.get("RFSLICES_LEDGER") or ROOT / "build" / "sim-ledger.tsv")
LIMITS = ROOT / "signoff" / "rfslices.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"

# kit model files and compiled device models
MODELS = "libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI = ("psp103.osdi", "psp103_nqs.osdi")

# `name = value` alone, or a measure's line, which goes on with its targ= and trig= times
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s*$|\s+(?:targ|trig|from|at)\s*=)")
FAILED = re.compile(r"failed|error|could not|doAnalyses|aborted|no such vector|singular", re.I)


class SpiceError(RuntimeError):
    """A run could not be set up, ngspice failed, or a figure is missing or unreadable."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path: Path | str = LIMITS) -> dict:
    """The corners of the locked limits, by name, in their order there."""
    p = Path(path)
    if not p.is_file():
        raise SpiceError(f"{p} does not exist: the corners cannot be read")
    data = tomllib.loads(p.read_text())
    out = {}
    for c in data.get("corner", []):
        try:
            out[c["name"]] = Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]))
        except KeyError as exc:
            raise SpiceError(f"{p}: a [[corner]] lacks {exc}") from exc
    if not out:
        raise SpiceError(f"{p} names no corner")
    return out


def pdk() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set: the ihp-sg13g2 models cannot be found")
    kit = Path(root) / "ihp-sg13g2"
    if not (kit / MODELS).is_file():
        raise SpiceError(f"{kit / MODELS} does not exist")
    return kit


def header(corner: Corner) -> str:
    """Models, temperature and the supply parameter `vdd` of one corner."""
    kit = pdk()
    return "\n".join([
        f".lib {kit / MODELS} mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        ".option reltol=1e-4",
        "",
    ])


def netlist(cell: str, folder: Path | str = EXTRACTED) -> Path:
    """The extracted netlist that `signoff extract` wrote for a cell."""
    p = Path(folder) / f"{cell}.spice"
    if not p.is_file():
        raise SpiceError(f"{cell}: no extracted netlist at {p}; run `make extract` first")
    return p


def parse(text: str, want=()) -> dict:
    """`name = value` lines of a log; every name in `want` must be there."""
    figures = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            figures[m.group(1)] = float(m.group(2))
    missing = [n for n in want if n not in figures]
    if missing:
        raise SpiceError(f"figures not printed: {', '.join(missing)}")
    return figures


def run(deck: str, folder: Path | str, want=(), timeout: int = 600) -> dict:
    """Writes deck.sp and a .spiceinit into `folder`, runs ngspice there on one thread and
    returns the printed figures. A non-zero exit, an error or failed measure in the log, a
    time-out, or a figure of `want` not printed raises SpiceError naming the folder."""
    work = Path(folder)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    return _run_in(work, deck, want, timeout)


def children_cpu() -> float:
    """CPU seconds of this process's finished children; one run at a time a process."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def _run_in(work: Path, deck: str, want, timeout: int) -> dict:
    exe = shutil.which("ngspice")
    if exe is None:
        raise SpiceError("ngspice is not on PATH")
    kit = pdk()
    (work / ".spiceinit").write_text(
        "set num_threads=1\n" + "".join(f"osdi '{kit / 'libs.tech/ngspice/osdi' / o}'\n" for o in OSDI))
    (work / "deck.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    t0 = time.monotonic()
    cpu0 = children_cpu()
    try:
        proc = subprocess.run([exe, "-b", "deck.sp"], cwd=work, capture_output=True, text=True,
                              timeout=timeout, env=env)
    except subprocess.TimeoutExpired as exc:
        raise SpiceError(f"{work}: ngspice did not finish within {timeout} s") from exc
    finally:
        # folder, wall seconds, CPU seconds of the ngspice process (one thread)
        LEDGER.parent.mkdir(parents=True, exist_ok=True)
        with LEDGER.open("a") as ledger:
            ledger.write(f"{work}\t{time.monotonic() - t0:.2f}\t{children_cpu() - cpu0:.2f}\n")
    log = proc.stdout + proc.stderr
    (work / "run.log").write_text(log)
    if proc.returncode != 0:
        raise SpiceError(f"{work}: ngspice exited with {proc.returncode}; see run.log")
    bad = [l for l in log.splitlines() if FAILED.search(l) and not l.lstrip().startswith("*")]
    if bad:
        raise SpiceError(f"{work}: {bad[0].strip()}")
    return parse(log, want)


def run_bench(deck: Path | str, cells, corner: Corner, folder: Path | str, want=(),
              timeout: int = 600, extra=None) -> dict:
    """Runs a plain deck of benches/ that includes `corner.inc` and `CELL.spice` for each cell
    it names; both are laid beside it in `folder`, with a copy of each `extra` file (a kit
    netlist, by the name the deck includes)."""
    src = Path(deck)
    if not src.is_file():
        raise SpiceError(f"bench {src} does not exist")
    text = src.read_text()
    files = {"corner.inc": header(corner)}
    for cell in cells:
        files[f"{cell}.spice"] = netlist(cell).read_text()
    for name, path in (extra or {}).items():
        if not Path(path).is_file():
            raise SpiceError(f"{path} does not exist")
        files[name] = Path(path).read_text()
    return run_files(src, files, folder, want, timeout)


def run_files(deck: Path | str, files: dict, folder: Path | str, want=(), timeout: int = 600) -> dict:
    """Runs a plain deck with the files it includes, {name: text}, laid beside it."""
    src = Path(deck)
    if not src.is_file():
        raise SpiceError(f"bench {src} does not exist")
    text = src.read_text()
    for name in files:
        if f".include {name}" not in text:
            raise SpiceError(f"{src.name} does not include {name}")
    work = Path(folder)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    for name, body in files.items():
        (work / name).write_text(body)
    return _run_in(work, text, want, timeout)
