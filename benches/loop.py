#!/usr/bin/env python3
# ==============================================================================
# loop.py  closed-loop runs of the PLL at one corner
# ==============================================================================

import json
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# The project root goes first, because benches/model.py would hide the model package.
ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
import loopmeasure  # noqa: E402
from model.fit import OP_START  # noqa: E402

# ------------------------------------------------------------------------------
# Loop and run constants
# ------------------------------------------------------------------------------

F_REF          = 400e6
T_REF          = 1 / F_REF
N              = 24
F_TARGET       = N * F_REF
STEP           = 30e-12
T_EDGE         = 100e-12
REF_SWING      = 0.8
KICK           = 3e-3
VTUNE_LOW      = 0.2
VTUNE_HIGH     = 1.0

# Time steps. The transistor oscillator's frequency depends on the step, so
# every run with it uses T_STEP. Runs on the model tank gain nothing from a
# limit above T_STEP_MODEL, where the truncation error takes over, and their
# lock timing there moves 0.2 ps against a 6 ps limit.
T_STEP         = 3e-12
T_STEP_MODEL   = 10e-12

# ngspice cuts trtol from 7 to 1 when XSPICE parts are present, which costs
# the settling run 40 % more steps. Its XSPICE parts are the TSPC models,
# which feed only the pfd and the helper, and the helper is off in that run.
XSPICE_TRTOL   = 7

# An oscillator run ends 0.15 ns after its counted reference period, longer
# than one period of the slowest band, so a crossing always closes the count.
TUNE_SETTLE    = 1.0e-9
TUNE_REF_START = 0.1e-9
T_TUNE         = TUNE_SETTLE + T_REF + 0.15e-9
DELTA_C        = 100e-15
TANK_TAU       = 10e-12

SWEEP_SLIP     = 8e-12
SWEEP_CYCLES   = 14
SWEEP_WARM     = 2

TOP_REF_START  = 0.2e-9
PROBE_FROM     = 1.2e-9
PROBE          = PROBE_FROM + T_REF + 0.15e-9
COUNT_FROM     = 2
DIV_RELEASE    = 0.3e-9
F_TOLERANCE    = 0.5e6
FREQ_ATTEMPTS  = 3
TEN            = 10

SETTLE_START   = 0.2e-9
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

# The pump input and the hold capacitors float at DC whenever the sampler
# holds, which is where the top level's operating point lands. They are held
# at the sampler's common mode through the operating point and let go at the
# start, so the pump is on from the first step and has no enable transient.
SAMPLER_FLOATING = ("hp", "hn", "gp", "gn", "dp", "dn")
SAMPLER_CLOCK    = "ckt"
SAMPLER_VCM      = "vcm"
FILTER_ZERO      = "zero"
DIVIDERS         = {"tspc_div6": 3, "tspc_div4": 2}

TOP = "xtop."


class SpiceError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlists of the top level and its cells
# ------------------------------------------------------------------------------

@dataclass
class Instance:
    name: str
    nets: list
    cell: str
    params: list

    def line(self):
        return " ".join([self.name, *self.nets, self.cell, *self.params])


def subcircuits(text):
    """Subcircuit definitions of a SPICE text as {name: (ports, body lines)}."""
    found, current = {}, None
    for raw in re.sub(r"\n\+", " ", text).splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            found[current][1].append(line)
    return found


@dataclass
class TopLevel:
    """spice/pinsampler_analog.spice as instances, with the ports of every cell."""
    name: str
    ports: list
    instances: list
    cell_ports: dict

    @classmethod
    def read(cls, netlist):
        cells = subcircuits(Path(netlist).read_text())
        cells |= subcircuits((ROOT / "spice" / "vco.spice").read_text())
        top = subcircuits((ROOT / "spice" / "pinsampler_analog.spice").read_text())
        if "pinsampler_analog" not in top:
            raise SpiceError("spice/pinsampler_analog.spice holds no pinsampler_analog")
        ports, body = top["pinsampler_analog"]
        instances = []
        for line in body:
            words = line.split()
            if words[0][0].lower() != "x":
                raise SpiceError(f"unexpected element in the top level: {line}")
            plain = [word for word in words[1:] if "=" not in word]
            instances.append(Instance(words[0], plain[:-1], plain[-1], [w for w in words[1:] if "=" in w]))
        return cls("pinsampler_analog", ports, instances, {name: value[0] for name, value in cells.items()})

    def of_cell(self, *cells):
        return [instance for instance in self.instances if instance.cell in cells]

    def only(self, cell):
        found = self.of_cell(cell)
        if len(found) != 1:
            raise SpiceError(f"the top level holds {len(found)} {cell} instances, expected one")
        return found[0]

    def pins(self, instance):
        """The instance's nets by the port names of its cell."""
        ports = self.cell_ports.get(instance.cell)
        if ports is None or len(ports) != len(instance.nets):
            raise SpiceError(f"{instance.name} does not match the ports of {instance.cell}")
        return dict(zip(ports, instance.nets))

    def pin(self, instance, port):
        pins = self.pins(instance)
        if port not in pins:
            raise SpiceError(f"{instance.cell} has no port {port}")
        return pins[port]

    def probe(self, net):
        """Name of a top-level net in a deck that instantiates the top level as xtop."""
        if net in self.ports:
            return "0" if net == "vss" else net
        return TOP + net

    def subckt(self, name, lines):
        return "\n".join([f".subckt {name} {' '.join(self.ports)}", *lines, f".ends {name}"]) + "\n"

    def tank(self):
        pins = self.pins(self.only("vco"))
        return pins["tankp"], pins["tankn"]

    def vco_signal(self):
        # Falling zero crossings of v(tankp)-v(tankn) are the stable lock points,
        # because the pump sources on a positive held voltage and the VCO speeds up.
        tankp, tankn = self.tank()
        return f"v({TOP}{tankn})-v({TOP}{tankp})"

    def sample_signal(self):
        # The sampler holds from the falling edge of its switch clock, which is
        # timed in place of ck_ref so that the timing counts from the sampling instant.
        return f"v(vdd)-v({TOP}{self.only('sspd').name}.{SAMPLER_CLOCK})"

    def sampling_edges(self, columns):
        return loopmeasure.reference_edges(*columns[self.sample_signal()])

    def tank_side(self, leave=()):
        """Instances that load the tank, the bias and reference buffer that feed them, and their wires."""
        tank = set(self.tank())
        chosen = [instance for instance in self.instances
                  if instance.cell in ("bias", "refbuf") or tank & set(instance.nets)]
        chosen = [instance for instance in chosen if instance.cell not in ("cparasitic", *leave)]
        nets = {net for instance in chosen for net in instance.nets if net != "vss"}
        return chosen + [wire for wire in self.of_cell("cparasitic") if wire.nets[0] in nets]


