# ----------------------------------------------------------------------------
# test_taps.py         tap interval against hand figures
# ----------------------------------------------------------------------------
import pytest

from rfslices import taps, template
from rfslices.slices import tap_edge

TPL = template.load()
NTAP = (0.19, 0.77)     # ntap1 x extent in the tap


def test_worst_distance_by_hand():
    # (0.96 - 0.77) + 4 x 8.16 + 0.19 = 33.02; half of it is 16.51 um.
    assert taps.worst_distance(4, 8.16, 0.96, NTAP) == pytest.approx(16.51)
    assert taps.worst_distance(5, 8.16, 0.96, NTAP) == pytest.approx(20.59)


def test_interval_is_four_for_the_column_pitch():
    r = taps.interval(8.16, 0.96, NTAP, 20.0, 2.0)
    assert (r.columns, r.worst_um, r.limit_um) == (4, pytest.approx(16.51), 18.0)


def test_interval_just_past_the_limit_drops_a_column():
    # With T = 4 the worst case is 16.51 um: a limit of 16.51 keeps 4 columns, one 0.01 um
    # below it leaves 3.
    assert taps.interval(8.16, 0.96, NTAP, 18.51, 2.0).columns == 4
    assert taps.interval(8.16, 0.96, NTAP, 18.50, 2.0).columns == 3


def test_interval_grows_for_a_narrower_slice():
    assert taps.interval(4.08, 0.96, NTAP, 20.0, 2.0).columns == 8


def test_one_column_past_the_limit_fails():
    with pytest.raises(taps.TapError):
        taps.interval(40.0, 0.96, NTAP, 20.0, 2.0)


def test_tie_outside_the_tap_fails():
    with pytest.raises(taps.TapError):
        taps.worst_distance(4, 8.16, 0.96, (0.5, 1.2))
    with pytest.raises(taps.TapError):
        taps.worst_distance(0, 8.16, 0.96, NTAP)


def test_template_interval_is_the_smaller_of_lu_a_and_lu_b():
    r = taps.template_interval(TPL)
    assert TPL.get("taps", "interval_columns") == min(v.columns for v in r.values())


def test_tie_extents_are_what_the_tap_draws():
    ext = tap_edge.tie_extents(TPL)
    assert ext["ntap1"] == NTAP
    assert ext["ptap1"] == (0.185, 0.775)
