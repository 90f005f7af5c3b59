# ==============================================================================
# noise_decks.py  oscillator kicks and device noise from ngspice
# ==============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.fit import (OP_START, REF_EDGE, REF_SWING, SUPPLIES, SimulationError, crossings, ngspice,
                       read_wrdata, solved_levels, trap_correction, tuning_body)
from model.noise import kick_shifts

KICK_STEP     = 2e-12
KICK_SETTLE   = 1.3e-9
KICKS         = 20
KICK_CYCLES   = 2
KICK_CHARGE   = 5e-15
KICK_WIDTH    = 4e-12
KICK_QUIET    = 0.1e-9
FIT_FROM      = 1.0e-9
NOISE_PHASES  = 6
FLICKER_AT    = 1e5
PUMP_GRID     = (1e4, 1e9, 3)
HOLD_BAND     = (1e-3, 1e11, 3)
BUFFER_BAND   = (1e3, 1e11, 5)
HOLD_INDUCTOR = 1e3

CORE = "xvco.xcore"
HELD = ("basep", "basen", "tail")


# ------------------------------------------------------------------------------
# Oscillator: phase shift of each kick
# ------------------------------------------------------------------------------

@dataclass
class KickRun:
    f_osc_hz:    float
    amplitude_v: float
    phases:      np.ndarray
    shifts_rad:  np.ndarray
    charge_c:    float
    levels:      dict


def kick_times(f_osc, count=KICKS, start=KICK_SETTLE, cycles=KICK_CYCLES):
    """Kick centres spaced a whole number of cycles plus 1/count, so they walk once round the cycle."""
    spacing = (cycles + 1 / count) / f_osc
    return start + spacing * np.arange(count), spacing


def kick_source(times, charge, width=KICK_WIDTH):
    """A current between the tank nodes, one triangle of the charge at each time."""
    peak = 2 * charge / width
    points = ["0 0"]
    for centre in times:
        points += [f"{centre - width / 2:.6e} 0", f"{centre:.6e} {peak:.6e}", f"{centre + width / 2:.6e} 0"]
    return f"ikick tankn tankp pwl({' '.join(points)})\n"


