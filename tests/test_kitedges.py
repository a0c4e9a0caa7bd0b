"""The template's edges against the kit's cells, measured by rfslices/kitedges.py."""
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
