#!/usr/bin/env python3
# ==============================================================================
# loop.py  closed-loop runs of the PLL at one corner
# ==============================================================================

import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
import loopmeasure  # noqa: E402
import spicerun  # noqa: E402
from agreement import (COMPARE_EDGES, FREQUENCY_STEP, SMALL_STEP, STEP, ModelFit, Stepped, held_to,  # noqa: E402
                       model_lock_timing, record)
from behavioural_fits import (PHASE, SETTLE_START, behavioural_top, cml_fits, detector, frequency_source,  # noqa: E402
                              helper_off, oscillator_deck, trim_source, tspc_fits, tune)
from model.fit import OP_START  # noqa: E402
from spicerun import T_STEP_MODEL, Session, SpiceError, cpu_seconds, environment, figure, progress, run  # noqa: E402
from toplevel import (DIVIDERS, F_TARGET, T_REF, TOP, VTUNE_HIGH, VTUNE_LOW, TopLevel, check_nodes,  # noqa: E402
                      clock_delay, controls, filter_holds, instantiate, period_frequency, reference,
                      reference_rises, sampler_holds, supplies, tank_kick)

# ------------------------------------------------------------------------------
# Run constants
# ------------------------------------------------------------------------------

# ngspice cuts trtol from 7 to 1 when XSPICE parts are present, which costs
# the settling run 40 % more steps. Its XSPICE parts are the TSPC models,
# which feed only the pfd and the helper, and the helper is off in that run.
XSPICE_TRTOL   = 7

TOP_REF_START  = 0.2e-9
PROBE_FROM     = 1.2e-9
PROBE          = PROBE_FROM + T_REF + 0.15e-9
COUNT_FROM     = 2
DIV_RELEASE    = 0.3e-9
F_TOLERANCE    = 0.5e6
FREQ_ATTEMPTS  = 3
TEN            = 10

CHECK_CYCLES   = 2
PRE_MIN        = 8
PRE_MAX        = 40
POST_MAX       = 120
WHOLE_MAX      = 160
QUIET_PS       = 0.5
QUIET_DRIFT    = 0.05

# A run counts as settled at half the limits of the lock rows, so that its
# figures meet them with margin.
SETTLED_PS     = 2.5
SETTLED_DRIFT  = 0.05


# ------------------------------------------------------------------------------
# Whole top level on transistors
# ------------------------------------------------------------------------------

def top_deck(top, tuning, vtune, delay, stop):
    return (supplies() + ".include spice/pinsampler_analog.spice\n" + OP_START + reference(delay, stop)
            + controls(tuning.band, sspd_on=False, release=DIV_RELEASE, enable_later=True)
            + instantiate(top, top.name)
            + f".ic {filter_holds(top, vtune)} {sampler_holds(top, tuning.vcm)} {tank_kick(top)}\n")


def top_saves(top):
    tankp, tankn = top.tank()
    saves = [top.vco_signal(), top.sample_signal(), "v(vtune)", "v(vdd)", "i(vvdd)", "v(vdd25)", "i(vvdd25)",
             f"v({TOP}{tankp})+v({TOP}{tankn})"]
    for instance in top.of_cell("cml_div2"):
        pins = top.pins(instance)
        for plus, minus in (("ip", "in"), ("qp", "qn")):
            saves += [f"v({top.probe(pins[plus])})-v({top.probe(pins[minus])})", f"v({top.probe(pins[plus])})"]
    for instance in top.of_cell(*DIVIDERS):
        saves += [f"v({top.probe(top.pin(instance, port))})" for port in ("ck", "out")]
    return list(dict.fromkeys(saves))


@dataclass
class TopStart:
    session: Session
    vtune: float
    frequency: float
    delay: float
    first: float


def placed_delay(crossings, frequency, tuning, lock_timing):
    """Reference delay that puts sampling edge COUNT_FROM STEP behind a lock point.

    The VCO crossings are carried on from the last one at frequency, and the
    delay is kept within one VCO period after TOP_REF_START.
    """
    edge = TOP_REF_START + tuning.clock_delay + COUNT_FROM * T_REF
    crossing = crossings[-1] + math.ceil((edge - crossings[-1]) * frequency) / frequency
    return TOP_REF_START + (crossing + lock_timing + STEP - edge) % (1 / frequency)


