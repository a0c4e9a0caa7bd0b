# ----------------------------------------------------------------------------
# test_spacing.py      pair spacing on known layouts
# ----------------------------------------------------------------------------
import math

import klayout.db as db
import pytest

from rfslices import template
from rfslices.see import spacing
from rfslices.see.spacing import SpacingError, pair_spacing

# layers (layer, datatype)
L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
     "Metal2": (10, 0), "M1text": (8, 25), "M2text": (10, 25), "pSD": (14, 0)}


def um(v):
    return int(round(v * 1000))


def write(path, shapes, texts, cell="t"):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)
    for layer, x0, y0, x1, y1 in shapes:
        top.shapes(ly.layer(*L[layer])).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))
    for layer, name, x, y in texts:
        top.shapes(ly.layer(*L[layer])).insert(db.Text(name, db.Trans(um(x), um(y))))
    ly.write(str(path))
    return path


def node(x, y, name, w=0.5, h=0.5):
    """A diffusion with a contact and Metal1 over it, labelled on Metal1."""
    shapes = [("Activ", x, y, x + w, y + h), ("Cont", x + 0.17, y + 0.17, x + 0.33, y + 0.33),
              ("Metal1", x + 0.12, y + 0.12, x + 0.38, y + 0.38)]
    return shapes, [("M1text", name, x + 0.25, y + 0.25)]


def layout(tmp_path, nodes, extra=(), texts=()):
    shapes, labels = [], []
    for n in nodes:
        s, t = node(*n)
        shapes += s
        labels += t
    return write(tmp_path / "t.gds", shapes + list(extra), labels + list(texts))


def test_known_spacing_by_hand(tmp_path):
    # A at (0, 0)..(0.5, 0.5), B at (2.0, 1.1)..(2.5, 1.6): gaps 1.5 um in x and 0.6 um in y,
    # so the distance is sqrt(1.5^2 + 0.6^2) = 1.6155 um.
    gds = layout(tmp_path, [(0, 0, "A"), (2.0, 1.1, "B")])
    res = pair_spacing(gds, "t", [("A", "B")])
    assert res[("A", "B")] == pytest.approx(math.hypot(1.5, 0.6), abs=1e-3)
    assert res["min"] == pytest.approx(1.6155, abs=1e-3)


def test_side_by_side_spacing_is_the_gap(tmp_path):
    gds = layout(tmp_path, [(0, 0, "A"), (1.21, 0, "B")])
    assert pair_spacing(gds, "t", [("A", "B")])["min"] == pytest.approx(0.71, abs=1e-3)


def test_least_of_unequal_pairs_in_both_orders(tmp_path):
    # A-B 1.0 um apart, C-D 2.0 um apart.
    gds = layout(tmp_path, [(0, 0, "A"), (1.5, 0, "B"), (0, 3, "C"), (2.5, 3, "D")])
    one = pair_spacing(gds, "t", [("A", "B"), ("C", "D")])
    two = pair_spacing(gds, "t", [("C", "D"), ("A", "B")])
    assert one["min"] == two["min"] == pytest.approx(1.0, abs=1e-3)
    assert one[("C", "D")] == pytest.approx(2.0, abs=1e-3)


def test_gate_splits_a_diffusion(tmp_path):
    # One Activ 0..2 um wide, GatPoly over 0.9..1.1: A is contacted on the left part only, so
    # its diffusion ends at 0.9 and B at 3.0 is 2.1 um away (not 1.0 um from the right part).
    extra = [("Activ", 0, 0, 2.0, 0.5), ("GatPoly", 0.9, -0.2, 1.1, 0.7)]
    gds = layout(tmp_path, [(0, 0, "A"), (3.0, 0, "B")], extra=extra)
    assert pair_spacing(gds, "t", [("A", "B")])["min"] == pytest.approx(2.1, abs=1e-3)


