# ----------------------------------------------------------------------------
# test_devices.py      device limits, failures and one Magic run
# ----------------------------------------------------------------------------
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from rfslices import devices
from rfslices.devices import DeviceError, Mos, Tie, generate

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


# --- Mos.check --------------------------------------------------------------

@pytest.mark.parametrize("kind", [NMOS, PMOS])
def test_width_just_below_minimum_fails(kind):
    with pytest.raises(DeviceError, match=r"below the kit's minimum 0\.15 um"):
        Mos(kind, 0.145, 0.13).check()


@pytest.mark.parametrize("kind", [NMOS, PMOS])
def test_minimum_width_passes(kind):
    Mos(kind, 0.15, 0.13).check()


def test_length_just_below_minimum_fails():
    with pytest.raises(DeviceError, match=r"l = 0\.125 um is below the kit's minimum 0\.13 um"):
        Mos(NMOS, 0.5, 0.125).check()


def test_minimum_length_passes():
    Mos(PMOS, 0.5, 0.13).check()


def test_off_grid_width_fails():
    with pytest.raises(DeviceError, match=r"w = 0\.152 um is off the 0\.005 um grid"):
        Mos(NMOS, 0.152, 0.13).check()


def test_off_grid_length_fails():
    with pytest.raises(DeviceError, match=r"l = 0\.132 um is off the 0\.005 um grid"):
        Mos(NMOS, 0.5, 0.132).check()


def test_unknown_kind_fails():
    with pytest.raises(DeviceError, match="nokit_nmos: not a device of this library"):
        Mos("nokit_nmos", 0.5, 0.13).check()


def test_zero_fingers_fail():
    with pytest.raises(DeviceError, match="nf = 0"):
        Mos(NMOS, 0.5, 0.13, 0).check()


def test_float_fingers_fail():
    with pytest.raises(DeviceError, match="nf = 2.0"):
        Mos(NMOS, 0.5, 0.13, 2.0).check()


def test_bool_fingers_fail():
    # nf=True would name the cell "..._nfTrue" and hand "True" to Magic's generator.
    with pytest.raises(DeviceError, match="nf = True"):
        Mos(NMOS, 0.5, 0.13, True).check()


def test_two_fingers_pass():
    Mos(NMOS, 0.5, 0.13, 2).check()


def test_name_carries_the_parameters():
    assert Mos(NMOS, 0.5, 0.13).name == "sg13_lv_nmos_w0p500_l0p130_nf1"


# --- Tie.check --------------------------------------------------------------

def test_tie_with_contact_inside_passes():
    Tie("ptap1", (0.0, 0.0, 0.30, 0.30), ((0.14, 0.07),)).check()


def test_tie_with_contact_one_step_past_diffusion_fails():
    with pytest.raises(DeviceError, match="lies outside the diffusion"):
        Tie("ptap1", (0.0, 0.0, 0.30, 0.30), ((0.145, 0.07),)).check()


def test_tie_with_contact_below_diffusion_fails():
    with pytest.raises(DeviceError, match="lies outside the diffusion"):
        Tie("ntap1", (0.0, 0.0, 0.30, 0.30), ((0.07, -0.005),)).check()


def test_tie_with_no_contacts_fails():
    with pytest.raises(DeviceError, match="at least one contact"):
        Tie("ntap1", (0.0, 0.0, 0.30, 0.30), ()).check()


def test_tie_narrower_than_minimum_fails():
    with pytest.raises(DeviceError, match="smaller than 0.16 um"):
        Tie("ptap1", (0.0, 0.0, 0.155, 0.30), ((0.0, 0.07),)).check()


def test_tie_off_grid_contact_fails():
    with pytest.raises(DeviceError, match="off the 0.005 um grid"):
        Tie("ptap1", (0.0, 0.0, 0.30, 0.30), ((0.072, 0.07),)).check()


def test_tie_unknown_kind_fails():
    with pytest.raises(DeviceError, match="nokit_tap: not a tie kind"):
        Tie("nokit_tap", (0.0, 0.0, 0.30, 0.30), ((0.07, 0.07),)).check()


# --- generate(): loud failures ----------------------------------------------

