# ----------------------------------------------------------------------------
# test_characterise.py the characteriser: descriptions, failures, arithmetic, kit
# ----------------------------------------------------------------------------
import dataclasses
import functools
import re
from pathlib import Path

import pytest

from conftest import extracted
from rfslices import spice
from rfslices.characterise import cells, decks, liberty, logic, run, tables

TYP = "typ_1p20V_25C"

# Header attributes as a Liberty file states them; the thresholds and units the decks need.
HEADER = """library (probe) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  operating_conditions (probe) {
    process : 1;
  }
"""


# ---------------------------------------------------------------------------- descriptions
def test_every_description_checks():
    for name in cells.CELLS:
        cells.lookup(name)


@pytest.mark.parametrize("axis", ["slews_ns", "loads_pf"])
def test_missing_table_axis_fails(axis):
    inv = dataclasses.replace(cells.KIT["sg13g2_inv_1"], **{axis: ()})
    with pytest.raises(cells.DescriptionError, match=axis):
        cells.check(inv)


def test_missing_threshold_fails():
    text = HEADER.replace("  slew_upper_threshold_pct_fall : 80;\n", "")
    with pytest.raises(liberty.LibertyError, match="slew_upper_threshold_pct_fall"):
        liberty.header_from_text(text, Path("probe.lib"))


def test_header_reads_units_and_thresholds():
    header = liberty.header_from_text(HEADER, Path("probe.lib"))
    assert header.unit("time_unit") == pytest.approx(1e-9)
    assert header.unit("capacitive_load_unit") == pytest.approx(1e-12)
    # a 20-80% slew of 60 ps is a 100 ps straight ramp, rail to rail
    assert decks.ramp(60e-12, header, True) == pytest.approx(100e-12)


def test_side_state_that_blocks_the_arc_fails():
    wl = cells.SLICES["rfs_wl_driver_1"]
    blocked = dataclasses.replace(wl, arcs=(cells.Arc("WPA", "WWL", sides=((("WPB", 0), ("RPA", 0), ("RPB", 0)),)),))
    with pytest.raises(cells.DescriptionError, match="does not let WPA switch WWL"):
        cells.check(blocked)


def test_illegal_side_state_fails():
    port = cells.SLICES["rfs_read_port_1"]
    equal = dataclasses.replace(port, arcs=(cells.Arc("RE", "DOUT", "three_state", sides=((("RBL", 1), ("RBLB", 1)),)),))
    with pytest.raises(cells.DescriptionError, match="not legal"):
        cells.check(equal)


def test_liberty_operators():
    assert logic.evaluate("!(RPA & RPB)", {"RPA": 1, "RPB": 1}) == 0
    assert logic.evaluate("A B | C'", {"A": 0, "B": 1, "C": 0}) == 1
    assert logic.states(["RBL", "RBLB"], "RBL ^ RBLB") == [{"RBL": 0, "RBLB": 1}, {"RBL": 1, "RBLB": 0}]


# ---------------------------------------------------------------------------- worst state
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_state_is_chosen_per_entry(order):
    first = {"delay": [[10.0, 30.0]], "transition": [[1.0, 3.0]]}
    second = {"delay": [[20.0, 25.0]], "transition": [[2.0, 2.5]]}
    both = [first, second]
    worst = tables.slowest([both[i] for i in order])
    assert worst["delay"] == [[20.0, 30.0]]
    assert worst["transition"] == [[2.0, 3.0]]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_energy_is_chosen_per_entry(order):
    both = [[[1.0, 4.0]], [[3.0, 2.0]]]
    assert tables.largest([both[i] for i in order]) == [[3.0, 4.0]]


# ---------------------------------------------------------------------------- arithmetic
def test_energy_by_hand():
    # 2 fC delivered in 1 ns over a standing 1 nA at 1.2 V: 1.2 * (2e-15 - 1e-18) J
    supplied = tables.supply_energy(-2e-15, -1e-9, 1e-9, 1.2)
    assert supplied == pytest.approx(2.3988e-15)
    # the same edge charging 1 fF from the supply leaves 2.3988 - 1.44 fJ inside the cell
    assert tables.internal_energy(-2e-15, -1e-9, 1e-9, 1.2, 1e-15, True) == pytest.approx(0.9588e-15)
    assert tables.internal_energy(-2e-15, -1e-9, 1e-9, 1.2, 1e-15, False) == pytest.approx(2.3988e-15)


