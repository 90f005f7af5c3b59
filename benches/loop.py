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
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

# The project root goes first, because benches/model.py would hide the model package.
ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
import loopmeasure  # noqa: E402
from model.fit import OP_START, SUPPLIES, SimulationError, operating_point, trouble  # noqa: E402

# ------------------------------------------------------------------------------
# Loop and run constants
# ------------------------------------------------------------------------------

F_REF          = 400e6
T_REF          = 1 / F_REF
N              = 24
F_TARGET       = N * F_REF
STEP           = 30e-12
SMALL_STEP     = 5e-12
FREQUENCY_STEP = 5e6
COMPARE_EDGES  = 10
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

    @classmethod
    def parse(cls, line, where):
        """An x line of a subcircuit body; where names the body in the error."""
        words = line.split()
        plain = [word for word in words[1:] if "=" not in word]
        if words[0][0].lower() != "x" or len(plain) < 2:
            raise SpiceError(f"unexpected element in {where}: {line}")
        return cls(words[0], plain[:-1], plain[-1], [word for word in words[1:] if "=" in word])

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
    """spice/pinsampler_analog.spice as instances, with every cell as (ports, body lines)."""
    name: str
    ports: list
    instances: list
    cells: dict

    @classmethod
    def read(cls, netlist):
        cells = subcircuits(Path(netlist).read_text())
        cells |= subcircuits((ROOT / "spice" / "vco.spice").read_text())
        top = subcircuits((ROOT / "spice" / "pinsampler_analog.spice").read_text())
        if "pinsampler_analog" not in top:
            raise SpiceError("spice/pinsampler_analog.spice holds no pinsampler_analog")
        ports, body = top["pinsampler_analog"]
        instances = [Instance.parse(line, "the top level") for line in body]
        return cls("pinsampler_analog", ports, instances, cells)

    @property
    def cell_ports(self):
        return {name: ports for name, (ports, _) in self.cells.items()}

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

PROGRESS = None


def progress(text):
    """A line of progress.log in the run folder, which make loop shows while the run goes on."""
    if PROGRESS is not None:
        with open(PROGRESS, "a") as stream:
            stream.write(text + "\n")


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
    progress(f"{name}: {stop * 1e9:.2f} ns in one run, log {log}")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    # A transient op in place of the operating point drops the .ic holds.
    failure = trouble(log.read_text(errors="replace"), op_fallback=False)
    if done.returncode != 0 or failure or not data.exists():
        reason = failure or f"exit {done.returncode}"
        raise SpiceError(f"ngspice failed in {name} ({reason}), see {log}")
    return dict(zip(saves, loopmeasure.read_wrdata(data)))


class Session:
    """ngspice in pipe mode, for a run that stops, is looked at, altered and resumed."""

    def __init__(self, folder, name, header, netlist, body, stop, saves, step=T_STEP, settings=()):
        self.folder, self.name, self.count, self.started, self.stop = folder, name, 0, False, stop
        self.cpu = 0.0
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
        failure = trouble("".join(lines), op_fallback=False)
        if failure:
            self.fail(failure)

    def fail(self, reason):
        self.close()
        raise SpiceError(f"ngspice failed in {self.name} ({reason}), see {self.folder / self.name}.log")

    def advance(self, stop):
        """Run on to the first time point after stop."""
        progress(f"{self.name}: on to {stop * 1e9:.2f} of at most {self.stop * 1e9:.2f} ns, "
                 f"log {self.folder / self.name}.log")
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
        """End ngspice and keep the CPU time it took."""
        if self.process.returncode is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.log.write(self.process.stdout.read())
            _, status, usage = os.wait4(self.process.pid, 0)
            self.process.returncode = os.waitstatus_to_exitcode(status)
            self.cpu = usage.ru_utime + usage.ru_stime
        if not self.log.closed:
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