def test_generate_without_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DeviceError, match="magic is not on PATH"):
        generate([Mos(NMOS, 0.5, 0.13)], tmp_path / "devices")
    assert not list((tmp_path / "devices").glob("*.gds"))


def test_generate_without_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DeviceError, match="PDK_ROOT is not set"):
        generate([Mos(NMOS, 0.5, 0.13)], tmp_path / "devices")


def test_generate_with_pdk_root_without_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(DeviceError, match="ihp-sg13g2.magicrc does not exist"):
        generate([Mos(NMOS, 0.5, 0.13)], tmp_path / "devices")


def test_generate_checks_before_magic(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DeviceError, match="below the kit's minimum"):
        generate([Mos(NMOS, 0.145, 0.13)], tmp_path / "devices")


# --- generate(): one real Magic run -----------------------------------------

@pytest.fixture(scope="module")
def nmos_gds(tmp_path_factory):
    assert shutil.which("magic"), "magic (Magic 8.3) must be on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must be set"
    out = tmp_path_factory.mktemp("devices")
    dev = Mos(NMOS, 0.5, 0.13)
    paths = generate([dev], out)
    return out, dev, paths[dev]


def _merged(path: Path, layer: int, datatype: int):
    ly = db.Layout()
    ly.read(str(path))
    li = ly.find_layer(layer, datatype)
    assert li is not None, f"no {layer}/{datatype} in {path}"
    rg = db.Region(ly.top_cell().begin_shapes_rec(li)).merged()
    return [p.bbox() for p in rg.each()], ly.dbu


def test_generated_nmos_is_named_in_outdir(nmos_gds):
    out, dev, gds = nmos_gds
    assert gds == (out / "sg13_lv_nmos_w0p500_l0p130_nf1.gds").resolve()
    assert gds.is_file()
    assert not list(out.glob("run_*"))


def test_generated_nmos_activ_is_w_tall(nmos_gds):
    boxes, dbu = _merged(nmos_gds[2], 1, 0)
    assert len(boxes) == 1
    assert round(boxes[0].height() * dbu, 3) == 0.5


def test_generated_nmos_gatpoly_is_l_wide(nmos_gds):
    boxes, dbu = _merged(nmos_gds[2], 5, 0)
    assert len(boxes) == 1
    assert round(boxes[0].width() * dbu, 3) == 0.13


def test_second_generate_reuses_cached_file(nmos_gds):
    out, dev, gds = nmos_gds
    before = gds.stat().st_mtime_ns
    again = generate([Mos(NMOS, 0.5, 0.13)], out)
    assert again[dev] == gds
    assert gds.stat().st_mtime_ns == before


def test_magic_tap_types_carry_layers_a_row_must_not(tmp_path):
    # Magic's `ptap` and `ntap` types write Substrate (40/0) and nBuLay (32/0), which a row
    # must not carry; the ties of rfslices/devices.py (psd/psc, nsd/nsc) write neither.
    # Magic's tap types
    script = tmp_path / "taps.tcl"
    script.write_text("\n".join([
        "units microns", "load probe -silent",
        "box 0 0 1 1", "paint ptap", "box 0.2 0.2 0.36 0.36", "paint ptapc",
        "box 0 3 1 4", "paint ntap", "box 0.2 3.2 0.36 3.36", "paint ntapc",
        "box -0.5 2.5 1.5 4.5", "paint nwell",
        f"gds write {{{tmp_path / 'probe.gds'}}}", "quit -noprompt", ""]))
    run = subprocess.run(devices.magic_command(script), cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stderr

    def layers(path):
        ly = db.Layout()
        ly.read(str(path))
        return {(ly.get_info(li).layer, ly.get_info(li).datatype) for li in ly.layer_indexes()
                if not ly.top_cell().bbox_per_layer(li).empty()}

    assert {(40, 0), (32, 0)} <= layers(tmp_path / "probe.gds")

    # the library's ties
    ties = devices.generate([devices.Tie("ptap1", (0.0, 0.0, 1.0, 1.0), ((0.2, 0.2),)),
                             devices.Tie("ntap1", (0.0, 0.0, 1.0, 1.0), ((0.2, 0.2),))],
                            tmp_path / "dev")
    for path in ties.values():
        assert not {(40, 0), (32, 0)} & layers(path)