def test_capacitance_by_hand():
    # 3.6 fC into a pin over a 1.2 V swing is 3 fF, with and without a standing current
    assert tables.charge_capacitance(3.6e-15, 0.0, 1e-9, 1.2) == pytest.approx(3e-15)
    assert tables.charge_capacitance(-3.7e-15, -1e-7, 1e-9, 1.2) == pytest.approx(3e-15)


# ---------------------------------------------------------------------------- failures
def _inverter_job(tmp_path, edit=lambda text: text):
    netlist = extracted("sg13g2_inv_1").resolve()
    corner = spice.corners()[TYP]
    inv = dataclasses.replace(cells.KIT["sg13g2_inv_1"], loads_pf=(0.0234, 0.039))
    deck = decks.delay(inv, corner, liberty.kit_header(TYP), netlist, "A", (), (), ["Y"], 0.0966e-9)
    deck.text = edit(deck.text)
    return run.Job("sg13g2_inv_1", "delay", ("A", (), (), 0), tmp_path / "run", deck), inv, corner


def test_failed_measure_fails_the_run(tmp_path):
    job, _, _ = _inverter_job(tmp_path, lambda t: t.replace("when v(y)=0.6 fall=1", "when v(y)=5 fall=1", 1))
    with pytest.raises(run.CharacteriseError, match=r"sg13g2_inv_1 at typ_1p20V_25C: .*tout_y_a0.*failed"):
        run.run_all([job], 1, TYP)


def test_unprinted_figure_fails_the_run(tmp_path):
    job, _, _ = _inverter_job(tmp_path, lambda t: re.sub(r"(?m)^meas tran vend_y_b1 .*\n", "", t))
    with pytest.raises(run.CharacteriseError, match="vend_y_b1"):
        run.run_all([job], 1, TYP)


def test_missing_netlist_names_cell_and_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "netlist", functools.partial(spice.netlist, folder=tmp_path))
    with pytest.raises(run.CharacteriseError, match="sg13g2_inv_1 at typ_1p20V_25C: .*no extracted netlist"):
        run.characterise(["sg13g2_inv_1"], TYP, 1)


# ---------------------------------------------------------------------------- against the kit
def _kit_entry(cell: str, table: str, slew_ns: float, load_pf: float) -> float:
    """One entry of the kit's own Liberty at a grid point of its index."""
    text = liberty.kit_path(TYP).read_text()
    body = text[text.index(f"cell ({cell})"):]
    body = body[:body.index("\n  cell (")]
    group = body[body.index(f"{table} ("):]
    index = [[float(x) for x in re.search(rf'{key} \("([^"]*)"\)', group).group(1).split(",")] for key in ("index_1", "index_2")]
    rows = re.findall(r'"([^"]*)"', group[group.index("values"):group.index(");", group.index("values"))])
    return float(rows[index[0].index(slew_ns)].split(",")[index[1].index(load_pf)]) * 1e-9


# Extraction and the kit's characterisation differ: at this point the project's runs on
# `signoff extract`'s inverter are 9.4% (rise) and 12.6% (fall) faster than the kit's tables.
KIT_TOLERANCE = 0.15


def test_inverter_delay_near_the_kits(tmp_path):
    job, inv, corner = _inverter_job(tmp_path)
    run.run_all([job], 1, TYP)
    for tag, table in (("a", "cell_fall"), ("b", "cell_rise")):
        own = tables.edge(job.figures, job.deck.plan, 0, tag, "Y")["delay"]
        kit = _kit_entry("sg13g2_inv_1", table, 0.0966, 0.0234)
        print(f"{table} at 96.6 ps, 23.4 fF: own {own * 1e12:.2f} ps, kit {kit * 1e12:.2f} ps, {100 * (own / kit - 1):+.1f}%")
        assert abs(own / kit - 1) < KIT_TOLERANCE