# The helper pump with its logic held, for the settling run. Standard-cell
# outputs go by the kit's Liberty pin names.
HELPER       = "dzpump"
HELPER_OFF   = "dzpump_off"
CELL_OUTPUTS = ("X", "Y", "Q", "Q_N")
LEVEL_AGREE  = 0.01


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
        f"i{name}_step {vss} {PHASE}_excess dc 0",
        f"v{name}_trim {PHASE} {PHASE}_excess 0",
        f"x{name}_tank {pins['tankp']} {pins['tankn']} {PHASE} {vss} tank_model f0={F_TARGET:.6e}"
        f" amplitude={tuning.amplitude:.6f} common={tuning.common:.6f} ctank={tuning.tank_c:.6e}"
        f" rsource={TANK_TAU / tuning.tank_c:.6e} gain={math.hypot(1, omega_tau):.6f}"
        f" lead={math.atan(omega_tau):.6f}",
    ]


def trim_source(top):
    return f"v.{TOP}v{top.only('vco').name[1:]}_trim"


def frequency_source(top):
    return f"i.{TOP}i{top.only('vco').name[1:]}_step"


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
    pair: tuple = ()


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
    clock = f"%vd({' '.join(fit.pair)})" if fit.pair else pins["ck"]
    lines = [f"* {instance.name} as a model, a Johnson counter clocked through its measured delay",
             f"a{name}_ck [{clock}] [{name}_ck] {name}_adc",
             f"a{name}_rst [{pins['rst']}] [{name}_rst] {name}_adc",
             f"a{name}_inv {flops[-1]} {name}_d0 {name}_inv"]
    for index, flop in enumerate(flops):
        data = f"{name}_d0" if index == 0 else flops[index - 1]
        lines.append(f"a{name}_f{index} {data} {name}_ck NULL {name}_rst {flop} {flop}_n {name}_ff")
    outputs = {"out": flops[-1]} | ({"q0": flops[0], "q1": flops[1]} if "q0" in pins else {})
    lines += [f"a{name}_{port} [{flop}] [{pins[port]}] {name}_dac" for port, flop in outputs.items()]
    lines += [f"c{name}_load {pins['ck']} {vss} {fit.load:.4e}"] if not fit.pair else []
    lines += [f".model {name}_adc adc_bridge(in_low={fit.threshold - 1e-3:.4f} in_high={fit.threshold + 1e-3:.4f}"
              " rise_delay=1e-15 fall_delay=1e-15)",
              f".model {name}_ff d_dff(clk_delay=1e-15 set_delay=1e-15 reset_delay=1e-15 ic=0"
              f" rise_delay={delay:.4e} fall_delay={delay:.4e})",
              f".model {name}_inv d_inverter(rise_delay=1e-15 fall_delay=1e-15)",
              f".model {name}_dac dac_bridge(out_low={low:.4f} out_high={high:.4f}"
              f" t_rise={fit.edge_time:.4e} t_fall={fit.edge_time:.4e})"]
    return lines


def behavioural_top(top, tuning, fits, helper):
    """The top level with the oscillator and dividers replaced by models, the loop's other blocks kept.

    The converter ahead of the feedback divide-by-6 is part of that stage's
    model, which is clocked by the CML pair itself. The output drivers are
    left out: the divider models drive them from ideal sources, so the loop
    cannot see them, and their bias outputs stay open as those of the
    modelled dividers do. The helper pump, off while the loop is locked,
    stands as helper, its devices with its logic held (helper_off).
    """
    body = []
    for instance in top.instances:
        if instance.cell in ("cml2cmos", "cml_driver"):
            continue
        if instance.cell == "vco":
            body += tank_lines(top, tuning, tuning.curve())
        elif instance.cell == "cml_div2" or instance.cell in DIVIDERS:
            body += divider_lines(instance, top, fits[instance.name])
        elif instance.cell == HELPER:
            body.append(Instance(instance.name, instance.nets, HELPER_OFF, instance.params).line())
        else:
            body.append(instance.line())
    return f".include {MODELS}\n" + helper + top.subckt("pinsampler_settling", body)


