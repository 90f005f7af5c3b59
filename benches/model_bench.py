#!/usr/bin/env python3
# ==============================================================================
# model_bench.py  loop model fitted at the corner, run with the RTL
# ==============================================================================

import json
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches"), str(ROOT / "tb")]

import agreement  # noqa: E402
from measure import AFTER, LIMIT, WAKE  # noqa: E402
from model import noise  # noqa: E402
from model.fit import SimulationError, fit_corner  # noqa: E402
from model.linear import loop_margins, worst  # noqa: E402
from model.loop import N_DIVIDE, Controls, Loop  # noqa: E402
from model.noise_decks import measure_noise, pump_transconductance  # noqa: E402
from spicerun import SpiceError, cpu_seconds, environment  # noqa: E402

HARNESS  = ROOT / "tb" / "run.py"
RECORDED = ROOT / "tests" / "cases"
F_LOCK   = 400e6
FREFS    = (392e6, 404e6, 408e6)


# ------------------------------------------------------------------------------
# Logic harness
# ------------------------------------------------------------------------------

def harness(params, case, folder, extra=()):
    """Run the RTL around the model for one case and return its JSON result."""
    out = folder / f"{case}.json"
    out.unlink(missing_ok=True)
    log = folder / f"{case}.log"
    command = [sys.executable, str(HARNESS), "--params", str(params), "--case", case, "--json", str(out),
               *extra]
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise SimulationError(f"the logic harness failed in case {case} (exit {done.returncode}, see {log})")
    try:
        return json.loads(out.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SimulationError(f"the logic harness left no readable result for case {case}: {error}") from None


def figure(result, name):
    """A time from the harness, or None where the loop never settled within the run."""
    if not isinstance(result, dict) or name not in result:
        raise SimulationError(f"the logic harness gave no {name}")
    value = result[name]
    if value is None:
        return None
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise SimulationError(f"the logic harness gave {name} = {value!r}")
    return float(value)


def longest(times, run_s):
    """Worst of the settling times in us, an unsettled run counting as its whole length run_s."""
    if not times:
        raise SimulationError("no settling time")
    return max(run_s * 1e6 if value is None else value for value in times)


def wake_rows(result):
    """(phase, relock time in us or None) of every wake of the relock case."""
    rows = result.get("wakes") if isinstance(result, dict) else None
    if not isinstance(rows, list) or not rows or not all(isinstance(row, dict) for row in rows):
        raise SimulationError("the logic harness gave no wakes")
    wakes = []
    for row in rows:
        phase = row.get("phase")
        if isinstance(phase, bool) or not isinstance(phase, (int, float)) or not 0 <= phase < 1:
            raise SimulationError(f"unreadable wake {row!r}")
        wakes.append((float(phase), figure(row, "relock_us")))
    return wakes


def worst_wake(wakes, run_s):
    """Worst and best relock time in us and the phase of the worst, an unsettled wake counting as run_s."""
    if not wakes:
        raise SimulationError("no wake")
    times = [(run_s * 1e6 if value is None else value, phase) for phase, value in wakes]
    worst_time, worst_phase = max(times)
    return worst_time, min(time for time, _ in times), worst_phase


def enable_step(params, band, vtune, span=100e-9):
    """Largest Vtune excursion in mV over span after the sampler pump is enabled with no tank signal."""
    loop = Loop(params, F_LOCK, vtune_v=vtune)
    controls = Controls(band=band, bias_en=True, sspd_en=True)
    excursion = 0.0
    for _ in range(round(span * F_LOCK)):
        excursion = max(excursion, abs(loop.cycle(controls).vtune - vtune))
    return 1e3 * excursion


def band_rows(result):
    """The rows of the bands case, one cold start at each reference frequency."""
    rows = result.get("bands") if isinstance(result, dict) else None
    if not isinstance(rows, list) or not rows or not all(isinstance(row, dict) for row in rows):
        raise SimulationError("the logic harness gave no bands")
    return rows


def operating_point(row):
    """(fref, band, Vtune, locked) of one cold start."""
    try:
        fref = float(row["fref_hz"])
        band = int(row["band"])
        vtune = float(row["vtune_v"])
        locked = bool(row["locked"]) and not row.get("cal_fail", False)
    except (KeyError, TypeError, ValueError):
        raise SimulationError(f"unreadable cold start {row!r}") from None
    if not (math.isfinite(fref) and math.isfinite(vtune) and 0 <= band < 16):
        raise SimulationError(f"cold start out of range {row!r}")
    return fref, band, vtune, locked


# ------------------------------------------------------------------------------
# Noise estimate
# ------------------------------------------------------------------------------

def jitter_estimate(header, netlist, folder, params, row, source):
    """Integrated jitter of the loop locked as in row, printed by source, with phase_noise.json."""
    start = cpu_seconds()
    f_vco = N_DIVIDE * row.fref_hz
    inputs = measure_noise(header, netlist, folder / "noise", row.band, row.vtune_v, f_vco,
                           report=lambda line: print(f"noise: {line}"))
    loop = noise.Loop(kpd=row.kpd_a_per_rad, kvco=row.kvco_hz_per_v, r1=params.r1_ohm, c1=params.c1_f,
                      c2=row.c2_f, fref=row.fref_hz, taus=params.pump_tau_s)
    result = noise.estimate(inputs, loop, params.temp_c, pump_transconductance(params), params.pump_duty, f_vco)
    spent = cpu_seconds() - start

    details = result.details
    table = result.table()
    table.update(corner=params.corner, temp_c=params.temp_c, generated_by=params.generated_by)
    (folder / "phase_noise.json").write_text(json.dumps(table, indent=1) + "\n")
    print(f"noise: Gamma_rms {details['gamma_rms']:.3f}, Gamma_dc {details['gamma_dc']:+.4f}, "
          f"q_max {details['q_max_c'] * 1e15:.1f} fC, free-running VCO {details['vco_free_dbc_hz_at_1mhz']:.1f} dBc/Hz "
          f"at 1 MHz from {f_vco / 1e9:.1f} GHz")
    print(f"noise: held kT/C {details['held_rms_v'] * 1e3:.3f} mV rms, "
          f"reference edge {details['edge_rms_s'] * 1e15:.1f} fs rms")
    print(f"jitter_ps = {result.total_jitter_s * 1e12:.4f}")
    for name in noise.SOURCES:
        print(f"jitter_{name}_ps = {result.jitter_s[name] * 1e12:.4f}")
    print(f"noise_cpu_s = {spent:.1f}")
    print("note: the reference source's own noise is outside the IP and left out of jitter_ps")
    print("note: the dividers and output drivers are not among the noise sources and are left out of jitter_ps")
    print(f"source: jitter_ps is an estimate from simulated sensitivities and device noise, because ngspice has no "
          f"periodic noise analysis: the VCO's impulse sensitivity function from {len(details['kick_phases'])} "
          f"charge kicks in one transient and .noise at {len(inputs.white_a2)} bias points of its cycle, .noise of "
          f"the sampler and pump and of refbuf, and 4kT/R1, each shaped by the linear loop of the {source} "
          f"at {row.fref_hz / 1e6:.0f} MHz and integrated at {f_vco / 2e9:.1f} GHz from 10 kHz to 40 MHz")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    header, netlist, folder = environment()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    temp = os.environ.get("SIGNOFF_TEMP", "27")

    params = fit_corner(header, netlist, folder / "fit", report=lambda line: print(f"fit: {line}"))
    run = folder.resolve().relative_to(ROOT) if folder.resolve().is_relative_to(ROOT) else folder
    params.generated_by = (f"benches/model_bench.py under signoff sim signoff/pinsampler.toml model "
                           f"--corner {corner}, temperature {temp} C, run folder {run}")
    path = folder / "params.json"
    params.save(path)

    kvco = params.kvco(8, params.preset_v)
    if not params.lock_phases(1.0 if kvco >= 0 else -1.0).size:
        print("note: the fitted detector has no stable lock point, so the loop cannot lock")

    # The relock case starts with a cold lock at 400 MHz, and every row of the
    # bands case is a cold lock of its own, so no separate cold lock is run.
    relock_run = harness(path, "relock", folder, ["--fref", f"{F_LOCK:.6e}"])
    bands_run = harness(path, "bands", folder, [item for fref in FREFS for item in ("--fref", f"{fref:.6e}")])
    starts = [relock_run] + band_rows(bands_run)
    colds = [figure(start, "cold_lock_us") for start in starts]
    points = [operating_point(start) for start in starts]
    wakes = wake_rows(relock_run)

    cold = longest(colds, LIMIT + AFTER)
    if None in colds:
        print(f"note: {colds.count(None)} of {len(colds)} cold starts did not settle within 5 ps, "
              f"so cold_lock_us is the length of the run")
    unsettled = [phase for phase, value in wakes if value is None]
    if unsettled:
        print(f"note: {len(unsettled)} of {len(wakes)} wakes did not settle within 5 ps, so they count as "
              f"the length of the wake run ({WAKE * 1e6:.1f} us)")
    relock, relock_best, relock_phase = worst_wake(wakes, WAKE)

    rows, unlocked = [], []
    for (fref, band, vtune, locked), start in zip(points, colds):
        try:
            row = loop_margins(params, fref, band, vtune) if locked else None
        except ValueError:
            row = None
        if row is None:
            unlocked.append(fref)
            print(f"point: fref {fref / 1e6:.1f} MHz, band {band}, Vtune {vtune:.3f} V, not locked")
            continue
        rows.append(row)
        print(f"point: fref {row.fref_hz / 1e6:.1f} MHz, band {row.band}, Vtune {row.vtune_v:.3f} V, "
              f"Kvco {row.kvco_hz_per_v / 1e6:.0f} MHz/V, K_pd {row.kpd_a_per_rad * 1e6:.2f} uA/rad, "
              f"C2 {row.c2_f * 1e12:.2f} pF, crossover {row.crossover_hz / 1e6:.2f} MHz, "
              f"bandwidth {row.bandwidth_hz / 1e6:.2f} MHz, margin {row.phase_margin_deg:.1f} deg, "
              f"cold lock {'none' if start is None else f'{start:.2f} us'}")

    source = f"model fitted at {corner}, {temp} C, with the RTL"
    print(f"cold_lock_us = {cold:.3f}")
    print(f"relock_us = {relock:.3f}")
    print(f"relock_best_us = {relock_best:.3f}")
    band, vtune = points[0][1], points[0][2]
    print(f"note: the model moves Vtune by {enable_step(params, band, vtune):.2f} mV in 100 ns after the sampler "
          f"pump is enabled with no tank signal, as its offset current rises through its poles, in band {band} "
          f"at {vtune:.3f} V (the pump_enable bench gives the circuit's step at 0.6 V)")
    print(f"note: relock_us is the worst of {len(wakes)} wake phases spread over one VCO cycle at the first "
          f"sample, the worst at {relock_phase:.4f} cycles from the stable lock point (0.5 is the detector's "
          f"unstable point)")
    if unlocked:
        print("note: bw_min_mhz, bw_max_mhz, pm_min_deg not printed, the loop did not lock at "
              + ", ".join(f"{fref / 1e6:.1f}" for fref in unlocked) + " MHz")
    else:
        low, high, margin = worst(rows)
        print(f"bw_min_mhz = {low.bandwidth_hz / 1e6:.3f}")
        print(f"bw_max_mhz = {high.bandwidth_hz / 1e6:.3f}")
        print(f"pm_min_deg = {margin.phase_margin_deg:.2f}")
    print(f"source: cold_lock_us (worst of {len(colds)} reference frequencies), relock_us and relock_best_us "
          f"(400 MHz, {len(wakes)} wakes after one standby) from the {source}")
    print(f"source: bw_min_mhz, bw_max_mhz, pm_min_deg from the linear loop of the {source}, "
          f"over {len(starts)} reference frequencies from {min(FREFS) / 1e6:.0f} to {max(FREFS) / 1e6:.0f} MHz, "
          f"each in the band and at the Vtune where the RTL settled it")

    lock_row = next((row for row in rows if abs(row.fref_hz - F_LOCK) < 1.0), None)
    if lock_row is None:
        print(f"note: jitter_ps not printed, the loop did not lock at {F_LOCK / 1e6:.0f} MHz")
    else:
        try:
            jitter_estimate(header, netlist, folder, params, lock_row, source)
        except (SimulationError, ValueError) as error:
            print(f"note: jitter_ps not printed, the noise estimate failed: {error}")
    held_to_recorded_run(params, corner, float(temp))
    print(f"cpu_s = {cpu_seconds():.0f}")


def held_to_recorded_run(params, corner, temp):
    """This fit against the loop bench's settling run recorded at the same corner and temperature."""
    path = RECORDED / f"settling_{corner}.json"
    if not path.exists() or abs(json.loads(path.read_text()).get("temp_c", -300) - temp) > 0.5:
        print(f"note: no recorded settling run at {corner}, {temp:g} C, so recorded_error_pct is not printed")
        return
    try:
        found = agreement.held_to_record(params, path)
    except (SpiceError, ValueError) as error:
        print(f"note: recorded_error_pct not printed: {error}")
        return
    print(f"recorded: {', '.join(f'{name} {value:.1f} %' for name, value in found.items())}")
    print(f"recorded_error_pct = {max(found.values()):.1f}")
    print(f"source: recorded_error_pct holds this fit to the settling run in {path.relative_to(ROOT)}, "
          f"the loop bench's model check without its transistor runs")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        sys.exit(f"model_bench.py: {error}")
