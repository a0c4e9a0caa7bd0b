# ----------------------------------------------------------------------------
# template.py          template.toml, loaded and checked
# ----------------------------------------------------------------------------
"""The template: one source of every number that the slice generators share."""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "template.toml"

# keys a generator may read
# kind "len" is a length in um on the manufacturing grid, "range" a [low, high] pair of
# such lengths; "int", "str" and "num" are plain values.
SCHEMA = [
    ("grid",      "manufacturing_um", "num"),
    ("grid",      "site_um",          "len"),
    ("row",       "height_um",        "len"),
    ("row",       "flip",             "str"),
    ("rails",     "layer",            "str"),
    ("rails",     "vss_um",           "range"),
    ("rails",     "vdd_um",           "range"),
    ("nwell",     "bottom_um",        "len"),
    ("nwell",     "top_um",           "len"),
    ("nwell",     "overhang_um",      "len"),
    ("psd",       "overhang_um",      "len"),
    ("psd",       "pmos_um",          "range"),
    ("psd",       "tie_um",           "range"),
    ("ties",      "vss_activ_um",     "range"),
    ("ties",      "vdd_activ_um",     "range"),
    ("ties",      "cont_um",          "len"),
    ("ties",      "cont_x0_um",       "len"),
    ("ties",      "vss_cont_um",      "range"),
    ("ties",      "vdd_cont_um",      "range"),
    ("bit",       "width_um",         "len"),
    ("bit",       "height_um",        "len"),
    ("bitlines",  "layer",            "str"),
    ("bitlines",  "pitch_um",         "len"),
    ("bitlines",  "width_um",         "len"),
    ("bitlines",  "WBLa",             "len"),
    ("bitlines",  "WBLBb",            "len"),
    ("bitlines",  "RBL",              "len"),
    ("bitlines",  "RBLB",             "len"),
    ("bitlines",  "WBLc",             "len"),
    ("bitlines",  "WBLBd",            "len"),
    ("wordlines", "layer",            "str"),
    ("wordlines", "pitch_um",         "len"),
    ("wordlines", "width_um",         "len"),
    ("wordlines", "WWL",              "len"),
    ("wordlines", "RWL",              "len"),
    ("wordlines", "RWLB",             "len"),
    ("straps",    "layer",            "str"),
    ("straps",    "width_um",         "len"),
    ("taps",      "lu_a_um",          "len"),
    ("taps",      "lu_b_um",          "len"),
    ("taps",      "spare_um",         "len"),
    ("taps",      "interval_columns", "int"),
    ("taps",      "width_um",         "len"),
]

BITLINES = ("WBLa", "WBLBb", "RBL", "RBLB", "WBLc", "WBLBd")
WORDLINES = ("WWL", "RWL", "RWLB")


class TemplateError(ValueError):
    """template.toml is missing a key or holds a value that the generators cannot use."""


def on_grid(value: float, grid: float) -> bool:
    steps = value / grid
    return math.isclose(steps, round(steps), abs_tol=1e-6)


@dataclass(frozen=True)
class Template:
    data: dict
    path: Path

    def __getitem__(self, section: str) -> dict:
        return self.data[section]

    def get(self, section: str, key: str):
        return self.data[section][key]

    # short names
    @property
    def grid(self) -> float:
        return self.data["grid"]["manufacturing_um"]

    @property
    def site(self) -> float:
        return self.data["grid"]["site_um"]

    @property
    def height(self) -> float:
        return self.data["row"]["height_um"]

    @property
    def bit_width(self) -> float:
        return self.data["bit"]["width_um"]

    def bitline_x(self, name: str) -> float:
        return self.data["bitlines"][name]

    def wordline_y(self, name: str) -> float:
        return self.data["wordlines"][name]


def _check(data: dict, path: Path) -> None:
    # every key present
    for section, key, kind in SCHEMA:
        if section not in data or not isinstance(data[section], dict):
            raise TemplateError(f"{path.name}: section [{section}] is missing")
        if key not in data[section]:
            raise TemplateError(f"{path.name}: key {section}.{key} is missing")

    # manufacturing grid
    grid = data["grid"]["manufacturing_um"]
    if not isinstance(grid, (int, float)) or isinstance(grid, bool) or grid <= 0:
        raise TemplateError(f"{path.name}: grid.manufacturing_um must be a positive number")

    # types and grid of each key
    for section, key, kind in SCHEMA:
        value = data[section][key]
        where = f"{path.name}: {section}.{key} = {value!r}"
        if kind == "str":
            if not isinstance(value, str) or not value:
                raise TemplateError(f"{where} must be a non-empty string")
        elif kind == "int":
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise TemplateError(f"{where} must be a whole number of at least 1")
        elif kind in ("len", "num"):
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise TemplateError(f"{where} must be a number")
            if kind == "len" and not on_grid(value, grid):
                raise TemplateError(f"{where} is off the {grid} um manufacturing grid")
        elif kind == "range":
            if (not isinstance(value, list) or len(value) != 2
                    or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in value)):
                raise TemplateError(f"{where} must be a [low, high] pair of numbers")
            if not value[0] < value[1]:
                raise TemplateError(f"{where} must have low < high")
            for v in value:
                if not on_grid(v, grid):
                    raise TemplateError(f"{where}: {v} is off the {grid} um manufacturing grid")

    # whole sites
    site = data["grid"]["site_um"]
    for section, key in (("bit", "width_um"), ("taps", "width_um")):
        if not on_grid(data[section][key], site):
            raise TemplateError(f"{path.name}: {section}.{key} = {data[section][key]} is not a whole number of {site} um sites")

    # bit-line tracks
    width = data["bit"]["width_um"]
    xs = sorted(data["bitlines"][n] for n in BITLINES)
    for name in BITLINES:
        x = data["bitlines"][name]
        if not 0 < x < width:
            raise TemplateError(f"{path.name}: bitlines.{name} = {x} lies outside the bit slice (0..{width})")
        if not on_grid(x, data["bitlines"]["pitch_um"]):
            raise TemplateError(f"{path.name}: bitlines.{name} = {x} is not on the {data['bitlines']['pitch_um']} um Metal2 pitch")
    if len(set(xs)) != len(xs):
        raise TemplateError(f"{path.name}: two bit lines share a track")

    # word-line tracks
    height = data["row"]["height_um"]
    for name in WORDLINES:
        y = data["wordlines"][name]
        if not 0 < y < height:
            raise TemplateError(f"{path.name}: wordlines.{name} = {y} lies outside the row (0..{height})")
        if not on_grid(y, data["wordlines"]["pitch_um"]):
            raise TemplateError(f"{path.name}: wordlines.{name} = {y} is not on the {data['wordlines']['pitch_um']} um Metal3 pitch")
    if len({data["wordlines"][n] for n in WORDLINES}) != len(WORDLINES):
        raise TemplateError(f"{path.name}: two word lines share a track")


def load(path: str | Path | None = None) -> Template:
    """Reads and checks template.toml; a missing key or bad value raises TemplateError naming
    it, and nothing falls back to a default."""
    p = Path(path) if path is not None else DEFAULT
    if not p.is_file():
        raise TemplateError(f"template file {p} does not exist")
    try:
        data = tomllib.loads(p.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise TemplateError(f"{p.name}: cannot be read as TOML: {exc}") from exc
    _check(data, p)
    return Template(data=data, path=p)
