# ----------------------------------------------------------------------------
# let.py               LET to collected charge and back
# ----------------------------------------------------------------------------
"""Q = LET rho dx / E_pair q, the SET study's §3.4.1."""
from __future__ import annotations

RHO_SI = 2330.0                   # mg/cm3
E_PAIR = 3.6                      # eV per electron-hole pair in silicon
Q_E = 1.602176634e-19             # C


def fc_per_um(let: float = 1.0) -> float:
    """Charge in fC collected over 1 um of track at `let` MeV cm2/mg."""
    if let < 0:
        raise ValueError("a LET is not negative")
    mev_per_um = let * RHO_SI * 1e-4          # MeV cm2/mg x mg/cm3 = MeV/cm; 1e-4 cm/um
    pairs = mev_per_um * 1e6 / E_PAIR
    return pairs * Q_E * 1e15


def charge_fc(let: float, dx_um: float) -> float:
    """Collected charge in fC of a strike of `let` over a depth dx_um."""
    if dx_um <= 0:
        raise ValueError("the collection depth must be positive")
    return fc_per_um(let) * dx_um


def let_of(q_fc: float, dx_um: float) -> float:
    """LET in MeV cm2/mg that collects q_fc over dx_um."""
    if dx_um <= 0:
        raise ValueError("the collection depth must be positive")
    if q_fc < 0:
        raise ValueError("a collected charge is not negative")
    return q_fc / (fc_per_um(1.0) * dx_um)