def helper_off(bench, vtune):
    """The helper pump with fll_en low, as the locked loop meets it, as a subcircuit HELPER_OFF.

    With en low the helper's logic holds every net that it drives into the
    pump, whatever up and dn do. Its devices reached from vtune and ibias
    without passing a net that a standard cell drives (switches, tails,
    mirrors, the dummy follower and their capacitors) stay as drawn, and
    each such net that they or the ports meet stands as a source at its
    level. The levels come from two operating points of the helper with en
    low and clr high (as controls() sets them), up and dn both low and both
    high: a net that moves between them by more than LEVEL_AGREE of vdd, or
    that sits further than that from a rail, fails the run.
    """
    folder, header, netlist, top = bench
    if HELPER not in top.cells:
        raise SpiceError(f"the netlist holds no {HELPER}")
    ports, body = top.cells[HELPER]
    logic, devices, driven = [], [], set()
    for line in body:
        instance = Instance.parse(line, HELPER)
        pins = top.cells.get(instance.cell, ([], []))[0]
        outputs = {net for net, pin in zip(instance.nets, pins) if pin in CELL_OUTPUTS}
        (logic if outputs else devices).append(instance)
        driven |= outputs
    reached, kept = {"vtune", "ibias"}, []
    while True:
        joining = [instance for instance in devices if instance not in kept and reached & set(instance.nets)]
        if not joining:
            break
        kept += joining
        reached |= {net for instance in joining for net in instance.nets} - driven - {"vdd", "vss"}
    held = sorted(({net for instance in kept for net in instance.nets} | set(ports)) & driven)

    levels = []
    for level in ("0", "{vdd}"):
        try:
            found = operating_point(header, netlist, folder, "helper_off",
                                    SUPPLIES + f"vup up 0 {level}\nvdn dn 0 {level}\nvtune vtune 0 {vtune:.6f}\n"
                                    f"xhelper up dn off on vtune flag ib_dz vdd 0 {HELPER}\n")
        except SimulationError as error:
            raise SpiceError(str(error)) from None
        try:
            levels.append({net: found[f"xhelper.{net}" if net not in ports else net] for net in held})
        except KeyError as error:
            raise SpiceError(f"helper_off: no level for {error} in the operating point") from None
    if "vdd" not in found:
        raise SpiceError("helper_off: no vdd in the operating point")
    vdd = found["vdd"]
    for net in held:
        low, high = levels[0][net], levels[1][net]
        if abs(high - low) > LEVEL_AGREE * vdd or min(abs(low), abs(low - vdd)) > LEVEL_AGREE * vdd:
            raise SpiceError(f"helper_off: {net} is not held by en ({low:.3f} V with up and dn low, "
                             f"{high:.3f} V with both high)")
    lines = [f".subckt {HELPER_OFF} {' '.join(ports)}",
             f"* {HELPER} with en low, written by benches/loop.py: its devices on vtune and ibias as drawn,",
             f"* {len(logic)} standard cells as the {len(held)} levels that en holds"]
    lines += [instance.line() for instance in devices if instance in kept]
    lines += [f"v{net}_held {net} vss {levels[0][net]:.6f}" for net in held]
    return "\n".join(lines + [f".ends {HELPER_OFF}"]) + "\n"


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


def cml_fits(top, columns, start, stop):
    """CML divider models from a transistor run: phase of each output pair against the VCO, levels and edges."""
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
    return fits


def converter_feeds(top):
    """The CML pair behind each TSPC stage that a cml2cmos clocks, as {stage: (plus, minus, driver, port)}."""
    found = {}
    for instance in top.of_cell(*DIVIDERS):
        feeder = [other for other in top.of_cell("cml2cmos") if top.pin(other, "out") == top.pin(instance, "ck")]
        if not feeder:
            continue
        plus, minus = top.pin(feeder[0], "inp"), top.pin(feeder[0], "inn")
        for driver in top.of_cell("cml_div2"):
            pins = top.pins(driver)
            for port, other in (("ip", "in"), ("qp", "qn")):
                if pins[port] == plus and pins[other] == minus:
                    found[instance.name] = (plus, minus, driver.name, port)
        if instance.name not in found:
            raise SpiceError(f"{feeder[0].name} is not fed by a CML divider pair")
    return found


