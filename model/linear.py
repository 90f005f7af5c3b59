# ==============================================================================
# linear.py  bandwidth and phase margin of the linear loop
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

F_LOW  = 1e4
F_HIGH = 2e9


@dataclass
class Margins:
    fref_hz:        float
    band:           int
    vtune_v:        float
    kpd_a_per_rad:  float
    kvco_hz_per_v:  float
    c2_f:           float
    crossover_hz:   float
    bandwidth_hz:   float
    phase_margin_deg: float


def open_loop(freq, kpd, kvco, r1, c1, c2, fref, pump_taus=()):
    """Loop gain of the sub-sampling loop in VCO phase.

    kpd is the mean pump current per radian of VCO phase, kvco the tuning
    slope in Hz/V, pump_taus the time constants of the pump's poles. The
    sampler holds for half a reference period on average, which enters as a
    delay of 1/(2 fref). No divider sits in the loop.
    """
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    z1 = r1 + 1 / (s * c1)
    impedance = z1 / (1 + s * c2 * z1)
    pump = np.ones_like(s)
    for tau in pump_taus:
        pump = pump / (1 + s * tau)
    return kpd * pump * impedance * 2 * np.pi * kvco / s * np.exp(-s / (2 * fref))


def _first_crossing(function, level, low=F_LOW, high=F_HIGH, points=2000):
    """Lowest frequency at which function(f) falls through level, on a log grid then by bisection."""
    grid = np.geomspace(low, high, points)
    values = function(grid) - level
    below = np.flatnonzero((values[:-1] >= 0) & (values[1:] < 0))
    if not below.size:
        raise ValueError("no crossing between {:.0e} and {:.0e} Hz".format(low, high))
    k = below[0]
    return brentq(lambda f: function(np.array([f]))[0] - level, grid[k], grid[k + 1], xtol=1e-3)


def margins(kpd, kvco, r1, c1, c2, fref, pump_taus=()):
    """Crossover, closed-loop -3 dB bandwidth and phase margin (degrees)."""
    kpd, kvco = abs(kpd), abs(kvco)
    if not kpd > 0 or not kvco > 0:
        raise ValueError("the loop has no gain")

    def gain(freq):
        return np.abs(open_loop(freq, kpd, kvco, r1, c1, c2, fref, pump_taus))

    def closed(freq):
        loop = open_loop(freq, kpd, kvco, r1, c1, c2, fref, pump_taus)
        return np.abs(loop / (1 + loop))

    crossover = _first_crossing(gain, 1.0)
    bandwidth = _first_crossing(closed, 1 / math.sqrt(2))
    phase = np.angle(open_loop(crossover, kpd, kvco, r1, c1, c2, fref, pump_taus), deg=True)
    margin = 180 + float(np.mod(phase + 180, 360) - 180)
    return crossover, bandwidth, margin


def loop_margins(params, fref, band, vtune):
    """Margins of the fitted loop locked at fref in band, Vtune settled at vtune."""
    kvco = float(params.kvco(band, vtune))
    kpd = params.detector_gain(1.0 if kvco >= 0 else -1.0, params.amplitude(band, vtune))
    if not math.isfinite(kpd):
        raise ValueError("the detector has no stable lock point")
    c2 = params.c2_at(vtune)
    crossover, bandwidth, margin = margins(kpd, kvco, params.r1_ohm, params.c1_f, c2, fref, params.pump_tau_s)
    return Margins(fref_hz=fref, band=band, vtune_v=vtune, kpd_a_per_rad=kpd, kvco_hz_per_v=kvco,
                   c2_f=c2, crossover_hz=crossover, bandwidth_hz=bandwidth, phase_margin_deg=margin)


def worst(rows):
    """Least and greatest bandwidth and least phase margin over the rows, with the rows that set them."""
    rows = list(rows)
    if not rows:
        raise ValueError("no operating points")
    low = min(rows, key=lambda row: row.bandwidth_hz)
    high = max(rows, key=lambda row: row.bandwidth_hz)
    margin = min(rows, key=lambda row: row.phase_margin_deg)
    return low, high, margin
