# ----------------------------------------------------------------------------
# test_bits.py         bit cells: latch descriptions, write searches, their views
# ----------------------------------------------------------------------------
import dataclasses

import pytest

from conftest import extracted
from rfslices import comparison, datasheet, libread, spice, verilog
from rfslices.characterise import cells, column, liberty, standin, tables, write

TYP = "typ_1p20V_25C"
DICE = cells.BITS["rfs_dice_bit"]

# a latch cell as the writer prints it, scalar constraints in ns
LATCH_LIB = """library (t) {
  cell (b1) {
    area : 30;
    cell_leakage_power : 200;
    pin (WWL) { direction : input; clock : true; capacitance : 0.006;
      timing () { related_pin : "WWL"; timing_type : min_pulse_width;
        rise_constraint (scalar) { values ("0.2"); } }
    }
    pin (WBLa) { direction : input; capacitance : 0.001;
      timing () { related_pin : "WWL"; timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.19"); } fall_constraint (scalar) { values ("0.21"); } }
      timing () { related_pin : "WWL"; timing_type : hold_falling;
        rise_constraint (scalar) { values ("-0.1"); } fall_constraint (scalar) { values ("-0.09"); } }
    }
    pin (RWL) { direction : input; capacitance : 0.005; }
    pin (RBL) { direction : output; function : "IQ"; three_state : "!RWL"; capacitance : 0.002; }
    latch (IQ, IQN) { enable : "WWL"; data_in : "WBLa"; }
  }
}
"""


# ---------------------------------------------------------------------------- descriptions
def test_bit_sides_store_both_values():
    arc = DICE.arcs[0]
    assert sorted(dict(s)["IQ"] for s in arc.sides) == [0, 1]
    assert all(dict(s)["WBLa"] != dict(s)["IQ"] and dict(s)["WWL"] == 0 for s in arc.sides)


def test_side_without_stored_value_fails():
    side = tuple((p, v) for p, v in DICE.arcs[0].sides[0] if p != "IQ")
    bad = dataclasses.replace(DICE, arcs=(dataclasses.replace(DICE.arcs[0], sides=(side,)),))
    with pytest.raises(cells.DescriptionError, match="stored value IQ"):
        cells.check(bad)


def test_stored_value_against_an_open_write_fails():
    side = (("WWL", 1), ("WBLa", 1), ("WBLc", 1), ("WBLBb", 0), ("WBLBd", 0), ("IQ", 0))
    bad = dataclasses.replace(DICE, arcs=(dataclasses.replace(DICE.arcs[0], sides=(side,)),))
    with pytest.raises(cells.DescriptionError, match="IQ is WBLa"):
        cells.check(bad)


def test_data_as_a_pass_through_line_fails():
    bad = dataclasses.replace(DICE, latch=dataclasses.replace(DICE.latch, through=("WBLa",)))
    with pytest.raises(cells.DescriptionError, match="pass-through"):
        cells.check(bad)


def test_plain_bit_constrains_only_its_access_lines():
    assert cells.BITS["rfs_plain_bit"].latch.constrained == ["WBLa", "WBLBb"]


# ---------------------------------------------------------------------------- write search
@pytest.mark.parametrize("good, index", [([False, False, True, True], 2), ([False, True, True, True], 1),
                                         ([False, True, False, True], 3)])
def test_least_clean_point(good, index):
    assert write.least([0, 1, 2, 3], good) == index


@pytest.mark.parametrize("good, says", [([False, False], "no clean write"), ([True, True], "starts too late")])
def test_search_range_without_a_bracket_fails(good, says):
    with pytest.raises(write.WriteError, match=says):
        write.least([0, 1], good)


def _outcome(level_x1):
    v = write.variant("pulse", 1, 200e-12)
    figures = {f"c_{n}_0": (lv * 1.2) for n, lv in DICE.latch.nodes} | {f"e_{n}_0": lv * 1.2 for n, lv in DICE.latch.nodes}
    figures["c_x1_0"] = level_x1
    return write.outcome(DICE, figures, {"variants": [v], "vdd": 1.2}, 0)


def test_clean_just_inside_and_just_past_ten_percent():
    assert _outcome(1.2 - 0.119)[0] is True
    assert _outcome(1.2 - 0.121)[0] is False


def test_missing_node_figure_fails():
    v = write.variant("pulse", 1, 200e-12)
    with pytest.raises(tables.MeasureError, match="not printed"):
        write.outcome(DICE, {}, {"variants": [v], "vdd": 1.2}, 0)


