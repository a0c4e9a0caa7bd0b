# ----------------------------------------------------------------------------
# test_verilog.py      Liberty reading and the specify generator
# ----------------------------------------------------------------------------
import pytest

from rfslices import libread, verilog

LIB = """library (t) {
  cell (c1) {
    area : 2.5;
    cell_leakage_power : 10;
    leakage_power () { value : 8; when : "A"; }
    pin (A) { direction : input; capacitance : 0.002; }
    pin (EN) { direction : input; capacitance : 0.003; }
    pin (Y) {
      direction : output;
      function : "A";
      three_state : "!EN";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (d) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.11, 0.12", "0.21, 0.22"); }
        cell_fall (d) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.31, 0.32", "0.41, 0.42"); }
      }
      timing () {
        related_pin : "EN";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (d) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.5, 0.5", "0.6, 0.6"); }
        cell_fall (d) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.7, 0.7", "0.8, 0.8"); }
      }
    }
  }
}
"""

MODEL = """// ----------------------------------------------------------------------------
// c1.v                 test model
// ----------------------------------------------------------------------------
module c1 (A, EN, Y);
    input A, EN;
    output Y;
    bufif1 (Y, A, EN);
    specify
        (A => Y) = (9, 9);
    endspecify
endmodule
"""


def _lib(tmp_path, text=LIB):
    p = tmp_path / "typ" / "t.lib"
    p.parent.mkdir()
    p.write_text(text)
    return p


# ---------------------------------------------------------------------------- reading
def test_read_cell_pins_and_tables(tmp_path):
    c = libread.read(_lib(tmp_path))["c1"]
    assert c.area == 2.5 and c.leakage == 10 and c.leakage_states == [("A", 8.0)]
    assert c.pins["A"].capacitance == 0.002 and c.pins["Y"].three_state == "!EN"
    t = c.pins["Y"].timing[0].tables["cell_rise"]
    assert t.at(0.1, 0.001) == 0.21 and t.at(0.01, 0.01) == 0.12


def test_nearest_point_in_both_orders(tmp_path):
    t = libread.read(_lib(tmp_path))["c1"].pins["Y"].timing[0].tables["cell_fall"]
    assert t.at(0.04, 0.004) == 0.31       # nearer the first slew and the first load
    assert t.at(0.07, 0.007) == 0.42       # nearer the second of each


def test_garbled_table_fails(tmp_path):
    with pytest.raises(libread.LibertyReadError, match="holds 3 values"):
        libread.read(_lib(tmp_path, LIB.replace('values ("0.11, 0.12", "0.21, 0.22")', 'values ("0.11, 0.12", "0.21")')))


def test_missing_file_fails(tmp_path):
    with pytest.raises(libread.LibertyReadError, match="does not exist"):
        libread.read(tmp_path / "none.lib")


def test_cell_without_area_fails(tmp_path):
    with pytest.raises(libread.LibertyReadError, match="no area"):
        libread.read(_lib(tmp_path, LIB.replace("area : 2.5;", "")))


# ---------------------------------------------------------------------------- specify
def test_specify_block_rewritten_with_mark(tmp_path):
    model = tmp_path / "c1.v"
    model.write_text(MODEL)
    out = verilog.generate("c1", model, _lib(tmp_path), tmp_path / "out" / "c1.v").read_text()
    lines = out.splitlines()
    assert lines[3].startswith(verilog.MARK)
    assert "(A => Y) = (0.220, 0.420);" in out        # 96.6 ps is nearer 0.1 ns; 11.7 fF nearer 10 fF
    assert "(EN => Y) = (0.600, 0.800, 0.600, 0.600, 0.800, 0.800);" in out
    assert "(9, 9)" not in out


def test_model_without_specify_fails(tmp_path):
    model = tmp_path / "c1.v"
    model.write_text(MODEL.replace("    specify\n        (A => Y) = (9, 9);\n    endspecify\n", ""))
    with pytest.raises(verilog.VerilogError, match="no specify block"):
        verilog.generate("c1", model, _lib(tmp_path), tmp_path / "o.v")


def test_cell_missing_from_liberty_fails(tmp_path):
    model = tmp_path / "c2.v"
    model.write_text(MODEL)
    with pytest.raises(verilog.VerilogError, match="not in"):
        verilog.generate("c2", model, _lib(tmp_path), tmp_path / "o.v")


def test_interpolation_between_and_outside_the_grid(tmp_path):
    t = libread.read(_lib(tmp_path))["c1"].pins["Y"].timing[0].tables["cell_rise"]
    assert t.interp(0.01, 0.001) == pytest.approx(0.11)
    assert t.interp(0.055, 0.0055) == pytest.approx((0.11 + 0.12 + 0.21 + 0.22) / 4)
    with pytest.raises(libread.LibertyReadError, match="load"):
        t.interp(0.05, 0.02)
    with pytest.raises(libread.LibertyReadError, match="slew"):
        t.interp(0.001, 0.005)
