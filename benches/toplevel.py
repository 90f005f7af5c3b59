# ==============================================================================
# toplevel.py  top-level netlist and deck pieces of the loop benches
# ==============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import loopmeasure
from spicerun import SpiceError

ROOT = Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------------------
# Loop constants
# ------------------------------------------------------------------------------

F_REF          = 400e6
T_REF          = 1 / F_REF
N              = 24
F_TARGET       = N * F_REF
T_EDGE         = 100e-12
REF_SWING      = 0.8
KICK           = 3e-3
VTUNE_LOW      = 0.2
VTUNE_HIGH     = 1.0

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
