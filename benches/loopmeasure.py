#!/usr/bin/env python3
# ==============================================================================
# loopmeasure.py  lock figures from ngspice wrdata files
# ==============================================================================

import argparse
import io
import sys
from pathlib import Path

import numpy as np

WINDOW_CYCLES    = 20
MIN_START_ERROR  = 5e-12
MIN_OPEN_ERROR   = 0.05e-12
MIN_REMOVED      = 0.05


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def read_wrdata(path):
    """Return the vectors of an ngspice wrdata file as (time, value) pairs."""
    text = Path(path).read_text()
    if not text.strip():
        raise ValueError(f"{path}: no data")
    try:
        data = np.loadtxt(io.StringIO(text), ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: garbled data: {error}") from None

    if data.shape[1] % 2:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected time and value pairs")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")

    vectors = [(data[:, k], data[:, k + 1]) for k in range(0, data.shape[1], 2)]
    for time, _ in vectors:
        backwards = np.flatnonzero(np.diff(time) < 0)
        if backwards.size:
            raise ValueError(f"{path}: time runs backwards after {time[backwards[0]]:.6g} s")
    return vectors


def read_vector(spec):
    """Read 'FILE' or 'FILE:N', the Nth vector of FILE counted from 1."""
    path, colon, index = str(spec).rpartition(":")
    if not colon or not index.isdigit():
        path, index = str(spec), "1"
    vectors = read_wrdata(path)
    n = int(index)
    if not 1 <= n <= len(vectors):
        raise ValueError(f"{path}: has {len(vectors)} vectors, no vector {n}")
    return vectors[n - 1]


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def rising_crossings(time, value, level=0.0):
    """Times at which value rises through level, interpolated linearly."""
    k = np.flatnonzero((value[:-1] < level) & (value[1:] >= level))
    return time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k])


def reference_edges(time, value):
    """Rising edges of a clock at mid-swing."""
    return rising_crossings(time, value, 0.5 * (value.min() + value.max()))


def vco_phase(crossings, times):
    """VCO rising crossings counted up to each time, with the fraction of a cycle."""
    return np.interp(times, crossings, np.arange(crossings.size))


def cycles_between(crossings, start, stop):
    """VCO cycles, with fractions, between two times inside the crossing record."""
    if crossings.size < 2 or not crossings[0] <= start < stop <= crossings[-1]:
        raise ValueError(f"{start:.6g} to {stop:.6g} s is not inside the VCO record")
    phase = vco_phase(crossings, np.array([start, stop]))
    return phase[1] - phase[0]


# ------------------------------------------------------------------------------
# Timing of the reference against the VCO
# ------------------------------------------------------------------------------

def loop_timing(crossings, edges):
    """Reference edge minus the nearest VCO rising crossing, for each timed edge.

    Only edges inside the span of the VCO crossings can be timed. The nearest
    crossing lies within half a VCO period, so the result is wrapped by
    construction.
    """
    edges = edges[(edges >= crossings[0]) & (edges <= crossings[-1])]
    nearest = np.floor(vco_phase(crossings, edges) + 0.5).astype(int)
    return edges, edges - crossings[nearest]


def timing_series(crossings, edges):
    """Timing of every timed edge, unwrapped by the median VCO period.

    A loop that locks half a VCO period away from the rising crossings sits
    on the wrap, so its timing must not read as jumps of a whole period.
    """
    if crossings.size < 2:
        raise ValueError(f"{crossings.size} VCO rising crossings, need at least 2")
    edges, timing = loop_timing(crossings, edges)
    return edges, np.unwrap(timing, period=np.median(np.diff(crossings)))


def lock_window(crossings, edges):
    """The last WINDOW_CYCLES + 1 timed reference edges and their raw timing."""
    if crossings.size < 2:
        raise ValueError(f"{crossings.size} VCO rising crossings, need at least 2")
    edges, timing = loop_timing(crossings, edges)
    if edges.size < WINDOW_CYCLES + 1:
        raise ValueError(f"{edges.size} reference edges within the VCO record, "
                         f"need {WINDOW_CYCLES + 1}")
    return edges[-WINDOW_CYCLES - 1:], timing[-WINDOW_CYCLES - 1:]


