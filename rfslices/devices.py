# ----------------------------------------------------------------------------
# devices.py           transistors and ties from Magic, cached as GDS
# ----------------------------------------------------------------------------
"""Transistors and ties drawn by Magic 8.3 in batch, one GDS file a parameter set."""
from __future__ import annotations

import hashlib
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TCL = Path(__file__).resolve().parent / "magic" / "devices.tcl"
GRID = 0.005

# kit generator limits (sg13g2::sg13_lv_nmos_defaults)
LIMITS = {
    "sg13_lv_nmos": {"wmin": 0.15, "lmin": 0.13},
    "sg13_lv_pmos": {"wmin": 0.15, "lmin": 0.13},
}
TIE_KINDS = ("ptap1", "ntap1")
TIE_MIN_UM = 0.16      # sg13g2::subconn_draw refuses a tie narrower than this


class DeviceError(RuntimeError):
    """A device cannot be generated as asked."""


def _on_grid(v: float) -> bool:
    return abs(v / GRID - round(v / GRID)) < 1e-6


def _fmt(v: float) -> str:
    return f"{round(v / GRID) * GRID:.3f}"


# --- devices ----------------------------------------------------------------

@dataclass(frozen=True)
class Mos:
    """One transistor from sg13g2::sg13_lv_nmos_draw or sg13g2::sg13_lv_pmos_draw."""

    kind: str
    w: float
    l: float
    nf: int = 1

    def check(self) -> None:
        if self.kind not in LIMITS:
            raise DeviceError(f"{self.kind}: not a device of this library (known: {', '.join(LIMITS)})")
        lim = LIMITS[self.kind]
        if self.w < lim["wmin"] - 1e-9:
            raise DeviceError(f"{self.kind}: w = {self.w} um is below the kit's minimum {lim['wmin']} um")
        if self.l < lim["lmin"] - 1e-9:
            raise DeviceError(f"{self.kind}: l = {self.l} um is below the kit's minimum {lim['lmin']} um")
        for name, v in (("w", self.w), ("l", self.l)):
            if not _on_grid(v):
                raise DeviceError(f"{self.kind}: {name} = {v} um is off the {GRID} um grid")
        if isinstance(self.nf, bool) or not isinstance(self.nf, int) or self.nf < 1:
            raise DeviceError(f"{self.kind}: nf = {self.nf!r} must be a whole number of at least 1")

    @property
    def name(self) -> str:
        return f"{self.kind}_w{_fmt(self.w)}_l{_fmt(self.l)}_nf{self.nf}".replace(".", "p")

    def tcl(self, gds: Path) -> str:
        return f"rfs_mos {self.kind} {self.name} {{{gds}}} {_fmt(self.w)} {_fmt(self.l)} {self.nf}"


@dataclass(frozen=True)
class Tie:
    """A ptap1 or ntap1 painted with the tie types of sg13g2::subconn_draw (psd/psc, nsd/nsc)."""

    # Magic's IHP tech has no generator cell for either tie, so both are painted.
    kind: str
    diff: tuple            # (x0, y0, x1, y1) of the diffusion, um
    contacts: tuple        # ((x, y), ...) lower-left corners of 0.16 um contacts, um

    def check(self) -> None:
        if self.kind not in TIE_KINDS:
            raise DeviceError(f"{self.kind}: not a tie kind (known: {', '.join(TIE_KINDS)})")
        x0, y0, x1, y1 = self.diff
        if x1 - x0 < TIE_MIN_UM - 1e-9 or y1 - y0 < TIE_MIN_UM - 1e-9:
            raise DeviceError(f"{self.kind}: diffusion {self.diff} is smaller than {TIE_MIN_UM} um")
        for v in (*self.diff, *(c for xy in self.contacts for c in xy)):
            if not _on_grid(v):
                raise DeviceError(f"{self.kind}: {v} um is off the {GRID} um grid")
        for x, y in self.contacts:
            if not (x0 <= x and x + 0.16 <= x1 + 1e-9 and y0 <= y and y + 0.16 <= y1 + 1e-9):
                raise DeviceError(f"{self.kind}: contact at ({x}, {y}) lies outside the diffusion {self.diff}")
        if not self.contacts:
            raise DeviceError(f"{self.kind}: a tie needs at least one contact")

    @property
    def name(self) -> str:
        text = repr((self.kind, tuple(_fmt(v) for v in self.diff),
                     tuple((_fmt(x), _fmt(y)) for x, y in self.contacts)))
        return f"{self.kind}_{hashlib.sha1(text.encode()).hexdigest()[:10]}"

    def tcl(self, gds: Path) -> str:
        diff = " ".join(_fmt(v) for v in self.diff)
        cons = " ".join(f"{{{_fmt(x)} {_fmt(y)}}}" for x, y in self.contacts)
        return f"rfs_tie {self.kind} {self.name} {{{gds}}} {{{diff}}} {{{cons}}}"


# --- Magic runs -------------------------------------------------------------

def magic_command(script: Path) -> list[str]:
    """The Magic batch command for a script; raises DeviceError if Magic or the kit is missing."""
    magic = shutil.which("magic")
    if magic is None:
        raise DeviceError("magic is not on PATH: Magic 8.3 is needed to generate the kit's devices")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise DeviceError("PDK_ROOT is not set: the ihp-sg13g2 kit cannot be found")
    rc = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rc.is_file():
        raise DeviceError(f"{rc} does not exist")
    return [magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(script)]


def generate(devices, outdir: Path | str | None = None, timeout: int = 300) -> dict:
    """Writes the GDS of each device that is not there yet; returns {device: gds path}."""
    out = Path(outdir) if outdir is not None else ROOT / "build" / "devices"
    # checks before Magic
    devices = list(dict.fromkeys(devices))
    for d in devices:
        d.check()
    out.mkdir(parents=True, exist_ok=True)
    paths = {d: (out / f"{d.name}.gds").resolve() for d in devices}
    todo = [d for d in devices if not paths[d].is_file()]
    if todo:
        # Each run writes into a private folder and renames its files into place, so that
        # parallel builds never read a half-written device.
        work = out / f"run_{os.getpid()}"
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir()
        tmp = {d: (work / f"{d.name}.gds").resolve() for d in todo}

        # request script
        script = work / "request.tcl"
        lines = [f"source {{{TCL}}}"] + [d.tcl(tmp[d]) for d in todo] + ["quit -noprompt"]
        script.write_text("\n".join(lines) + "\n")
        cmd = magic_command(script)

        # Magic run and its results
        log = work / "magic.log"
        try:
            run = subprocess.run(cmd, cwd=work, capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired as exc:
            raise DeviceError(f"magic did not finish within {timeout} s; see {work}") from exc
        log.write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise DeviceError(f"magic exited with {run.returncode}; see {log}:\n{run.stderr[-2000:]}")
        missing = [d.name for d in todo if not tmp[d].is_file()]
        if missing:
            raise DeviceError(f"magic wrote no GDS for {', '.join(missing)}; see {log}")
        for d in todo:
            os.replace(tmp[d], paths[d])
        shutil.rmtree(work, ignore_errors=True)
    return paths
