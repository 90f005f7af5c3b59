# ==============================================================================
# fit.py  loop model parameters from block simulations
# ==============================================================================

import argparse
import io
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import least_squares
from scipy.signal import lfilter

from model.loop import BANDS, N_DIVIDE, Parameters, vtune_for

ROOT = Path(__file__).resolve().parents[1]

F_REF         = 400e6
T_REF         = 1 / F_REF
REF_SWING     = 0.8
REF_EDGE      = 100e-12
TUNING_GRID   = np.round(np.arange(0.0, 1.2001, 0.025), 4)
SWEEP_VTUNE   = (0.2, 0.4, 0.6, 0.8, 1.0)
FLIP_CODE     = 8
FLIP_VTUNE    = 0.6
CHECK_POINTS  = ((2, 0.9),)
CHECK_LIMIT   = 0.004
FIT_LIMIT     = 0.1
VCO_STEP      = 3e-12
VCO_SETTLE    = 0.85e-9
VCO_STOP      = 1.65e-9
VCO_KICKS     = (0.02, 0.035, 0.01)
VCO_SWING     = 0.01
SLIDE         = 32
F_TANK        = (N_DIVIDE + 1 / SLIDE) * F_REF
SETTLE_REFS   = 1
SAMPLER_STEP  = 5e-12
PUMP_GRID     = 5e-12
PUMP_POINTS   = 25
TAU_RANGE     = (20e-12, 100e-9)
HELPER_FIRST  = 455e-12
HELPER_STEP   = 150e-12
HELPER_CYCLES = 7
NOT_FITTED_LOCKED = ("restart", "helper")
CHARGE_FLOOR  = 2e-15
LEAK_VTUNE    = (0.2, 0.6, 1.0)
FILTER_VTUNE  = (0.2, 1.0)
FILTER_BAND   = (0.3e6, 100e6)


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# ngspice runs and their outputs
# ------------------------------------------------------------------------------

def read_wrdata(path, columns=None, complex_values=False):
    """Vectors of an ngspice wrdata file as (x, value) pairs, checked.

    ngspice writes x, re, im for each complex vector.
    """
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise SimulationError(f"{path}: empty")
    try:
        data = np.loadtxt(io.StringIO(text), ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: garbled: {error}") from None
    width = 3 if complex_values else 2
    if data.shape[1] % width or columns is not None and data.shape[1] != width * columns:
        raise SimulationError(f"{path}: {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: value not finite")
    if data.shape[0] < 2 or np.any(np.diff(data[:, 0]) < 0):
        raise SimulationError(f"{path}: fewer than two rows or x not rising")
    if complex_values:
        return [(data[:, k], data[:, k + 1] + 1j * data[:, k + 2]) for k in range(0, data.shape[1], 3)]
    return [(data[:, k], data[:, k + 1]) for k in range(0, data.shape[1], 2)]


FAILED = re.compile(r"(?im)^.*(\berror\b|aborted|too small|singular matrix|transient op started).*$")


def trouble(text, op_fallback=True):
    """The first line of an ngspice log that shows a failed analysis, or None.

    A singular matrix met while seeking the operating point is not a failure
    when a gmin or source stepping completes after it, ahead of any other
    failure, because the point is then solved. Notices and device warnings
    may stand between the two, and ngspice can even print them into one
    line. A transient op that stands in for a failed operating point drops
    the .ic holds, so it fails a deck that passes op_fallback=False.
    """
    for match in FAILED.finditer(text):
        line = match.group(0)
        lowered = line.lower()
        if "transient op started" in lowered:
            if op_fallback:
                continue
            return line.strip()
        if "singular matrix" in lowered and lowered.lstrip().startswith("warning"):
            rest = text[match.end():]
            solved = re.search(r"(?i)stepping completed", rest)
            later = next((other for other in FAILED.finditer(rest)
                          if "singular matrix" not in other.group(0).lower()
                          and "transient op started" not in other.group(0).lower()), None)
            if solved and (later is None or later.start() > solved.start()):
                continue
        return line.strip()
    return None


def ngspice(folder, name, header, netlist, body, control, outputs=(), partial=False):
    """Run one deck in folder and return its log. Every output file must be new.

    With partial, a deck whose analyses failed in part returns, and the
    caller checks the outputs it needs.
    """
    folder = Path(folder)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(
        f"* {name}\n.include {header}\n.include {netlist}\n.include {ROOT / 'spice' / 'vco.spice'}\n"
        f"{body}\n.control\nset num_threads=1\n{control}\nquit\n.endc\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    where = trouble(text)
    if done.returncode != 0 or where and not partial:
        raise SimulationError(f"{name}: {where or f'exit code {done.returncode}'} (see {log})")
    missing = [output for output in outputs if not (folder / output).exists()]
    if missing and not partial:
        raise SimulationError(f"{name}: no {', '.join(missing)} (see {log})")
    return text


SUPPLIES = """vvdd     vdd     0 {vdd}
vvdd25   vdd25   0 {vdd25}
vbias_en bias_en 0 {vdd}
von      on      0 {vdd}
voff     off     0 0
xbias bias_en ib_vco ib_div1 ib_div2 ib_drvi ib_drvq ib_sspd ib_dz ib_dummy vdd vdd25 0 bias
"""


# The hold nodes of the sampler float while its clocks stand still, so each
# transient deck holds them at the sampler's common mode (a quarter of vdd)
# through its operating point and releases them at the start.
HOLD_START = ".ic v(xsspd.hp)={vdd/4} v(xsspd.hn)={vdd/4} v(xsspd.dp)={vdd/4} v(xsspd.dn)={vdd/4}\n"


def reference(name, node, delay="0", period=T_REF):
    """400 MHz reference through 50 ohm with 100 ps edges.

    The second source steps the operating point to the mean of the square
    wave, so the coupling capacitor of refbuf starts charged. A period
    longer than the run gives one rising edge and a level held after it.
    """
    half = REF_SWING / 2
    return (f"v{name}a {name}_a 0 pulse({-half} {half} {delay} {REF_EDGE:.3e} {REF_EDGE:.3e} "
            f"{period / 2 - REF_EDGE:.6e} {period:.6e})\n"
            f"v{name}m {name}_a {name}_s pulse({-half} 0 0 10p 10p 1 2)\n"
            f"r{name} {name}_s {node} 50\n")


def crossings(time, value, level=0.0, rising=True):
    if rising:
        k = np.flatnonzero((value[:-1] < level) & (value[1:] >= level))
    else:
        k = np.flatnonzero((value[:-1] > level) & (value[1:] <= level))
    return time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k])


# ------------------------------------------------------------------------------
# Oscillator: f(band, Vtune)
# ------------------------------------------------------------------------------

