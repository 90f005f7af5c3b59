#!/usr/bin/env python3
# ==============================================================================
# run.py  logic bench and corner runs of the RTL
# ==============================================================================

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "logic"
TOP   = "pinsampler_logic"

CASES = ("cold_lock_400", "cold_lock_392", "cold_lock_408", "relock", "standby_in_search",
         "out_of_range_low", "out_of_range_high", "fll_timeout", "standby_in_fail", "ref_lost",
         "vtmon_loss", "band_step", "reference_step", "repeated_loss", "handover", "gray_crossing",
         "offset_sweep", "registers")
OUT_OF_RANGE = ("out_of_range_low", "out_of_range_high")


class BenchError(Exception):
    pass


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise BenchError("no RTL under rtl/")
    return files


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def reset_test():
    """Unknown output bits after reset, from a plain Icarus run."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        raise BenchError("Icarus Verilog (iverilog, vvp) is not on PATH")
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / "reset_test.vvp"
    image.unlink(missing_ok=True)
    compiled = subprocess.run([iverilog, "-g2012", "-o", str(image), *map(str, sources()),
                               str(ROOT / "tb" / "reset_test.sv")],
                              capture_output=True, text=True)
    if compiled.returncode or not image.exists():
        raise BenchError(f"reset test does not compile:\n{compiled.stderr}")
    ran = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=300)
    (BUILD / "reset_test.log").write_text(ran.stdout + ran.stderr)
    checks = re.search(r"^checks = (\d+)$", ran.stdout, re.M)
    unknown = re.search(r"^unknown_outputs = (\d+)$", ran.stdout, re.M)
    if ran.returncode or not checks or not unknown or int(checks.group(1)) == 0:
        raise BenchError(f"reset test did not finish:\n{ran.stdout[-2000:]}{ran.stderr[-2000:]}")
    return int(unknown.group(1))


# ------------------------------------------------------------------------------
# cocotb on Icarus
# ------------------------------------------------------------------------------

def simulate(module, testcases, folder, environment):
    """Build the RTL and run the cocotb tests; their outcome by name (True passed)."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed for {sys.executable}: {error}") from None
    if not shutil.which("iverilog"):
        raise BenchError("Icarus Verilog (iverilog) is not on PATH")

    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    log = folder / "simulation.log"
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder / "sim",
                     timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
        runner.test(test_module=module, hdl_toplevel=TOP, testcase=list(testcases),
                    build_dir=folder / "sim", test_dir=ROOT / "tb", results_xml=str(results),
                    extra_env=environment, log_file=log, seed=1)
    except Exception as error:  # the runner raises plain exceptions for tool failures
        raise BenchError(f"cocotb run failed: {error} (see {log})") from None
    if not results.exists():
        raise BenchError(f"cocotb wrote no results (see {log})")

    outcome = {}
    for case in ElementTree.parse(results).iter("testcase"):
        failed = any(child.tag in ("failure", "error", "skipped") for child in case)
        outcome[case.get("name")] = not failed
    missing = [name for name in testcases if name not in outcome]
    if missing:
        raise BenchError(f"cases did not run: {', '.join(missing)} (see {log})")
    return outcome


def bench():
    unknown = reset_test()
    outcomes = BUILD / "bench" / "outcomes"
    shutil.rmtree(outcomes, ignore_errors=True)
    results = simulate("cases", CASES, BUILD / "bench", {"LOGIC_OUTCOMES": str(outcomes)})

    reported = 1
    for name in OUT_OF_RANGE:
        path = outcomes / f"{name}.json"
        outcome = json.loads(path.read_text()) if path.exists() else {}
        if not outcome.get("cal_fail") or outcome.get("ever_locked", True):
            reported = 0

    for name in CASES:
        print(f"case {name}: {'pass' if results[name] else 'FAIL'}", file=sys.stderr)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(item.ru_utime + item.ru_stime for item in usage)
    print(f"CPU time {cpu:.1f} s", file=sys.stderr)
    print(f"failures = {sum(1 for name in CASES if not results[name])}")
    print(f"out_of_range_reported = {reported}")
    print(f"unknown_outputs = {unknown}")


def measure(arguments):
    params = Path(arguments.params).resolve()
    if not params.exists():
        raise BenchError(f"no parameter file {params}")
    output = Path(arguments.json).resolve()
    output.unlink(missing_ok=True)
    frefs = arguments.fref or [400e6]
    environment = {"LOGIC_PARAMS": str(params), "LOGIC_CASE": arguments.case,
                   "LOGIC_FREFS": ",".join(repr(float(f)) for f in frefs), "LOGIC_JSON": str(output)}
    folder = BUILD / "measure" / f"{arguments.case}_{os.getpid()}"
    results = simulate("measure", ("measure",), folder, environment)
    if not results["measure"] or not output.exists():
        raise BenchError(f"the {arguments.case} run failed (see {folder / 'simulation.log'})")
    shutil.rmtree(folder, ignore_errors=True)


def main():
    parser = argparse.ArgumentParser(description="Logic bench and corner runs of the pinsampler RTL")
    parser.add_argument("--bench", action="store_true", help="run every case and the reset test")
    parser.add_argument("--params", help="parameter file of the loop model")
    parser.add_argument("--case", choices=("cold_lock", "relock", "bands"))
    parser.add_argument("--fref", type=float, action="append", help="reference frequency in Hz")
    parser.add_argument("--json", help="result file")
    arguments = parser.parse_args()
    os.chdir(ROOT)
    try:
        if arguments.bench:
            bench()
        elif arguments.params and arguments.case and arguments.json:
            measure(arguments)
        else:
            parser.error("give --bench, or --params, --case and --json")
    except BenchError as error:
        print(f"run.py: {error}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
