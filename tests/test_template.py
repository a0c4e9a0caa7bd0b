# ----------------------------------------------------------------------------
# test_template.py     template checks, one bad key each
# ----------------------------------------------------------------------------
from __future__ import annotations

import json
import tomllib

import pytest

from rfslices import template
from rfslices.template import TemplateError, load


def _value(v) -> str:
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, str):
        return json.dumps(v)
    if isinstance(v, list):
        return "[" + ", ".join(_value(x) for x in v) + "]"
    return repr(v)


def _dump(data: dict) -> str:
    out = []
    for section, keys in data.items():
        out.append(f"[{section}]")
        out += [f"{k} = {_value(v)}" for k, v in keys.items()]
        out.append("")
    return "\n".join(out)


def _real() -> dict:
    return tomllib.loads(template.DEFAULT.read_text())


def _copy(tmp_path, section, key=None, value=None, drop=False):
    """Writes tmp_path/template.toml: the real template with one key set or dropped."""
    data = _real()
    if drop and key is None:
        del data[section]
    elif drop:
        del data[section][key]
    else:
        data[section][key] = value
    p = tmp_path / "template.toml"
    p.write_text(_dump(data))
    return p


def _fails(tmp_path, section, key, value):
    with pytest.raises(TemplateError) as exc:
        load(_copy(tmp_path, section, key, value))
    return str(exc.value)


# --- the real file ----------------------------------------------------------

def test_real_template_loads():
    tpl = load()
    assert tpl.grid == 0.005
    assert tpl.site == 0.48
    assert tpl.height == 3.78
    assert tpl.bit_width == 8.16
    assert tpl.bitline_x("RBL") == 2.88
    assert tpl.wordline_y("RWL") == 1.26


def test_real_template_loads_by_path():
    assert load(template.DEFAULT).path == template.DEFAULT


def test_dumped_copy_of_real_template_loads(tmp_path):
    p = tmp_path / "template.toml"
    p.write_text(_dump(_real()))
    assert load(p).data == _real()


# --- missing keys and sections ----------------------------------------------

def test_missing_key_is_named(tmp_path):
    with pytest.raises(TemplateError, match=r"bitlines\.RBL is missing"):
        load(_copy(tmp_path, "bitlines", "RBL", drop=True))


def test_missing_section_is_named(tmp_path):
    with pytest.raises(TemplateError, match=r"\[wordlines\] is missing"):
        load(_copy(tmp_path, "wordlines", drop=True))


def test_section_as_plain_value_fails(tmp_path):
    p = tmp_path / "template.toml"
    data = _real()
    del data["straps"]
    p.write_text("straps = 1\n" + _dump(data))
    with pytest.raises(TemplateError, match=r"\[straps\]"):
        load(p)


# --- manufacturing grid -----------------------------------------------------

def test_width_just_past_grid_fails(tmp_path):
    msg = _fails(tmp_path, "bit", "width_um", 0.4825)
    assert "bit.width_um" in msg
    assert "off the 0.005 um manufacturing grid" in msg


def test_width_on_grid_passes(tmp_path):
    assert load(_copy(tmp_path, "bit", "width_um", 8.64)).bit_width == 8.64


def test_rail_just_past_grid_fails(tmp_path):
    msg = _fails(tmp_path, "rails", "vss_um", [-0.22, 0.2225])
    assert "rails.vss_um" in msg
    assert "0.2225 is off the 0.005 um manufacturing grid" in msg


def test_rail_low_end_past_grid_fails(tmp_path):
    msg = _fails(tmp_path, "rails", "vdd_um", [3.5625, 4.00])
    assert "rails.vdd_um" in msg and "off the" in msg


def test_rail_on_grid_passes(tmp_path):
    assert load(_copy(tmp_path, "rails", "vss_um", [-0.22, 0.225])).get("rails", "vss_um") == [-0.22, 0.225]


def test_grid_not_positive_fails(tmp_path):
    assert "grid.manufacturing_um" in _fails(tmp_path, "grid", "manufacturing_um", 0)


# --- types ------------------------------------------------------------------

def test_layer_not_a_string_fails(tmp_path):
    assert "rails.layer" in _fails(tmp_path, "rails", "layer", 8)


def test_empty_layer_fails(tmp_path):
    assert "bitlines.layer" in _fails(tmp_path, "bitlines", "layer", "")


def test_interval_zero_fails(tmp_path):
    assert "taps.interval_columns" in _fails(tmp_path, "taps", "interval_columns", 0)


def test_interval_one_passes(tmp_path):
    assert load(_copy(tmp_path, "taps", "interval_columns", 1)).get("taps", "interval_columns") == 1


