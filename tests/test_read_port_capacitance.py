# ----------------------------------------------------------------------------
# test_read_port_capacitance.py  DOUT capacitance: Liberty against AC
# ----------------------------------------------------------------------------
"""The Liberty's DOUT capacitance (charge over swing, driver off) against an AC run."""
from pathlib import Path

import pytest

from conftest import ROOT, extracted
from rfslices import libread, spice

BENCH = ROOT / "benches" / "read_port_dout_cap.sp"


@pytest.fixture(scope="module")
def ac_cap_ff():
    extracted("rfs_read_port_1")
    typ = spice.corners()["typ_1p20V_25C"]
    f = spice.run_bench(BENCH, ["rfs_read_port_1"], typ, ROOT / "build" / "benches" / "read_port_dout_cap",
                        want=["dout_cap_ff"])
    print(f"dout_cap_ff = {f['dout_cap_ff']:.3f} (AC, typ_1p20V_25C)")
    return f["dout_cap_ff"]


def test_liberty_dout_capacitance_agrees_with_ac(ac_cap_ff):
    lib = libread.read(ROOT / "lib" / "typ_1p20V_25C" / "rfslices.lib")["rfs_read_port_1"]
    liberty_ff = lib.pins["DOUT"].capacitance * 1000
    print(f"liberty DOUT capacitance = {liberty_ff:.3f} fF")
    # the two methods differ in swing (a full edge against a small signal at mid-rail), so a
    # band of 0.7 to 1.4 is allowed; it still catches a factor of 2 or a missing junction
    assert 0.7 < liberty_ff / ac_cap_ff < 1.4


def test_ac_figure_is_a_capacitance(ac_cap_ff):
    # a few drain junctions and the pin's wiring: some fF, never zero or negative
    assert 1.0 < ac_cap_ff < 20.0