def tspc_fits(bench, cml):
    """TSPC divider models from each stage on transistors, clocked at its own frequency.

    A stage behind cml2cmos is run with its converter, fed by the CML
    divider's model with the levels and edges fitted in cml, and its delay
    counts from the pair's crossing. Any other stage is clocked through
    50 ohm, and the charge that each clock edge draws loads the model's
    clock net. The run lasts three and a half output periods of the slowest
    stage, so that every stage divides twice.
    """
    folder, header, netlist, top = bench
    stages = top.of_cell(*DIVIDERS)
    if not stages:
        return {}
    ratios = vco_ratios(top)
    feeds = converter_feeds(top)
    frequencies = {}
    for instance in stages:
        feed = feeds.get(instance.name)
        frequencies[instance.name] = F_TARGET / ratios[feed[0]] if feed else F_REF

    fixed = {"vdd": "vdd", "vss": "0", "rst": "0"}
    lines, saves = [f".include {MODELS}\n" + supplies()], []
    for instance in stages:
        name, period = instance.name[1:], 1 / frequencies[instance.name]
        nets = [fixed.get(port, f"{name}_{port}") for port in top.cell_ports[instance.cell]]
        feed = feeds.get(instance.name)
        if feed:
            pair = cml[feed[2]]
            high, low = pair.levels[feed[3]]
            lines += [f"x{name}_src 0 {name}_inp {name}_inn 0 cml_model f0={F_TARGET:.6e} ratio={pair.ratio:g}"
                      f" edge=0 high={high:.6f} low={low:.6f} sharpness={pair.sharpness[feed[3]]:.4f}",
                      f"x{name}_convert {name}_inp {name}_inn {name}_ck vdd 0 cml2cmos"]
            saves += [f"v({name}_inp)-v({name}_inn)"]
        else:
            lines += [f"v{name} {name}_src 0 pulse(0 {{vdd}} {period / 4:.4e} {T_EDGE:.3e} {T_EDGE:.3e}"
                      f" {period / 2 - T_EDGE:.4e} {period:.4e})",
                      f"r{name} {name}_src {name}_ck 50"]
            saves += [f"i(v{name})", f"v({name}_src)", f"v({name}_ck)"]
        lines.append(f"x{name} {' '.join(nets)} {instance.cell}")
        saves.append(f"v({name}_out)")
    stop = max(3.5 * 2 * DIVIDERS[instance.cell] / frequencies[instance.name] for instance in stages)
    columns = run(folder, "tspc_stages", header, netlist, "\n".join(lines) + "\n", stop, saves)

    fits = {}
    for instance in stages:
        name = instance.name[1:]
        feed = feeds.get(instance.name)
        load, pair = 0.0, ()
        if feed:
            clock_time, clock = columns[f"v({name}_inp)-v({name}_inn)"]
            threshold, pair = 0.0, feed[:2]
        else:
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
                raise SpiceError(f"no clock edge in the run of {instance.name}")
            load = float(np.mean(charges) / (2 * level))
            clock_time, clock = columns[f"v({name}_ck)"]
            threshold = mid_level(clock)

        out_time, out = columns[f"v({name}_out)"]
        keep = out_time > 1 / frequencies[instance.name]
        middle = mid_level(out[keep])
        high, low = float(np.median(out[keep][out[keep] > middle])), float(np.median(out[keep][out[keep] < middle]))
        out_rises = loopmeasure.rising_crossings(out_time[keep], out[keep], 0.5 * (high + low))

        def delays_after(clock_rises):
            return [edge - clock_rises[clock_rises < edge][-1] for edge in out_rises if np.any(clock_rises < edge)]

        delays = delays_after(loopmeasure.rising_crossings(clock_time, clock, threshold))
        if pair:
            # The converter may invert, so the stage is clocked by whichever crossing of the pair comes last.
            falling = delays_after(loopmeasure.rising_crossings(clock_time, -clock, -threshold))
            if falling and delays and np.median(falling) < np.median(delays):
                delays, pair = falling, pair[::-1]
        if len(delays) < 2:
            raise SpiceError(f"{instance.name} does not divide in its run")
        fits[instance.name] = DividerFit("tspc", delay=float(np.median(delays)), levels={"out": (high, low)},
                                         edge_time=float((high - low) / slope_at(out_time, out, out_rises)),
                                         threshold=threshold, load=load, pair=pair)
    return fits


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
# Loop model of the model bench against the runs
# ------------------------------------------------------------------------------

