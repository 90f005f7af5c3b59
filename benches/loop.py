#!/usr/bin/env python3
# ==============================================================================
# loop.py  transistor loop after handover, at one corner
# ==============================================================================

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeasure  # noqa: E402

F_REF       = 400e6
N           = 24
F_TARGET    = N * F_REF
ERROR_START = 30e-12
T_STOP      = 250e-9
T_STEP      = 3e-12
T_TUNE      = 6e-9
T_PHASE     = 8e-9
REF_START   = 4e-9
VTUNE_LOW   = 0.2
VTUNE_HIGH  = 1.0

# Falling zero crossings of v(tankp)-v(tankn) are the stable lock points,
# because the pump sources on a positive held voltage and the VCO speeds up.
# The sampler holds from the falling edge of its switch clock ckt, which is
# taken in place of ck_ref so that the start error counts from the real
# sampling instant and not from two inverter delays ahead of it.
VCO_SIGNAL    = "v({0}tankn)-v({0}tankp)"
SAMPLE_SIGNAL = "v(vdd)-v({0}xsspd.ckt)"
FILTER_NODE   = "xtop.xfilter.zero"
START_KICK    = ".ic v({0}tankp)={{vdd25+0.2}} v({0}tankn)={{vdd25-0.2}}"
TOP           = "xtop."


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"loop.py: {', '.join(missing)} not set; run it through signoff")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]))


def reference_source(delay):
    """400 MHz reference through 50 ohm with 100 ps edges."""
    period = 1 / F_REF
    return (f"vref ref_src 0 pulse(0 0.8 {delay:.6e} 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})\n"
            "rref ref_src ref_in 50\n")


def controls(band, sspd_on, preset=False):
    bits = [(band >> index) & 1 for index in range(4)]
    levels = {f"b{index}": bit for index, bit in enumerate(bits)}
    levels |= {"preset": int(preset), "bias_en": 1, "vco_en": 1, "sspd_en": int(sspd_on), "fll_en": 0,
               "fll_clr": 1, "drv_en": 1, "div_rst": 0, "vtmon_en": 1}
    return "".join(f"v{name} {name} 0 {{{level}*vdd}}\n" for name, level in levels.items())


def top(band, vtune, delay, sspd_on, start=""):
    """The analog top level with its loads and the logic's static levels.

    Without start the deck holds Vtune with a source for its operating point.
    With start (the .ic lines of that operating point) it runs from those
    conditions with Vtune free and the tank kicked.
    """
    deck = [
        ".include spice/vco.spice",
        ".include spice/clocktree.spice",
        ".include spice/pinsampler_analog.spice",
        "vvdd vdd 0 {vdd}",
        "vvdd25 vdd25 0 {vdd25}",
        reference_source(delay),
        controls(band, sspd_on),
        "xtop ref_in out_i out_ib out_q out_qb b0 b1 b2 b3 preset bias_en vco_en sspd_en fll_en fll_clr"
        " drv_en div_rst vtmon_en fll_flag vt_low vt_high clk_ref4 ref_q0 ref_q1 clk_fb4 fb_q0 fb_q1 vtune"
        " vdd vdd25 0 pinsampler_analog",
        "xtree_i out_i 0 clocktree",
        "xtree_ib out_ib 0 clocktree",
        "xtree_q out_q 0 clocktree",
        "xtree_qb out_qb 0 clocktree",
    ]
    if start:
        deck += [start.rstrip("\n"), f".ic v(vtune)={vtune:.6f} v({FILTER_NODE})={vtune:.6f}", START_KICK.format(TOP)]
    else:
        deck.append(f"vtune_hold vtune 0 {vtune:.6f}")
    return "\n".join(deck) + "\n"