def test_interval_bool_fails(tmp_path):
    assert "taps.interval_columns" in _fails(tmp_path, "taps", "interval_columns", True)


def test_interval_float_fails(tmp_path):
    assert "taps.interval_columns" in _fails(tmp_path, "taps", "interval_columns", 4.0)


def test_length_as_string_fails(tmp_path):
    assert "nwell.bottom_um" in _fails(tmp_path, "nwell", "bottom_um", "1.75")


def test_length_bool_fails(tmp_path):
    assert "straps.width_um" in _fails(tmp_path, "straps", "width_um", True)


def test_range_of_three_fails(tmp_path):
    assert "psd.pmos_um" in _fails(tmp_path, "psd", "pmos_um", [1.76, 3.60, 3.70])


def test_range_reversed_fails(tmp_path):
    msg = _fails(tmp_path, "ties", "vss_activ_um", [0.15, -0.15])
    assert "ties.vss_activ_um" in msg and "low < high" in msg


def test_range_empty_fails(tmp_path):
    assert "ties.vss_cont_um" in _fails(tmp_path, "ties", "vss_cont_um", [0.08, 0.08])


# --- sites ------------------------------------------------------------------

def test_bit_width_one_grid_step_past_site_fails(tmp_path):
    msg = _fails(tmp_path, "bit", "width_um", 8.165)
    assert "bit.width_um" in msg and "not a whole number of 0.48 um sites" in msg


def test_tap_width_one_grid_step_past_site_fails(tmp_path):
    msg = _fails(tmp_path, "taps", "width_um", 0.965)
    assert "taps.width_um" in msg and "sites" in msg


def test_tap_width_of_one_site_passes(tmp_path):
    assert load(_copy(tmp_path, "taps", "width_um", 0.48)).get("taps", "width_um") == 0.48


# --- bit lines --------------------------------------------------------------

def test_bitline_on_right_edge_fails(tmp_path):
    msg = _fails(tmp_path, "bitlines", "RBLB", 8.16)
    assert "bitlines.RBLB" in msg and "outside the bit slice" in msg


def test_bitline_past_right_edge_fails(tmp_path):
    assert "outside the bit slice" in _fails(tmp_path, "bitlines", "WBLBd", 8.64)


def test_bitline_on_left_edge_fails(tmp_path):
    msg = _fails(tmp_path, "bitlines", "WBLa", 0.0)
    assert "bitlines.WBLa" in msg and "outside the bit slice" in msg


def test_bitline_on_last_track_passes(tmp_path):
    assert load(_copy(tmp_path, "bitlines", "WBLBd", 7.68)).bitline_x("WBLBd") == 7.68


def test_two_bitlines_on_one_track_fail(tmp_path):
    assert "two bit lines share a track" in _fails(tmp_path, "bitlines", "RBL", 2.40)


def test_bitline_off_pitch_fails(tmp_path):
    msg = _fails(tmp_path, "bitlines", "RBL", 2.885)
    assert "bitlines.RBL" in msg and "0.48 um Metal2 pitch" in msg


# --- word lines -------------------------------------------------------------

def test_wordline_off_pitch_fails(tmp_path):
    msg = _fails(tmp_path, "wordlines", "RWL", 1.265)
    assert "wordlines.RWL" in msg and "0.42 um Metal3 pitch" in msg


def test_wordline_on_next_track_passes(tmp_path):
    assert load(_copy(tmp_path, "wordlines", "RWL", 1.68)).wordline_y("RWL") == 1.68


def test_wordline_on_row_top_fails(tmp_path):
    msg = _fails(tmp_path, "wordlines", "RWLB", 3.78)
    assert "wordlines.RWLB" in msg and "outside the row" in msg


def test_two_wordlines_on_one_track_fail(tmp_path):
    assert "two word lines share a track" in _fails(tmp_path, "wordlines", "RWLB", 1.26)


# --- the file itself --------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(TemplateError, match="does not exist"):
        load(tmp_path / "template.toml")


def test_folder_instead_of_file_fails(tmp_path):
    with pytest.raises(TemplateError, match="does not exist"):
        load(tmp_path)


def test_garbled_toml_fails(tmp_path):
    p = tmp_path / "template.toml"
    p.write_text(template.DEFAULT.read_text() + "\n[bit\nwidth_um = = 8.16\n")
    with pytest.raises(TemplateError, match="cannot be read as TOML"):
        load(p)


def test_empty_file_fails(tmp_path):
    p = tmp_path / "template.toml"
    p.write_text("")
    with pytest.raises(TemplateError, match=r"\[grid\] is missing"):
        load(p)
