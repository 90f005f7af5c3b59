# ==============================================================================
# measure.py  cold lock, relock and band choice at one corner
# ==============================================================================

import copy
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "tb"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import cocotb  # noqa: E402

from harness import PS, STANDBY as ASLEEP, Harness, settle_time  # noqa: E402
from model.loop import Loop, Parameters  # noqa: E402

US      = 1e-6
SETTLED = 5 * PS
STANDBY = 100 * US
LIMIT   = 60 * US
AFTER   = 5 * US
TRACE_STRIDE = 50
PHASES  = 16
WAKE    = 1.5 * US
REENTER = 0.1 * US


def micro(seconds):
    return None if seconds is None else round(seconds / US, 4)


def write_trace(path, record, quiet_from, quiet_to):
    """Timing error and Vtune at every reference edge, every TRACE_STRIDE-th one in standby."""
    lines = ["time_s,timing_error_s,vtune_v"]
    for index, (time, error, vtune) in enumerate(zip(record.times, record.errors, record.vtune)):
        if quiet_from < time < quiet_to and index % TRACE_STRIDE:
            continue
        lines.append(f"{time:.9e},{error:.6e},{vtune:.6f}")
    Path(path).write_text("\n".join(lines) + "\n")


async def cold_start(dut, params, fref):
    """Reset, search and lock; the harness and the cold lock time, or None if never settled."""
    harness = Harness(dut)
    await harness.assert_reset()
    harness.source = Loop(params, fref, start_time_s=harness.now())
    await harness.run(50e-9)
    harness.release()
    await harness.run(LIMIT, until=lambda: int(dut.locked.value) == 1)
    await harness.run(AFTER)
    record = harness.record
    settle = settle_time(record.times, record.errors, SETTLED)
    return harness, None if settle is None else settle - harness.release_time


def summary(harness, fref, cold):
    record, dut = harness.record, harness.dut
    tail = record.vtune[-100:]
    return {
        "fref_hz":      fref,
        "search_band":  record.searches[-1] if record.searches else None,
        "band":         int(dut.band.value),
        "vtune_v":      round(sum(tail) / len(tail), 5),
        "locked":       int(dut.locked.value) == 1,
        "cal_fail":     int(dut.cal_fail.value) == 1,
        "cold_lock_us": micro(cold),
    }


@cocotb.test()
async def measure(dut):
    params = Parameters.load(os.environ["LOGIC_PARAMS"])
    case = os.environ["LOGIC_CASE"]
    frefs = [float(value) for value in os.environ.get("LOGIC_FREFS", "400e6").split(",")]
    result = {"case": case, "params": os.environ["LOGIC_PARAMS"], "corner": params.corner,
              "temp_c": params.temp_c}

    if case == "cold_lock":
        harness, cold = await cold_start(dut, params, frefs[0])
        result.update(summary(harness, frefs[0], cold))

    elif case == "relock":
        harness, cold = await cold_start(dut, params, frefs[0])
        result.update(summary(harness, frefs[0], cold))
        dut.standby.value = 1
        await harness.run(STANDBY)

        # Every wake starts from the loop as the long standby left it, with the
        # sequencer back in STANDBY after a short stay. Phase 0 is the stable
        # lock point and phase 0.5 the detector's unstable one.
        asleep = copy.deepcopy(harness.source)
        record = harness.record
        rows = []
        for index in range(PHASES):
            if index:
                dut.standby.value = 1
                await harness.run(REENTER)
                # A sequence in FAIL ignores standby and cannot relock, so every
                # wake left counts as one that never settled.
                if harness.state() != ASLEEP:
                    rows += [{"phase": later / PHASES, "wake_s": None, "relock_us": None, "locked": False}
                             for later in range(index, PHASES)]
                    break
            loop = copy.deepcopy(asleep)
            loop.start_time, loop.count = harness.now(), 0
            loop.wake_phase = index / PHASES
            harness.source = loop
            dut.standby.value = 0
            wake = harness.now()
            await harness.run(WAKE)
            first = next(i for i, time in enumerate(record.times) if time >= wake)
            settle = settle_time(record.times[first:], record.errors[first:], SETTLED)
            rows.append({"phase": loop.wake_phase, "wake_s": wake,
                         "relock_us": micro(None if settle is None else settle - wake),
                         "locked": int(dut.locked.value) == 1})
            if not index:
                write_trace(Path(os.environ["LOGIC_JSON"]).with_suffix(".csv"), record,
                            wake - STANDBY + AFTER, wake - AFTER)
        result["standby_us"] = micro(STANDBY)
        result["wake_run_us"] = micro(WAKE)
        result["release_s"] = harness.release_time
        result["wake_s"] = rows[0]["wake_s"]
        result["wakes"] = rows
        result["relock_us"] = rows[0]["relock_us"]
        result["locked_after_wake"] = all(row["locked"] for row in rows)

    elif case == "bands":
        result["bands"] = []
        for fref in frefs:
            harness, cold = await cold_start(dut, params, fref)
            result["bands"].append(summary(harness, fref, cold))
            harness.stop()

    else:
        raise ValueError(f"unknown case {case}")

    Path(os.environ["LOGIC_JSON"]).write_text(json.dumps(result, indent=1) + "\n")