class ModelFit:
    """model.fit at this corner, the model bench's own decks and code, in a process beside the runs.

    Its runs start in lock and stay there, so the fit leaves out the VCO
    restart and the helper (model.fit --locked), which the model then refuses.
    """

    def __init__(self, header, netlist, folder):
        self.folder = folder / "model"
        self.folder.mkdir(exist_ok=True)
        self.out = self.folder / "params.json"
        self.out.unlink(missing_ok=True)
        self.log = self.folder / "fit.log"
        corner, temp = os.environ.get("SIGNOFF_CORNER", "tt"), os.environ.get("SIGNOFF_TEMP", "27")
        command = [sys.executable, "-m", "model.fit", str(header), str(netlist), str(self.folder),
                   "--out", str(self.out), "--locked",
                   "--generated-by", f"model.fit --locked in benches/loop.py at {corner}, {temp} C, "
                                     f"folder {self.folder}"]
        with open(self.log, "w") as stream:
            self.process = subprocess.Popen(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        progress(f"model fit: running beside the transistor runs, log {self.log}")

    def result(self):
        """The fitted parameters and the CPU seconds of the fit with its ngspice runs."""
        from model.loop import Parameters

        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        if self.process.returncode != 0 or not self.out.exists():
            raise SpiceError(f"the model fit failed (exit {self.process.returncode}), see {self.log}")
        return Parameters.load(self.out), usage.ru_utime + usage.ru_stime


def model_lock_timing(params, band, vtune):
    """The model's stable lock point as sampling edge minus the VCO's rising crossing, in seconds.

    The model's phase leads the fitted tank sine by the held voltage's phase,
    and the timed crossing is where that sine falls through zero.
    """
    points = params.lock_phases(1.0 if params.kvco(band, vtune) >= 0 else -1.0, params.amplitude(band, vtune))
    if not points.size:
        raise SpiceError("the fitted detector has no stable lock point")
    held_phase = float(params.notes.get("held_phase_rad", 0.0)) / (2 * math.pi)
    cycles = (points[0] - held_phase - 0.5 + 0.5) % 1.0 - 0.5
    return cycles / float(params.frequency(band, vtune))


def with_offset(params, offset):
    """The parameters with every tuning curve moved by offset hertz."""
    from model.loop import Parameters

    data = asdict(params)
    data["tuning_freq_hz"] = [[value + offset for value in row] for row in params.tuning_freq_hz]
    return Parameters(**data)


def model_run(params, band, edges, start_error, events):
    """The model through the events of a run, from lock at its first stepped edge.

    The model starts with the run's error at that edge and meets every later
    event as the run did: a reference step as a jump of its VCO phase at the
    first edge after the alter, a frequency step from the period in which it
    was altered, by the share of that period left after the alter. Returns
    the model's timing error at every edge, NaN before the first.
    """
    from model.loop import Controls, Loop

    first = int(np.flatnonzero(edges > events[0][3])[0])
    loop = Loop(params, fref_hz=F_REF)
    loop.start_locked(band, float(start_error))
    controls = Controls(band=band, bias_en=True, vco_en=True, sspd_en=True, fll_en=False, fll_clr=True,
                        div_rst=False, vtmon_en=True, drv_en=True)
    jumps = {int(np.flatnonzero(edges > time)[0]): size for _, kind, size, time in events[1:] if kind == "phase"}
    offsets = {}
    for _, kind, size, time in events:
        if kind == "frequency":
            last = int(np.flatnonzero(edges < time)[-1])
            offsets[last] = size * (edges[last + 1] - time) / T_REF
            offsets[last + 1] = size
    model = np.full(edges.size, np.nan)
    for edge in range(first, edges.size):
        if edge in jumps:
            loop.phase += jumps[edge] * float(params.frequency(band, loop.vtune))
        if edge in offsets:
            loop.params = with_offset(params, offsets[edge])
        model[edge] = loop.cycle(controls).timing_error_s
    return model


def step_windows(edges, errors, model, events):
    """Model against run in the window of each event, in percent, by the event's name.

    Each trajectory is taken from its own error just ahead of the event, so
    that an earlier difference does not count twice. A phase step's window
    is its first stepped edge and COMPARE_EDGES more, whose open-loop error
    is the step. A frequency step's window is the COMPARE_EDGES edges after
    it, whose open-loop error is the phase ramp of the step since the alter.
    """
    found = {}
    for name, kind, size, time in events:
        begin = int(np.flatnonzero(edges > time)[0])
        if kind == "phase":
            window = slice(begin, begin + COMPARE_EDGES + 1)
            run, ahead = errors[window] - (errors[begin] - size), model[window] - (model[begin] - size)
            open_loop = np.full(COMPARE_EDGES + 1, size)
        else:
            window = slice(begin, begin + COMPARE_EDGES)
            run, ahead = errors[window] - errors[begin - 1], model[window] - model[begin - 1]
            open_loop = (edges[window] - time) * size / F_TARGET
        if run.size != open_loop.size:
            raise SpiceError(f"the run ends inside the window of its {name} step")
        found[name] = loopmeasure.model_error_pct(run, ahead, open_loop)
    return found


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


@dataclass
class Stepped:
    """A settling run's timing against its own lock, from the edge before its first event on."""
    events: list
    lock_timing: float
    edges: np.ndarray
    errors: np.ndarray

    @classmethod
    def of(cls, top, result):
        crossings = loopmeasure.rising_crossings(*result.columns[top.vco_signal()])
        edges, timing = loopmeasure.timing_series(crossings, top.sampling_edges(result.columns))
        keep = edges > result.events[0][3] - T_REF
        return cls(result.events, result.lock_timing, edges[keep], timing[keep] - result.lock_timing)


def held_to(params, band, vtune, runs):
    """Model against stepped runs: lock error and each event's window, in percent, by name."""
    found = {}
    for run_ in runs:
        first = int(np.flatnonzero(run_.edges > run_.events[0][3])[0])
        model = model_run(params, band, run_.edges, run_.errors[first], run_.events)
        found |= step_windows(run_.edges, run_.errors, model, run_.events)
    found["lock"] = loopmeasure.lock_error_pct(model_lock_timing(params, band, vtune), runs[0].lock_timing,
                                               1 / F_TARGET)
    return found


def compare(params, band, vtune, runs):
    """Model against the stepped runs, printed by window, and model_error_pct as the worst."""
    found = held_to(params, band, vtune, runs)
    print("model of the model bench's fit against the stepped runs")
    figure("lock_timing_ps", runs[0].lock_timing * 1e12, 2)
    figure("model_lock_timing_ps", model_lock_timing(params, band, vtune) * 1e12, 2)
    for name, value in found.items():
        figure(f"model_error_{name}_pct", value, 1)
    figure("model_error_pct", max(found.values()), 1)


def record(path, tuning, runs):
    """The stepped runs from their first event on, which a later model fit can be held to."""
    corner, temp = os.environ.get("SIGNOFF_CORNER", "tt"), float(os.environ.get("SIGNOFF_TEMP") or 27)
    path.write_text(json.dumps(
        {"generated_by": f"benches/loop.py (make recorded), settling and step runs at {corner}, {temp:g} C",
         "corner": corner, "temp_c": temp, "band": tuning.band, "vtune_lock_v": tuning.lock_vtune(),
         "runs": [{"events": run_.events, "lock_timing_s": run_.lock_timing, "edges_s": run_.edges.tolist(),
                   "errors_s": run_.errors.tolist()} for run_ in runs]}, indent=1) + "\n")


def held_to_record(params, path):
    """Model against recorded stepped runs: lock error and each window, in percent, by name."""
    try:
        data = json.loads(Path(path).read_text())
        runs = [Stepped([(str(name), str(kind), float(size), float(time)) for name, kind, size, time in run_["events"]],
                        float(run_["lock_timing_s"]), np.array(run_["edges_s"], float),
                        np.array(run_["errors_s"], float)) for run_ in data["runs"]]
        band, vtune = int(data["band"]), float(data["vtune_lock_v"])
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: not a recorded settling run ({error})") from None
    if not runs or any(run_.edges.size != run_.errors.size or not run_.events for run_ in runs):
        raise ValueError(f"{path}: not a recorded settling run (edges, errors or events missing)")
    return held_to(params, band, vtune, runs)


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
    global PROGRESS
    header, netlist, folder = environment()
    PROGRESS = folder / "progress.log"
    PROGRESS.unlink(missing_ok=True)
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
