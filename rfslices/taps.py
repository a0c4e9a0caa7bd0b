# ----------------------------------------------------------------------------
# taps.py              tap interval from the latch-up rules
# ----------------------------------------------------------------------------
"""How many tapless bit columns may stand between two rfs_tap_edge slices."""
from __future__ import annotations

from dataclasses import dataclass


class TapError(ValueError):
    """A tap interval cannot be worked out from these figures."""


@dataclass(frozen=True)
class Reach:
    columns: int
    worst_um: float          # farthest any point of the group lies from a tie body
    limit_um: float          # rule limit less the spare


def worst_distance(columns: int, bit_width: float, tap_width: float, tie: tuple) -> float:
    """Half the gap between the facing tie edges of the taps around `columns` bit slices."""
    if columns < 1:
        raise TapError(f"columns = {columns}: a group holds at least one bit slice")
    x0, x1 = tie
    if not 0 <= x0 < x1 <= tap_width:
        raise TapError(f"tie extent {tie} does not lie inside the {tap_width} um tap")
    # A diffusion may lie anywhere among the columns, which holds for every bit slice of
    # the column pitch.
    gap = (tap_width - x1) + columns * bit_width + x0
    return round(gap / 2, 4)


def interval(bit_width: float, tap_width: float, tie: tuple, rule_um: float,
             spare_um: float) -> Reach:
    """The largest number of bit columns between taps that keeps the worst case within
    rule_um - spare_um."""
    limit = rule_um - spare_um
    if bit_width <= 0 or limit <= 0:
        raise TapError(f"bit width {bit_width} um and limit {limit} um must be positive")
    if worst_distance(1, bit_width, tap_width, tie) > limit:
        raise TapError(f"one {bit_width} um column already lies {worst_distance(1, bit_width, tap_width, tie)} um "
                       f"from a tie, past {limit} um")
    t = 1
    while worst_distance(t + 1, bit_width, tap_width, tie) <= limit:
        t += 1
    return Reach(t, worst_distance(t, bit_width, tap_width, tie), limit)


def template_interval(tpl) -> dict:
    """LU.a (ntap1) and LU.b (ptap1) intervals for the template's bit slice and tap."""
    # LU.a (extra rules) bounds P+Activ in NWell to an ntap1, LU.b (main deck) N+Activ in
    # PWell to a ptap1; the template keeps spare_um of margin below both.
    from .slices import tap_edge
    ext = tap_edge.tie_extents(tpl)
    t = tpl["taps"]
    return {
        "LU.a": interval(tpl.bit_width, t["width_um"], ext["ntap1"], t["lu_a_um"], t["spare_um"]),
        "LU.b": interval(tpl.bit_width, t["width_um"], ext["ptap1"], t["lu_b_um"], t["spare_um"]),
    }