def steady_timing(crossings, edges):
    """Timing over the lock window, unwrapped by the mean VCO period."""
    window, timing = lock_window(crossings, edges)
    period = (window[-1] - window[0]) / (WINDOW_CYCLES * cycles_per_ref(crossings, edges))
    return window, np.unwrap(timing, period=period)


# ------------------------------------------------------------------------------
# Lock figures
# ------------------------------------------------------------------------------

def cycles_per_ref(crossings, edges):
    """VCO cycles per reference cycle over the last WINDOW_CYCLES cycles."""
    window, _ = lock_window(crossings, edges)
    return cycles_between(crossings, window[0], window[-1]) / WINDOW_CYCLES


def drift_ps_per_cycle(crossings, edges):
    """Slope of a straight line fitted to the settled timing, in ps per reference cycle.

    A VCO that runs fast of 24 fref makes the timing grow, so the sign is
    kept. The count over the window cannot see an offset of a few MHz, and
    neither can a deviation taken about the window's own mean, which halves
    a ramp.
    """
    _, timing = steady_timing(crossings, edges)
    slope, _ = np.polyfit(np.arange(timing.size), timing, 1)
    return 1e12 * slope


def residual_ps(crossings, edges, lock_timing=None):
    """Largest deviation of the timing over the lock window from the lock timing, in ps.

    Without a lock timing the deviation is taken from the timing at the last
    edge of the window, where a settled loop rests.
    """
    _, timing = steady_timing(crossings, edges)
    if lock_timing is None:
        lock_timing = timing[-1]
    else:
        period = 1 / (cycles_per_ref(crossings, edges) * reference_rate(edges))
        lock_timing = timing[-1] + np.remainder(lock_timing - timing[-1] + period / 2, period) - period / 2
    return 1e12 * np.max(np.abs(timing - lock_timing))


def reference_rate(edges):
    """Mean reference frequency over the lock window."""
    window = edges[-WINDOW_CYCLES - 1:]
    return WINDOW_CYCLES / (window[-1] - window[0])


def correction_pct(start_error, end_error):
    """Share of the start error taken out, in percent; negative when the error grew."""
    if abs(start_error) < MIN_START_ERROR:
        raise ValueError(f"start error {1e12 * start_error:.2f} ps is too small to judge a correction")
    return 100 * (1 - end_error / start_error)


def removed_share(errors, open_loop):
    """Share of the open-loop error that the loop has taken out at each edge.

    open_loop is the timing error each edge would show with the loop open:
    the step itself after a phase step, a ramp after a frequency step.
    """
    errors, open_loop = np.asarray(errors, float), np.asarray(open_loop, float)
    if errors.shape != open_loop.shape or errors.size == 0:
        raise ValueError(f"{errors.size} timing errors against {open_loop.size} open-loop errors")
    if not np.all(np.isfinite(errors)) or not np.all(np.isfinite(open_loop)):
        raise ValueError("a trajectory holds a non-finite timing error")
    if np.min(np.abs(open_loop)) < MIN_OPEN_ERROR:
        raise ValueError(f"open-loop error {1e12 * np.min(np.abs(open_loop)):.3f} ps is too small to compare")
    return 1 - errors / open_loop


def model_error_pct(run_errors, model_errors, open_loop):
    """Model against a run over the edges after a step, in percent.

    The largest difference between the two timing errors is given in
    percent of what the run has taken out of the open-loop error by its last
    edge, so that a loop of 0.7 times the gain reads about 30 % over a window
    in which it is still correcting.
    """
    run_share = removed_share(run_errors, open_loop)
    model_errors = np.asarray(model_errors, float)
    if model_errors.shape != run_share.shape:
        raise ValueError(f"trajectories of {run_share.size} and {model_errors.size} edges")
    if not np.all(np.isfinite(model_errors)):
        raise ValueError("a trajectory holds a non-finite timing error")
    if abs(run_share[-1]) < MIN_REMOVED:
        raise ValueError(f"the run took out {100 * run_share[-1]:.1f} % of the step, too little to compare")
    removed = abs(float(open_loop[-1]) - float(run_errors[-1]))
    return 100 * float(np.max(np.abs(model_errors - np.asarray(run_errors, float)))) / removed