def start_top(bench, tuning, lock_timing, stop):
    """Whole top level from its operating point, started in lock with a STEP timing error.

    The reference runs from the start with the sampler pump off, as before
    handover, so the VCO sees its switching sampler. Its delay comes from the
    VCO phase of the oscillator deck started the same way. Over the reference
    period up to PROBE the top level's own frequency is read, and one off
    24 fref by more than F_TOLERANCE restarts the run with Vtune corrected
    through the local Kvco and the phase taken from that attempt. The pump is
    enabled in the track phase before sampling edge COUNT_FROM.
    """
    folder, header, netlist, top = bench
    vtune = tuning.vtune
    columns = run(folder, "phase", header, netlist, oscillator_deck(top, tuning.band, vtune, PROBE, delay=TOP_REF_START),
                  PROBE, [top.vco_signal()])
    crossings = loopmeasure.rising_crossings(*columns[top.vco_signal()])
    frequency = period_frequency(crossings, PROBE_FROM, "the phase run") + tuning.top_offset
    for attempt in range(FREQ_ATTEMPTS):
        delay = placed_delay(crossings, frequency, tuning, lock_timing)
        session = Session(folder, f"top{attempt}", header, netlist, top_deck(top, tuning, vtune, delay, stop), stop,
                          top_saves(top))
        session.advance(PROBE)
        crossings = loopmeasure.rising_crossings(*session.vectors([top.vco_signal()])[top.vco_signal()])
        frequency = period_frequency(crossings, PROBE_FROM, "the top level")
        if abs(frequency - F_TARGET) <= F_TOLERANCE or attempt == FREQ_ATTEMPTS - 1:
            break
        session.close()
        vtune = float(np.clip(vtune + (F_TARGET - frequency) / tuning.kvco, VTUNE_LOW, VTUNE_HIGH))
        frequency = F_TARGET

    first = delay + tuning.clock_delay + COUNT_FROM * T_REF
    session.alter(f"@vsspd_en[td] = {first - T_REF / 4:.6e}")
    return TopStart(session, vtune, frequency, delay, first)


def probe_top(bench, tuning, lock_timing):
    """The top level started for the ten-cycle run, with the fits that the settling run takes from its probe."""
    folder, header, netlist, top = bench
    start = start_top(bench, tuning, lock_timing, PROBE + (TEN + 4) * T_REF)
    columns = start.session.vectors(top_saves(top))

    # model tank refitted to the top level: frequency offset, swing and common mode
    tuning.top_offset = start.frequency - tuning.frequency(start.vtune)
    time, value = columns[top.vco_signal()]
    tuning.amplitude = 0.5 * np.ptp(value[time > PROBE_FROM])
    common_time, common = columns[f"v({TOP}{top.tank()[0]})+v({TOP}{top.tank()[1]})"]
    tuning.common = 0.5 * float(np.mean(common[common_time > PROBE_FROM]))
    delay = clock_delay(reference_rises(start.delay, time[-1]), top.sampling_edges(columns))
    return start, cml_fits(top, columns, PROBE_FROM, PROBE), delay


def ten_cycles(start, top):
    """The rest of the ten-cycle run: ten reference cycles from the sampling edge at start.first."""
    start.session.advance(start.first + TEN * T_REF + 0.3e-9)
    columns = start.session.vectors(top_saves(top))
    start.session.close()
    return columns


def counted_cycles(top, columns, first, lock_timing):
    """Figures of the TEN reference cycles from the sampling edge at first, against lock_timing."""
    crossings = loopmeasure.rising_crossings(*columns[top.vco_signal()])
    edges, timing = loopmeasure.timing_series(crossings, top.sampling_edges(columns))
    start = int(np.argmin(np.abs(edges - first)))
    if abs(edges[start] - first) > T_REF / 4 or start + TEN >= edges.size:
        raise SpiceError("the transistor run lacks its ten counted sampling edges")
    edges, timing = edges[start:start + TEN + 1], timing[start:start + TEN + 1]
    period = np.median(np.diff(crossings))
    errors = timing - (timing[0] + (lock_timing - timing[0] + period / 2) % period - period / 2)
    power = sum(loopmeasure.mean_power_mw(columns[f"v({net})"], columns[f"i(v{net})"], edges[0], edges[-1])
                for net in ("vdd", "vdd25"))
    return {"edges": edges, "errors": errors, "power": power,
            "cycles": loopmeasure.cycles_between(crossings, edges[0], edges[-1]),
            "correction": loopmeasure.correction_pct(errors[0], errors[-1])}


