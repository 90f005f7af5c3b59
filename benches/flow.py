#!/usr/bin/env python3
# ==============================================================================
# flow.py  OpenROAD flow of the logic and its figures
# ==============================================================================

import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
SCRIPT  = ROOT / "flow" / "run.sh"
DESIGN  = Path("ihp-sg13g2") / "pinsampler_logic" / "base"
CORNERS = ("slow", "fast")
CHECKS  = {"setup": "max", "hold": "min"}


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Timing reports
# ------------------------------------------------------------------------------

SECTION = re.compile(r"^finish (setup|hold) (\w+)\s*$", re.M)
SLACK   = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)


def worst_slacks(text):
    """Worst slack in ns of each (check, corner) section of 6_corners.rpt."""
    heads = list(SECTION.finditer(text))
    if not heads:
        raise FlowError("no 'finish CHECK CORNER' section in the corner report")
    found = {}
    for index, head in enumerate(heads):
        check, corner = head.groups()
        end = heads[index + 1].start() if index + 1 < len(heads) else len(text)
        body = text[head.end():end]
        paths = body.count("Startpoint:")
        slacks = SLACK.findall(body)
        if paths == 0 or len(slacks) != paths:
            raise FlowError(f"{check} {corner}: {paths} paths but {len(slacks)} slack lines")
        corners = set(re.findall(r"^Corner: (\w+)\s*$", body, re.M))
        types = set(re.findall(r"^Path Type: (\w+)\s*$", body, re.M))
        if corners != {corner}:
            raise FlowError(f"{check} {corner}: paths of corner {sorted(corners)}")
        if types != {CHECKS[check]}:
            raise FlowError(f"{check} {corner}: paths of type {sorted(types)}")
        for value, verdict in slacks:
            if (float(value) < 0) != (verdict == "VIOLATED"):
                raise FlowError(f"{check} {corner}: slack {value} marked {verdict}")
        if (check, corner) in found:
            raise FlowError(f"{check} {corner}: section given twice")
        found[(check, corner)] = min(float(value) for value, _ in slacks)
    missing = [f"{check} {corner}" for corner in CORNERS for check in CHECKS
               if (check, corner) not in found]
    if missing:
        raise FlowError(f"corner report lacks {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------

def drc_count(text):
    """Violations listed in the detailed router's report (empty when clean)."""
    count = len(re.findall(r"^violation type: ", text, re.M))
    if count == 0 and text.strip():
        raise FlowError("the DRC report holds text but no 'violation type:' entry")
    return count


def metric(metrics, key):
    if key not in metrics:
        raise FlowError(f"metric {key} missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"metric {key} is not a number: {value!r}")
    return value


# ------------------------------------------------------------------------------
# Power and the bus clock buffer
# ------------------------------------------------------------------------------

POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$", re.M)


def power_by_corner(text):
    """Total power in W of each corner in the report_power part of 6_finish.rpt."""
    start = text.find("report_power")
    if start < 0:
        raise FlowError("no report_power section in the final report")
    heads = list(re.finditer(r"^Corner: (\w+)\s*$", text[start:], re.M))
    power = {}
    for index, head in enumerate(heads):
        end = heads[index + 1].start() if index + 1 < len(heads) else len(text) - start
        total = POWER_TOTAL.search(text[start:][head.end():end])
        if not total:
            continue
        try:
            power[head.group(1)] = float(total.group(4))
        except ValueError:
            raise FlowError(f"corner {head.group(1)}: unreadable total power {total.group(4)!r}")
    missing = [corner for corner in CORNERS if corner not in power]
    if missing:
        raise FlowError(f"no total power for {', '.join(missing)}")
    return power


def port_driver(verilog, port):
    """Cell of the instance whose output X drives the port in the final netlist."""
    cells = re.findall(r"^\s*(\w+)\s+\S+\s*\([^;]*?\.X\(" + re.escape(port) + r"\)", verilog, re.M)
    if len(cells) != 1:
        raise FlowError(f"{len(cells)} buffers drive {port} in the final netlist")
    return cells[0]


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def environment():
    if not os.environ.get("SIGNOFF_DIR"):
        raise SystemExit("flow.py: SIGNOFF_DIR not set; run it through signoff")
    if not os.environ.get("FLOW_HOME"):
        raise SystemExit("flow.py: FLOW_HOME not set; it names the OpenROAD flow")
    return Path(os.environ["SIGNOFF_DIR"])


def cpu_seconds():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def run_flow(work):
    log = work / "flow.log"
    with open(log, "w") as stream:
        done = subprocess.run([str(SCRIPT)], cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT,
                              env={**os.environ, "WORK_HOME": str(work)})
    if done.returncode:
        tail = log.read_text().splitlines()[-20:]
        raise FlowError(f"the flow failed (exit {done.returncode}, see {log}):\n" + "\n".join(tail))


def main():
    folder = environment()
    work = folder / "flow"
    work.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    run_flow(work)
    wall = time.monotonic() - start

    reports, logs, results = (work / kind / DESIGN for kind in ("reports", "logs", "results"))
    violations = drc_count(read(reports / "5_route_drc.rpt"))
    routed = metric(json.loads(read(logs / "5_2_route.json")), "detailedroute__route__drc_errors")
    if routed != violations:
        raise FlowError(f"the DRC report lists {violations} violations, the router's metric {routed}")
    slacks = worst_slacks(read(reports / "6_corners.rpt"))
    final = json.loads(read(logs / "6_report.json"))
    power = power_by_corner(read(reports / "6_finish.rpt"))
    driver = port_driver(read(results / "6_final.v"), "pclk")
    if not re.fullmatch(r"sg13g2_buf_\d+", driver):
        raise FlowError(f"pclk is driven by {driver}, not a buffer")

    print(f"violations = {violations}")
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {slacks[(check, corner)]:.3f}")
    electrical = sum(metric(final, f"finish__timing__drv__max_{kind}") for kind in ("slew", "cap", "fanout"))
    print(f"electrical_violations = {electrical:.0f}")
    print(f"cells = {metric(final, 'finish__design__instance__count__stdcell'):.0f}")
    print(f"area_um2 = {metric(final, 'finish__design__instance__area__stdcell'):.1f}")
    print(f"die_area_um2 = {metric(final, 'finish__design__die__area'):.1f}")
    for corner in CORNERS:
        print(f"power_{corner}_mw = {power[corner] * 1e3:.3f}")
    print(f"power_mw = {max(power.values()) * 1e3:.3f}")
    print("note: power is the worse of the slow and fast corners, clk_ref4 at 100 MHz and clk_fb4 at "
          "102 MHz, with OpenSTA's default activity (0.1 transitions a clock period at each input, "
          "propagated through the logic)")
    print(f"note: pclk leaves the block through {driver}")
    print(f"wall_s = {wall:.0f}")
    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow.py: {error}")