def test_connectivity_through_metal2(tmp_path):
    # B's label is on Metal2, joined to its diffusion by Via1 over its Metal1.
    s, _ = node(2.0, 0, "B")
    extra = s + [("Via1", 2.155, 0.155, 2.345, 0.345), ("Metal2", 2.1, 0.1, 2.4, 1.4)]
    gds = layout(tmp_path, [(0, 0, "A")], extra=extra, texts=[("M2text", "B", 2.25, 1.2)])
    assert pair_spacing(gds, "t", [("A", "B")])["min"] == pytest.approx(1.5, abs=1e-3)


def test_missing_label_fails(tmp_path):
    gds = layout(tmp_path, [(0, 0, "A"), (2, 0, "B")])
    with pytest.raises(SpacingError, match="no label C"):
        pair_spacing(gds, "t", [("A", "C")])
    assert spacing.main([str(gds), "t", "--pair", "A,C"]) == 1


def test_label_that_names_two_nets_fails(tmp_path):
    gds = layout(tmp_path, [(0, 0, "A"), (2, 0, "B"), (4, 0, "A")])
    with pytest.raises(SpacingError, match="separate nets"):
        pair_spacing(gds, "t", [("A", "B")])


def test_node_without_diffusion_fails(tmp_path):
    gds = write(tmp_path / "t.gds", [("Metal1", 0, 0, 1, 1)] + node(2, 0, "B")[0],
                [("M1text", "A", 0.5, 0.5), ("M1text", "B", 2.25, 0.25)])
    with pytest.raises(SpacingError, match="no source/drain"):
        pair_spacing(gds, "t", [("A", "B")])