def measure_kicks(header, netlist, folder, band, vtune, f_lock, bias="", charge=KICK_CHARGE, count=KICKS,
                  step=KICK_STEP, name="kicks"):
    """One transient of the VCO with its loads, kicked count times; phase shift of each kick.

    The reference is held at one level after its first edge, so the sampler
    keeps one switch state and puts no charge of its own on the tank.
    """
    f_run = math.atan(math.pi * f_lock * step) / (math.pi * step)
    times, spacing = kick_times(f_run, count)
    stop = times[-1] + spacing
    body = tuning_body(bias, 4 * stop, band, f"{vtune:.6f}") + kick_source(times, charge)
    nodes = " ".join(f"v({CORE}.{node})" for node in HELD)
    control = (f"tran {step:.3e} {stop:.6e} 0 {step:.3e}\n"
               f"wrdata {name}.data v(tankp) v(tankn) {nodes}")
    ngspice(folder, name, header, netlist, body, control, [f"{name}.data"])
    vectors = read_wrdata(Path(folder) / f"{name}.data", 2 + len(HELD))
    time = vectors[0][0]
    if time[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{name}: the run stops at {time[-1]:.3e} s")
    values = {"tankp": vectors[0][1], "tankn": vectors[1][1]}
    values.update({node: vectors[2 + k][1] for k, node in enumerate(HELD)})
    phases, shifts, period = kick_shifts(time, values["tankp"] - values["tankn"], times, FIT_FROM, KICK_QUIET,
                                         KICK_WIDTH)
    levels, amplitude = cycle_levels(time, values, times[0], period)
    return KickRun(f_osc_hz=trap_correction(1 / period, step), amplitude_v=amplitude, phases=phases,
                   shifts_rad=shifts, charge_c=charge, levels=levels)


def cycle_levels(time, values, before, period, points=NOISE_PHASES):
    """Node voltages at equally spaced phases of the last whole cycle before the first kick."""
    difference = values["tankp"] - values["tankn"]
    rising = crossings(time, difference, 0.0, True)
    rising = rising[rising < before - 2 * KICK_WIDTH]
    if rising.size < 2:
        raise SimulationError("no whole cycle before the first kick")
    start = rising[-2]
    phases = np.arange(points) / points
    levels = {node: np.interp(start + phases * period, time, value) for node, value in values.items()}
    inside = (time >= start) & (time <= start + period)
    amplitude = float((difference[inside].max() - difference[inside].min()) / 2)
    levels["phase"] = phases
    return levels, amplitude


# ------------------------------------------------------------------------------
# Oscillator: device noise at the cycle's bias points
# ------------------------------------------------------------------------------

def oscillator_noise(header, netlist, folder, band, vtune, levels, f_osc, bias="", name="vco_noise"):
    """Short-circuit differential noise current into the tank at each phase point.

    The tank nodes are held by sources whose currents are sensed. The base
    and tail nodes of the pair are held through large inductors, which set
    their bias at the instantaneous voltage and leave them free for noise.
    Returns the white density at f_osc (A^2/Hz) per point and the flicker
    density of each generator at FLICKER_AT (A^2/Hz) per point.
    """
    folder = Path(folder)
    rest = (f"vholdp tankp 0 {levels['tankp'][0]:.6f}\nvholdn tankn 0 {levels['tankn'][0]:.6f}\n"
            "bsense sense 0 v = 0.5*(i(vholdp)-i(vholdn))\n"
            "vnin nin 0 dc 0 ac 1\nrnin nin 0 1k\n"
            ".options sparse\n")
    rest += "".join(f"vh{node} h{node} 0 {levels[node][0]:.6f}\nlh{node} h{node} {CORE}.{node} {HOLD_INDUCTOR:g}\n"
                    for node in HELD)
    body = tuning_body(bias, code=band, vtune=f"{vtune:.6f}").replace(".options method=trap\n", "") + rest

    # Each noise analysis solves its own operating point, so each point gets
    # one analysis that holds both frequencies. The operating point starts
    # with a plain Newton iteration, because stepping gmin from the start
    # took source stepping at half the points at -40 C. At 105 C gmin
    # stepping still follows, and meets singular matrices on the bias
    # core's npn on its way, which the log cannot tie to its completion, so
    # the deck runs as partial and every point must show its own spectrum
    # plot instead.
    control, outputs = [], []
    for k in range(len(levels["phase"])):
        control += [f"alter vholdp dc={levels['tankp'][k]:.6f}", f"alter vholdn dc={levels['tankn'][k]:.6f}"]
        control += [f"alter vh{node} dc={levels[node][k]:.6f}" for node in HELD]
        outputs += [f"{name}_{k}.txt", f"{name}_{k}.data"]
        control += [f"noise v(sense) vnin lin 2 {FLICKER_AT:.6e} {f_osc:.6e} 1", f"setplot noise{2 * k + 1}",
                    f"display > {outputs[-2]}", f"wrdata {outputs[-1]} all"]
    ngspice(folder, name, header, netlist, body, "\n".join(control), outputs, partial=True)

    white, flicker = [], []
    for k in range(len(levels["phase"])):
        densities = read_densities(folder / f"{name}_{k}.txt", folder / f"{name}_{k}.data", (FLICKER_AT, f_osc),
                                   f"noise{2 * k + 1}")
        white.append(sum(value[1] ** 2 for key, value in densities if key == "spectrum"))
        flicker.append(_flicker_generators([(key, value[0]) for key, value in densities]))
    return np.array(white), flicker


def _text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise SimulationError(f"{path}: unreadable: {error}") from None


def read_densities(names, data, freq, plot):
    """(name, densities in V/sqrt(Hz) at freq) of every output noise density of one .noise.

    names is the listing by display of the spectrum plot named plot, and
    data its vectors by wrdata, which writes them in the same order.
    ngspice's notes on stderr can break into its log's lines, so nothing is
    read from the log. A device can list two generators under one name, so
    the pairs are kept in order.
    """
    text = _text(names)
    if not re.search(rf"(?m)^Name: {plot} \(Noise Spectral Density Curves\)$", text):
        raise SimulationError(f"{names}: not the listing of {plot}, so its noise analysis failed")
    listed = re.findall(r"(?m)^    (\S.*?)\s*: [\w-]+, (?:real|complex), \d+ long", text)
    vectors = read_wrdata(data, len(listed)) if listed else []
    if not listed or listed[0] != "frequency" or not np.allclose(vectors[0][1], freq, rtol=1e-6):
        raise SimulationError(f"{names}: not a noise spectrum at {freq}")
    found = [(name[len("onoise_"):], value) for name, (_, value) in zip(listed, vectors)
             if name.startswith("onoise_")]
    if [key for key, _ in found].count("spectrum") != 1:
        raise SimulationError(f"{names}: no output noise density")
    if not all(np.all(value >= 0) for _, value in found):
        raise SimulationError(f"{data}: a noise density is negative")
    return found


FLICKER_NAMES = re.compile(r"flicker|1overf|1/f")


def _flicker_generators(densities):
    """Flicker density (squared) of each generator by name.

    Each generator is a source of its own, whose sign into the tank holds
    over the cycle. Two generators of one name are summed.
    """
    generators = {}
    for key, value in densities:
        if FLICKER_NAMES.search(key):
            generators[key] = generators.get(key, 0.0) + value ** 2
    return generators


# ------------------------------------------------------------------------------
# Sampler, pump and reference buffer
# ------------------------------------------------------------------------------

def sampler_noise(header, netlist, folder, vtune, bias="", name="sspd_noise"):
    """Pump output current noise into vtune, and the variance of the voltage that a hold captures.

    The sampler clock is held high, so the switches track and the pump runs
    with its input shorted, as it does for the track part of every period.
    A static hold leaves the hold nodes floating, which no stepping method
    solves. The tracked differential voltage is integrated over a band wide
    enough to hold its whole kT/C, which is what each hold captures.
    """
    start, stop, per_decade = PUMP_GRID
    low, high, hold_per_decade = HOLD_BAND
    body = (SUPPLIES + bias +
            "xcoil   tankp tankn vdd25 coil\n"
            "xsspd   tankp tankn on on ib_sspd vtune vdd 0 sspd\n"
            f"vtsrc   vtune 0 {vtune:.6f}\n"
            "xwtankp tankp  0 cparasitic c=8f\n"
            "xwtankn tankn  0 cparasitic c=8f\n"
            "bsense sense 0 v = i(vtsrc)\n"
            "vnin nin 0 dc 0 ac 1\nrnin nin 0 1k\n"
            ".options sparse\n" + OP_START)
    control = (f"noise v(sense) vnin dec {per_decade} {start:.3e} {stop:.3e}\n"
               f"wrdata {name}_pump.data noise1.onoise_spectrum\n"
               f"noise v(xsspd.hp,xsspd.hn) vnin dec {hold_per_decade} {low:.3e} {high:.3e}\n"
               f"print noise4.onoise_total > {name}_held.txt")
    ngspice(folder, name, header, netlist, body, control, [f"{name}_pump.data", f"{name}_held.txt"])
    (freq, density), = read_wrdata(Path(folder) / f"{name}_pump.data", 1)
    total = re.search(r"(?m)^noise4\.onoise_total = (\S+)$", _text(Path(folder) / f"{name}_held.txt"))
    if not total:
        raise SimulationError(f"{name}: no integrated hold noise")
    return freq, density ** 2, float(total.group(1)) ** 2


def buffer_noise(header, netlist, folder, f_osc, name="refbuf_noise"):
    """Output noise of refbuf's first stage at its trip point, integrated, and its gain.

    The 50 ohm of the reference is made noiseless, because the reference
    source is not part of the IP. The deck also gives the differential
    capacitance that tunes the coil to f_osc, from a coil of its own.
    """
    low, high, per_decade = BUFFER_BAND
    body = ("vvdd vdd 0 {vdd}\nvvdd25 vdd25 0 {vdd25}\n"
            "vref ref_s 0 dc 0 ac 1\n"
            "rref ref_s ref_in 50 noisy=0\n"
            "xrefbuf ref_in ck_ref vdd 0 refbuf\n"
            "xwckref ck_ref 0 cparasitic c=12f\n"
            "vprobep probep 0 dc {vdd25} ac 0.5\nvproben proben 0 dc {vdd25} ac 0.5 180\n"
            "xprobe probep proben vdd25 coil\n"
            ".options sparse\n" + OP_START)
    control = (f"ac lin 1 1e8 1e8\nlet gain = abs(v(xrefbuf.mid))\nprint gain > {name}.txt\n"
               f"ac lin 1 {f_osc:.6e} {f_osc:.6e}\nlet yprobe = -i(vprobep)\nprint yprobe >> {name}.txt\n"
               f"noise v(xrefbuf.mid) vref dec {per_decade} {low:.3e} {high:.3e}\nprint onoise_total >> {name}.txt")
    ngspice(folder, name, header, netlist, body, control, [f"{name}.txt"])
    text = _text(Path(folder) / f"{name}.txt")
    gain = re.search(r"(?m)^gain = (\S+)$", text)
    total = re.search(r"(?m)^onoise_total = (\S+)$", text)
    admittance = re.search(r"(?m)^yprobe = (\S+),\s*(\S+)$", text)
    if not gain or not total or not admittance:
        raise SimulationError(f"{name}: no gain, integrated noise or coil admittance")
    capacitance = -float(admittance.group(2)) / (2 * np.pi * f_osc)
    if not capacitance > 0:
        raise SimulationError(f"{name}: the coil does not resonate below {f_osc:.4g} Hz")
    return float(total.group(1)) ** 2, float(gain.group(1)), capacitance


def pump_transconductance(params):
    """Slope of the static pump current at zero held voltage (A/V)."""
    volts, amps = np.asarray(params.pump_v), np.asarray(params.pump_a)
    return float(np.interp(0.0, volts[1:-1], np.gradient(amps, volts)[1:-1]))


# ------------------------------------------------------------------------------
# Whole estimate's inputs
# ------------------------------------------------------------------------------

@dataclass
class NoiseInputs:
    kicks:           KickRun
    tank_c_f:        float
    white_a2:        np.ndarray
    flicker_a2:      list
    flicker_at_hz:   float
    pump_freq_hz:    np.ndarray
    pump_a2:         np.ndarray
    held_var_v2:     float
    buffer_var_v2:   float
    buffer_gain:     float
    edge_slew_v_s:   float


def measure_noise(header, netlist, folder, band, vtune, f_vco, report=None):
    """Every simulated input of the noise estimate at one corner, from runs in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    report = report or (lambda line: None)
    bias = solved_levels(header, netlist, folder, "bias", SUPPLIES, "xbias.")

    kicks = measure_kicks(header, netlist, folder, band, vtune, f_vco, bias)
    report(f"kicks: {kicks.phases.size} at {kicks.charge_c * 1e15:.1f} fC, oscillator {kicks.f_osc_hz / 1e9:.4f} GHz, "
           f"amplitude {kicks.amplitude_v:.3f} V")
    white, flicker = oscillator_noise(header, netlist, folder, band, vtune, kicks.levels, kicks.f_osc_hz, bias)
    freq, pump, held = sampler_noise(header, netlist, folder, vtune, bias)
    buffer_var, gain, capacitance = buffer_noise(header, netlist, folder, kicks.f_osc_hz)
    return NoiseInputs(kicks=kicks, tank_c_f=capacitance, white_a2=white, flicker_a2=flicker,
                       flicker_at_hz=FLICKER_AT, pump_freq_hz=freq, pump_a2=pump, held_var_v2=held,
                       buffer_var_v2=buffer_var, buffer_gain=gain, edge_slew_v_s=REF_SWING / REF_EDGE)
