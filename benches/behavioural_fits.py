# ==============================================================================
# behavioural_fits.py  oscillator, divider and detector fits of the loop bench
# ==============================================================================

import math
from dataclasses import dataclass, field

import numpy as np

import loopmeasure
from model.fit import SUPPLIES, SimulationError, operating_point
from spicerun import T_STEP_MODEL, SpiceError, run
from toplevel import (DIVIDERS, F_REF, F_TARGET, ROOT, SAMPLER_VCM, T_EDGE, T_REF, TOP, VTUNE_HIGH,
                      VTUNE_LOW, Instance, clock_delay, controls, instantiate, mid_level, period_frequency,
                      reference, reference_rises, sampler_holds, slope_at, supplies, tank_kick)

# ------------------------------------------------------------------------------
# Fit constants
# ------------------------------------------------------------------------------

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

# The detector sweep and the settling run start their reference here.
SETTLE_START   = 0.2e-9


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
