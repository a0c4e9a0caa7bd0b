# ----------------------------------------------------------------------------
# test_spice.py        the ngspice runner: figures, failures, corners
# ----------------------------------------------------------------------------
import pytest

from rfslices import spice

INVERTER = """* inverter
.include corner.inc
Vdd vdd 0 {vdd}
Vin a 0 pulse(0 {vdd} 100p 20p 20p 1n 2n)
X1 y a 0 0 sg13_lv_nmos w=0.5u l=0.13u
X2 y a vdd vdd sg13_lv_pmos w=1u l=0.13u
C1 y 0 5f
.tran 1p 1.5n
.meas tran tpd_fall trig v(a) val={vdd/2} rise=1 targ v(y) val={vdd/2} fall=1
.meas tran tpd_rise trig v(a) val={vdd/2} fall=1 targ v(y) val={vdd/2} rise=1
.end
"""


# --- parsing ----------------------------------------------------------------
def test_parse_reads_plain_and_measure_lines():
    text = "a = 1.5\ntpd                 =  3.2e-11 targ=  1.4e-10 trig=  1.1e-10\nnoise line\n"
    assert spice.parse(text) == {"a": 1.5, "tpd": 3.2e-11}


def test_parse_missing_figure_fails():
    with pytest.raises(spice.SpiceError, match="b"):
        spice.parse("a = 1\n", want=["a", "b"])


def test_parse_ignores_a_value_that_is_not_a_number():
    with pytest.raises(spice.SpiceError):
        spice.parse("a = failed\n", want=["a"])


# --- corners ----------------------------------------------------------------
def test_corners_are_the_locked_three():
    c = spice.corners()
    assert list(c) == ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
    assert (c["slow_1p08V_125C"].process, c["slow_1p08V_125C"].vdd, c["slow_1p08V_125C"].temp) == ("ss", 1.08, 125)


def test_corners_missing_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="does not exist"):
        spice.corners(tmp_path / "none.toml")


def test_corners_garbled_corner_fails(tmp_path):
    p = tmp_path / "l.toml"
    p.write_text('[[corner]]\nname = "x"\nprocess = "tt"\n')
    with pytest.raises(spice.SpiceError, match="vdd"):
        spice.corners(p)


# --- runs -------------------------------------------------------------------
def _deck(tmp_path, text):
    p = tmp_path / "bench.sp"
    p.write_text(text)
    return p


def test_run_bench_prints_figures(tmp_path):
    typ = spice.corners()["typ_1p20V_25C"]
    f = spice.run_bench(_deck(tmp_path, INVERTER), [], typ, tmp_path / "run", want=["tpd_fall", "tpd_rise"])
    # a small inverter into 5 fF: tens of ps, the rising edge slower than neither bound
    assert 5e-12 < f["tpd_fall"] < 100e-12 and 5e-12 < f["tpd_rise"] < 100e-12


def test_slow_corner_is_slower(tmp_path):
    c = spice.corners()
    deck = _deck(tmp_path, INVERTER)
    typ = spice.run_bench(deck, [], c["typ_1p20V_25C"], tmp_path / "t")["tpd_fall"]
    slow = spice.run_bench(deck, [], c["slow_1p08V_125C"], tmp_path / "s")["tpd_fall"]
    fast = spice.run_bench(deck, [], c["fast_1p32V_m40C"], tmp_path / "f")["tpd_fall"]
    assert fast < typ < slow


def test_failed_measure_fails_the_run(tmp_path):
    bad = INVERTER.replace(".end", ".meas tran never trig v(a) val=5 rise=1 targ v(y) val=0.6 fall=1\n.end")
    with pytest.raises(spice.SpiceError, match="never"):
        spice.run_bench(_deck(tmp_path, bad), [], spice.corners()["typ_1p20V_25C"], tmp_path / "run")


def test_unprinted_figure_fails_the_run(tmp_path):
    with pytest.raises(spice.SpiceError, match="tpd_other"):
        spice.run_bench(_deck(tmp_path, INVERTER), [], spice.corners()["typ_1p20V_25C"], tmp_path / "run",
                        want=["tpd_other"])


def test_deck_without_its_includes_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="corner.inc"):
        spice.run_bench(_deck(tmp_path, INVERTER.replace(".include corner.inc", "")), [],
                        spice.corners()["typ_1p20V_25C"], tmp_path / "run")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no extracted netlist"):
        spice.netlist("rfs_no_such_cell", tmp_path)


def test_ngspice_error_fails_the_run(tmp_path):
    bad = INVERTER.replace("X1 y a 0 0 sg13_lv_nmos", "X1 y a 0 0 sg13_no_such_model")
    with pytest.raises(spice.SpiceError):
        spice.run_bench(_deck(tmp_path, bad), [], spice.corners()["typ_1p20V_25C"], tmp_path / "run")