def check_nodes(netlist):
    """The sampler and filter nodes that the start holds and the timing use must exist in the cells."""
    cells = subcircuits(Path(netlist).read_text())
    wanted = {"sspd": SAMPLER_FLOATING + (SAMPLER_CLOCK, SAMPLER_VCM), "loopfilter": (FILTER_ZERO,)}
    for cell, nodes in wanted.items():
        words = {word for line in cells.get(cell, ((), []))[1] for word in line.split()}
        missing = [node for node in nodes if node not in words]
        if missing:
            raise SpiceError(f"{cell} has no node {', '.join(missing)}, which the loop start needs")


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{Path(sys.argv[0]).name}: {', '.join(missing)} not set; run it through signoff")
    return tuple(Path(os.environ[name]) for name in names)


def reference(delay, stop):
    """400 MHz reference through 50 ohm with 100 ps edges, up to stop.

    Each period starts at the mid-swing of its rising edge, and the source
    sits at its mean level until the first one at delay. The operating point
    then leaves the input coupling of refbuf charged as in a running clock,
    and the phase moves by altering the delay at a plateau.
    """
    # Every period is written out, because ngspice's repeated pwl (r=0) puts
    # the rising edge of its 60th period 1.8 ps late.
    half, high = T_EDGE / 2, REF_SWING
    corners = [(half, high), (T_REF / 2 - half, high), (T_REF / 2 + half, 0), (T_REF - half, 0), (T_REF, high / 2)]
    lines = [f"vref ref_src 0 pwl(0 {high / 2:.4g}"]
    for period in range(math.ceil(max(stop - delay, 0) / T_REF) + 1):
        lines.append("+ " + " ".join(f"{period * T_REF + time:.6e} {level:.4g}" for time, level in corners))
    return "\n".join(lines) + f")\n+ td={delay:.6e}\nrref ref_src ref_in 50\n"


def reference_rises(delay, stop):
    """Rising mid-swing times of the reference source up to stop."""
    return delay + T_REF * np.arange(int((stop - delay) / T_REF) + 1)


def controls(band, sspd_on, release=None, enable_later=False):
    """The logic's outputs as static levels.

    With release, div_rst falls through 50 ohm at that time. With
    enable_later, sspd_en rises through 50 ohm once a session sets the delay
    of vsspd_en.
    """
    levels = {f"b{index}": (band >> index) & 1 for index in range(4)}
    levels |= {"preset": 0, "bias_en": 1, "vco_en": 1, "sspd_en": int(sspd_on), "fll_en": 0,
               "fll_clr": 1, "drv_en": 1, "vtmon_en": 1}
    if enable_later:
        del levels["sspd_en"]
    lines = [f"v{name} {name} 0 {{{level}*vdd}}" for name, level in levels.items()]
    if enable_later:
        lines += [f"vsspd_en sspd_en_src 0 pwl(0 0 {T_EDGE:.3e} {{vdd}}) td=1", "rsspd_en sspd_en_src sspd_en 50"]
    if release is None:
        lines.append("vdiv_rst div_rst 0 0")
    else:
        lines += [f"vdiv_rst div_rst_src 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + T_EDGE:.6e} 0)",
                  "rdiv_rst div_rst_src div_rst 50"]
    return "\n".join(lines) + "\n"


def supplies():
    return ".include spice/vco.spice\n.include spice/clocktree.spice\nvvdd vdd 0 {vdd}\nvvdd25 vdd25 0 {vdd25}\n"


def instantiate(top, cell, trees=True):
    """The top level, or a part of it, as xtop with each output into its clock tree."""
    nets = " ".join(top.probe(port) for port in top.ports)
    loads = "".join(f"xtree_{port.split('_')[-1]} {port} 0 clocktree\n"
                    for port in top.ports if port.startswith("out_") and trees)
    return f"xtop {nets} {cell}\n" + loads


def sampler_holds(top, vcm):
    sampler = top.only("sspd").name
    return " ".join(f"v({TOP}{sampler}.{node})={vcm:.6f}" for node in SAMPLER_FLOATING)


def filter_holds(top, vtune):
    loopfilter = top.only("loopfilter")
    return (f"v({top.probe(top.pin(loopfilter, 'vtune'))})={vtune:.6f} "
            f"v({TOP}{loopfilter.name}.{FILTER_ZERO})={vtune:.6f}")


def tank_kick(top):
    tankp, tankn = top.tank()
    return f"v({TOP}{tankp})={{vdd25+{KICK}}} v({TOP}{tankn})={{vdd25-{KICK}}}"


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

# A run whose operating point fell back to a transient op counts as failed, because
# that op drops the .ic holds and the run starts far from the held Vtune.
FAILURE = re.compile(r"(?m)^.*(\bError\b|too small|aborted|Transient op started).*$")


def saved_nodes(saves):
    """The node voltages and source currents that a list of vector expressions reads."""
    found = re.findall(r"\b[vi]\([^()]+\)", " ".join(saves))
    return [vector for vector in dict.fromkeys(found) if vector != "v(0)"]


def deck_text(name, header, netlist, body, stop, step, saves, control=""):
    # KLU would run these decks a little faster, but its operating point of the
    # top level can fail or run on without end where Sparse converges.
    return (f"* {name}\n.include {header}\n.include {netlist}\n{body}"
            f".save {' '.join(saved_nodes(saves))}\n"
            f".options method=trap\n.tran {step:.3e} {stop:.6e} 0 {step:.3e}\n{control}.end\n")


def run(folder, name, header, netlist, body, stop, saves, step=T_STEP):
    """One batch run, returning the saved vectors by name as (time, value) pairs."""
    deck, data, log = (folder / f"{name}.{kind}" for kind in ("sp", "data", "log"))
    data.unlink(missing_ok=True)
    control = f".control\nset num_threads=1\nrun\nwrdata {data.name} {' '.join(saves)}\n.endc\n"
    deck.write_text(deck_text(name, header, netlist, body, stop, step, saves, control))
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    failure = FAILURE.search(log.read_text(errors="replace"))
    if done.returncode != 0 or failure or not data.exists():
        reason = failure.group(0).strip() if failure else f"exit {done.returncode}"
        raise SpiceError(f"ngspice failed in {name} ({reason}), see {log}")
    return dict(zip(saves, loopmeasure.read_wrdata(data)))