def trap_correction(f_measured, step):
    """Frequency of an oscillator that trap integration at a fixed step ran at f_measured.

    Trapezoidal integration at step h turns a resonance f into
    atan(pi f h) / (pi h), so an LC oscillator runs 0.12% slow at 2 ps and
    9.6 GHz. The runs use a fixed step and are corrected for it.
    """
    return math.tan(math.pi * f_measured * step) / (math.pi * step)


def tuning_body(bias="", reference_period=T_REF, code=0, vtune=0.6):
    """The VCO with its loads, at parameters code, vt and kick, for transient runs.

    The VCO runs with the switching sampler (pump off), the first divider and
    the tank wires on its tank, and the bias block feeding all of them.
    """
    return (SUPPLIES + bias + reference("ref", "ref_in", period=reference_period) +
            f".param code = {code}\n.param vt = {vtune}\n.param kick = 0.02\n"
            "vb0 b0 0 {vdd*(code-2*floor(code/2))}\n"
            "vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}\n"
            "vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}\n"
            "vb3 b3 0 {vdd*floor(code/8)}\n"
            "vtune vtune 0 {vt}\n"
            "xrefbuf ref_in ck_ref vdd 0 refbuf\n"
            "xvco    tankp tankn vtune b0 b1 b2 b3 ib_vco on vdd vdd25 0 vco\n"
            "xsspd   tankp tankn ck_ref off ib_sspd vtune vdd 0 sspd\n"
            "xdiv1   tankp tankn ip in qp qn ib_div1 vdd25 0 cml_div2\n"
            "xwtankp tankp  0 cparasitic c=8f\n"
            "xwtankn tankn  0 cparasitic c=8f\n"
            "xwckref ck_ref 0 cparasitic c=12f\n"
            ".ic v(tankp)={vdd25+kick} v(tankn)={vdd25-kick}\n" + HOLD_START +
            ".options method=trap\n")


def measure_tuning(header, netlist, folder, points, name="tuning", bias=""):
    """Frequency and differential amplitude of the VCO at (code, Vtune) points.

    A point whose run stops early is run again with the next tank kick, because
    the bias core's operating point can fail at one point of a sweep and not
    at its neighbours.
    """
    body = tuning_body(bias)
    folder = Path(folder)
    pending = list(range(len(points)))
    for attempt, kick in enumerate(VCO_KICKS):
        deck = name if attempt == 0 else f"{name}_{attempt}"
        control = []
        for k in pending:
            code, vtune = points[k]
            control += [f"alterparam code={code}", f"alterparam vt={vtune}", f"alterparam kick={kick}",
                        "reset", f"tran {VCO_STEP:.3e} {VCO_STOP:.3e} 0 {VCO_STEP:.3e}",
                        f"wrdata {name}_{k}.data v(tankp)-v(tankn)", "destroy all"]
        ngspice(folder, deck, header, netlist, body, "\n".join(control),
                [f"{name}_{k}.data" for k in pending], partial=True)
        pending = [k for k in pending if not _complete(folder / f"{name}_{k}.data", VCO_STOP)]
        if not pending:
            break
    if pending:
        where = ", ".join(f"band {points[k][0]} at {points[k][1]} V" for k in pending)
        raise SimulationError(f"{name}: the VCO runs stop early in {where} (see {folder / name}.log)")

    results = []
    for k, (code, vtune) in enumerate(points):
        (time, value), = read_wrdata(folder / f"{name}_{k}.data", 1)
        frequency, amplitude = oscillation(time, value, f"band {code} at {vtune} V")
        results.append((code, vtune, trap_correction(frequency, VCO_STEP), amplitude))
    return results


def _complete(path, stop):
    """True if a wrdata file holds a run that reached stop."""
    try:
        (time, _), = read_wrdata(path, 1)
    except SimulationError:
        return False
    return time[-1] >= stop * (1 - 1e-6)


def oscillation(time, value, where, settle=VCO_SETTLE, cycles=5):
    """Mean frequency and peak amplitude after the settling time."""
    rising = crossings(time, value)
    rising = rising[rising > settle]
    if rising.size < cycles + 1:
        raise SimulationError(f"the VCO does not oscillate in {where}")
    frequency = (rising.size - 1) / (rising[-1] - rising[0])
    inside = (time >= rising[0]) & (time <= rising[-1])
    amplitude = (value[inside].max() - value[inside].min()) / 2
    if amplitude < VCO_SWING:
        raise SimulationError(f"the VCO swing dies away in {where}")
    return frequency, amplitude


def flip_points():
    """The flip base and one point with each bit of it flipped, all at FLIP_VTUNE."""
    return [(FLIP_CODE, FLIP_VTUNE)] + [(FLIP_CODE ^ (1 << bit), FLIP_VTUNE) for bit in range(4)]


def bit_steps(results):
    """Step of 1/f^2 and of log amplitude that each bit adds, from the flips."""
    lookup = {(code, round(v, 6)): (f, a) for code, v, f, a in results}
    try:
        f0, a0 = lookup[(FLIP_CODE, FLIP_VTUNE)]
        flips = [lookup[(code, FLIP_VTUNE)] for code, _ in flip_points()[1:]]
    except KeyError as missing:
        raise ValueError(f"no tuning point at {missing}") from None
    y_steps, a_steps = [], []
    for bit, (f, a) in enumerate(flips):
        sign = -1 if FLIP_CODE & (1 << bit) else 1
        y_steps.append(sign * (1 / f ** 2 - 1 / f0 ** 2))
        a_steps.append(sign * math.log(a / a0))
    return y_steps, a_steps


def _bit_offset(code, base, steps):
    return sum((((code >> bit) & 1) - ((base >> bit) & 1)) * steps[bit] for bit in range(4))


def sweep_band(results, f_target=N_DIVIDE * F_REF):
    """The band whose frequency at FLIP_VTUNE lies nearest f_target, from the flips."""
    y_steps, _ = bit_steps(results)
    f0 = next(f for code, v, f, _ in results if code == FLIP_CODE and abs(v - FLIP_VTUNE) < 1e-9)
    predicted = [(1 / f0 ** 2 + _bit_offset(code, FLIP_CODE, y_steps)) ** -0.5 for code in range(BANDS)]
    return int(np.argmin(np.abs(np.array(predicted) - f_target)))


def _extended(curve, volts):
    """The curve inside the sweep, continued along its end secants outside it."""
    low = (curve(volts[1]) - curve(volts[0])) / (volts[1] - volts[0])
    high = (curve(volts[-1]) - curve(volts[-2])) / (volts[-1] - volts[-2])

    def value(vtune):
        vtune = np.asarray(vtune, dtype=float)
        inside = curve(np.clip(vtune, volts[0], volts[-1]))
        return (inside + low * np.minimum(vtune - volts[0], 0.0)
                + high * np.maximum(vtune - volts[-1], 0.0))
    return value


