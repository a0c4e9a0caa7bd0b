# ----------------------------------------------------------------------------
# test_kitedges.py     template edges against the kit's cells
# ----------------------------------------------------------------------------
import pytest

from rfslices import kitedges, template
from rfslices.slices import tap_edge

TPL = template.load()


@pytest.fixture(scope="module")
def kit():
    cells = kitedges.measure()
    return cells, kitedges.summary(cells)


def test_every_kit_cell_with_nwell_is_measured(kit):
    cells, s = kit
    assert s["cells"] == 84
    assert "sg13g2_dlhq_1" in cells and "sg13g2_inv_1" in cells


def test_nwell_bottom_is_the_kit_value_at_every_side(kit):
    _, s = kit
    assert s["nwell_bottom"].most_common(1)[0][0] == TPL.get("nwell", "bottom_um")
    assert s["nwell_bottom_at_side_min"] >= TPL.get("nwell", "bottom_um")


def test_nwell_top_and_overhang(kit):
    _, s = kit
    assert set(s["nwell_top"]) == {TPL.get("nwell", "top_um")}
    assert s["nwell_overhang"].most_common(1)[0][0] == TPL.get("nwell", "overhang_um")


def test_psd_and_ties(kit):
    _, s = kit
    assert set(s["psd_bottom"]) == {TPL.get("psd", "tie_um")[0]}
    assert set(s["psd_top"]) == {TPL.get("psd", "pmos_um")[1]}
    assert set(s["vss_tie"]) == {tuple(TPL.get("ties", "vss_activ_um"))}
    assert set(s["vdd_tie"]) == {tuple(TPL.get("ties", "vdd_activ_um"))}
    assert set(s["rail_cont_x"]) == {(TPL.get("ties", "cont_x0_um"),)}


def test_the_tap_keeps_clear_of_the_widest_kit_psd(kit):
    _, s = kit
    assert tap_edge.KIT_PSD_REACH == s["psd_reach_max"]


def test_nmos_and_pmos_near_sides_clear_the_nwell(kit):
    _, s = kit
    nw = TPL.get("nwell", "bottom_um")
    assert nw - s["nplus_top_at_side_max"] >= 0.31 - 1e-9      # NW.d
    assert s["pplus_bottom_at_side_min"] - nw >= 0.31 - 1e-9   # NW.c


def test_a_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kitedges.KitError):
        kitedges.kit_gds()


def test_inv_1_against_its_shapes_read_by_hand(kit):
    # sg13g2_inv_1 as its GDS lists it: prBoundary (0,0;1440,3780), NWell (-240,1750;1680,4170),
    # pSD (-70,-180;1510,180) and (-70,1760;1510,3600), Activ rail ties (0,-150;1440,150) and
    # (0,3630;1440,3930), NMOS Activ (310,590;1120,1330) 0.31 um from the left side.
    c = kit[0]["sg13g2_inv_1"]
    assert c["width"] == pytest.approx(1.44)
    assert (c["nwell_bottom"], c["nwell_top"], c["nwell_left"], c["nwell_right"]) == \
        pytest.approx((1.75, 4.17, 0.24, 0.24))
    assert (c["psd_left"], c["psd_bottom"], c["psd_top"]) == pytest.approx((0.07, -0.18, 3.60))
    assert c["vss_tie"] == pytest.approx((-0.15, 0.15, 0.0, 1.44))
    assert c["nplus_gap"] == pytest.approx(0.31)
    assert c["nplus_top_at_side"] == pytest.approx(1.33)
