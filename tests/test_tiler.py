# ----------------------------------------------------------------------------
# test_tiler.py        tiler counts, column order and refusals
# ----------------------------------------------------------------------------
from __future__ import annotations

import klayout.db as db
import pytest

from rfslices.template import load
from rfslices.tiler import TilerError, check_bits, check_words, columns, tile, tile_test

TPL = load()


# --- check_words / check_bits -----------------------------------------------

@pytest.mark.parametrize("words", [4, 8, 12, 16])
def test_word_count_accepted(words):
    assert check_words(words) == words


@pytest.mark.parametrize("words", [0, 2, 3, 5, 6, 7, 15, 17, 32, -4, "4", True, 4.0, None])
def test_word_count_refused(words):
    with pytest.raises(TilerError, match="4, 8, 12 or 16 words"):
        check_words(words)


@pytest.mark.parametrize("bits", [1, 2, 31, 32])
def test_bit_count_accepted(bits):
    assert check_bits(bits) == bits


@pytest.mark.parametrize("bits", [0, 33, -1, True, 8.0, "8"])
def test_bit_count_refused(bits):
    with pytest.raises(TilerError, match="1 to 32 bits"):
        check_bits(bits)


# --- columns ----------------------------------------------------------------

def test_columns_8_by_4():
    assert columns(8, 4) == ["tap", 0, 1, 2, 3, "tap", 4, 5, 6, 7, "tap"]


def test_columns_fewer_bits_than_interval():
    assert columns(2, 4) == ["tap", 0, 1, "tap"]


def test_columns_one_bit():
    assert columns(1, 4) == ["tap", 0, "tap"]


def test_columns_exactly_interval_has_no_doubled_tap():
    assert columns(4, 4) == ["tap", 0, 1, 2, 3, "tap"]


def test_columns_one_past_interval():
    order = columns(5, 4)
    assert order.count("tap") == 3
    assert order == ["tap", 0, 1, 2, 3, "tap", 4, "tap"]


def test_columns_interval_one():
    assert columns(3, 1) == ["tap", 0, "tap", 1, "tap", 2, "tap"]


@pytest.mark.parametrize("bits", range(1, 33))
def test_columns_never_two_taps_in_a_row(bits):
    order = columns(bits, 4)
    assert order[0] == order[-1] == "tap"
    assert [c for c in order if c != "tap"] == list(range(bits))
    assert all(not (a == b == "tap") for a, b in zip(order, order[1:]))
    assert order.count("tap") == 2 + (bits - 1) // 4


# --- refusals before any file is read ---------------------------------------

@pytest.mark.parametrize("words", [2, 6])
def test_tile_refuses_word_count_before_reading(tmp_path, words):
    out = tmp_path / "rf.gds"
    with pytest.raises(TilerError, match="words"):
        tile("rfs_rf", "rfs_bit", tmp_path / "no_bit.gds", tmp_path / "no_tap.gds",
             words, 8, TPL, out)
    assert not out.exists()


def test_tile_refuses_33_bits_before_reading(tmp_path):
    out = tmp_path / "rf.gds"
    with pytest.raises(TilerError, match="bits"):
        tile("rfs_rf", "rfs_bit", tmp_path / "no_bit.gds", tmp_path / "no_tap.gds",
             4, 33, TPL, out)
    assert not out.exists()


@pytest.mark.parametrize("rows", [0, 17, True, 2.0])
def test_tile_test_refuses_rows(tmp_path, rows):
    out = tmp_path / "arr.gds"
    with pytest.raises(TilerError, match="1 to 16 rows"):
        tile_test("rfs_arr", "rfs_bit", tmp_path / "no_bit.gds", tmp_path / "no_tap.gds",
                  rows, 2, TPL, out)
    assert not out.exists()


# --- a small test array from tiny cells -------------------------------------

@pytest.fixture
def slices(gds):
    bit = gds("bit.gds", "rfs_bit_t", [("prBoundary", 0.0, 0.0, 8.16, 3.78)])
    tap = gds("tap.gds", "rfs_tap_edge", [("prBoundary", 0.0, 0.0, 0.96, 3.78)])
    return bit, tap


