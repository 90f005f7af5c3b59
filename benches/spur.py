#!/usr/bin/env python3
# ==============================================================================
# spur.py  reference spur of the sampling loop near lock
# ==============================================================================

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
import loopmeasure  # noqa: E402
import spicerun  # noqa: E402
import spurmeasure  # noqa: E402
import toplevel  # noqa: E402
from model import fit  # noqa: E402

# ------------------------------------------------------------------------------
# Run constants
# ------------------------------------------------------------------------------

F_REF          = toplevel.F_REF
T_REF          = toplevel.T_REF
F_TARGET       = toplevel.F_TARGET
T_VCO          = 1 / F_TARGET
VTUNE_LOW      = toplevel.VTUNE_LOW
VTUNE_HIGH     = toplevel.VTUNE_HIGH

# Time steps. The closed run reads the spur at 208 steps a VCO cycle, where
# the step cut at each clock edge leaves no error at fref that the figure
# can see. PINSAMPLER_SPUR_STEP_PS sets another step for a convergence check.
# Trap runs the tank 25 MHz slow at the tuning step, so every tuning
# frequency is converted to the spur step through trap's frequency warp.
TUNE_STEP      = spicerun.T_STEP
SPUR_STEP      = float(os.environ.get("PINSAMPLER_SPUR_STEP_PS") or 0.5) * 1e-12

# The reference enters at its mean level and tracks for TRACK_FIRST before
# its first rising edge at REF_START, so the first hold follows a real track
# phase while the tank has reached its amplitude. A tuning run ends
# RUN_MARGIN after its windows, longer than one VCO period, so a crossing
# always closes the count. The extracted sampler at slow delays its switch
# clock by 0.34 ns, which CLOCK_MARGIN covers.
REF_START      = 0.75e-9
TRACK_FIRST    = 0.45e-9
CLOCK_MARGIN   = 0.5e-9
RUN_MARGIN     = 0.15e-9

# Windows after the first sampling edge. A band-search run counts its
# frequency in the hold phase alone. The runs that set Vtune count over one
# whole reference period, because a load that changes with the sampling
# phase moves the frequency between hold and track.
COUNT_FROM     = 0.1e-9
COUNT_HOLD     = 0.9e-9
HOLD_FROM      = 0.2e-9
HOLD_TO        = 1.0e-9

BAND_VTUNE     = 0.6
BAND_START     = 8
F_CLOSE        = 2e6
F_REACH        = 20e6
VTUNE_ATTEMPTS = 3
KVCO_STEP      = 0.05
PHASE_SPREAD   = 8

# The tank amplitude still settles in the first reference cycle of the closed run.
SETTLE_CYCLES  = 1
SPUR_CYCLES    = 2

# Near lock: the count and the timing hold to the lock point, and Vtune
# drifts by less than 1 MHz of tuning over the window.
LOCK_CYCLES    = 0.01
LOCK_TIMING    = T_VCO / 8
LOCK_DRIFT_HZ  = 1e6

SAMPLER_VCM    = "{vdd/4}"


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def reference(delay, stop):
    """400 MHz reference through 50 ohm with 100 ps edges, rising at delay + k T_REF."""
    half, high, low = toplevel.T_EDGE / 2, toplevel.REF_SWING, 0.0
    points = [(0.0, high / 2), (delay - TRACK_FIRST, high / 2), (delay - TRACK_FIRST + half, low)]
    for period in range(math.ceil((stop - delay) / T_REF) + 1):
        start = delay + period * T_REF
        points += [(start - half, low), (start + half, high),
                   (start + T_REF / 2 - half, high), (start + T_REF / 2 + half, low)]
    lines = ["vref ref_src 0 pwl("]
    lines += [f"+ {time:.6e} {level:.4g}" for time, level in points]
    return "\n".join(lines) + ")\nrref ref_src ref_in 50\n"


def blocks(top, closed):
    """Tank side of the top level, with the loop filter once the loop is closed."""
    body = [instance.line() for instance in top.tank_side()]
    if closed:
        body.append(top.only("loopfilter").line())
    return body


def deck(top, band, vtune, delay, stop, closed):
    sampler = top.only("sspd").name
    holds = [toplevel.tank_kick(top)]
    holds += [f"v({toplevel.TOP}{sampler}.{node})={SAMPLER_VCM}" for node in toplevel.SAMPLER_FLOATING]
    if closed:
        holds.append(toplevel.filter_holds(top, vtune))
        tuning = ""
    else:
        tuning = f"vtune_hold vtune 0 {vtune:.6f}\n"
    return ("vvdd vdd 0 {vdd}\nvvdd25 vdd25 0 {vdd25}\n" + reference(delay, stop)
            + toplevel.controls(band, sspd_on=True)
            + top.subckt("pinsampler_spur", blocks(top, closed))
            + toplevel.instantiate(top, "pinsampler_spur", trees=False)
            + tuning + f".ic {' '.join(holds)}\n")