def window_settled(errors):
    """Whether the last WINDOW_CYCLES + 1 timing errors sit within SETTLED_PS without drift."""
    window = errors[-loopmeasure.WINDOW_CYCLES - 1:]
    slope = np.polyfit(np.arange(window.size), window, 1)[0]
    return np.max(np.abs(window)) <= SETTLED_PS * 1e-12 and abs(slope) <= SETTLED_DRIFT * 1e-12


def whole_loop(bench, tuning, lock_timing):
    """The whole top level on transistors from lock with a STEP timing error, run until settled."""
    top = bench[3]
    start = start_top(bench, tuning, lock_timing, PROBE + (WHOLE_MAX + 4) * T_REF)
    cycle = TEN
    while True:
        cycle += CHECK_CYCLES
        start.session.advance(start.first + cycle * T_REF + T_REF / 4)
        columns = start.session.vectors([top.vco_signal(), top.sample_signal()])
        crossings = loopmeasure.rising_crossings(*columns[top.vco_signal()])
        edges, timing = loopmeasure.timing_series(crossings, top.sampling_edges(columns))
        timing = timing[edges > start.first - T_REF / 4]
        if timing.size > loopmeasure.WINDOW_CYCLES + TEN and (
                window_settled(timing - timing[-1]) or cycle >= WHOLE_MAX):
            break
    columns = start.session.vectors(top_saves(top))
    start.session.close()
    return start, columns


# ------------------------------------------------------------------------------
# Settling run with the model oscillator and dividers
# ------------------------------------------------------------------------------

def quiet(timing):
    """Whether the last PRE_MIN timings sit within QUIET_PS of their mean without drift."""
    window = timing[-PRE_MIN:]
    slope = np.polyfit(np.arange(window.size), window, 1)[0]
    return np.max(np.abs(window - window.mean())) <= QUIET_PS * 1e-12 and abs(slope) <= QUIET_DRIFT * 1e-12


@dataclass
class Settling:
    columns: dict
    lock_timing: float
    pre_drift: float
    events: list
    cpu: float