def test_tile_test_with_missing_bit_gds_fails(tmp_path, slices):
    out = tmp_path / "arr.gds"
    with pytest.raises(TilerError, match="does not exist"):
        tile_test("rfs_arr", "rfs_bit_t", tmp_path / "no_bit.gds", slices[1], 2, 2, TPL, out)
    assert not out.exists()


def test_tile_test_with_wrong_bit_cell_fails(tmp_path, slices):
    out = tmp_path / "arr.gds"
    with pytest.raises(TilerError, match="has no cell rfs_nobit"):
        tile_test("rfs_arr", "rfs_nobit", slices[0], slices[1], 2, 2, TPL, out)
    assert not out.exists()


def test_tile_test_draws_rows_and_columns(tmp_path, slices):
    out = tile_test("rfs_arr", "rfs_bit_t", slices[0], slices[1], 16, 2, TPL, tmp_path / "arr.gds")
    ly = db.Layout()
    ly.read(str(out))
    top = ly.cell("rfs_arr")
    bound = top.dbbox_per_layer(ly.find_layer(189, 4))
    assert (round(bound.width(), 3), round(bound.height(), 3)) == (18.24, 60.48)
    insts = list(top.each_inst())
    assert len(insts) == 16 * 4
    mirrored = [i for i in insts if i.trans.is_mirror()]
    assert len(mirrored) == 8 * 4
    assert sorted({round(i.dcplx_trans.disp.y, 3) for i in mirrored}) == [round(3.78 * r, 3) for r in range(2, 17, 2)]


def _texts(ly, top, layer, datatype):
    return sorted(s.text_string for s in top.shapes(ly.find_layer(layer, datatype)).each() if s.is_text())


def test_tile_test_labels_word_and_bit_lines(tmp_path, slices):
    out = tile_test("rfs_arr", "rfs_bit_t", slices[0], slices[1], 2, 2, TPL, tmp_path / "arr.gds")
    ly = db.Layout()
    ly.read(str(out))
    top = ly.cell("rfs_arr")
    assert _texts(ly, top, 30, 25) == sorted(f"{n}{r}" for n in ("WWL", "RWL", "RWLB") for r in (0, 1))
    assert _texts(ly, top, 10, 25) == sorted(
        f"{n}{c}" for n in ("WBLa", "WBLBb", "RBL", "RBLB", "WBLc", "WBLBd") for c in (0, 1))
    assert _texts(ly, top, 8, 25) == ["VDD", "VSS", "VSS"]


def test_tile_test_refuses_a_slice_of_the_wrong_size(tmp_path, gds):
    # A bit slice 0.48 um narrower than the column pitch would leave a gap in every row.
    narrow = gds("narrow.gds", "rfs_bit_n", [("prBoundary", 0.0, 0.0, 7.68, 3.78)])
    tap = gds("tap2.gds", "rfs_tap_edge", [("prBoundary", 0.0, 0.0, 0.96, 3.78)])
    with pytest.raises(TilerError, match="7.68 x 3.78"):
        tile_test("rfs_arr", "rfs_bit_n", narrow, tap, 2, 2, TPL, tmp_path / "a.gds")
    tall = gds("tall.gds", "rfs_tap_edge", [("prBoundary", 0.0, 0.0, 0.96, 7.56)])
    bit = gds("bit2.gds", "rfs_bit_t", [("prBoundary", 0.0, 0.0, 8.16, 3.78)])
    with pytest.raises(TilerError, match="0.96 x 7.56"):
        tile_test("rfs_arr", "rfs_bit_t", bit, tall, 2, 2, TPL, tmp_path / "b.gds")


def test_tile_test_refuses_a_slice_without_boundary(tmp_path, gds):
    bare = gds("bare.gds", "rfs_bit_b", [("Metal1", 0.0, 0.0, 8.16, 0.2)])
    tap = gds("tap3.gds", "rfs_tap_edge", [("prBoundary", 0.0, 0.0, 0.96, 3.78)])
    with pytest.raises(TilerError, match="no prBoundary"):
        tile_test("rfs_arr", "rfs_bit_b", bare, tap, 2, 2, TPL, tmp_path / "c.gds")