def test_hold_variant_turns_the_data_after_wwl_falls():
    v = write.variant("hold", 1, 50e-12)
    fall50 = write.START + write.ramp_full() / 2 + write.OPEN
    assert v.data[-1][1] == 0 and v.data[-1][0] == pytest.approx(fall50 + 50e-12 + write.ramp_full() / 2)


def _found(pulse0, pulse1):
    jobs = []
    for kind in ("pulse", "setup", "hold"):
        for value in (0, 1):
            x = {"pulse": (pulse0, pulse1)[value], "setup": 1e-10 + value * 1e-11, "hold": -1e-10}[kind]
            jobs.append(type("J", (), {"kind": "write", "key": (kind, value), "figures": {"clean": x, "written": x}})())
    misc = type("J", (), {"kind": "write-misc", "figures": {}, "deck": type("D", (), {"plan": {}})()})()
    return jobs, misc


@pytest.mark.parametrize("pulses", [(2.1e-10, 1.9e-10), (1.9e-10, 2.1e-10)])
def test_pulse_width_is_the_worse_value(pulses, monkeypatch):
    jobs, misc = _found(*pulses)
    monkeypatch.setattr(write, "assemble_misc", lambda *a: None)
    result = tables.CellTables("rfs_dice_bit", DICE.pins, 1.0, [], [])
    write.assemble(DICE, None, jobs + [misc], result)
    width = result.constraints["WWL"][0]
    assert width[1] == "min_pulse_width" and width[2]["rise_constraint"] == 2.1e-10
    # a complement line rises when 0 is written
    setup = dict((k, v) for _, k, v in result.constraints["WBLBb"])["setup_falling"]
    assert setup == {"rise_constraint": pytest.approx(1e-10), "fall_constraint": pytest.approx(1.1e-10)}


def test_missing_search_fails():
    jobs, misc = _found(2e-10, 2e-10)
    result = tables.CellTables("rfs_dice_bit", DICE.pins, 1.0, [], [])
    with pytest.raises(tables.MeasureError, match="no hold search"):
        write.assemble(DICE, None, [j for j in jobs if j.key != ("hold", 1)] + [misc], result)


# ---------------------------------------------------------------------------- column
def _column_jobs(x2_low):
    out = []
    for value in (0, 1):
        f = {"tin": 1e-10, "t_rbl": 5e-10, "lo_rbl": 2e-10, "hi_rbl": 6e-10, "t_rblb": 3e-10,
             "lo_rblb": 2e-10, "hi_rblb": 4e-10}
        for n, level in DICE.latch.nodes:
            rail = (level if value else 1 - level) * 1.2
            f[f"x_{n}"] = rail + (0.01 if rail == 0 else -0.01)
        if value == 1:
            f["x_x2"] = x2_low
        out.append(type("J", (), {"kind": "column", "key": (value,), "figures": f,
                                  "deck": type("D", (), {"plan": {"vdd": 1.2}})()})())
    load = {f"{q}_{o}_{t}": v for o in ("rbl", "rblb") for t in ("r", "f")
            for q, v in (("q", -5.5e-14), ("i", 0.0))}
    out.append(type("J", (), {"kind": "column-load", "figures": load,
                              "deck": type("D", (), {"plan": {"vdd": 1.2, "windows": {"r": 1e-9, "f": 1e-9}}})()})())
    return out


def test_read_disturbance_is_the_largest_excursion():
    result = tables.CellTables("rfs_dice_bit", DICE.pins, 1.0, [], [])
    column.assemble(DICE, _column_jobs(0.07), result)
    assert result.figures["read_disturbance_1"] == pytest.approx(0.07)
    assert result.figures["read_disturbance_0"] == pytest.approx(0.01)
    assert result.figures["column_rbl_load"] == pytest.approx(5.5e-14 / 1.2)


def test_column_without_its_load_run_fails():
    result = tables.CellTables("rfs_dice_bit", DICE.pins, 1.0, [], [])
    with pytest.raises(tables.MeasureError, match="column runs are missing"):
        column.assemble(DICE, _column_jobs(0.0)[:2], result)


# ---------------------------------------------------------------------------- leakage
@pytest.mark.parametrize("order", [0, 1])
def test_leakage_is_the_mean_over_stored_values(order):
    runs = [[("A", 1.0), ("!A", 4.0)], [("A", 3.0), ("!A", 2.0)]]
    assert tables.mean_states(runs[::1 if order else -1]) == [("A", 2.0), ("!A", 3.0)]


def test_leakage_without_runs_fails():
    with pytest.raises(tables.MeasureError):
        tables.mean_states([])