def simulate(bench, name, body, stop, step, saves):
    """One transient at a fixed maximum step, returning the saved vectors by name.

    A plain operating point is tried first and stepped gmin after it, as in
    the loop bench. A run whose operating point fell back to a transient op
    has lost its holds and counts as failed. KLU solves these decks 8 to 18 %
    faster than Sparse with the same figures at tt, slow and fast.
    """
    folder, header, netlist, _ = bench
    control = f"tran {step:.3e} {stop:.6e} 0 {step:.3e}\nwrdata {name}.data {' '.join(saves)}"
    options = f".save {' '.join(spicerun.saved_nodes(saves))}\n.options method=trap klu\n"
    for start in ("", fit.OP_START):
        try:
            text = fit.ngspice(folder, name, header, netlist, start + body + options, control, [f"{name}.data"])
        except fit.SimulationError as error:
            if start:
                raise BenchError(str(error)) from None
            continue
        if "Transient op started" in text:
            raise BenchError(f"{name}: the operating point fell back to a transient op (see {folder / name}.log)")
        vectors = fit.read_wrdata(folder / f"{name}.data", len(saves))
        if vectors[0][0][-1] < stop * (1 - 1e-6):
            raise BenchError(f"{name}: the run stopped at {vectors[0][0][-1]:.4e} s")
        return dict(zip(saves, vectors))


def step_frequency(frequency, measured_at, wanted_at):
    """Frequency of the same oscillator integrated by trap at another fixed step."""
    true = fit.trap_correction(frequency, measured_at)
    return math.atan(math.pi * true * wanted_at) / (math.pi * wanted_at)


# ------------------------------------------------------------------------------
# Oscillator with its switching sampler and pump, Vtune held
# ------------------------------------------------------------------------------

@dataclass
class Point:
    band: int
    vtune: float
    delay: float
    frequency: float
    tune_frequency: float
    amplitude: float
    crossings: np.ndarray
    clock_delay: float
    timing: float
    held: float


def oscillate(bench, band, vtune, delay, whole):
    """Frequency at the spur step, and the pump input held against sampling timing, at one Vtune."""
    top = bench[3]
    sampler = f"{toplevel.TOP}{top.only('sspd').name}"
    pump_input = f"v({sampler}.gp)-v({sampler}.gn)"
    saves = [top.vco_signal(), top.sample_signal(), pump_input]
    count = T_REF if whole else COUNT_HOLD
    stop = delay + CLOCK_MARGIN + max(HOLD_TO, COUNT_FROM + count) + RUN_MARGIN
    name = f"tune_b{band}_v{vtune:.3f}" + ("_period" if whole else "")
    columns = simulate(bench, name, deck(top, band, vtune, delay, stop, closed=False), stop, TUNE_STEP, saves)

    edges = top.sampling_edges(columns)
    edges = edges[(edges > delay) & (edges < delay + CLOCK_MARGIN)]
    if edges.size != 1:
        raise BenchError(f"{name}: {edges.size} sampling edges after the reference edge, expected one")
    start = edges[0] + COUNT_FROM
    time, value = columns[top.vco_signal()]
    crossings = loopmeasure.rising_crossings(time, value)
    if crossings.size < 10 or crossings[0] > start or crossings[-1] < start + count:
        raise BenchError(f"the VCO does not oscillate in band {band} at {vtune:.3f} V")
    tune_frequency = loopmeasure.cycles_between(crossings, start, start + count) / count
    inside = (time >= start) & (time <= start + count)
    _, timing = loopmeasure.loop_timing(crossings, edges)
    held_time, held = columns[pump_input]
    holding = (held_time >= edges[0] + HOLD_FROM) & (held_time <= edges[0] + HOLD_TO)
    return Point(band=band, vtune=vtune, delay=delay,
                 frequency=step_frequency(tune_frequency, TUNE_STEP, SPUR_STEP), tune_frequency=tune_frequency,
                 amplitude=0.5 * float(np.ptp(value[inside])), crossings=crossings,
                 clock_delay=float(edges[0] - delay), timing=float(timing[0]),
                 held=float(np.mean(held[holding])))


@dataclass
class Tuning:
    band: int
    vtune: float
    kvco: float
    nearest: Point
    points: list