def fit_tuning(results, sweep_code, grid=TUNING_GRID):
    """Tables of f(band, Vtune) and tank amplitude from a Vtune sweep and the bit flips.

    The tank obeys 1/f^2 = L (C0 + code steps + Cvar(Vtune)), so each bit adds
    its own step of 1/f^2 to the curve of the swept band. The varactor's share
    still changes a little with the band, which the swept band, picked next
    to the target, keeps small where the loop locks. Outside the sweep the
    curve goes on along its end secants. Points that neither the sweep nor
    the flips use are checks, returned with their relative error.
    """
    y_steps, a_steps = bit_steps(results)
    sweep = sorted((v, f, a) for code, v, f, a in results if code == sweep_code)
    volts = np.array([v for v, _, _ in sweep])
    if volts.size < 4 or np.any(np.diff(volts) <= 0):
        raise ValueError(f"need a Vtune sweep of four or more distinct points in band {sweep_code}")
    inverse = _extended(PchipInterpolator(volts, [1 / f ** 2 for _, f, _ in sweep]), volts)
    amplitude = _extended(PchipInterpolator(volts, [math.log(a) for _, _, a in sweep]), volts)

    def predict(code, vtune):
        f = (inverse(vtune) + _bit_offset(code, sweep_code, y_steps)) ** -0.5
        return f, np.exp(amplitude(vtune) + _bit_offset(code, sweep_code, a_steps))

    table = [[float(f) for f in predict(code, grid)[0]] for code in range(BANDS)]
    amplitudes = [[float(a) for a in predict(code, grid)[1]] for code in range(BANDS)]
    used = {(sweep_code, round(v, 6)) for v in volts} | set(flip_points())
    checks = [(code, v, f, float(predict(code, v)[0]) / f - 1) for code, v, f, _ in results
              if (code, round(v, 6)) not in used]
    return table, amplitudes, checks


# ------------------------------------------------------------------------------
# Coil, loop filter, leakage, preset and vtmon
# ------------------------------------------------------------------------------

# Operating point by gmin stepping alone, in steps of 3, with no start levels.
# On the top level a plain Newton start puts NaN on an npn self-heating node,
# after which every stepping method failed at fast, and steps of 10 failed at
# slow. The standby deck at tt and 105 C failed at every point with the bias
# core's solved levels as .nodeset; this start solves it at tt, slow and fast,
# at 27 C and at 105 C.
OP_START = ".options noopiter gminfactor=3\n"


def measure_vtune_node(header, netlist, folder, ac_vtune=FILTER_VTUNE):
    """Standby leakage and small-signal impedance of every block on vtune.

    The VCO, sampler pump and helper are off and the preset open, as in
    standby. The leakage is the current that the blocks push into vtune at
    each LEAK_VTUNE; the impedance is taken at each of ac_vtune, because the
    varactors add a share to C2 that falls as Vtune rises.
    """
    # The helper's standard cells and the rest together failed every stepping
    # method at tt and 105 C, so the helper's nodes are solved alone first.
    helper = "xhelper  off off off on vtune flag ib_dz vdd 0 dzpump\n"
    source = f"vtune vtune 0 dc {ac_vtune[0]:.6f} ac 1\n"
    levels = solved_levels(header, netlist, folder, "vtune_helper", SUPPLIES + OP_START + source + helper,
                           prefix="xhelper.")
    body = (SUPPLIES + OP_START + levels + source +
            "xfilter  vtune off vdd 0 loopfilter\n"
            "xvco     tankp tankn vtune off off off on ib_vco off vdd vdd25 0 vco\n"
            "xsspd    tankp tankn on off ib_sspd vtune vdd 0 sspd\n"
            "xmonitor vtune on vt_low vt_high vdd 0 vtmon\n"
            + helper +
            "xwvtune  vtune 0 cparasitic c=10f\n")
    low, high = LEAK_VTUNE[0], LEAK_VTUNE[-1]
    control = [f"dc vtune {low} {high} {(high - low) / (len(LEAK_VTUNE) - 1):.6f}",
               "wrdata vtune_leak.data i(vtune)"]
    outputs = ["vtune_leak.data"]
    for k, vtune in enumerate(ac_vtune):
        outputs.append(f"vtune_z_{k}.data")
        control += [f"alter vtune dc={vtune:.6f}", "ac dec 20 1e5 1e9", "let zin = -1/i(vtune)",
                    f"wrdata {outputs[-1]} zin"]
    ngspice(folder, "vtune", header, netlist, body, "\n".join(control), outputs)
    (sweep, leak), = read_wrdata(Path(folder) / outputs[0], 1)
    if sweep.size != len(LEAK_VTUNE):
        raise SimulationError(f"leakage sweep has {sweep.size} points, not {len(LEAK_VTUNE)}")
    curves = [read_wrdata(Path(folder) / output, 1, complex_values=True)[0] for output in outputs[1:]]
    # i(vtune) flows from vtune through the source, so it is the current pushed into vtune
    return [(float(v), float(a)) for v, a in zip(sweep, leak)], curves


def measure_monitors(header, netlist, folder, f_tank):
    """The coil's differential admittance at f_tank, the preset path and the vtmon thresholds."""
    body = ("vvdd vdd     0 {vdd}\n"
            "von  on      0 {vdd}\n"
            "vpreset ptune 0 0.6\n"
            "xpreset ptune on vdd 0 loopfilter\n"
            "vmonitor mtune 0 0.6\n"
            "xmonitor mtune on vt_low vt_high vdd 0 vtmon\n"
            "vcoilp coilp 0 dc {vdd25} ac 0.5\n"
            "vcoiln coiln 0 dc {vdd25} ac 0.5 180\n"
            "xcoil coilp coiln vdd25 coil\n")
    control = (f"ac lin 1 {f_tank:.6e} {f_tank:.6e}\n"
               "let ycoil = -i(vcoilp)\n"
               "wrdata monitors_coil.data ycoil\n"
               "dc vpreset 0.4 0.8 0.4\n"
               "wrdata monitors_preset.data i(vpreset)\n"
               "dc vmonitor 0 1.2 0.002\n"
               "wrdata monitors_vtmon.data v(vt_low) v(vt_high)")
    outputs = ["monitors_coil.data", "monitors_preset.data", "monitors_vtmon.data"]
    ngspice(folder, "monitors", header, netlist, body, control, outputs)
    (_, admittance), = read_wrdata_single(Path(folder) / outputs[0])
    (volts, amps), = read_wrdata(Path(folder) / outputs[1], 1)
    if volts.size != 2:
        raise SimulationError("preset sweep does not have two points")
    (sweep, low), (_, high) = read_wrdata(Path(folder) / outputs[2], 2)
    # i(vpreset) is the current that the filter pushes into the held node
    return complex(admittance[0]), tuple(zip(volts.tolist(), amps.tolist())), (sweep, low, high)