# ---------------------------------------------------------------------------- views
def _latch_tables():
    t = tables.CellTables("b1", cells.BITS["rfs_plain_bit"].pins, 30.0, [1e-10, 2e-10], [1e-15, 2e-15])
    t.latch = cells.BITS["rfs_plain_bit"].latch
    t.leakage = [("!WWL", 2e-10)]
    t.constraints = {"WWL": [("WWL", "min_pulse_width", {"rise_constraint": 2e-10})]}
    for p in cells.BITS["rfs_plain_bit"].inputs:
        t.capacitance[p] = (1e-15, 1e-15)
    return t


def test_liberty_writes_latch_constraints_and_pass_through(tmp_path):
    header = liberty.kit_header(TYP)
    corner = spice.corners()[TYP]
    tap = tables.CellTables("rfs_tap_edge", (), 3.6, [], [], footprint="tap")
    text = liberty.write(tmp_path / "x.lib", header, corner, "x", [_latch_tables(), tap], "test").read_text()
    assert 'latch (IQ, IQN) {\n      enable : "WWL";\n      data_in : "WBLa";' in text
    assert "timing_type : min_pulse_width;" in text and 'values ("0.2");' in text
    assert "/* WBLc passes through" in text and "/* WBLa passes" not in text
    assert "pg_pin (VDD)" in text and 'cell_footprint : "tap";' in text
    read = libread.read(tmp_path / "x.lib")
    assert read["b1"].latch == ("WWL", "WBLa") and read["rfs_tap_edge"].pins == {}


def test_setuphold_and_width_lines(tmp_path):
    (tmp_path / "t.lib").write_text(LATCH_LIB)
    cell = libread.read(tmp_path / "t.lib")["b1"]
    lines = verilog.check_lines(cell)
    assert [line.strip() for line in lines] == [
        "$width (posedge WWL, 0.200, 0, notifier);",
        "$setuphold (negedge WWL, posedge WBLa, 0.190, -0.100, notifier);",
        "$setuphold (negedge WWL, negedge WBLa, 0.210, -0.090, notifier);"]


def test_setup_without_hold_fails(tmp_path):
    (tmp_path / "t.lib").write_text(LATCH_LIB.replace("hold_falling", "recovery_falling"))
    cell = libread.read(tmp_path / "t.lib")["b1"]
    with pytest.raises(verilog.VerilogError, match="without the other"):
        verilog.check_lines(cell)


def test_latch_truth_table_keeps_the_stored_value(tmp_path):
    (tmp_path / "t.lib").write_text(LATCH_LIB)
    rows = datasheet._latch_function(libread.read(tmp_path / "t.lib")["b1"], "")
    assert rows[0] == "| WWL | WBLa | RWL | IQ before | IQ after | RBL |"
    assert "| 0 | 1 | 1 | 0 | 0 | 0 |" in rows and "| 1 | 1 | 1 | 1 | 1 | 1 |" in rows
    assert "| 0 | 0 | 0 | 1 | 1 | Z |" in rows


def test_comparison_without_write_figures_fails(tmp_path):
    (tmp_path / "t.lib").write_text(LATCH_LIB)
    cell = libread.read(tmp_path / "t.lib")["b1"]
    with pytest.raises(comparison.ComparisonError, match="no write figures"):
        comparison.latch_rows(cell, cell, {})


# ---------------------------------------------------------------------------- stand-in check
def test_shorter_goes_towards_less_margin():
    assert standin.shorter(2e-10) == pytest.approx(1.4e-10)
    assert standin.shorter(-1e-10) == pytest.approx(-1.3e-10)


def test_liberty_without_a_hold_fails(tmp_path):
    (tmp_path / "t.lib").write_text(LATCH_LIB.replace("hold_falling", "recovery_falling"))
    lib = libread.read(tmp_path / "t.lib")["b1"]
    probe = dataclasses.replace(DICE, latch=dataclasses.replace(DICE.latch, lines=(("WBLa", True),)))
    with pytest.raises(standin.StandinError, match="lacks hold"):
        standin.items(probe, lib)


def test_standin_misses_a_pulse_too_long_and_one_too_short(tmp_path):
    """At typ_1p20V_25C the clean write of 1 needs about 200 ps: 400 ps is still clean 30%
    short, and 150 ps is not clean at all; each is one miss."""
    netlist = extracted("rfs_dice_bit").resolve()
    corner = spice.corners()[TYP]
    found = [("long", "pulse", 1, 400e-12), ("short", "pulse", 1, 150e-12)]
    figures = standin.judge(DICE, corner, netlist, found, tmp_path)
    assert (figures["long_clean"], figures["long_short_disturbed"]) == (1, 0)
    assert (figures["short_clean"], figures["short_short_disturbed"]) == (0, 1)
    assert figures["constraint_misses"] == 2