def tune(bench):
    """Band by binary search at 0.6 V, Vtune for 24 fref at the spur step, and Kvco there.

    Each run moves the reference by another eighth of a VCO period, so the
    runs sample the tank at spread phases for the lock point.
    """
    points = {}

    def measure(band, vtune, whole=True):
        vtune = round(float(np.clip(vtune, VTUNE_LOW, VTUNE_HIGH)), 4)
        if (band, vtune, whole) not in points:
            delay = REF_START + (len(points) % PHASE_SPREAD) * T_VCO / PHASE_SPREAD
            points[band, vtune, whole] = oscillate(bench, band, vtune, delay, whole)
        return points[band, vtune, whole]

    def in_band(band):
        return sorted((point for (code, _, whole), point in points.items() if code == band and whole),
                      key=lambda point: point.vtune)

    band = BAND_START
    for step in (4, 2, 1, 0):
        frequency = measure(band, BAND_VTUNE, whole=False).frequency
        if step:
            band += step if frequency > F_TARGET else -step

    # The band above the target at 0.6 V puts Vtune where the varactor is steep.
    searched = {point.band: point.frequency for point in points.values()}
    above = [code for code in searched if searched[code] >= F_TARGET]
    band = min(above or searched, key=lambda code: abs(searched[code] - F_TARGET))

    # The band-search point serves the first secant step as its slope partner only.
    measure(band, 0.4 if searched[band] > F_TARGET else 0.8)
    for attempt in range(VTUNE_ATTEMPTS):
        first, *others = sorted(in_band(band), key=lambda point: abs(point.frequency - F_TARGET))
        second = [point for point in others + [points[band, BAND_VTUNE, False]] if point.vtune != first.vtune][0]
        if abs(first.frequency - F_TARGET) < F_CLOSE:
            break
        slope = (second.frequency - first.frequency) / (second.vtune - first.vtune)
        measure(band, first.vtune + (F_TARGET - first.frequency) / slope)
    nearest = min(in_band(band), key=lambda point: abs(point.frequency - F_TARGET))
    if abs(nearest.frequency - F_TARGET) > F_REACH:
        raise BenchError(f"band {band} does not reach {F_TARGET / 1e9:.3f} GHz within Vtune "
                         f"{VTUNE_LOW} to {VTUNE_HIGH} V")

    side = KVCO_STEP if nearest.vtune + KVCO_STEP <= VTUNE_HIGH else -KVCO_STEP
    partner = measure(band, nearest.vtune + side)
    kvco = (partner.frequency - nearest.frequency) / (partner.vtune - nearest.vtune)
    if not kvco > 0:
        raise BenchError(f"Kvco in band {band} near {nearest.vtune:.3f} V is not positive")
    vtune = nearest.vtune + (F_TARGET - nearest.frequency) / kvco
    return Tuning(band=band, vtune=float(vtune), kvco=float(kvco), nearest=nearest, points=list(points.values()))


def lock_point(tuning):
    """Sampling timing at which the pump input holds zero, from every tuning run.

    The pump sources on a positive held voltage, so the stable point is the
    zero where the held voltage falls as the timing grows. The runs sample
    the tank at other phases and their bands run at other frequencies, so
    each timing is taken as a share of its own VCO period and each held
    voltage is scaled to the amplitude of the run nearest lock.
    """
    points = tuning.points
    timing = np.array([point.timing * point.tune_frequency * T_VCO for point in points])
    held = np.array([point.held * tuning.nearest.amplitude / point.amplitude for point in points])
    try:
        lock, _ = loopmeasure.detector_zero(timing, held, T_VCO)
    except ValueError as error:
        raise BenchError(f"no lock point from the tuning runs: {error}") from None
    return lock


# ------------------------------------------------------------------------------
# Closed loop near lock
# ------------------------------------------------------------------------------

def placed_delay(tuning, lock_timing):
    """Reference delay that puts the first spur window edge on the lock point.

    The closed run starts as the run nearest lock, and at the spur step and
    24 fref its tank runs the same course scaled in time by the ratio of the
    two frequencies.
    """
    nearest = tuning.nearest
    crossings = nearest.crossings * nearest.tune_frequency / F_TARGET
    edge = REF_START + nearest.clock_delay + SETTLE_CYCLES * T_REF
    crossing = crossings[-1] + round((edge - lock_timing - crossings[-1]) * F_TARGET) * T_VCO
    shift = (crossing + lock_timing - edge + T_VCO / 2) % T_VCO - T_VCO / 2
    return REF_START + shift


@dataclass
class Closed:
    start: float
    stop: float
    crossings: np.ndarray
    carrier: tuple
    vtune: tuple
    timing: np.ndarray