def oscillator(band, vtune, delay):
    """The VCO with the loads that sit on its tank, Vtune held by a source.

    """
    deck = [
        ".include spice/vco.spice",
        "vvdd vdd 0 {vdd}",
        "vvdd25 vdd25 0 {vdd25}",
        reference_source(delay),
        controls(band, sspd_on=False),
        "xbias bias_en ib_vco ib_div1 ib_div2 ib_drvi ib_drvq ib_sspd ib_dz vdd vdd25 0 bias",
        "xrefbuf ref_in ck_ref vdd 0 refbuf",
        "xvco tankp tankn vtune b0 b1 b2 b3 ib_vco vco_en vdd vdd25 0 vco",
        "xsspd tankp tankn ck_ref sspd_en ib_sspd vtune vdd 0 sspd",
        "xdiv1 tankp tankn ip in qp qn ib_div1 vdd25 0 cml_div2",
        "xwtankp tankp 0 cparasitic c=8f",
        "xwtankn tankn 0 cparasitic c=8f",
        "xwckref ck_ref 0 cparasitic c=12f",
        f"vtune_hold vtune 0 {vtune:.6f}",
        START_KICK.format(""),
    ]
    return "\n".join(deck) + "\n"


def run(folder, name, header, netlist, body, stop, saves, before="", uic=False):
    """One ngspice run, returning the saved vectors by name as (time, value) pairs."""
    deck = folder / f"{name}.sp"
    data = folder / f"{name}.data"
    deck.write_text(
        f"* {name}\n.include {header}\n.include {netlist}\n{body}"
        f".options method=trap\n.tran {T_STEP:.3e} {stop:.6e} 0 {T_STEP:.3e}{' uic' * uic}\n"
        f".control\n{before}run\n"
        f"wrdata {data} {' '.join(saves)}\n.endc\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "rror" in text and "simulation(s) aborted" in text or not data.exists():
        raise SystemExit(f"loop.py: ngspice failed in {name}, see {log}")
    return dict(zip(saves, loopmeasure.read_wrdata(data)))


# ------------------------------------------------------------------------------
# Band and Vtune for the target
# ------------------------------------------------------------------------------

def mean_frequency(crossings, after, where):
    """Mean frequency of the rising crossings after a time, which must hold ten or more."""
    steady = crossings[crossings > after]
    if steady.size < 10:
        raise SystemExit(f"loop.py: the VCO does not oscillate in {where}")
    return (steady.size - 1) / (steady[-1] - steady[0])


def frequency(folder, header, netlist, band, vtune, tag):
    body = oscillator(band, vtune, 0.0)
    signal = VCO_SIGNAL.format("")
    columns = run(folder, f"tune_{tag}", header, netlist, body, T_TUNE, [signal])
    crossings = loopmeasure.rising_crossings(*columns[signal])
    return mean_frequency(crossings, T_TUNE / 3, f"band {band} at {vtune:.3f} V")


def tune(folder, header, netlist):
    """Binary band search at 0.6 V, then Vtune by secant steps in the chosen band."""
    measured = {}
    band = 8
    for step in (4, 2, 1, 0):
        measured[band] = frequency(folder, header, netlist, band, 0.6, f"b{band}")
        if step:
            band += step if measured[band] > F_TARGET else -step
    # The band above the target at 0.6 V puts Vtune where the varactor is steep.
    above = [code for code in measured if measured[code] >= F_TARGET]
    band = min(above or measured, key=lambda code: abs(measured[code] - F_TARGET))

    points = [(0.6, measured[band])]
    second = 0.4 if measured[band] > F_TARGET else 0.8
    points.append((second, frequency(folder, header, netlist, band, second, f"b{band}_0")))
    for index in range(1, 3):
        (v1, f1), (v2, f2) = points[-2:]
        vtune = float(np.clip(v2 + (F_TARGET - f2) * (v2 - v1) / (f2 - f1), VTUNE_LOW, VTUNE_HIGH))
        if vtune == v2:
            raise SystemExit(f"loop.py: band {band} does not reach {F_TARGET / 1e9:.3f} GHz within Vtune "
                             f"{VTUNE_LOW} to {VTUNE_HIGH} V")
        points.append((vtune, frequency(folder, header, netlist, band, vtune, f"b{band}_{index}")))
    (v1, f1), (v2, f2) = points[-2:]
    return band, points[-1][0], (f2 - f1) / (v2 - v1), points[-1][1]


# ------------------------------------------------------------------------------
# Start phase and the closed loop
# ------------------------------------------------------------------------------

def operating_point(folder, header, netlist, band, vtune):
    """Operating point of the whole top level with Vtune held, as .ic lines.

    The loop run starts from it with uic. Left to find its own operating point
    with the sampler pump on and Vtune free, the top level fails in gmin and
    source stepping (the pump input floats on the hold capacitors), and every
    attempt costs minutes.
    """
    deck = folder / "op.sp"
    deck.write_text(f"* op\n.include {header}\n.include {netlist}\n{top(band, vtune, 0.0, sspd_on=False)}"
                    ".control\nop\nprint all\n.endc\n.end\n")
    log = folder / "op.log"
    with open(log, "w") as output:
        subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    values = {}
    for name, value in re.findall(r"(?m)^([a-z_][\w.]*) = (\S+)$", log.read_text(errors="replace")):
        if not re.match(r"[a-z]\.", name) and name not in ("vtune", FILTER_NODE):
            values[name] = float(value)
    if f"{TOP}tankp" not in values or not all(np.isfinite(list(values.values()))):
        raise SystemExit(f"loop.py: no operating point of the top level, see {log}")
    return "".join(f".ic v({name})={value:.6g}\n" for name, value in sorted(values.items()))


def settle_start(folder, header, netlist, band, vtune, kvco, start):
    """Vtune and reference delay for the loop run.

    The whole top level runs a little off the frequency that the oscillator deck
    found, so one run corrects Vtune through the local Kvco and a second one
    places the first sampling edge ERROR_START behind a lock point.
    """
    vco, sample = VCO_SIGNAL.format(TOP), SAMPLE_SIGNAL.format(TOP)
    for attempt in range(2):
        body = top(band, vtune, REF_START, sspd_on=False, start=start)
        columns = run(folder, f"phase{attempt}", header, netlist, body, T_PHASE, [vco, sample], uic=True)
        crossings = loopmeasure.rising_crossings(*columns[vco])
        f_top = mean_frequency(crossings, REF_START - 1e-9, f"the top level's phase{attempt}")
        if attempt == 0:
            vtune = float(np.clip(vtune + (F_TARGET - f_top) / kvco, VTUNE_LOW, VTUNE_HIGH))
    edges, timing = loopmeasure.loop_timing(crossings, loopmeasure.reference_edges(*columns[sample]))
    if not edges.size:
        raise SystemExit("loop.py: no sampling edge in the phase run")
    return vtune, f_top, REF_START + float((ERROR_START - timing[0]) % (1 / f_top))


def main():
    header, netlist, folder = environment()
    started = resource.getrusage(resource.RUSAGE_CHILDREN)

    band, vtune, kvco, f_set = tune(folder, header, netlist)
    start = operating_point(folder, header, netlist, band, vtune)
    vtune, f_set, delay = settle_start(folder, header, netlist, band, vtune, kvco, start)

    vco, sample = VCO_SIGNAL.format(TOP), SAMPLE_SIGNAL.format(TOP)
    saves = [vco, sample, "v(vtune)", "v(vdd)", "i(vvdd)", "v(vdd25)", "i(vvdd25)"]
    body = top(band, vtune, delay, sspd_on=True, start=start)
    columns = run(folder, "loop", header, netlist, body, T_STOP, saves, uic=True)

    crossings = loopmeasure.rising_crossings(*columns[vco])
    edges = loopmeasure.reference_edges(*columns[sample])
    all_edges, timing = loopmeasure.loop_timing(crossings, edges)
    window, steady = loopmeasure.steady_timing(crossings, edges)
    np.savetxt(folder / "lock.csv", np.column_stack([all_edges, timing, np.interp(all_edges, *columns["v(vtune)"])]),
               delimiter=",", header="ref_edge_s,timing_s,vtune_v", comments="")
    power = sum(loopmeasure.mean_power_mw(columns[f"v({net})"], columns[f"i(v{net})"], window[0], window[-1])
                for net in ("vdd", "vdd25"))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"band = {band}")
    print(f"vtune_start_v = {vtune:.4f}")
    print(f"f_start_ghz = {f_set / 1e9:.5f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"initial_error_ps = {(timing[0] - steady.mean()) * 1e12:.2f}")
    print(f"residual_ps = {loopmeasure.residual_ps(crossings, edges):.3f}")
    print(f"cycles_per_ref = {loopmeasure.cycles_per_ref(crossings, edges):.4f}")
    print(f"vtune_end_v = {columns['v(vtune)'][1][-1]:.4f}")
    print(f"power_mw = {power:.2f}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime:.0f}")


if __name__ == "__main__":
    main()