class Session:
    """ngspice in pipe mode, for a run that stops, is looked at, altered and resumed."""

    def __init__(self, folder, name, header, netlist, body, stop, saves, step=T_STEP, settings=()):
        self.folder, self.name, self.count, self.started = folder, name, 0, False
        deck = folder / f"{name}.sp"
        deck.write_text(deck_text(name, header, netlist, body, stop, step, saves))
        self.log = open(folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)
        self.command("set num_threads=1")
        for setting in settings:
            self.command(f"set {setting}")

    def command(self, text):
        self.count += 1
        mark = f"@@{self.count}@@"
        try:
            self.process.stdin.write(f"{text}\necho {mark}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            self.fail("ngspice stopped")
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.rstrip().endswith(mark) and "echo" not in line:
                break
            lines.append(line)
        else:
            self.fail("ngspice stopped")
        failure = FAILURE.search("".join(lines))
        if failure:
            self.fail(failure.group(0).strip())

    def fail(self, reason):
        self.close()
        raise SpiceError(f"ngspice failed in {self.name} ({reason}), see {self.folder / self.name}.log")

    def advance(self, stop):
        """Run on to the first time point after stop."""
        self.command("delete all")
        self.command(f"stop when time > {stop:.6e}")
        self.command("resume" if self.started else "run")
        self.started = True

    def alter(self, text):
        self.command(f"alter {text}")

    def vectors(self, saves):
        data = self.folder / f"{self.name}.data"
        data.unlink(missing_ok=True)
        self.command(f"wrdata {data.name} {' '.join(saves)}")
        return dict(zip(saves, loopmeasure.read_wrdata(data)))

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.log.write(self.process.stdout.read())
            self.process.wait()
        self.log.close()


# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------

def mid_level(value):
    return 0.5 * (value.min() + value.max())


def period_frequency(crossings, start, where):
    """VCO frequency over the reference period from start, which averages out the sampler's kicks."""
    if crossings.size < 10 or crossings[0] > start or crossings[-1] < start + T_REF:
        raise SpiceError(f"the VCO does not oscillate in {where}")
    return loopmeasure.cycles_between(crossings, start, start + T_REF) / T_REF


def clock_delay(rises, edges):
    """Sampling edge minus the reference rising edge before it, over every edge after the first two."""
    delays = [edge - rises[rises < edge][-1] for edge in edges if np.sum(rises < edge) >= 2]
    if not delays:
        raise SpiceError("no sampling edge follows the reference")
    return float(np.median(delays))


def slope_at(time, value, instants, span=1e-12):
    return np.median((np.interp(instants + span, time, value) - np.interp(instants - span, time, value)) / (2 * span))


# ------------------------------------------------------------------------------
# Oscillator with its tank loads on transistors
# ------------------------------------------------------------------------------

@dataclass
class Tuning:
    """Oscillator fit at the corner: f against Vtune in the locked band, tank and sampler bias."""
    band: int = 0
    table: list = field(default_factory=list)
    vtune: float = 0.0
    kvco: float = 0.0
    amplitude: float = 0.0
    common: float = 0.0
    clock_delay: float = 0.0
    vcm: float = 0.0
    tank_c: float = 0.0
    top_offset: float = 0.0

    def curve(self):
        volts, hertz = np.array(self.table).T
        return volts, hertz + self.top_offset

    def frequency(self, vtune):
        return float(np.interp(vtune, *self.curve()))

    def lock_vtune(self):
        """Vtune for 24 fref on the table, its end segments carried on beyond the measured points."""
        volts, hertz = self.curve()
        order = np.argsort(hertz)
        volts, hertz = volts[order], hertz[order]
        k = int(np.clip(np.searchsorted(hertz, F_TARGET), 1, hertz.size - 1))
        return float(volts[k - 1] + (F_TARGET - hertz[k - 1]) * (volts[k] - volts[k - 1]) / (hertz[k] - hertz[k - 1]))

    def local_kvco(self, vtune):
        volts, hertz = self.curve()
        index = int(np.clip(np.searchsorted(volts, vtune), 1, volts.size - 1))
        return (hertz[index] - hertz[index - 1]) / (volts[index] - volts[index - 1])


def oscillator_deck(top, band, vtune, stop, extra="", delay=TUNE_REF_START):
    body = [instance.line() for instance in top.tank_side()]
    if extra:
        body.append(f"cextra {' '.join(top.tank())} {extra}")
    return (supplies() + reference(delay, stop) + controls(band, sspd_on=False)
            + top.subckt("pinsampler_tune", body) + instantiate(top, "pinsampler_tune", trees=False)
            + f"vtune_hold vtune 0 {vtune:.6f}\n.ic {tank_kick(top)}\n")


def oscillate(bench, band, vtune, tag, extra=""):
    """One oscillator run: frequency, amplitude, common mode, sampler clock delay and vcm."""
    folder, header, netlist, top = bench
    tankp, tankn = (TOP + net for net in top.tank())
    vcm = f"v({TOP}{top.only('sspd').name}.{SAMPLER_VCM})"
    saves = [top.vco_signal(), f"v({tankp})+v({tankn})", top.sample_signal(), vcm]
    columns = run(folder, f"tune_{tag}", header, netlist, oscillator_deck(top, band, vtune, T_TUNE, extra), T_TUNE, saves)

    time, value = columns[top.vco_signal()]
    crossings = loopmeasure.rising_crossings(time, value)
    frequency = period_frequency(crossings, TUNE_SETTLE, f"band {band} at {vtune:.3f} V")
    inside = (time >= TUNE_SETTLE) & (time <= TUNE_SETTLE + T_REF)
    return {"frequency": frequency, "amplitude": 0.5 * np.ptp(value[inside]),
            "common": 0.5 * float(np.mean(columns[f"v({tankp})+v({tankn})"][1][inside])),
            "clock_delay": clock_delay(reference_rises(TUNE_REF_START, T_TUNE), top.sampling_edges(columns)),
            "vcm": float(columns[vcm][1][0])}


def tune(bench):
    """Band by binary search at 0.6 V, then Vtune for 24 fref and a table of f against Vtune in that band."""
    runs = {}

    def measure(band, vtune):
        vtune = round(vtune, 4)
        if (band, vtune) not in runs:
            runs[band, vtune] = oscillate(bench, band, vtune, f"b{band}_v{vtune:.3f}")
        return runs[band, vtune]

    def in_band(band):
        return sorted((v, run["frequency"]) for (code, v), run in runs.items() if code == band)

    band = 8
    for step in (4, 2, 1, 0):
        frequency = measure(band, 0.6)["frequency"]
        if step:
            band += step if frequency > F_TARGET else -step

    # The band above the target at 0.6 V puts Vtune where the varactor is steep.
    searched = {code: run["frequency"] for (code, _), run in runs.items()}
    above = [code for code in searched if searched[code] >= F_TARGET]
    band = min(above or searched, key=lambda code: abs(searched[code] - F_TARGET))

    measure(band, 0.4 if searched[band] > F_TARGET else 0.8)
    for attempt in range(3):
        (v1, f1), (v2, f2) = sorted(in_band(band), key=lambda point: abs(point[1] - F_TARGET))[:2]
        if abs(f1 - F_TARGET) < 2e6:
            break
        measure(band, float(np.clip(v1 + (F_TARGET - f1) * (v2 - v1) / (f2 - f1), VTUNE_LOW, VTUNE_HIGH)))
    vtune, frequency = min(in_band(band), key=lambda point: abs(point[1] - F_TARGET))
    if abs(frequency - F_TARGET) > 20e6:
        raise SpiceError(f"band {band} does not reach {F_TARGET / 1e9:.3f} GHz within Vtune "
                         f"{VTUNE_LOW} to {VTUNE_HIGH} V")
    for side in (-0.05, 0.05):
        near = vtune + side
        if VTUNE_LOW <= near <= VTUNE_HIGH and all(abs(near - v) > 0.02 for v, _ in in_band(band)):
            measure(band, near)

    at_lock = runs[band, vtune]
    loaded = oscillate(bench, band, vtune, f"b{band}_loaded", extra=f"{DELTA_C:.4e}")
    ratio = (at_lock["frequency"] / loaded["frequency"]) ** 2 - 1
    if not ratio > 0:
        raise SpiceError("an added tank capacitance did not lower the frequency")

    tuning = Tuning(band=band, table=in_band(band), amplitude=at_lock["amplitude"], common=at_lock["common"],
                    clock_delay=at_lock["clock_delay"], vcm=at_lock["vcm"], tank_c=2 * DELTA_C / ratio)
    tuning.vtune = tuning.lock_vtune()
    tuning.kvco = tuning.local_kvco(tuning.vtune)
    if not tuning.kvco > 0:
        raise SpiceError(f"Kvco in band {band} near {tuning.vtune:.3f} V is not positive")
    return tuning


# ------------------------------------------------------------------------------
# Behavioural oscillator and dividers
# ------------------------------------------------------------------------------

MODELS = ROOT / "benches" / "behavioural" / "loop_models.spice"
PHASE  = "vco_phase"


def tank_lines(top, tuning, curve, control=None):
    """The oscillator as an excess-phase source behind the measured tank capacitance.

    The excess phase is a voltage in radians on 1 nF, charged by 1 nF times
    2 pi (f - f0), which keeps the current in the milliampere range while the
    loop settles. A zero-volt source between it and PHASE (trim_source) lets
    a session move the phase.
    """
    instance = top.only("vco")
    pins = top.pins(instance)
    name, vss = instance.name[1:], pins["vss"]
    table = ", ".join(f"{v:.5f},{f:.6e}" for v, f in zip(*curve))
    omega_tau = 2 * math.pi * F_TARGET * TANK_TAU
    return [
        f"* {instance.name} as a model: {tuning.tank_c * 1e15:.0f} fF a side, "
        f"{tuning.amplitude:.4f} V peak differential",
        f"b{name}_phase {vss} {PHASE}_excess i = 1n*2*pi*(pwl(v({control or pins['vtune']}), {table})"
        f" - {F_TARGET:.6e})",
        f"c{name}_phase {PHASE}_excess {vss} 1n",
        f"r{name}_phase {PHASE}_excess {vss} 1e15",
        f"v{name}_trim {PHASE} {PHASE}_excess 0",
        f"x{name}_tank {pins['tankp']} {pins['tankn']} {PHASE} {vss} tank_model f0={F_TARGET:.6e}"
        f" amplitude={tuning.amplitude:.6f} common={tuning.common:.6f} ctank={tuning.tank_c:.6e}"
        f" rsource={TANK_TAU / tuning.tank_c:.6e} gain={math.hypot(1, omega_tau):.6f}"
        f" lead={math.atan(omega_tau):.6f}",
    ]


def trim_source(top):
    return f"v.{TOP}v{top.only('vco').name[1:]}_trim"


@dataclass
class DividerFit:
    """Phase of each CML output pair against the VCO, or delay of a TSPC stage, with levels and edges."""
    kind: str
    ratio: float = 0.0
    edge: dict = field(default_factory=dict)
    levels: dict = field(default_factory=dict)
    sharpness: dict = field(default_factory=dict)
    delay: float = 0.0
    edge_time: float = 0.0
    threshold: float = 0.0
    load: float = 0.0


def divider_lines(instance, top, fit):
    pins = top.pins(instance)
    name, vss = instance.name[1:], pins["vss"]
    if fit.kind == "cml":
        lines = [f"* {instance.name} as a model, locked to the VCO phase by 1/{fit.ratio:g}"]
        for plus, minus in (("ip", "in"), ("qp", "qn")):
            high, low = fit.levels[plus]
            lines.append(f"x{name}_{plus} {PHASE} {pins[plus]} {pins[minus]} {vss} cml_model f0={F_TARGET:.6e}"
                         f" ratio={fit.ratio:g} edge={fit.edge[plus]:.6f} high={high:.6f} low={low:.6f}"
                         f" sharpness={fit.sharpness[plus]:.4f}")
        return lines

    flops = [f"{name}_q{index}" for index in range(DIVIDERS[instance.cell])]
    high, low = fit.levels["out"]
    delay = max(fit.delay - fit.edge_time / 2, 1e-15)
    lines = [f"* {instance.name} as a model, a Johnson counter clocked through its measured delay",
             f"a{name}_ck [{pins['ck']}] [{name}_ck] {name}_adc",
             f"a{name}_rst [{pins['rst']}] [{name}_rst] {name}_adc",
             f"a{name}_inv {flops[-1]} {name}_d0 {name}_inv"]
    for index, flop in enumerate(flops):
        data = f"{name}_d0" if index == 0 else flops[index - 1]
        lines.append(f"a{name}_f{index} {data} {name}_ck NULL {name}_rst {flop} {flop}_n {name}_ff")
    outputs = {"out": flops[-1]} | ({"q0": flops[0], "q1": flops[1]} if "q0" in pins else {})
    lines += [f"a{name}_{port} [{flop}] [{pins[port]}] {name}_dac" for port, flop in outputs.items()]
    lines += [f"c{name}_load {pins['ck']} {vss} {fit.load:.4e}",
              f".model {name}_adc adc_bridge(in_low={fit.threshold - 1e-3:.4f} in_high={fit.threshold + 1e-3:.4f}"
              " rise_delay=1e-15 fall_delay=1e-15)",
              f".model {name}_ff d_dff(clk_delay=1e-15 set_delay=1e-15 reset_delay=1e-15 ic=0"
              f" rise_delay={delay:.4e} fall_delay={delay:.4e})",
              f".model {name}_inv d_inverter(rise_delay=1e-15 fall_delay=1e-15)",
              f".model {name}_dac dac_bridge(out_low={low:.4f} out_high={high:.4f}"
              f" t_rise={fit.edge_time:.4e} t_fall={fit.edge_time:.4e})"]
    return lines


def behavioural_top(top, tuning, fits):
    """The top level with the oscillator and dividers replaced by models, every other block kept."""
    body = []
    for instance in top.instances:
        if instance.cell == "vco":
            body += tank_lines(top, tuning, tuning.curve())
        elif instance.cell == "cml_div2" or instance.cell in DIVIDERS:
            body += divider_lines(instance, top, fits[instance.name])
        else:
            body.append(instance.line())
    return f".include {MODELS}\n" + top.subckt("pinsampler_settling", body)


def vco_ratios(top):
    """Division ratio from the VCO of every net on the CML path."""
    ratios = {net: 1 for net in top.tank()}
    for _ in top.instances:
        for instance in top.of_cell("cml_div2"):
            pins = top.pins(instance)
            if pins["ckp"] in ratios:
                ratios |= {pins[port]: 2 * ratios[pins["ckp"]] for port in ("ip", "in", "qp", "qn")}
    return ratios


def sharpness(ratio):
    """k of tanh(k sin x)/tanh(k) whose slope at the crossing is ratio times that of sin x."""
    low, high = 1e-3, 50.0
    if ratio <= 1:
        return low
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if middle / math.tanh(middle) < ratio else (low, middle)
    return 0.5 * (low + high)


def fit_dividers(top, columns, loads, start, stop):
    """Divider models from a transistor run: CML phases and levels, TSPC delays and edges."""
    crossings = loopmeasure.rising_crossings(*columns[top.vco_signal()])
    ratios = vco_ratios(top)
    fits = {}
    for instance in top.of_cell("cml_div2"):
        pins = top.pins(instance)
        if pins["ckp"] not in ratios:
            raise SpiceError(f"{instance.name} is not clocked from the VCO")
        fit = DividerFit("cml", ratio=ratios[pins["ip"]])
        for plus, minus in (("ip", "in"), ("qp", "qn")):
            time, value = columns[f"v({top.probe(pins[plus])})-v({top.probe(pins[minus])})"]
            keep = (time > start) & (time < stop)
            rises = loopmeasure.rising_crossings(time[keep], value[keep])
            rises = rises[(rises > crossings[0]) & (rises < crossings[-1])]
            if rises.size < 3:
                raise SpiceError(f"{instance.name} does not divide in the transistor run")
            phase = math.pi + 2 * math.pi * loopmeasure.vco_phase(crossings, rises)
            fit.edge[plus] = float(np.angle(np.mean(np.exp(1j * phase / fit.ratio)))) * fit.ratio
            single_time, single = columns[f"v({top.probe(pins[plus])})"]
            inside = single[(single_time > start) & (single_time < stop)]
            high, low = float(inside.max()), float(inside.min())
            fit.levels[plus] = (high, low)
            omega = 2 * math.pi * F_TARGET / fit.ratio
            fit.sharpness[plus] = sharpness(slope_at(time, value, rises) / ((high - low) * omega))
        fits[instance.name] = fit

    for instance in top.of_cell(*DIVIDERS):
        pins = top.pins(instance)
        clock_time, clock = columns[f"v({top.probe(pins['ck'])})"]
        out_time, out = columns[f"v({top.probe(pins['out'])})"]
        keep = (out_time > start) & (out_time < stop)
        middle = mid_level(out[keep])
        high, low = float(np.median(out[keep][out[keep] > middle])), float(np.median(out[keep][out[keep] < middle]))
        threshold = mid_level(clock[(clock_time > start) & (clock_time < stop)])
        clock_rises = loopmeasure.rising_crossings(clock_time, clock, threshold)
        out_rises = loopmeasure.rising_crossings(out_time[keep], out[keep], 0.5 * (high + low))
        delays = [edge - clock_rises[clock_rises < edge][-1] for edge in out_rises if np.any(clock_rises < edge)]
        if len(delays) < 2:
            raise SpiceError(f"{instance.name} does not divide in the transistor run")
        fits[instance.name] = DividerFit("tspc", delay=float(np.median(delays)), levels={"out": (high, low)},
                                         edge_time=float((high - low) / slope_at(out_time, out, out_rises)),
                                         threshold=threshold, load=loads[instance.name])
    return fits


def divider_loads(bench):
    """Clock-input load of each TSPC stage, from the charge each edge of a 50 ohm clock draws."""
    folder, header, netlist, top = bench
    stages = top.of_cell(*DIVIDERS)
    if not stages:
        return {}
    ratios = vco_ratios(top)
    frequencies = {}
    for instance in stages:
        feeder = [other for other in top.of_cell("cml2cmos") if top.pin(instance, "ck") in other.nets]
        source = top.pin(feeder[0], "inp") if feeder else None
        frequencies[instance.name] = F_TARGET / ratios[source] if source in ratios else F_REF

    fixed = {"vdd": "vdd", "vss": "0", "rst": "0"}
    lines, saves = [supplies()], []
    for instance in stages:
        name, period = instance.name[1:], 1 / frequencies[instance.name]
        nets = [fixed.get(port, f"{name}_{port}") for port in top.cell_ports[instance.cell]]
        lines += [f"v{name} {name}_src 0 pulse(0 {{vdd}} {period / 4:.4e} {T_EDGE:.3e} {T_EDGE:.3e}"
                  f" {period / 2 - T_EDGE:.4e} {period:.4e})",
                  f"r{name} {name}_src {name}_ck 50",
                  f"x{name} {' '.join(nets)} {instance.cell}"]
        saves += [f"i(v{name})", f"v({name}_src)"]
    columns = run(folder, "divider_loads", header, netlist, "\n".join(lines) + "\n",
                  2.5 / min(frequencies.values()), saves)

    loads = {}
    for instance in stages:
        name = instance.name[1:]
        time, current = columns[f"i(v{name})"]
        source_time, source = columns[f"v({name}_src)"]
        level = source.max() / 2
        edges = np.concatenate([loopmeasure.rising_crossings(source_time, source, level),
                                loopmeasure.rising_crossings(source_time, -source, -level)])
        charges = []
        for edge in edges[edges > 1 / frequencies[instance.name]]:
            inside = (time > edge - T_EDGE) & (time < edge + T_EDGE)
            if inside.sum() > 3:
                charges.append(abs(np.trapezoid(current[inside], time[inside])))
        if not charges:
            raise SpiceError(f"no clock edge in the load run of {instance.name}")
        loads[instance.name] = float(np.mean(charges) / (2 * level))
    return loads


# ------------------------------------------------------------------------------
# Sampler and pump on the model tank
# ------------------------------------------------------------------------------

@dataclass
class Detector:
    lock_timing: float
    gain: float
    lag: float


def detector(bench, tuning):
    """Pump charge per reference cycle against the sampling timing, over slipping VCO periods.

    The model tank runs SWEEP_SLIP per reference cycle fast of 24 fref and
    then as much slow, with Vtune held by a source, so each cycle samples a
    new phase. The pump answers a cycle or two late, which moves the zero of
    each sweep by as much either way, so the lock point is their mean.
    """
    folder, header, netlist, top = bench
    slip = SWEEP_SLIP / T_REF
    sweep = ([0.0, 1.0], [F_TARGET * (1 - slip), F_TARGET * (1 + slip)])
    turn = SETTLE_START + (SWEEP_WARM + SWEEP_CYCLES) * T_REF
    stop = turn + (SWEEP_WARM + SWEEP_CYCLES) * T_REF
    body = [f"vsweep sweep vss pwl(0 1 {turn:.6e} 1 {turn + T_EDGE:.6e} 0)"]
    for instance in top.tank_side(leave=("cml_div2",)):
        body += tank_lines(top, tuning, sweep, "sweep") if instance.cell == "vco" else [instance.line()]
    deck = (f".include {MODELS}\n" + supplies() + reference(SETTLE_START, stop) + controls(tuning.band, sspd_on=True)
            + top.subckt("pinsampler_detector", body) + instantiate(top, "pinsampler_detector", trees=False)
            + f"vtune_hold vtune 0 {tuning.vtune:.6f}\n"
            + f".ic {sampler_holds(top, tuning.vcm)} v({TOP}{PHASE}_excess)=0\n")
    columns = run(folder, "detector", header, netlist, deck, stop,
                  [top.vco_signal(), top.sample_signal(), "i(vtune_hold)"], step=T_STEP_MODEL)

    crossings = loopmeasure.rising_crossings(*columns[top.vco_signal()])
    edges, timing = loopmeasure.loop_timing(crossings, top.sampling_edges(columns))
    time, current = columns["i(vtune_hold)"]
    charge = np.array([np.trapezoid(current[(time >= a) & (time <= b)], time[(time >= a) & (time <= b)])
                       for a, b in zip(edges[:-1], edges[1:])])
    edges, timing = edges[:-1], timing[:-1]
    period = 1 / F_TARGET
    zeros, gains = [], []
    for begin, end in ((SETTLE_START + SWEEP_WARM * T_REF, turn), (turn + SWEEP_WARM * T_REF, stop)):
        inside = (edges > begin) & (edges < end)
        if inside.sum() < SWEEP_CYCLES - 2:
            raise SpiceError("too few sampling edges in the detector run")
        zero, slope = loopmeasure.detector_zero(timing[inside], charge[inside], period)
        zeros.append(zero)
        gains.append(slope * period / (2 * math.pi * T_REF))
    half = ((zeros[1] - zeros[0] + period / 2) % period - period / 2) / 2
    lock = (zeros[0] + half + period / 2) % period - period / 2
    return Detector(lock_timing=lock, gain=float(np.mean(gains)), lag=abs(half) / SWEEP_SLIP)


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


def ten_cycles(bench, tuning, lock_timing):
    """Ten reference cycles of the whole top level on transistors, from lock with a STEP timing error."""
    top = bench[3]
    start = start_top(bench, tuning, lock_timing, PROBE + (TEN + 4) * T_REF)
    start.session.advance(start.first + TEN * T_REF + 0.3e-9)
    columns = start.session.vectors(top_saves(top))
    start.session.close()
    return start, columns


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
    step_time: float
    lock_timing: float
    pre_drift: float


def settling(bench, tuning, fits, detector_fit, delay):
    """Model oscillator and dividers with every other block on transistors, a STEP reference step from lock.

    The run starts in lock from its operating point. Once the first whole
    cycle has been sampled, the model VCO's phase is trimmed onto the lock
    point, which takes out the difference between this deck's clock delay
    and the top level's. When the timing has sat still for PRE_MIN cycles
    the reference steps by STEP at a plateau, and the run goes on until the
    last WINDOW_CYCLES + 1 edges have settled, or for POST_MAX cycles.
    """
    folder, header, netlist, top = bench
    first = SETTLE_START + delay + T_REF
    theta = (math.pi - 2 * math.pi * F_TARGET * (first - detector_fit.lock_timing)) % (2 * math.pi)
    stop = SETTLE_START + (PRE_MAX + POST_MAX + 4) * T_REF
    deck = (supplies() + reference(SETTLE_START, stop) + controls(tuning.band, sspd_on=True)
            + behavioural_top(top, tuning, fits) + instantiate(top, "pinsampler_settling")
            + f".ic {filter_holds(top, tuning.lock_vtune())} {sampler_holds(top, tuning.vcm)}"
            + f" v({TOP}{PHASE}_excess)={theta:.6f}\n")
    saves = [top.vco_signal(), top.sample_signal(), "v(vtune)"]
    # Take the plain operating point first, and the stepped one only if that
    # fails (as at fast). Gmin stepping from the start can leave the pfd's
    # latches in another of their DC states than the plain start does.
    for options in ("", OP_START):
        session = Session(folder, "settling", header, netlist, options + deck, stop, saves, step=T_STEP_MODEL,
                          settings=[f"xtrtol={XSPICE_TRTOL}"])
        try:
            session.advance(first + T_REF / 4)
            break
        except SpiceError:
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

    step_time, cycle = None, 1
    while True:
        cycle += CHECK_CYCLES
        session.advance(SETTLE_START + cycle * T_REF + T_REF / 4)
        edges, timing = timing_now()
        edges, timing = edges[1:], timing[1:]
        if step_time is None:
            if (timing.size >= PRE_MIN and quiet(timing)) or cycle >= PRE_MAX:
                step_time = SETTLE_START + cycle * T_REF + T_REF / 4
                lock_timing = float(np.mean(timing[-PRE_MIN:]))
                pre_drift = float(np.polyfit(np.arange(PRE_MIN), timing[-PRE_MIN:], 1)[0])
                session.alter(f"@vref[td] = {SETTLE_START + STEP:.6e}")
            continue
        after = edges > step_time
        if after.sum() > loopmeasure.WINDOW_CYCLES and (
                window_settled(timing[after] - lock_timing) or after.sum() >= POST_MAX):
            break

    columns = session.vectors(saves)
    session.close()
    return Settling(columns, step_time, lock_timing, pre_drift)


# ------------------------------------------------------------------------------
# Loop model on this corner's fits
# ------------------------------------------------------------------------------

def model_parameters(bench, tuning):
    """Model parameters of this corner, on the same fits as the settling run.

    The tuning of the locked band and the tank amplitude are the bench's own,
    the filter, leakage, sampler and pump come from the model's block fits.
    Every band row repeats the locked band, the only one a step response
    uses, and the helper is left out because it is off in both runs.
    """
    from model import fit as blocks
    from model.loop import BANDS, Parameters

    folder, header, netlist, top = bench
    where = folder / "model"
    where.mkdir(exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD") or 1.2)
    vtune = tuning.lock_vtune()
    try:
        leakage, curves = blocks.measure_vtune_node(header, netlist, where)
        middle = int(np.argmin(np.abs(np.array(blocks.FILTER_VTUNE) - vtune)))
        r1, c1, c2, _ = blocks.fit_filter(*curves[middle])
        c2_table = [blocks.fit_filter(*curve, fixed=(r1, c1))[2] for curve in curves]
        f_tank = (N + 1 / blocks.SLIDE) * F_REF
        admittance, preset, vtmon = blocks.measure_monitors(header, netlist, where, f_tank)
        preset_v, preset_ohm = blocks.fit_preset(*preset, r1)
        low, high = blocks.fit_thresholds(*vtmon, vdd)
        f_tank, vectors = blocks.measure_sampler(header, netlist, where, tuning.amplitude, admittance, vtune)
        phases, holds, node_amplitude, duty, waveform = blocks.sampler_record(f_tank, vectors, vdd)
        gain, _, offset, _ = blocks.fit_held(phases, holds)
        coefficients, taus, _ = blocks.fit_pump(*waveform)
    except (blocks.SimulationError, ValueError) as error:
        raise SpiceError(f"model fit failed: {error}") from None
    scale = tuning.amplitude / node_amplitude
    pump_v = np.linspace(-1.1, 1.1, blocks.PUMP_POINTS) * max(abs(holds.min()), abs(holds.max())) * scale
    volts, hertz = tuning.curve()
    return Parameters(
        corner=os.environ.get("SIGNOFF_CORNER", ""), temp_c=float(os.environ.get("SIGNOFF_TEMP") or 27),
        tuning_vtune_v=volts.tolist(), tuning_freq_hz=[hertz.tolist()] * BANDS,
        pump_v=pump_v.tolist(), pump_a=np.polyval(coefficients[::-1], pump_v).tolist(), pump_tau_s=taus,
        held_gain_v=float(gain * scale), held_offset_v=offset, pump_duty=duty,
        r1_ohm=r1, c1_f=c1, c2_f=c2, c2_vtune_v=list(blocks.FILTER_VTUNE), c2_table_f=c2_table,
        leak_a=blocks.fit_leakage(leakage), deadzone_s=0.0, helper_a=0.0,
        preset_v=preset_v, preset_ohm=preset_ohm, vtmon_low_v=low, vtmon_high_v=high, vdd_v=vdd,
        generated_by="benches/loop.py, its own tuning with the model's block fits")


def model_trajectory(params, band, start_error, edges):
    """Timing error of the model at each reference edge, from lock with start_error."""
    from model.loop import Controls, Loop

    loop = Loop(params, fref_hz=F_REF)
    loop.start_locked(band, start_error)
    controls = Controls(band=band, bias_en=True, vco_en=True, sspd_en=True, fll_en=False, fll_clr=True,
                        div_rst=False, vtmon_en=True, drv_en=True)
    return np.array([loop.cycle(controls).timing_error_s for _ in range(edges)])


def model_error(params, band, runs):
    """Model against transistors on the phase-step response, in percent.

    runs holds timing-error trajectories, each against its own lock timing:
    the settling run's from its reference step, and the ten-cycle run's. The
    model starts in lock with each run's first error and is advanced edge by
    edge. The figure is the largest difference between model and run at any
    edge of either trajectory, in percent of that run's first error.
    """
    return max(loopmeasure.model_error_pct(errors, model_trajectory(params, band, errors[0], errors.size), errors[0])
               for errors in runs)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def write_trace(path, edges, timing, lock_timing, vtune):
    np.savetxt(path, np.column_stack([edges, timing - lock_timing, np.interp(edges, *vtune)]), delimiter=",",
               header="ref_edge_s,timing_error_s,vtune_v", comments="")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def figure(name, value, digits):
    print(f"{name} = {value:.{digits}f}", flush=True)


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


def two_runs(bench, tuning, detector_fit):
    """The ten-cycle run and the settling run, which stand in for the whole loop, and the model."""
    folder, header, netlist, top = bench
    before = cpu_seconds()
    loads = divider_loads(bench)
    print("divider load run: each TSPC stage on transistors from a 50 ohm clock")
    figure("divider_load_cpu_s", cpu_seconds() - before, 0)
    before = cpu_seconds()
    start, columns = ten_cycles(bench, tuning, detector_fit.lock_timing)
    ten_cpu = cpu_seconds() - before

    # Refit the model tank to the top level: its frequency offset, swing and common mode.
    tuning.top_offset = start.frequency - tuning.frequency(start.vtune)
    time, value = columns[top.vco_signal()]
    tuning.amplitude = 0.5 * np.ptp(value[time > start.first])
    common_time, common = columns[f"v({TOP}{top.tank()[0]})+v({TOP}{top.tank()[1]})"]
    tuning.common = 0.5 * float(np.mean(common[common_time > start.first]))
    delay = clock_delay(reference_rises(start.delay, time[-1]), top.sampling_edges(columns))
    fits = fit_dividers(top, columns, loads, start.first - T_REF, start.first + TEN * T_REF)

    before = cpu_seconds()
    result = settling(bench, tuning, fits, detector_fit, delay)
    settling_cpu = cpu_seconds() - before
    counted = counted_cycles(top, columns, start.first, result.lock_timing)

    crossings = loopmeasure.rising_crossings(*result.columns[top.vco_signal()])
    sampled = top.sampling_edges(result.columns)
    edges, timing = loopmeasure.timing_series(crossings, sampled)
    after = edges > result.step_time
    errors = timing[after] - result.lock_timing
    late = np.flatnonzero(np.abs(errors) > 5e-12)
    settle_time = edges[after][late[-1] + 1] - result.step_time if late.size and late[-1] + 1 < errors.size else 0.0

    write_trace(folder / "settling.csv", edges, timing, result.lock_timing, result.columns["v(vtune)"])
    ten_edges, ten_timing = loopmeasure.timing_series(loopmeasure.rising_crossings(*columns[top.vco_signal()]),
                                                      top.sampling_edges(columns))
    write_trace(folder / "ten_cycle.csv", ten_edges, ten_timing,
                ten_timing[np.argmin(np.abs(ten_edges - start.first))] - counted["errors"][0], columns["v(vtune)"])
    (folder / "fit.json").write_text(json.dumps(
        {"band": tuning.band, "tuning": tuning.table, "top_offset_hz": tuning.top_offset,
         "vtune_lock_v": tuning.lock_vtune(), "amplitude_v": tuning.amplitude, "common_v": tuning.common,
         "tank_capacitance_f": tuning.tank_c, "clock_delay_s": delay, "lock_timing_s": result.lock_timing,
         "detector_gain_a_per_rad": detector_fit.gain,
         "dividers": {name: fit.__dict__ for name, fit in fits.items()}}, indent=1, default=float))

    print("ten-cycle run: whole top level on transistors, from lock with a 30 ps timing error")
    figure("ten_cycle_frequency_error_mhz", (start.frequency - F_TARGET) / 1e6, 3)
    figure("ten_cycle_start_error_ps", counted["errors"][0] * 1e12, 2)
    figure("ten_cycle_end_error_ps", counted["errors"][-1] * 1e12, 2)
    figure("vco_cycles_ten", counted["cycles"], 3)
    figure("correction_pct", counted["correction"], 1)
    figure("power_mw", counted["power"], 2)
    figure("ten_cycle_cpu_s", ten_cpu, 0)

    print("settling run: behavioural VCO and dividers, every other block on transistors")
    figure("settling_pre_step_drift_ps_per_cycle", abs(result.pre_drift) * 1e12, 4)
    figure("settling_step_ps", errors[0] * 1e12, 2)
    figure("settling_time_ns", settle_time * 1e9, 1)
    figure("settling_run_ns", (edges[-1] - SETTLE_START) * 1e9, 1)
    figure("residual_ps", loopmeasure.residual_ps(crossings, sampled, result.lock_timing), 3)
    figure("drift_ps_per_cycle", abs(loopmeasure.drift_ps_per_cycle(crossings, sampled)), 4)
    figure("cycles_per_ref", loopmeasure.cycles_per_ref(crossings, sampled), 5)
    figure("settling_cpu_s", settling_cpu, 0)

    before = cpu_seconds()
    params = model_parameters(bench, tuning)
    params.save(folder / "model_parameters.json")
    print("model on the fitted parameters against both runs")
    figure("model_error_pct", model_error(params, tuning.band, (errors, counted["errors"])), 1)
    figure("model_cpu_s", cpu_seconds() - before, 0)


def one_run(bench, tuning, detector_fit):
    """The whole loop on transistors, from lock with a timing error until it has settled."""
    folder, header, netlist, top = bench
    before = cpu_seconds()
    start, columns = whole_loop(bench, tuning, detector_fit.lock_timing)
    whole_cpu = cpu_seconds() - before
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
    figure("whole_cpu_s", whole_cpu, 0)

    before = cpu_seconds()
    params = model_parameters(bench, tuning)
    params.save(folder / "model_parameters.json")
    first = int(np.argmin(np.abs(edges - start.first)))
    print("model on the fitted parameters against the whole loop")
    figure("model_error_pct", model_error(params, tuning.band, (timing[first:] - timing[-1],)), 1)
    figure("model_cpu_s", cpu_seconds() - before, 0)


def main():
    header, netlist, folder = environment()
    try:
        check_nodes(netlist)
        bench = (folder, header, netlist, TopLevel.read(netlist))
        tuning = tune(bench)
        tune_cpu = cpu_seconds()
        detector_fit = detector(bench, tuning)
        fitted(tuning, detector_fit)
        figure("tuning_cpu_s", tune_cpu, 0)
        figure("detector_cpu_s", cpu_seconds() - tune_cpu, 0)
        if os.environ.get("PINSAMPLER_LOOP", "") == "whole":
            one_run(bench, tuning, detector_fit)
        else:
            two_runs(bench, tuning, detector_fit)
    except (SpiceError, ValueError) as error:
        raise SystemExit(f"loop.py: {error}") from None
    figure("cpu_s", cpu_seconds(), 0)


if __name__ == "__main__":
    main()