def closed_loop(bench, tuning, lock_timing):
    """The loop closed through sampler, pump, filter and VCO, from lock at the spur step."""
    top = bench[3]
    delay = placed_delay(tuning, lock_timing)
    first = delay + tuning.nearest.clock_delay + SETTLE_CYCLES * T_REF
    stop = first + (SPUR_CYCLES + 0.05) * T_REF
    saves = [top.vco_signal(), top.sample_signal(), "v(vtune)"]
    columns = simulate(bench, "closed", deck(top, tuning.band, tuning.vtune, delay, stop, closed=True),
                       stop, SPUR_STEP, saves)

    carrier = columns[top.vco_signal()]
    crossings = loopmeasure.rising_crossings(*carrier)
    edges = top.sampling_edges(columns)
    edges = edges[edges > first - T_REF / 4]
    if edges.size < SPUR_CYCLES + 1 or abs(edges[0] - first) > T_REF / 4:
        raise BenchError(f"the closed run has {edges.size} sampling edges in its window, expected {SPUR_CYCLES + 1}")
    edges = edges[:SPUR_CYCLES + 1]
    _, timing = loopmeasure.loop_timing(crossings, edges)
    return Closed(start=float(edges[0]), stop=float(edges[-1]), crossings=crossings, carrier=carrier,
                  vtune=columns["v(vtune)"], timing=timing)


def near_lock(closed, tuning, lock_timing):
    """Count, timing and Vtune drift over the window, failing if the loop has left lock."""
    cycles = loopmeasure.cycles_between(closed.crossings, closed.start, closed.stop) / SPUR_CYCLES
    error = (closed.timing - lock_timing + T_VCO / 2) % T_VCO - T_VCO / 2
    time, value = closed.vtune
    ends = [float(np.mean(value[(time >= start) & (time <= start + T_REF)]))
            for start in (closed.start, closed.stop - T_REF)]
    drift = ends[1] - ends[0]
    if abs(cycles - toplevel.N) > LOCK_CYCLES:
        raise BenchError(f"{cycles:.5f} VCO cycles per reference cycle, the loop is not near lock")
    if np.max(np.abs(error)) > LOCK_TIMING:
        raise BenchError(f"sampling {1e12 * np.max(np.abs(error)):.1f} ps off the lock point, the loop is not near lock")
    if abs(drift) * tuning.kvco > LOCK_DRIFT_HZ:
        raise BenchError(f"Vtune drifts {1e3 * drift:.2f} mV over the window, the loop is not near lock")
    return cycles, float(np.max(np.abs(error))), drift


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    header, netlist, folder = spicerun.environment()
    try:
        bench = (folder, header, netlist, toplevel.TopLevel.read(netlist))
        toplevel.check_nodes(netlist)
        tuning = tune(bench)
        lock_timing = lock_point(tuning)
        tune_cpu = spicerun.cpu_seconds()
        print(f"tuning runs: band, Vtune and Kvco at the spur step, lock point from {len(tuning.points)} runs")
        spicerun.figure("band", tuning.band, 0)
        spicerun.figure("vtune_lock_v", tuning.vtune, 4)
        spicerun.figure("kvco_mhz_per_v", tuning.kvco / 1e6, 1)
        spicerun.figure("lock_timing_ps", lock_timing * 1e12, 2)
        spicerun.figure("tuning_cpu_s", tune_cpu, 0)

        closed = closed_loop(bench, tuning, lock_timing)
        cycles, offset, drift = near_lock(closed, tuning, lock_timing)
        spur = spurmeasure.sidebands(closed.crossings, closed.start, closed.stop, F_REF, *closed.carrier)
        ripple = spurmeasure.ripple(*closed.vtune, closed.start, closed.stop, F_REF)
    except (BenchError, fit.SimulationError, spicerun.SpiceError, ValueError) as error:
        raise SystemExit(f"spur.py: {error}") from None

    print(f"closed run: {SPUR_CYCLES} reference cycles from {closed.start * 1e9:.4f} ns "
          f"at a {SPUR_STEP * 1e12:g} ps step")
    spicerun.figure("cycles_per_ref", cycles, 5)
    spicerun.figure("lock_error_ps", offset * 1e12, 2)
    spicerun.figure("vtune_drift_mv", drift * 1e3, 3)
    spicerun.figure("vtune_ripple_mv", abs(ripple) * 1e3, 4)
    spicerun.figure("ripple_spur_dbc", spurmeasure.ripple_dbc(ripple, tuning.kvco, F_REF), 2)
    spicerun.figure("pm_spur_dbc", spur.pm_dbc, 2)
    spicerun.figure("upper_spur_dbc", spur.upper_dbc, 2)
    spicerun.figure("lower_spur_dbc", spur.lower_dbc, 2)
    spicerun.figure("ref_spur_dbc", spur.worst_dbc, 2)
    spicerun.figure("spur_cpu_s", spicerun.cpu_seconds() - tune_cpu, 0)
    spicerun.figure("cpu_s", spicerun.cpu_seconds(), 0)


if __name__ == "__main__":
    main()