def lock_error_pct(model_lock, run_lock, period):
    """Distance between two lock timings, wrapped, in percent of a quarter VCO period.

    A quarter period separates the stable lock point from the detector's
    peak, so a model whose lock sits on the run's unstable point reads 200 %.
    """
    if not period > 0 or not np.isfinite(model_lock) or not np.isfinite(run_lock):
        raise ValueError("lock timings and the period must be finite, the period positive")
    offset = np.remainder(model_lock - run_lock + period / 2, period) - period / 2
    return 100 * abs(float(offset)) / (period / 4)


def detector_zero(timing, charge, period):
    """Lock point and slope of the detector from pump charge against sampling timing.

    A sine of the VCO period with an offset is fitted to the charge of each
    reference cycle. The stable lock point is its zero where the charge
    falls as the timing grows, because a late reference must lower Vtune.
    Returns the lock timing, wrapped into half a period either side of zero,
    and the magnitude of the slope there in coulombs per second of timing.
    """
    timing, charge = np.asarray(timing, float), np.asarray(charge, float)
    if timing.size < 4 or timing.size != charge.size or not np.all(np.isfinite(np.append(timing, charge))):
        raise ValueError("need four or more finite pairs of timing and charge")
    omega = 2 * np.pi / period
    basis = np.column_stack([np.sin(omega * timing), np.cos(omega * timing), np.ones(timing.size)])
    (a, b, c), *_ = np.linalg.lstsq(basis, charge, rcond=None)
    amplitude, phase = np.hypot(a, b), np.arctan2(b, a)
    if not amplitude > 2 * abs(c):
        raise ValueError("the pump charge does not follow the sampling phase")
    angle = np.pi - np.arcsin(-c / amplitude)
    lock = np.remainder((angle - phase) / omega + period / 2, period) - period / 2
    return float(lock), float(amplitude * omega * abs(np.cos(angle)))


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def mean_power_mw(voltage, current, start, stop):
    """Mean power delivered by one supply over start..stop, in mW.

    voltage and current are (time, value) pairs. The current is the source's
    branch current as ngspice writes it (i(vdd), positive into the + node),
    so a supply that delivers power has a negative current.
    """
    if not stop > start:
        raise ValueError(f"empty power window {start:.6g} to {stop:.6g} s")
    for time, _ in (voltage, current):
        if start < time[0] or stop > time[-1]:
            raise ValueError(f"power window {start:.6g} to {stop:.6g} s outside the record")

    inside = np.concatenate([voltage[0], current[0]])
    grid = np.unique(np.concatenate([[start, stop], inside[(inside > start) & (inside < stop)]]))
    power = -np.interp(grid, *voltage) * np.interp(grid, *current)
    mean = np.trapezoid(power, grid) / (stop - start)
    if mean < 0:
        raise ValueError("supply absorbs power: check the sign of its current")
    return 1e3 * mean


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Lock figures of a loop run from ngspice wrdata files. "
                    "FILE:N selects the Nth vector of FILE (from 1).")
    parser.add_argument("vco", help="differential VCO voltage")
    parser.add_argument("ref", help="reference clock")
    parser.add_argument("--supply", nargs=2, action="append", default=[],
                        metavar=("VOLTAGE", "CURRENT"),
                        help="supply voltage and its source current, repeatable")
    parser.add_argument("--lock-timing-ps", type=float,
                        help="timing the loop must settle to (default: its last timed edge)")
    parser.add_argument("--trace", action="store_true",
                        help="also print each reference edge and its timing")
    args = parser.parse_args(argv)

    crossings = rising_crossings(*read_vector(args.vco))
    edges = reference_edges(*read_vector(args.ref))
    window, timing = steady_timing(crossings, edges)
    lock = None if args.lock_timing_ps is None else 1e-12 * args.lock_timing_ps

    if args.trace:
        for edge, offset in zip(*timing_series(crossings, edges)):
            print(f"{1e9 * edge:12.4f} ns {1e12 * offset:9.3f} ps")
    print(f"residual_ps = {residual_ps(crossings, edges, lock):.4f}")
    print(f"drift_ps_per_cycle = {abs(drift_ps_per_cycle(crossings, edges)):.4f}")
    print(f"cycles_per_ref = {cycles_per_ref(crossings, edges):.5f}")
    print(f"timing_ps = {1e12 * timing[-1]:.4f}")
    if args.supply:
        power = sum(mean_power_mw(read_vector(v), read_vector(i), window[0], window[-1])
                    for v, i in args.supply)
        print(f"power_mw = {power:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"loopmeasure: {error}")