@pytest.mark.parametrize("given, miss", [(1.34e-3, 0), (1.36e-3, 1), (0.75e-3, 0), (0.73e-3, 1)])
def test_write_line_capacitance_just_inside_and_past_the_factor(tmp_path, given, miss):
    (tmp_path / "t.lib").write_text(LATCH_LIB.replace("capacitance : 0.001;", f"capacitance : {given};"))
    lib = libread.read(tmp_path / "t.lib")["b1"]
    probe = dataclasses.replace(DICE, latch=dataclasses.replace(DICE.latch, lines=(("WBLa", True),)))
    out = standin.capacitance_misses(probe, lib, {"WBLa": (1e-15, 1e-15)})
    assert out["capacitance_WBLa_miss"] == miss


def test_write_line_without_capacitance_fails(tmp_path):
    (tmp_path / "t.lib").write_text(LATCH_LIB.replace("capacitance : 0.001;", ""))
    lib = libread.read(tmp_path / "t.lib")["b1"]
    probe = dataclasses.replace(DICE, latch=dataclasses.replace(DICE.latch, lines=(("WBLa", True),)))
    with pytest.raises(standin.StandinError, match="no capacitance"):
        standin.capacitance_misses(probe, lib, {"WBLa": (1e-15, 1e-15)})


def test_constraints_read_in_seconds(tmp_path):
    (tmp_path / "t.lib").write_text(LATCH_LIB)
    lib = libread.read(tmp_path / "t.lib")["b1"]
    probe = dataclasses.replace(DICE, latch=dataclasses.replace(DICE.latch, lines=(("WBLa", True),)))
    found = {label: value for label, _, _, value in standin.items(probe, lib)}
    assert found["pulse_1"] == pytest.approx(0.2e-9)
    assert found["setup_WBLa_rise"] == pytest.approx(0.19e-9) and found["hold_WBLa_fall"] == pytest.approx(-0.09e-9)


# ---------------------------------------------------------------------------- datasheet figures
def _column_figures(rbl_rise, rblb_rise):
    f = {"column_rbl_rise_delay": rbl_rise, "column_rblb_rise_delay": rblb_rise,
         "column_rbl_fall_delay": 3e-10, "column_rblb_fall_delay": 2.5e-10,
         "column_rbl_rise_slew": 1e-10, "column_rblb_rise_slew": 1e-10, "column_rbl_fall_slew": 1e-10,
         "column_rblb_fall_slew": 1e-10, "column_rbl_load": 5.3e-14, "column_rblb_load": 5.5e-14}
    return {TYP: {"b1": {"figures": f, "runs": 30, "folder": "build/characterise/x"}}}


@pytest.mark.parametrize("rises", [(7e-10, 6e-10), (6e-10, 7e-10)])
def test_column_ratio_is_slowest_rise_over_fastest_fall(tmp_path, rises):
    enable = LATCH_LIB.replace('capacitance : 0.002; }', '''capacitance : 0.002;
      timing () { related_pin : "RWL"; timing_sense : positive_unate; timing_type : three_state_enable;
        cell_rise (d) { index_1 ("0.0966"); index_2 ("0.065"); values ("0.72"); }
        cell_fall (d) { index_1 ("0.0966"); index_2 ("0.065"); values ("0.34"); } }
    }''')
    (tmp_path / "t.lib").write_text(enable)
    libs = {TYP: libread.read(tmp_path / "t.lib")}
    row = datasheet._column("b1", libs, _column_figures(*rises))[2]
    assert "| 2.80 |" in row and "720.0 / 340.0" in row


def test_datasheet_asking_for_unwritten_figures_fails(tmp_path):
    (tmp_path / "t.lib").write_text(LATCH_LIB)
    libs = {TYP: libread.read(tmp_path / "t.lib")}
    lef = tmp_path / "b1.lef"
    lef.write_text("MACRO b1\n  SIZE 8.16 BY 3.78 ;\n  PIN WWL\n    DIRECTION INPUT ;\n    PORT\n      LAYER Metal3 ;\n    END\n  END WWL\nEND b1\n")
    source = "{{function}} {{pins}} {{size}} {{layout}} {{timing}} {{power}} {{column}}"
    with pytest.raises(datasheet.DatasheetError, match="did not write"):
        datasheet.render("b1", source, libs, lef, "img/b1.png", "", 0.48, {})