def settling(bench, tuning, fits, helper, detector_fit, delay, plan, name="settling"):
    """Model oscillator and dividers, the loop's other blocks on transistors, stepped from lock.

    The deck is behavioural_top: the output drivers are left out and the
    helper pump stands as helper, its logic held at the levels of en low.

    The run starts in lock from its operating point. Once the first whole
    cycle has been sampled, the model VCO's phase is trimmed onto the lock
    point, which takes out the difference between this deck's clock delay
    and the top level's. When the timing has sat still for PRE_MIN cycles
    the events of plan follow one another. After "step" (the reference by
    STEP) the run waits until the last WINDOW_CYCLES + 1 edges have settled,
    or POST_MAX cycles, and after "small" (the reference by SMALL_STEP) or
    "frequency" (the model VCO by FREQUENCY_STEP) for COMPARE_EDGES edges.
    Each event is kept as (name, kind, size, time of the alter).
    """
    folder, header, netlist, top = bench
    first = SETTLE_START + delay + T_REF
    theta = (math.pi - 2 * math.pi * F_TARGET * (first - detector_fit.lock_timing)) % (2 * math.pi)
    stop = SETTLE_START + (PRE_MAX + POST_MAX + 2 * COMPARE_EDGES + 8) * T_REF
    deck = (supplies() + reference(SETTLE_START, stop) + controls(tuning.band, sspd_on=True)
            + behavioural_top(top, tuning, fits, helper) + instantiate(top, "pinsampler_settling", trees=False)
            + f".ic {filter_holds(top, tuning.lock_vtune())} {sampler_holds(top, tuning.vcm)}"
            + f" v({TOP}{PHASE}_excess)={theta:.6f}\n")
    saves = [top.vco_signal(), top.sample_signal(), "v(vtune)"]
    # Take the plain operating point first, and the stepped one only if that
    # fails (as at fast). Gmin stepping from the start can leave the pfd's
    # latches in another of their DC states than the plain start does.
    for options in ("", OP_START):
        session = Session(folder, name, header, netlist, options + deck, stop, saves, step=T_STEP_MODEL,
                          settings=[f"xtrtol={XSPICE_TRTOL}"])
        try:
            session.advance(first + T_REF / 4)
            break
        except SpiceError:
            session.close()
            if options:
                raise

    def timing_now():
        columns = session.vectors([top.vco_signal(), top.sample_signal()])
        crossings = loopmeasure.rising_crossings(*columns[top.vco_signal()])
        edges, timing = loopmeasure.timing_series(crossings, top.sampling_edges(columns))
        keep = edges > SETTLE_START + T_REF / 2
        return edges[keep], timing[keep]

    edges, timing = timing_now()
    if not edges.size or abs(edges[0] - first) > T_REF / 4:
        session.fail("no sampling edge where the start placed it")
    session.alter(f"{trim_source(top)} dc = {-2 * math.pi * F_TARGET * (timing[0] - detector_fit.lock_timing):.6f}")

    delay_now = SETTLE_START

    def fire(event, now):
        nonlocal delay_now
        if event == "frequency":
            session.alter(f"{frequency_source(top)} dc = {2e-9 * math.pi * FREQUENCY_STEP:.6e}")
            return (event, "frequency", FREQUENCY_STEP, now)
        size = STEP if event == "step" else SMALL_STEP
        delay_now += size
        session.alter(f"@vref[td] = {delay_now:.6e}")
        return (event, "phase", size, now)

    events, pending, cycle = [], list(plan), 1
    lock_timing = pre_drift = None
    while True:
        cycle += CHECK_CYCLES
        now = SETTLE_START + cycle * T_REF + T_REF / 4
        session.advance(now)
        edges, timing = timing_now()
        edges, timing = edges[1:], timing[1:]
        if not events:
            done = (timing.size >= PRE_MIN and quiet(timing)) or cycle >= PRE_MAX
            if done:
                lock_timing = float(np.mean(timing[-PRE_MIN:]))
                pre_drift = float(np.polyfit(np.arange(PRE_MIN), timing[-PRE_MIN:], 1)[0])
        else:
            after = edges > events[-1][3]
            if events[-1][0] == "step":
                done = after.sum() > loopmeasure.WINDOW_CYCLES and (
                    window_settled(timing[after] - lock_timing) or after.sum() >= POST_MAX)
            else:
                done = after.sum() > COMPARE_EDGES
        if done and not pending:
            break
        if done:
            events.append(fire(pending.pop(0), now))
        if cycle * T_REF > stop - SETTLE_START - 2 * T_REF:
            session.fail("the run reached the end of its deck")

    columns = session.vectors(saves)
    session.close()
    return Settling(columns, lock_timing, pre_drift, events, session.cpu)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def write_trace(path, edges, timing, lock_timing, vtune):
    np.savetxt(path, np.column_stack([edges, timing - lock_timing, np.interp(edges, *vtune)]), delimiter=",",
               header="ref_edge_s,timing_error_s,vtune_v", comments="")


def fitted(tuning, detector_fit):
    print("fit runs: oscillator and its tank loads on transistors, sampler and pump on the model tank")
    figure("band", tuning.band, 0)
    figure("vtune_lock_v", tuning.vtune, 4)
    figure("kvco_mhz_per_v", tuning.kvco / 1e6, 1)
    figure("tank_amplitude_v", tuning.amplitude, 4)
    figure("tank_capacitance_ff", tuning.tank_c * 1e15, 1)
    figure("detector_gain_ua_per_rad", detector_fit.gain * 1e6, 2)
    figure("detector_lag_cycles", detector_fit.lag, 2)
    figure("detector_lock_ps", detector_fit.lock_timing * 1e12, 2)


def compare(params, band, vtune, runs):
    """Model against the stepped runs, printed by window, and model_error_pct as the worst."""
    found = held_to(params, band, vtune, runs)
    print("model of the model bench's fit against the stepped runs")
    figure("lock_timing_ps", runs[0].lock_timing * 1e12, 2)
    figure("model_lock_timing_ps", model_lock_timing(params, band, vtune) * 1e12, 2)
    for name, value in found.items():
        figure(f"model_error_{name}_pct", value, 1)
    figure("model_error_pct", max(found.values()), 1)