def read_wrdata_single(path):
    """A complex AC result of one frequency point."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: garbled: {error}") from None
    if data.shape != (1, 3) or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: not one complex point")
    return [(data[:, 0], data[:, 1] + 1j * data[:, 2])]


def filter_impedance(freq, r1, c1, c2):
    s = 2j * np.pi * np.asarray(freq)
    z1 = r1 + 1 / (s * c1)
    return z1 / (1 + s * c2 * z1)


def fit_filter(freq, impedance, band=FILTER_BAND, fixed=None):
    """R1, C1 and C2 that match the impedance on vtune over the loop's band.

    With fixed = (R1, C1) only C2 is fitted. Returns the three values and the
    worst relative error of the fit in band.
    """
    freq = np.asarray(freq)
    impedance = np.asarray(impedance)
    inside = (freq >= band[0]) & (freq <= band[1])
    if inside.sum() < 6:
        raise ValueError("fewer than six impedance points in the loop's band")
    f, z = freq[inside], impedance[inside]
    if np.any(~np.isfinite(z)) or np.any(z == 0) or np.any(z.imag >= 0):
        raise ValueError("impedance is not that of a capacitive filter")

    c_total = -1 / (2 * np.pi * f[0] * z[0].imag)
    c2 = -1 / (2 * np.pi * f[-1] * z[-1].imag)
    r1 = max(z[np.argmin(np.abs(f - np.sqrt(f[0] * f[-1])))].real, 1.0)
    start = np.log([r1, max(c_total - c2, c2), c2] if fixed is None else [c2])

    def values(x):
        return np.exp(x) if fixed is None else (fixed[0], fixed[1], math.exp(x[0]))

    def residual(x):
        error = np.log(filter_impedance(f, *values(x)) / z)
        return np.concatenate([error.real, error.imag])

    solution = least_squares(residual, start, method="lm", max_nfev=2000)
    r1, c1, c2 = values(solution.x)
    error = np.max(np.abs(filter_impedance(f, r1, c1, c2) / z - 1))
    return float(r1), float(c1), float(c2), float(error)


def fit_leakage(points):
    """The leakage into vtune of greatest magnitude, signed."""
    values = [a for _, a in points]
    if not values or not all(math.isfinite(a) for a in values):
        raise ValueError("leakage not measured")
    return float(max(values, key=abs))


def fit_preset(low, high, r1):
    """Preset level and the resistance of the preset path behind R1.

    Each point is a held Vtune and the current that the filter pushes into it.
    """
    (v0, i0), (v1, i1) = low, high
    if i1 == i0 or v1 == v0:
        raise ValueError("the preset path draws no current")
    resistance = -(v1 - v0) / (i1 - i0)
    if resistance <= r1:
        raise ValueError(f"the preset path measures {resistance:.4g} ohm, not more than R1")
    return float(v0 + i0 * resistance), float(resistance - r1)


def fit_thresholds(sweep, low, high, vdd):
    """Vtune at which vt_low falls and vt_high rises, at half the supply."""
    falling = crossings(sweep, low, vdd / 2, rising=False)
    rising = crossings(sweep, high, vdd / 2, rising=True)
    if falling.size != 1 or rising.size != 1:
        raise ValueError(f"vtmon outputs switch {falling.size} and {rising.size} times over the sweep")
    return float(falling[0]), float(rising[0])


def tank_for(admittance, f_tank, amplitude):
    """Capacitor that tunes the coil to f_tank, and the drive for the amplitude."""
    omega = 2 * np.pi * f_tank
    capacitance = -admittance.imag / omega
    if capacitance <= 0 or admittance.real <= 0:
        raise ValueError("the coil does not resonate below f_tank")
    return capacitance, amplitude * admittance.real


# ------------------------------------------------------------------------------
# Sampler and pump
# ------------------------------------------------------------------------------

def measure_sampler(header, netlist, folder, amplitude, admittance, vtune, bias=""):
    """Held voltage and pump charge per reference cycle over one VCO period.

    The sampler's inputs see the coil itself, tuned by a capacitor and driven
    by a differential sine current, so that they load a source of the tank's
    impedance. The sine runs at F_TANK, 24 fref plus fref/SLIDE, so that each
    reference cycle samples 1/SLIDE of a VCO period later than the one before.
    """
    f_tank = F_TANK
    capacitance, drive = tank_for(admittance, f_tank, amplitude)
    stop = (SETTLE_REFS + SLIDE + 0.5) * T_REF
    body = (SUPPLIES + bias + reference("ref", "ref_in") +
            "xrefbuf ref_in ck_ref vdd 0 refbuf\n"
            "xcoil tankp tankn vdd25 coil\n"
            f"ctank tankp tankn {capacitance:.6e}\n"
            f"itank tankp tankn sin(0 {drive:.6e} {f_tank:.6e} 0 0 0)\n"
            "xsspd tankp tankn ck_ref on ib_sspd pump vdd 0 sspd\n"
            "vpump pump vtune 0\n"
            f"vtune vtune 0 {vtune:.6f}\n"
            "xwtankp tankp  0 cparasitic c=8f\n"
            "xwtankn tankn  0 cparasitic c=8f\n"
            "xwckref ck_ref 0 cparasitic c=12f\n" + HOLD_START +
            ".options method=trap\n")
    control = (f"tran {SAMPLER_STEP:.3e} {stop:.6e} 0 {SAMPLER_STEP:.3e}\n"
               "wrdata sampler.data v(tankp)-v(tankn) v(xsspd.hp)-v(xsspd.hn) i(vpump) v(xsspd.ckt)")
    ngspice(folder, "sampler", header, netlist, body, control, ["sampler.data"])
    vectors = read_wrdata(Path(folder) / "sampler.data", 4)
    return f_tank, vectors


def sampler_record(f_tank, vectors, vdd):
    """The sampler run cut into reference cycles.

    Returns, per whole cycle after settling, the VCO phase (cycles, of the
    tank node's fitted sine) at the sampling instant and the held voltage
    just before the hold ends; then the node amplitude, the hold fraction,
    and the pump waveform on a uniform grid from the first sampling instant
    with its held voltage and hold flag. The sampling instant is the falling
    edge of the switch clock ckt.
    """
    (time, tank), (_, held), (_, current), (_, clock) = vectors
    falls = crossings(time, clock, vdd / 2, rising=False)
    rises = crossings(time, clock, vdd / 2, rising=True)
    settled = falls[falls > SETTLE_REFS * T_REF - T_REF / 4]
    if settled.size < SLIDE + 1:
        raise SimulationError(f"{settled.size} sampling instants, need {SLIDE + 1}")

    window = (time >= settled[0]) & (time <= settled[SLIDE])
    omega = 2 * np.pi * f_tank
    basis = np.column_stack([np.sin(omega * time[window]), np.cos(omega * time[window]),
                             np.ones(window.sum())])
    (a, b, _), *_ = np.linalg.lstsq(basis, tank[window], rcond=None)
    node_amplitude = math.hypot(a, b)
    node_phase = math.atan2(b, a)

    phases, holds, duties = [], [], []
    for k in range(SLIDE):
        start, end = settled[k], settled[k + 1]
        after = rises[(rises > start) & (rises < end)]
        if after.size != 1:
            raise SimulationError(f"switch clock has {after.size} rising edges in cycle {k}")
        duties.append((after[0] - start) / (end - start))
        phases.append((f_tank * start + node_phase / (2 * np.pi)) % 1.0)
        holds.append(float(np.interp(after[0] - 20e-12, time, held)))

    grid = np.arange(falls[0], time[-1], PUMP_GRID)
    waveform = (grid, np.interp(grid, time, held), np.interp(grid, time, current),
                np.interp(grid, time, clock) < vdd / 2)
    return (np.array(phases), np.array(holds), node_amplitude, float(np.mean(duties)), waveform)


def fit_held(phases, holds):
    """held = G sin(2 pi phase + delta) + offset by least squares; G, delta, offset, worst error / G."""
    phases, holds = np.asarray(phases, dtype=float), np.asarray(holds, dtype=float)
    if phases.size < 8 or phases.size != holds.size or not np.all(np.isfinite(np.append(phases, holds))):
        raise ValueError("need eight or more finite samples of phase and held voltage")
    basis = np.column_stack([np.sin(2 * np.pi * phases), np.cos(2 * np.pi * phases), np.ones(phases.size)])
    (a, b, offset), *_ = np.linalg.lstsq(basis, holds, rcond=None)
    gain = math.hypot(a, b)
    if np.ptp(holds) < gain or gain <= 0:
        raise ValueError("held voltage does not follow the sine")
    error = float(np.max(np.abs(basis @ [a, b, offset] - holds)) / gain)
    return float(gain), float(math.atan2(b, a)), float(offset), error


def pump_response(params, grid, held, hold):
    """Pump current of the model: a cubic of the input, low-passed by two poles.

    params are the four cubic coefficients (constant first), the logarithms
    of the two time constants and the two initial states. The input is the
    held voltage while holding and zero while tracking.
    """
    k0, k1, k2, k3, log_tau1, log_tau2, start1, start2 = params
    drive = np.where(hold, held, 0.0)
    signal = k0 + drive * (k1 + drive * (k2 + drive * k3))
    step = grid[1] - grid[0]
    for log_tau, start in ((log_tau1, start1), (log_tau2, start2)):
        decay = math.exp(-step / math.exp(log_tau))
        signal = lfilter([1 - decay], [1, -decay], signal, zi=[decay * start])[0]
    return signal


def fit_pump(grid, held, current, hold):
    """Static transfer and two time constants of the pump from its waveform.

    Returns the cubic coefficients (constant first), the time constants and
    the worst error of the charge per reference cycle, relative to the
    largest charge.
    """
    grid, held, current = (np.asarray(x, dtype=float) for x in (grid, held, current))
    hold = np.asarray(hold, dtype=bool)
    if grid.size < 100 or not np.all(np.isfinite(np.concatenate([held, current]))):
        raise ValueError("pump waveform missing or not finite")
    if not hold.any() or hold.all():
        raise ValueError("pump waveform has no hold and track phases")
    span = np.ptp(held[hold])
    if not span > 0:
        raise ValueError("held voltage does not vary")
    scale = np.ptp(current) / span
    start = [float(np.mean(current)), scale, 0.0, 0.0, math.log(0.5e-9), math.log(4e-9),
             float(current[0]), float(current[0])]
    lower = [-np.inf] * 4 + [math.log(TAU_RANGE[0])] * 2 + [-np.inf] * 2
    upper = [np.inf] * 4 + [math.log(TAU_RANGE[1])] * 2 + [np.inf] * 2
    sizes = [abs(scale) * span, abs(scale), abs(scale) / span, abs(scale) / span ** 2, 1, 1,
             abs(scale) * span, abs(scale) * span]
    solution = least_squares(lambda x: pump_response(x, grid, held, hold) - current, start,
                             bounds=(lower, upper), x_scale=sizes, max_nfev=400)
    k0, k1, k2, k3, log_tau1, log_tau2 = solution.x[:6]
    taus = sorted([math.exp(log_tau1), math.exp(log_tau2)])

    model = pump_response(solution.x, grid, held, hold)
    starts = np.flatnonzero(np.diff(hold.astype(int)) == 1) + 1
    charges = [(np.trapezoid(current[a:b], grid[a:b]), np.trapezoid(model[a:b], grid[a:b]))
               for a, b in zip(starts[:-1], starts[1:])]
    if len(charges) < 4:
        raise ValueError("fewer than four whole cycles in the pump waveform")
    measured = np.array(charges)
    error = float(np.max(np.abs(measured[:, 1] - measured[:, 0])) / np.max(np.abs(measured[:, 0])))
    return (float(k0), float(k1), float(k2), float(k3)), taus, error


# ------------------------------------------------------------------------------
# Helper: pfd and dzpump
# ------------------------------------------------------------------------------

def helper_parts(delay):
    """The reference side and the feedback side of the helper decks.

    The feedback edge comes from tspc_div6, clocked through cml2cmos by a
    trapezoid at the CML divider's swing through its load resistance. Six of
    its periods are HELPER_STEP longer than a reference period, so the skew
    grows by HELPER_STEP every cycle. The clock runs slow rather than fast,
    to stay inside the range in which the dividers count. The dividers and
    the pfd leave reset half a period in.
    """
    period = (T_REF + HELPER_STEP) / 6
    low, high, edge = "{vdd25-0.55}", "{vdd25-0.05}", 60e-12
    width = period / 2 - edge
    reset = f"vrst rst 0 pulse({{vdd}} 0 {T_REF / 2:.6e} 50p 50p 1 2)\n"
    reference_side = (reference("ref", "ref_in", f"{delay:.6e}") + reset +
                      "vtune vtune 0 0.6\n"
                      "vtank tank 0 {vdd25}\n"
                      "xrefbuf  ref_in ck_ref vdd 0 refbuf\n"
                      "xdiv4ref ck_ref rst clk_ref4 ref_q0 ref_q1 vdd 0 tspc_div4\n"
                      "xsspd    tank tank ck_ref off ib_sspd vtune vdd 0 sspd\n"
                      "xwckref  ck_ref 0 cparasitic c=12f\n" + HOLD_START)
    feedback_side = (f"vfbp fb_p 0 pulse({low} {high} 0 {edge:.3e} {edge:.3e} {width:.6e} {period:.6e})\n"
                     f"vfbn fb_n 0 pulse({high} {low} 0 {edge:.3e} {edge:.3e} {width:.6e} {period:.6e})\n"
                     "rfbp fb_p f2p 170\n"
                     "rfbn fb_n f2n 170\n"
                     "xconvert f2p f2n fb2g4 vdd 0 cml2cmos\n"
                     "xdiv6    fb2g4 rst fb400 vdd 0 tspc_div6\n"
                     "xdiv4fb  fb400 rst clk_fb4 fb_q0 fb_q1 vdd 0 tspc_div4\n"
                     "xwfb400  fb400  0 cparasitic c=5f\n")
    return reference_side, feedback_side, reset


def operating_point(header, netlist, folder, name, body):
    """Node voltages of a deck's operating point, by node name."""
    text = ngspice(folder, name, header, netlist, body, "op\nprint all")
    try:
        nodes = {node: float(value) for node, value in re.findall(r"(?m)^([a-z_][\w.]*) = (\S+)$", text)}
    except ValueError:
        raise SimulationError(f"{name}: unreadable operating point") from None
    if not nodes:
        raise SimulationError(f"{name}: no operating point")
    return nodes


def solved_levels(header, netlist, folder, name, body, prefix=""):
    """Node voltages of a deck's operating point, as .nodeset lines for a larger deck.

    prefix keeps only the nodes whose names begin with it. The bias outputs
    are always left out, as their levels depend on the loads.
    """
    lines = [f".nodeset v({node})={value:.6g}"
             for node, value in operating_point(header, netlist, folder, name, body).items()
             if node.startswith(prefix) and not node.startswith("ib_")]
    if not lines:
        raise SimulationError(f"{name}: no operating point")
    return "\n".join(lines) + "\n"


def measure_helper(header, netlist, folder, vdd, bias=""):
    """Charge of the dzpump in each reference cycle against the pfd input skew.

    A first run without the dzpump finds where the feedback edges fall; the
    second delays the reference so that the first steady cycle starts at a
    skew of -HELPER_FIRST, and each later cycle HELPER_STEP higher. The slide
    runs as far on both sides, because the dead zone sits off zero skew by
    as much as 120 ps at the corners. The two sides of the pfd find their
    operating points apart first, because together they can fail every
    stepping method (fast and cold).
    """
    pfd = "xpfd ck_ref fb400 rst up dn vdd 0 pfd\n.options method=trap\n"
    rails = "vvdd vdd 0 {vdd}\nvvdd25 vdd25 0 {vdd25}\n"
    probe_stop = 3.4 * T_REF
    reference_side, feedback_side, reset = helper_parts(0.0)
    levels = (solved_levels(header, netlist, folder, "helper_reference", SUPPLIES + bias + reference_side)
              + solved_levels(header, netlist, folder, "helper_feedback", rails + feedback_side + reset))
    for name, pump in (("probe", False), ("helper", True)):
        if pump:
            (time, ref), (_, fb) = read_wrdata(Path(folder) / "probe.data", 2)
            ref_edges, fb_edges = crossings(time, ref, vdd / 2), crossings(time, fb, vdd / 2)
            if ref_edges.size < 2 or fb_edges.size < 2:
                raise SimulationError("probe run has too few reference or feedback edges")
            delay = (fb_edges[1] + HELPER_FIRST - ref_edges[-1] % T_REF) % T_REF
            stop = fb_edges[1] + (HELPER_CYCLES + 0.7) * T_REF
            reference_side, feedback_side, reset = helper_parts(delay)
            body = SUPPLIES + bias + levels + reference_side + feedback_side + pfd
            body += "xhelper up dn on off pump flag ib_dz vdd 0 dzpump\nvpump pump vtune 0\n"
            control = f"tran 20p {stop:.6e}\nwrdata helper.data v(ck_ref) v(fb400) i(vpump)"
        else:
            # The probe only places the edges, so it leaves out the bias block and the sampler.
            keep = [line for line in (levels + reference_side).splitlines()
                    if not any(part in line for part in ("xsspd", "xbias", "ib_sspd"))]
            body = rails + "\n".join(keep) + "\n" + feedback_side + pfd
            body += "xupload up 0 cparasitic c=5f\nxdnload dn 0 cparasitic c=5f\n"
            control = f"tran 20p {probe_stop:.6e}\nwrdata probe.data v(ck_ref) v(fb400)"
        ngspice(folder, name, header, netlist, body, control, [f"{name}.data"])
    return helper_cycles(read_wrdata(Path(folder) / "helper.data", 3), vdd)


def helper_cycles(vectors, vdd):
    """Skew (feedback less reference edge at the pfd inputs) and dzpump charge of each steady cycle.

    The charge is taken over the reference period centred between the two
    edges, which holds the pulses of both whole.
    """
    (time, ref), (_, fb), (_, current) = vectors
    ref_edges = crossings(time, ref, vdd / 2)
    fb_edges = crossings(time, fb, vdd / 2)
    if fb_edges.size < 3:
        raise SimulationError("helper run has too few feedback edges")
    spacing = np.diff(fb_edges[1:]) / (T_REF + HELPER_STEP)
    if np.any(np.abs(spacing - 1) > 0.02):
        raise SimulationError("the feedback chain does not divide its clock by 6 in the helper run")
    steady = ref_edges[(ref_edges > fb_edges[1] - T_REF / 2) & (ref_edges < time[-1] - T_REF / 2)]
    steady = steady[:HELPER_CYCLES]
    if steady.size < 4:
        raise SimulationError(f"helper run has {steady.size} steady cycles, need 4")
    skews, charges = [], []
    for edge in steady:
        partner = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        skews.append(partner - edge)
        start = (edge + partner) / 2 - T_REF / 2
        inside = (time >= start) & (time <= start + T_REF)
        grid = np.concatenate([[start], time[inside], [start + T_REF]])
        charges.append(float(np.trapezoid(np.interp(grid, time, current), grid)))
    return np.array(skews), np.array(charges)


def fit_helper(skews, charges, floor=CHARGE_FLOOR):
    """Dead zone and pump current from charge against skew.

    A positive skew (feedback late) gives up pulses. On each side the points
    that pass more than floor, less the one nearest the dead zone where three
    or more do, are fitted with a line q = I (|skew| - DZ). The
    pfd's balance point sits off zero skew by the difference of its input
    paths, which the divider phase absorbs, so the dead zone is half the
    distance between the two zero-charge skews. Returns it, the mean current
    magnitude signed as the up current, and each side's (DZ, I).
    """
    skews, charges = np.asarray(skews, dtype=float), np.asarray(charges, dtype=float)
    if skews.size != charges.size or not np.all(np.isfinite(np.append(skews, charges))):
        raise ValueError("helper samples missing or not finite")
    sides = {}
    for name, sign in (("up", 1), ("dn", -1)):
        pick = (np.sign(skews) == sign) & (np.abs(charges) > floor)
        if pick.sum() < 2:
            raise ValueError(f"fewer than two {name} points pass charge")
        if pick.sum() >= 3:
            pick[np.flatnonzero(pick)[np.argmin(np.abs(skews[pick]))]] = False
        width = np.abs(skews[pick])
        slope, intercept = np.polyfit(width, charges[pick], 1)
        if slope == 0:
            raise ValueError(f"the {name} charge does not grow with the skew")
        sides[name] = (float(-intercept / slope), float(slope))
    (dz_up, i_up), (dz_dn, i_dn) = sides["up"], sides["dn"]
    if i_up * i_dn >= 0:
        raise ValueError("up and dn pulses move vtune the same way")
    deadzone = (dz_up + dz_dn) / 2
    if deadzone < 0:
        raise ValueError("the zero-charge skews of up and dn overlap")
    return deadzone, (abs(i_up) + abs(i_dn)) / 2 * math.copysign(1, i_up), sides


# ------------------------------------------------------------------------------
# Oscillator restart
# ------------------------------------------------------------------------------

# The restart run is a tuning run whose VCO is enabled at the start, one
# reference period longer, so that its frequency window falls at the tuning
# run's phase of the reference and the two frequencies compare directly. The
# error decays from there with the tail npn's thermal time constant, as a 20 ns
# run at tt and 105 C showed (+47 ppm at the window, 4.5 ns a time constant).
# That run cost 85 CPU seconds, and steps over 3 ps stopped it as the tank
# built up.
RESTART_STOP   = T_REF + VCO_STOP
RESTART_WINDOW = (T_REF + VCO_SETTLE, T_REF + VCO_STOP)
RESTART_EDGE   = 50e-12
RESTART_KICK   = 1e-4
RESTART_BUILT  = 0.9
RESTART_STRIDE = 8

# npn13G2 self-heating in sg13g2_hbt_mod.lib: cth = 1.6 pF (Nx/4)^0.95 and
# rth = 3.26 kohm (4/Nx)^0.9, for the VCO's tail device of Nx = 8.
THERMAL_C      = 1.60e-12
THERMAL_R      = 3.26e3
TAIL_NX        = 8


def thermal_tau(nx=TAIL_NX):
    return THERMAL_C * (nx / 4) ** 0.95 * THERMAL_R * (4 / nx) ** 0.9


def measure_restart(header, netlist, folder, code, vtune, bias=""):
    """Tank voltage of the VCO deck from a stopped VCO, with vco_en stepped on at the start.

    The tank starts from a kick of 0.1 mV a side, about its thermal noise.
    """
    body = tuning_body(bias, code=code, vtune=vtune)
    enable = "ib_vco on vdd"
    if enable not in body:
        raise SimulationError("the VCO deck has no enable to step")
    body = body.replace(enable, "ib_vco vco_en vdd", 1)
    body += f"vvco_en vco_en 0 pwl(0 0 {RESTART_EDGE:.3e} {{vdd}})\n"
    control = (f"alterparam kick={RESTART_KICK}\nreset\n"
               f"tran {VCO_STEP:.3e} {RESTART_STOP:.3e} 0 {VCO_STEP:.3e}\n"
               "wrdata restart.data v(tankp)-v(tankn)")
    ngspice(folder, "restart", header, netlist, body, control, ["restart.data"])
    (time, value), = read_wrdata(Path(folder) / "restart.data", 1)
    if time[-1] < RESTART_STOP * (1 - 1e-6):
        raise SimulationError(f"restart: the run stops at {time[-1] * 1e9:.3f} ns")
    return time, value


def fit_restart(time, value, f_reference, tau, window=RESTART_WINDOW, step=VCO_STEP, built=RESTART_BUILT):
    """Envelope, build-up time and frequency error of a VCO enabled at time zero.

    The envelope is the amplitude of each cycle relative to its mean in the
    window, and the build-up time is where it first reaches built. The
    frequency in the window, corrected for trap at step where step is given,
    is compared with f_reference. Returns the envelope's times and values,
    the error carried back to enable along exp(-t / tau), the build-up time
    and the window's centre and error.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.size != value.size or time.size < 100 or not np.all(np.isfinite(np.append(time, value))):
        raise ValueError("restart waveform missing or not finite")
    if np.any(np.diff(time) <= 0) or time[-1] < window[1] * (1 - 1e-6):
        raise ValueError("restart time does not rise to the end of the window")
    if not (tau > 0 and f_reference > 0):
        raise ValueError("the thermal time constant and the reference frequency must be positive")
    rising = crossings(time, value)
    inside = rising[(rising >= window[0]) & (rising <= window[1])]
    if inside.size < 6:
        raise ValueError(f"the VCO does not run in the window ({inside.size} rising crossings)")
    index = np.searchsorted(time, rising)
    amplitude = np.array([np.ptp(value[a:b + 1]) / 2 for a, b in zip(index[:-1], index[1:])])
    centre = (rising[:-1] + rising[1:]) / 2
    settled = float(np.mean(amplitude[(centre >= window[0]) & (centre <= window[1])]))
    if settled < VCO_SWING:
        raise ValueError("the VCO swing dies away after the restart")
    relative = amplitude / settled
    up = np.flatnonzero(relative >= built)
    first = int(up[0])

    frequency = (inside.size - 1) / (inside[-1] - inside[0])
    if step:
        frequency = trap_correction(frequency, step)
    middle = float((inside[0] + inside[-1]) / 2)
    error = frequency / f_reference - 1

    keep = sorted(set(range(first + 1)) | set(range(first, relative.size, RESTART_STRIDE)) | {relative.size - 1})
    times = np.concatenate([[0.0], centre[keep]])
    envelope = np.concatenate([[min(relative[0], relative[keep[0]])], relative[keep]])
    return (times.tolist(), envelope.tolist(), float(error * math.exp(middle / tau)), float(centre[first]),
            (middle, float(error)))


# ------------------------------------------------------------------------------
# Whole corner
# ------------------------------------------------------------------------------

def fit_corner(header, netlist, folder, corner=None, temp_c=None, vdd=None, report=None, locked=False):
    """Parameters of the corner of header, fitted from block runs in folder.

    With locked, only the parts that a loop running in lock reads are
    fitted: the oscillator's restart and the helper are left out, the
    restart fields keep their empty defaults, the helper's hold zero, and
    notes["not_fitted"] names both, so that the model refuses a VCO restart
    or an enabled helper (model.loop).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = corner or os.environ.get("SIGNOFF_CORNER", "tt")
    temp_c = float(temp_c if temp_c is not None else os.environ.get("SIGNOFF_TEMP", 27))
    vdd = float(vdd if vdd is not None else os.environ.get("SIGNOFF_VDD", 1.2))
    report = report or (lambda line: None)

    # The bias core starts from its own operating point in every deck, which
    # it can miss at 105 C when a deck searches for everything at once.
    bias = solved_levels(header, netlist, folder, "bias", SUPPLIES, "xbias.")

    # oscillator: the flips find the band next to the target, then its Vtune sweep and a check
    results = measure_tuning(header, netlist, folder, flip_points(), "flips", bias)
    band = sweep_band(results)
    done = {(code, round(v, 6)) for code, v, *_ in results}
    points = [(band, v) for v in SWEEP_VTUNE if (band, round(v, 6)) not in done]
    points += [(min(max(band + shift, 0), BANDS - 1), v) for shift, v in CHECK_POINTS]
    results += measure_tuning(header, netlist, folder, points, "sweep", bias)
    table, amplitudes, checks = fit_tuning(results, band)
    worst = max(checks, key=lambda c: abs(c[3]))
    report(f"tuning swept in band {band}; check in band {worst[0]} at {worst[1]} V: {100 * worst[3]:+.3f} %")
    if abs(worst[3]) > CHECK_LIMIT:
        raise SimulationError(f"the tuning fit misses band {worst[0]} at {worst[1]} V by "
                              f"{100 * worst[3]:+.2f} %")
    lock_vtune = vtune_for(TUNING_GRID, table[band], N_DIVIDE * F_REF)
    lock_vtune = FLIP_VTUNE if lock_vtune is None else float(np.clip(lock_vtune, 0.2, 1.0))
    amplitude = float(np.interp(lock_vtune, TUNING_GRID, amplitudes[band]))

    # oscillator restart, at the tuning point of the swept band next to lock
    restart, restart_notes = ({}, {}) if locked else corner_restart(header, netlist, folder, results, band,
                                                                     lock_vtune, bias, report)

    # blocks on vtune, coil, preset and vtmon
    leakage, curves = measure_vtune_node(header, netlist, folder)
    r1, c1, c2, filter_error = fit_filter(*curves[0])
    c2_table = []
    for curve in curves:
        *_, c2_here, error = fit_filter(*curve, fixed=(r1, c1))
        c2_table.append(c2_here)
        filter_error = max(filter_error, error)
    report(f"filter fit error in band: {100 * filter_error:.1f} %")
    if filter_error > FIT_LIMIT:
        raise SimulationError(f"R1, C1 and C2 miss the impedance on vtune by {100 * filter_error:.1f} %")
    leak = fit_leakage(leakage)
    admittance, preset, vtmon = measure_monitors(header, netlist, folder, F_TANK)
    preset_v, preset_ohm = fit_preset(*preset, r1)
    low, high = fit_thresholds(*vtmon, vdd)

    # sampler and pump
    f_tank, vectors = measure_sampler(header, netlist, folder, amplitude, admittance, lock_vtune, bias)
    phases, holds, node_amplitude, duty, waveform = sampler_record(f_tank, vectors, vdd)
    gain, delta, offset, held_error = fit_held(phases, holds)
    coefficients, taus, pump_error = fit_pump(*waveform)
    span = 1.1 * max(abs(holds.min()), abs(holds.max())) * amplitude / node_amplitude
    pump_v = np.linspace(-span, span, PUMP_POINTS)
    pump_a = np.polyval(coefficients[::-1], pump_v)
    report(f"sampler fit errors: held {100 * held_error:.1f} %, pump charge {100 * pump_error:.1f} %; "
           f"pump poles {taus[0] * 1e9:.2f} and {taus[1] * 1e9:.2f} ns")
    if max(held_error, pump_error) > FIT_LIMIT:
        raise SimulationError(f"the sampler fit misses by {100 * max(held_error, pump_error):.1f} %")

    # helper
    helper, helper_notes = ({"deadzone_s": 0.0, "helper_a": 0.0}, {}) if locked else corner_helper(
        header, netlist, folder, vdd, bias)

    notes = {
        "tank_amplitude_v": amplitude,
        "sampler_node_amplitude_v": node_amplitude,
        "held_phase_rad": delta,
        "tuning_checks": [list(c) for c in checks],
        "filter_fit_error": filter_error,
        **helper_notes,
        "sampler_points": [[float(p), float(h)] for p, h in zip(phases, holds)],
        "pump_cubic": list(coefficients),
        **restart_notes,
    }
    if locked:
        notes["not_fitted"] = list(NOT_FITTED_LOCKED)
    return Parameters(
        corner=corner, temp_c=temp_c,
        tuning_vtune_v=TUNING_GRID.tolist(), tuning_freq_hz=table,
        pump_v=pump_v.tolist(), pump_a=pump_a.tolist(), pump_tau_s=taus,
        held_gain_v=gain * amplitude / node_amplitude, pump_duty=duty,
        r1_ohm=r1, c1_f=c1, c2_f=c2, c2_vtune_v=list(FILTER_VTUNE), c2_table_f=c2_table, leak_a=leak,
        leak_vtune_v=[v for v, _ in leakage], leak_table_a=[a for _, a in leakage],
        tuning_amplitude_v=amplitudes, amplitude_ref_v=amplitude,
        preset_v=preset_v, preset_ohm=preset_ohm,
        vtmon_low_v=low, vtmon_high_v=high,
        held_offset_v=offset, vdd_v=vdd,
        **helper, **restart, notes=notes)


def corner_restart(header, netlist, folder, results, band, lock_vtune, bias, report):
    """The oscillator's restart at the swept band's tuning point next to lock, as fields and notes."""
    tau = thermal_tau()
    _, restart_vtune, restart_hz, _ = min((point for point in results if point[0] == band),
                                           key=lambda point: abs(point[1] - lock_vtune))
    restart = fit_restart(*measure_restart(header, netlist, folder, band, restart_vtune, bias), restart_hz, tau)
    restart_times, envelope, restart_error, build, (middle, measured) = restart
    late = [restart_error * math.exp(-t / tau) for t in (100e-9, 1e-6)]
    report(f"restart in band {band} at {restart_vtune:.3f} V: tank at {100 * RESTART_BUILT:.0f} % after "
           f"{build * 1e9:.2f} ns; frequency error {measured * 1e6:+.1f} ppm at {middle * 1e9:.2f} ns, "
           f"{late[0] * 1e6:+.4f} ppm at 100 ns, {late[1] * 1e6:+.4f} ppm at 1 us")
    return ({"restart_time_s": restart_times, "restart_amplitude": envelope, "restart_error": restart_error,
             "restart_tau_s": tau},
            {"restart_build_s": build, "restart_window": [middle, measured], "restart_error_100ns": late[0],
             "restart_error_1us": late[1]})


def corner_helper(header, netlist, folder, vdd, bias):
    """The helper's dead zone and current, as fields and notes."""
    skews, helper_charges = measure_helper(header, netlist, folder, vdd, bias)
    deadzone, helper_a, sides = fit_helper(skews, helper_charges)
    return ({"deadzone_s": deadzone, "helper_a": helper_a},
            {"helper_sides": sides, "helper_points": [[float(s), float(q)] for s, q in zip(skews, helper_charges)]})


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the loop model at the corner of a signoff header.")
    parser.add_argument("header")
    parser.add_argument("netlist")
    parser.add_argument("folder")
    parser.add_argument("--out", required=True)
    parser.add_argument("--generated-by", default="")
    parser.add_argument("--locked", action="store_true",
                        help="fit only what a loop in lock reads, leaving out the restart and the helper")
    args = parser.parse_args(argv)
    params = fit_corner(args.header, args.netlist, args.folder, report=print, locked=args.locked)
    params.generated_by = args.generated_by
    params.save(args.out)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        sys.exit(f"fit: {error}")
