# ----------------------------------------------------------------------------
# pulse.py             the strike's double-exponential current
# ----------------------------------------------------------------------------
"""The SET study's collected-charge current (§3.4.1, eq. 2) and its ngspice source."""
from __future__ import annotations

import math

TAU_RISE = 10e-12                 # s, drift
TAU_FALL = 100e-12                # s, diffusion


def current(t: float, q: float, tau_r: float = TAU_RISE, tau_f: float = TAU_FALL) -> float:
    """I(t) in A of a strike of q coulomb that starts at t = 0."""
    if tau_f <= tau_r:
        raise ValueError("the fall time must be longer than the rise time")
    if t < 0:
        return 0.0
    return q / (tau_f - tau_r) * (math.exp(-t / tau_f) - math.exp(-t / tau_r))


def peak(q: float, tau_r: float = TAU_RISE, tau_f: float = TAU_FALL) -> float:
    """Greatest current in A, at t = ln(tau_f/tau_r) tau_r tau_f / (tau_f - tau_r)."""
    t = math.log(tau_f / tau_r) * tau_r * tau_f / (tau_f - tau_r)
    return current(t, q, tau_r, tau_f)


def integral(q: float, t_end: float, steps: int = 200_000,
             tau_r: float = TAU_RISE, tau_f: float = TAU_FALL) -> float:
    """Charge in C delivered from 0 to t_end, by the trapezoidal rule."""
    h = t_end / steps
    total = 0.5 * (current(0.0, q, tau_r, tau_f) + current(t_end, q, tau_r, tau_f))
    total += sum(current(i * h, q, tau_r, tau_f) for i in range(1, steps))
    return total * h


def source(name: str, plus: str, minus: str, q_fc: float | str, t0: float | str) -> str:
    """An ngspice current source that draws the pulse from `plus` into `minus`.

    EXP(0 I0 td tau_r td tau_f) with I0 = Q / (tau_f - tau_r) is exactly I(t - td)."""
    amp = f"{{{q_fc}*1e-15/{(TAU_FALL - TAU_RISE):.6g}}}" if isinstance(q_fc, str) else \
        f"{q_fc * 1e-15 / (TAU_FALL - TAU_RISE):.8g}"
    td = f"{{{t0}}}" if isinstance(t0, str) else f"{t0:.6g}"
    return f"{name} {plus} {minus} exp(0 {amp} {td} {TAU_RISE:.6g} {td} {TAU_FALL:.6g})"