def two_runs(bench, tuning, detector_fit, fitting):
    """The ten-cycle run and the settling run, which stand in for the whole loop, and the model.

    Both start from one probe of the top level on transistors, which gives
    the settling run its tank refit and CML divider fits. The rest of the
    ten-cycle run, the settling run with its STEP and a run of the same deck
    with the small and frequency steps go on side by side in threads.
    """
    folder, header, netlist, top = bench
    progress("top level: operating point and probe of its frequency")
    start, fits, delay = probe_top(bench, tuning, detector_fit.lock_timing)
    before = cpu_seconds()
    progress("TSPC stages: each on transistors at its own clock")
    fits |= tspc_fits(bench, fits)
    figure("tspc_fit_cpu_s", cpu_seconds() - before, 0)

    progress("helper pump: its levels with en low")
    helper = helper_off(bench, tuning.lock_vtune())

    progress("settling and step runs: beside the rest of the ten-cycle run")
    with ThreadPoolExecutor(max_workers=3) as pool:
        ten = pool.submit(ten_cycles, start, top)
        steps = pool.submit(settling, bench, tuning, fits, helper, detector_fit, delay, ["small", "frequency"],
                            "steps")
        result = settling(bench, tuning, fits, helper, detector_fit, delay, ["step"])
        columns = ten.result()
        stepped = steps.result()
    counted = counted_cycles(top, columns, start.first, result.lock_timing)

    crossings = loopmeasure.rising_crossings(*result.columns[top.vco_signal()])
    sampled = top.sampling_edges(result.columns)
    edges, timing = loopmeasure.timing_series(crossings, sampled)
    errors = timing - result.lock_timing
    step_time = result.events[0][3]
    after = edges > step_time
    late = np.flatnonzero(np.abs(errors[after]) > 5e-12)
    settle_time = edges[after][late[-1] + 1] - step_time if late.size and late[-1] + 1 < after.sum() else 0.0

    write_trace(folder / "settling.csv", edges, timing, result.lock_timing, result.columns["v(vtune)"])
    ten_edges, ten_timing = loopmeasure.timing_series(loopmeasure.rising_crossings(*columns[top.vco_signal()]),
                                                      top.sampling_edges(columns))
    write_trace(folder / "ten_cycle.csv", ten_edges, ten_timing,
                ten_timing[np.argmin(np.abs(ten_edges - start.first))] - counted["errors"][0], columns["v(vtune)"])
    (folder / "fit.json").write_text(json.dumps(
        {"band": tuning.band, "tuning": tuning.table, "top_offset_hz": tuning.top_offset,
         "vtune_lock_v": tuning.lock_vtune(), "amplitude_v": tuning.amplitude, "common_v": tuning.common,
         "tank_capacitance_f": tuning.tank_c, "clock_delay_s": delay, "lock_timing_s": result.lock_timing,
         "detector_gain_a_per_rad": detector_fit.gain, "events": result.events + stepped.events,
         "dividers": {name: fit.__dict__ for name, fit in fits.items()}}, indent=1, default=float))

    print("ten-cycle run: whole top level on transistors, from lock with a 30 ps timing error")
    figure("ten_cycle_frequency_error_mhz", (start.frequency - F_TARGET) / 1e6, 3)
    figure("ten_cycle_start_error_ps", counted["errors"][0] * 1e12, 2)
    figure("ten_cycle_end_error_ps", counted["errors"][-1] * 1e12, 2)
    figure("vco_cycles_ten", counted["cycles"], 3)
    figure("correction_pct", counted["correction"], 1)
    figure("power_mw", counted["power"], 2)
    figure("ten_cycle_cpu_s", start.session.cpu, 0)

    print("settling run: behavioural VCO and dividers, the helper pump with its logic held, no output drivers, "
          f"every other block on transistors, a {STEP * 1e12:.0f} ps step from lock")
    figure("settling_pre_step_drift_ps_per_cycle", abs(result.pre_drift) * 1e12, 4)
    figure("settling_step_ps", errors[after][0] * 1e12, 2)
    figure("settling_time_ns", settle_time * 1e9, 1)
    figure("settling_run_ns", (edges[-1] - SETTLE_START) * 1e9, 1)
    figure("residual_ps", loopmeasure.residual_ps(crossings, sampled, result.lock_timing), 3)
    figure("drift_ps_per_cycle", abs(loopmeasure.drift_ps_per_cycle(crossings, sampled)), 4)
    figure("cycles_per_ref", loopmeasure.cycles_per_ref(crossings, sampled), 5)
    figure("settling_cpu_s", result.cpu, 0)
    print(f"step run: the same deck from lock, a {SMALL_STEP * 1e12:.0f} ps step and "
          f"{COMPARE_EDGES} edges later a {FREQUENCY_STEP / 1e6:.0f} MHz step of the model VCO")
    figure("step_run_lock_timing_ps", stepped.lock_timing * 1e12, 2)
    figure("step_run_cpu_s", stepped.cpu, 0)

    runs = [Stepped.of(top, result), Stepped.of(top, stepped)]
    record(folder / "settling.json", tuning, runs)
    params, fit_cpu = fitting.result()
    compare(params, tuning.band, tuning.lock_vtune(), runs)
    figure("model_fit_cpu_s", fit_cpu, 0)