def test_unreadable_or_missing_gds_fails(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x17 this is not GDS \xff" * 40)
    with pytest.raises(SpacingError):
        pair_spacing(bad, "t", [("A", "B")])
    with pytest.raises(SpacingError, match="does not exist"):
        pair_spacing(tmp_path / "none.gds", "t", [("A", "B")])
    assert spacing.main([str(bad), "t", "--pair", "A,B"]) == 1


def test_garbled_pair_argument_fails(tmp_path):
    gds = layout(tmp_path, [(0, 0, "A"), (2, 0, "B")])
    assert spacing.main([str(gds), "t", "--pair", "A"]) == 2


def test_dice_bit_against_its_floorplan(tmp_path):
    # By hand: the same-value partner's p+ drain stands straight above each n+ drain,
    # so the spacing is the storage PMOS's bottom less the storage NMOS's top.
    from rfslices.slices import dice_bit
    gds = dice_bit.build(template.load()).write(tmp_path / "rfs_dice_bit.gds")
    p, s = dice_bit.PLAN, dice_bit.SIZES
    hand = (p["s_p_top"] - s["storage_p_w"]) - (p["s_n_bottom"] + s["storage_n_w"])
    res = pair_spacing(gds, "rfs_dice_bit", dice_bit.SENSITIVE_PAIRS)
    assert res["min"] == pytest.approx(hand, abs=1e-3)
    assert res[("X1", "X3")] == pytest.approx(res[("X2", "X4")], abs=1e-3)


def test_netlist_must_hold_each_node(tmp_path):
    gds = layout(tmp_path, [(0, 0, "A"), (2, 0, "B")])
    good = tmp_path / "good.spice"
    good.write_text(".subckt t VDD VSS\nX0 a b VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n.ends\n")
    assert pair_spacing(gds, "t", [("A", "B")], good)["min"] == pytest.approx(1.5, abs=1e-3)
    short = tmp_path / "short.spice"
    short.write_text(".subckt t VDD VSS\nX0 a c VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n.ends\n")
    with pytest.raises(SpacingError, match="has no net B"):
        pair_spacing(gds, "t", [("A", "B")], short)
    with pytest.raises(SpacingError, match="does not exist"):
        pair_spacing(gds, "t", [("A", "B")], tmp_path / "none.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing here\n")
    with pytest.raises(SpacingError, match="no element lines"):
        pair_spacing(gds, "t", [("A", "B")], empty)


# ----------------------------------------------------------------------------
# junction spacing of every two nodes in both stored values
# ----------------------------------------------------------------------------
def two_junction_layout(tmp_path, places=((0, "A"), (2.0, "B"))):
    """A and B each own an n+ diffusion (y 0) and a p+ one under pSD (y 3): A's at x 0,
    B's at x 2.0, so n+ to n+ and p+ to p+ are 1.5 um; A's n+ to B's p+ is
    sqrt(1.5^2 + 2.5^2) = 2.9155 um; B's n+ to A's p+ the same."""
    shapes, labels = [], []
    for x, name in places:
        s, t = node(x, 0, name)
        shapes += s
        labels += t
        shapes += [("Activ", x, 3.0, x + 0.5, 3.5), ("pSD", x - 0.1, 2.9, x + 0.6, 3.6),
                   ("Cont", x + 0.17, 3.17, x + 0.33, 3.33), ("Metal1", x + 0.12, 0.12, x + 0.38, 3.38)]
    return write(tmp_path / "t.gds", shapes, labels)


def test_word_spacing_takes_the_sensitive_junctions(tmp_path):
    gds = two_junction_layout(tmp_path)
    same = spacing.word_spacing(gds, "t", ["A", "B"], "11")
    assert same[("A", "B", 1)] == pytest.approx(1.5, abs=1e-3)     # n+ to n+
    assert same[("A", "B", 0)] == pytest.approx(1.5, abs=1e-3)     # p+ to p+
    mixed = spacing.word_spacing(gds, "t", ["A", "B"], "10")
    assert mixed[("A", "B", 1)] == pytest.approx(math.hypot(1.5, 2.5), abs=1e-3)
    assert mixed["min"] == pytest.approx(math.hypot(1.5, 2.5), abs=1e-3)


def test_word_spacing_least_in_both_orders(tmp_path):
    # A-B 1.5 um, C 4.0 um to the right of B: the least is A-B whichever order the nodes come
    gds = two_junction_layout(tmp_path, ((0, "A"), (2.0, "B"), (6.5, "C")))
    one = spacing.word_spacing(gds, "t", ["A", "B", "C"], "111")
    two = spacing.word_spacing(gds, "t", ["C", "B", "A"], "111")
    assert one["min"] == two["min"] == pytest.approx(1.5, abs=1e-3)
    assert one[("B", "C", 1)] == pytest.approx(4.0, abs=1e-3)


def test_word_spacing_missing_junction_or_garbled_word_fails(tmp_path):
    gds = layout(tmp_path, [(0, 0, "A"), (2, 0, "B")])
    with pytest.raises(SpacingError, match="no p\\+ diffusion"):
        spacing.word_spacing(gds, "t", ["A", "B"], "10")
    with pytest.raises(SpacingError, match="not one 0 or 1"):
        spacing.word_spacing(gds, "t", ["A", "B"], "1x")
    with pytest.raises(SpacingError, match="not one 0 or 1"):
        spacing.word_spacing(gds, "t", ["A", "B"], "101")
    assert spacing.main([str(gds), "t", "--nodes", "A,B"]) == 2
    assert spacing.main([str(gds), "t", "--nodes", "A,B", "--word", "10"]) == 1


def test_dice_bit_twelve_junction_distances(tmp_path, capsys):
    # Each same-value pair's n+ drains lie in different strips and its p+ drains too, so
    # every same-value figure is longer than the 1.80 um of any diffusion; the adjacent pairs
    # X1/X4 and X2/X3 are the nearest, n+ of one node to p+ of the other.
    from rfslices.slices import dice_bit
    gds = dice_bit.build(template.load()).write(tmp_path / "rfs_dice_bit.gds")
    assert spacing.main([str(gds), "rfs_dice_bit", "--nodes", "X1,X2,X3,X4", "--word", "1010"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert len(out) == 13
    least = min(float(v) for k, v in out.items() if k != "pair_min_um")
    assert float(out["pair_min_um"]) == least
    for name in ("pair_x1_x4_s1_um", "pair_x1_x4_s0_um", "pair_x2_x3_s1_um", "pair_x2_x3_s0_um"):
        assert float(out[name]) == pytest.approx(least, abs=1e-3)
    for name in ("pair_x1_x3_s1_um", "pair_x2_x4_s0_um"):
        assert float(out[name]) > 1.80