def one_run(bench, tuning, detector_fit, fitting):
    """The whole loop on transistors, from lock with a timing error until it has settled."""
    folder, header, netlist, top = bench
    start, columns = whole_loop(bench, tuning, detector_fit.lock_timing)
    crossings = loopmeasure.rising_crossings(*columns[top.vco_signal()])
    sampled = top.sampling_edges(columns)
    edges, timing = loopmeasure.timing_series(crossings, sampled)
    counted = counted_cycles(top, columns, start.first, timing[-1])
    window = edges[-loopmeasure.WINDOW_CYCLES - 1:]
    power = sum(loopmeasure.mean_power_mw(columns[f"v({net})"], columns[f"i(v{net})"], window[0], window[-1])
                for net in ("vdd", "vdd25"))
    write_trace(folder / "whole.csv", edges, timing, timing[-1], columns["v(vtune)"])

    print("whole loop: every block on transistors, from lock with a 30 ps timing error")
    figure("whole_frequency_error_mhz", (start.frequency - F_TARGET) / 1e6, 3)
    figure("whole_start_error_ps", counted["errors"][0] * 1e12, 2)
    figure("vco_cycles_ten", counted["cycles"], 3)
    figure("correction_pct", counted["correction"], 1)
    figure("residual_ps", loopmeasure.residual_ps(crossings, sampled), 3)
    figure("drift_ps_per_cycle", abs(loopmeasure.drift_ps_per_cycle(crossings, sampled)), 4)
    figure("cycles_per_ref", loopmeasure.cycles_per_ref(crossings, sampled), 5)
    figure("whole_run_ns", (edges[-1] - start.first) * 1e9, 1)
    figure("power_mw", power, 2)
    figure("whole_cpu_s", start.session.cpu, 0)

    # The whole run is one step from lock, the pump enabled at its first edge.
    params, fit_cpu = fitting.result()
    first = int(np.argmin(np.abs(edges - start.first)))
    events = [("step", "phase", STEP, edges[first] - T_REF / 2)]
    compare(params, tuning.band, tuning.lock_vtune(), [Stepped(events, float(timing[-1]), edges, timing - timing[-1])])
    figure("model_fit_cpu_s", fit_cpu, 0)


def main():
    header, netlist, folder = environment()
    spicerun.follow(folder / "progress.log")
    try:
        check_nodes(netlist)
        bench = (folder, header, netlist, TopLevel.read(netlist))
        fitting = ModelFit(header, netlist, folder)
        progress("tuning: band search and Vtune on the oscillator with its tank loads")
        tuning = tune(bench)
        tune_cpu = cpu_seconds()
        progress("detector: sampler and pump on the model tank")
        detector_fit = detector(bench, tuning)
        fitted(tuning, detector_fit)
        figure("tuning_cpu_s", tune_cpu, 0)
        figure("detector_cpu_s", cpu_seconds() - tune_cpu, 0)
        if os.environ.get("PINSAMPLER_LOOP", "") == "whole":
            one_run(bench, tuning, detector_fit, fitting)
        else:
            two_runs(bench, tuning, detector_fit, fitting)
    except (SpiceError, ValueError) as error:
        raise SystemExit(f"loop.py: {error}") from None
    figure("cpu_s", cpu_seconds(), 0)
    progress("done")


if __name__ == "__main__":
    main()
