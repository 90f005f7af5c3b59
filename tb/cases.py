# ==============================================================================
# cases.py  self-checking cases of the logic bench
# ==============================================================================

import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "tb"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import cocotb  # noqa: E402
from cocotb.triggers import ReadOnly, RisingEdge  # noqa: E402

from harness import (CLOCK_SKEW, FAIL, FLL, HANDOVER, LOCKED, PRESET, PS, SEARCH,  # noqa: E402
                     STANDBY, STATES, WAKE, Bus, Harness, SteadySource, settle_time)
from model.loop import N_DIVIDE, Loop, Parameters  # noqa: E402

US           = 1e-6
SETTLED      = 5 * PS
COLD_LIMIT   = 20 * US
RELOCK_LIMIT = 1 * US
RULE         = 1020
WINDOW       = 1024
SKEWED       = 2000 * PS
MID_CODE     = 0x8
LOSS_WINDOW  = 40.96 * US

# Registers and CONTROL bits
CONTROL      = 0x0
STATUS       = 0x1
COUNT        = 0x2
EVENTS       = 0x3
ENABLE       = 0x0001
STANDBY_BIT  = 0x0002
OVERRIDE     = 0x0004


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

class Checks:
    def __init__(self, dut, harness=None):
        self.dut = dut
        self.harness = harness
        self.problems = []

    def __call__(self, condition, message):
        if not condition:
            self.problems.append(message)

    def finish(self):
        if self.problems and self.harness is not None:
            self.dut._log.info("states: " + ", ".join(
                f"{time / US:.3f} {STATES[code] if code < len(STATES) else code}"
                for time, code in self.harness.record.states))
            self.dut._log.info("bands: " + ", ".join(
                f"{time / US:.3f} {value}" for time, value in self.harness.changes("band")))
        assert not self.problems, "; ".join(self.problems)


def expected_band(params, fref):
    """Band the search should pick at fref, and whether a trial lies within a count of the rule."""
    code, marginal = 0, False
    for bit in (3, 2, 1, 0):
        trial = code | 1 << bit
        count = WINDOW * float(params.frequency(trial, params.preset_v)) / (N_DIVIDE * fref)
        marginal |= abs(count - RULE) < 1.5
        if count >= RULE:
            code = trial
    return code, marginal


def band_matches(picked, params, fref):
    band, marginal = expected_band(params, fref)
    return picked == band or marginal and picked is not None and abs(picked - band) <= 1


def micro(seconds):
    return "none" if seconds is None else f"{seconds / US:.3f}"


def locked_now(dut):
    return int(dut.locked.value) == 1


async def start(dut, fref=400e6, clock_skew=CLOCK_SKEW, source=None):
    """Harness around the nominal Loop (or the given source), with rst_n released."""
    harness = Harness(dut, clock_skew)
    await harness.assert_reset()
    harness.params = Parameters.nominal()
    harness.fref = fref
    if source is None:
        harness.source = Loop(harness.params, fref, start_time_s=harness.now())
    else:
        harness.source = source(harness.now())
    await harness.run(50e-9)
    harness.release()
    return harness


async def on_bus(harness, operation, limit=1 * US):
    """Run the harness while a bus transfer completes; its result."""
    task = cocotb.start_soon(operation)
    await harness.run(limit, until=task.done)
    assert task.done(), "bus transfer did not complete"
    return task.result()


async def lock_manual(dut, fref, clock_skew=CLOCK_SKEW, source=None):
    """Lock in the band the search would pick, set by the register override."""
    harness = await start(dut, fref, clock_skew, source)
    bus = Bus(dut)
    band = expected_band(harness.params, fref)[0]
    await harness.run(100e-9)
    await on_bus(harness, bus.write(CONTROL, ENABLE | OVERRIDE | band << 4))
    locked = await harness.run(15 * US, until=lambda: locked_now(dut))
    check = Checks(dut, harness)
    check(locked, f"no lock in band {band} under override")
    check.finish()
    await on_bus(harness, bus.write(CONTROL, ENABLE | MID_CODE << 4))
    return harness, bus, band


def steps_per_attempt(harness):
    """Band changes between the end of each search and the next PRESET."""
    states, bands = harness.record.states, harness.changes("band")
    counts = []
    for index, (time, state) in enumerate(states):
        if state != FLL or index == 0 or states[index - 1][1] != SEARCH:
            continue
        end = next((t for t, s in states[index:] if s in (PRESET, STANDBY)), float("inf"))
        counts.append(sum(1 for t, _ in bands if time < t < end))
    return counts


def flag_free_before(harness, time, periods=256, latency=12):
    """Whether the dead-zone flag seen by the RTL stayed low over the periods before time."""
    record = harness.record
    period = 1 / harness.fref
    window = [flag for t, flag in zip(record.times, record.flags)
              if time - periods * period <= t <= time - latency * period]
    return len(window) >= periods - latency - 2 and not any(window)


class Slipping:
    """The Loop with feedback edges dropped on request before they reach the RTL.

    The loop itself keeps its phase, so the RTL sees a count that slipped, as
    from a glitch in the feedback divider, and the loop relocks at once.
    """

    def __init__(self, loop):
        self.loop = loop
        self.dropped = 0

    def __getattr__(self, name):
        return getattr(self.loop, name)

    def cycle(self, controls, reference=True):
        cycle = self.loop.cycle(controls, reference)
        if self.dropped and cycle.fb_edges:
            count = min(self.dropped, len(cycle.fb_edges))
            cycle.fb_edges = cycle.fb_edges[count:]
            self.dropped -= count
        return cycle


def write_outcome(name, outcome):
    folder = os.environ.get("LOGIC_OUTCOMES")
    if folder:
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / f"{name}.json").write_text(json.dumps(outcome) + "\n")


# ------------------------------------------------------------------------------
# Cold lock
# ------------------------------------------------------------------------------

async def cold_lock(dut, fref):
    harness = await start(dut, fref)
    locked = await harness.run(30 * US, until=lambda: locked_now(dut))
    await harness.run(3 * US)

    record, params = harness.record, harness.params
    check = Checks(dut, harness)
    check(locked, "locked not asserted within 30 us")
    picked = record.searches[0] if record.searches else None
    check(band_matches(picked, params, fref),
          f"search picked band {picked}, expected {expected_band(params, fref)[0]}")
    settle = settle_time(record.times, record.errors, SETTLED)
    cold = None if settle is None else settle - harness.release_time
    check(cold is not None and cold <= COLD_LIMIT, f"cold lock {cold} s against 20 us")
    check(not record.overlaps, f"pumps on together at {record.overlaps[:3]}")
    check(len(record.handovers) == 1, f"{len(record.handovers)} handovers")
    check(all(flag_free_before(harness, time) for time in record.handovers),
          "handover without 256 flag-free reference cycles")
    check(not harness.rose("cal_fail"), "cal_fail asserted")
    check(locked_now(dut) and len(harness.rose("locked")) == 1, "locked not held")
    check(params.vtmon_low_v < record.vtune[-1] < params.vtmon_high_v,
          f"Vtune {record.vtune[-1]:.3f} V outside the vtmon window")
    dut._log.info(f"fref {fref / 1e6:.0f} MHz: band {picked}, cold lock {micro(cold)} us, "
                  f"Vtune {record.vtune[-1]:.3f} V")
    check.finish()


@cocotb.test()
async def cold_lock_400(dut):
    await cold_lock(dut, 400e6)


@cocotb.test()
async def cold_lock_392(dut):
    await cold_lock(dut, 392e6)


@cocotb.test()
async def cold_lock_408(dut):
    await cold_lock(dut, 408e6)


# ------------------------------------------------------------------------------
# Standby and wake
# ------------------------------------------------------------------------------

@cocotb.test()
async def relock(dut):
    harness, bus, band = await lock_manual(dut, 400e6)
    await harness.run(2 * US)
    check = Checks(dut, harness)

    dut.standby.value = 1
    standby_start = harness.now()
    await harness.run(20 * US)
    check(harness.state() == STANDBY, "not in STANDBY")
    check(int(dut.band.value) == band, "band not kept in standby")
    check(not int(dut.vco_en.value) and not int(dut.sspd_en.value) and not int(dut.fll_en.value),
          "VCO or a pump on in standby")
    check(int(dut.div_rst.value) and not int(dut.preset.value), "dividers running or Vtune preset")
    check(not locked_now(dut), "locked in standby")

    # wake at the detector's unstable point, the slowest phase to relock from
    harness.source.wake_phase = 0.5
    dut.standby.value = 0
    standby_end = harness.now()
    await harness.run(4 * US)

    record = harness.record
    after = [state for time, state in record.states if time > standby_end]
    check(after[:2] == [WAKE, LOCKED], f"wake went through {after[:3]}")
    pump_on = harness.rose("sspd_en", standby_end)
    locked_at = harness.rose("locked", standby_end)
    delay = locked_at[0] - pump_on[0] if pump_on and locked_at else None
    check(delay is not None and 0.48 * US <= delay <= 0.53 * US, f"locked {delay} s after the pump")
    index = next(i for i, t in enumerate(record.times) if t >= standby_end)
    settle = settle_time(record.times[index:], record.errors[index:], SETTLED)
    relock_time = None if settle is None else settle - standby_end
    check(relock_time is not None and relock_time <= RELOCK_LIMIT, f"relock {relock_time} s")
    check(locked_now(dut) and int(dut.band.value) == band, "lock or band not held after wake")
    check(not record.overlaps, "pumps on together")
    dut._log.info(f"standby {(standby_end - standby_start) / US:.0f} us, relock "
                  f"{micro(relock_time)} us, locked {micro(delay)} us after the pump")
    check.finish()


@cocotb.test()
async def standby_in_search(dut):
    harness = await start(dut, 400e6)
    await harness.run(5 * US, until=lambda: harness.state() == SEARCH)
    await harness.run(3 * US)
    trial = int(dut.band.value)
    check = Checks(dut, harness)

    dut.standby.value = 1
    await harness.run(2 * US)
    check(harness.state() == STANDBY and int(dut.band.value) == trial, "trial code not kept in standby")
    dut.standby.value = 0
    standby_end = harness.now()
    locked = await harness.run(30 * US, until=lambda: locked_now(dut))
    await harness.run(2 * US)

    record = harness.record
    after = [state for time, state in record.states if time > standby_end]
    check(after[:2] == [PRESET, SEARCH], f"wake went through {after[:3]}")
    picked = record.searches[-1] if record.searches else None
    check(band_matches(picked, harness.params, 400e6), f"search after standby picked {picked}")
    check(locked and not harness.rose("cal_fail"), "no lock after standby in SEARCH")
    check(not record.overlaps, "pumps on together")
    dut._log.info(f"standby at trial code {trial:04b}, then band {picked}")
    check.finish()


# ------------------------------------------------------------------------------
# Calibration that cannot succeed
# ------------------------------------------------------------------------------

def beyond_reach(params, side):
    """A reference two counts beyond what the end band reaches inside the vtmon window, or further."""
    if side == "low":
        reach = float(params.frequency(15, params.vtmon_low_v)) / N_DIVIDE
        return min(370e6, reach * (1 - 2 / WINDOW))
    reach = float(params.frequency(0, params.vtmon_high_v)) / N_DIVIDE
    return max(430e6, reach * (1 + 2 / WINDOW))


async def out_of_range(dut, side):
    fref = beyond_reach(Parameters.nominal(), side)
    harness = await start(dut, fref)
    failed = await harness.run(80 * US, until=lambda: int(dut.cal_fail.value) == 1)
    await harness.run(1 * US)

    record = harness.record
    ever_locked = bool(harness.rose("locked"))
    check = Checks(dut, harness)
    check(failed and int(dut.cal_fail.value), "cal_fail not asserted within 80 us")
    check(not ever_locked, "locked asserted")
    check(len(harness.entered(PRESET)) == 2, f"PRESET entered {len(harness.entered(PRESET))} times")
    steps = steps_per_attempt(harness)
    check(steps and max(steps) <= 2, f"band steps per attempt {steps}")
    check(harness.state() == FAIL and not int(dut.sspd_en.value) and not int(dut.fll_en.value),
          "not in FAIL with the pumps off")
    check(not record.overlaps, "pumps on together")
    write_outcome(f"out_of_range_{side}", {"fref_hz": fref, "cal_fail": bool(int(dut.cal_fail.value)),
                                            "ever_locked": ever_locked})
    fail_time = harness.rose("cal_fail")
    dut._log.info(f"fref {fref / 1e6:.2f} MHz: searches {record.searches}, steps {steps}, cal_fail at "
                  f"{micro(fail_time[0] - harness.release_time if fail_time else None)} us")
    check.finish()


@cocotb.test()
async def out_of_range_low(dut):
    await out_of_range(dut, "low")


@cocotb.test()
async def out_of_range_high(dut):
    await out_of_range(dut, "high")


async def stuck_flag(dut):
    """A start in the right band under override whose FLL flag never clears, run until cal_fail."""
    harness = await start(dut, 400e6)
    bus = Bus(dut)
    band = expected_band(harness.params, 400e6)[0]
    await harness.run(100e-9)
    await on_bus(harness, bus.write(CONTROL, ENABLE | OVERRIDE | band << 4))
    harness.flag_forced = True
    failed = await harness.run(15 * US, until=lambda: int(dut.cal_fail.value) == 1)
    await harness.run(0.5 * US)
    return harness, bus, band, failed


@cocotb.test()
async def fll_timeout(dut):
    harness, bus, band, failed = await stuck_flag(dut)

    check = Checks(dut, harness)
    fll = harness.entered(FLL)
    fail = harness.rose("cal_fail")
    span = fail[0] - fll[0] if fll and fail else None
    check(failed and span is not None and 7.95 * US <= span <= 8.1 * US, f"cal_fail {span} s after FLL")
    check(not harness.rose("sspd_en") and not harness.rose("locked"), "sampler pump or locked on")
    check(harness.state() == FAIL and not int(dut.fll_en.value), "helper still on after the time-out")
    dut._log.info(f"stuck flag: cal_fail {micro(span)} us after FLL entry")
    check.finish()


@cocotb.test()
async def standby_in_fail(dut):
    harness, bus, band, failed = await stuck_flag(dut)
    check = Checks(dut, harness)
    check(failed and harness.state() == FAIL, "no FAIL on a stuck flag")
    fail_at = harness.now()

    # Standby pulses on the pin and in CONTROL
    dut.standby.value = 1
    await harness.run(1 * US)
    dut.standby.value = 0
    await harness.run(2 * US)
    check(harness.state() == FAIL and int(dut.cal_fail.value), "standby pin pulse cleared FAIL")
    await on_bus(harness, bus.write(CONTROL, ENABLE | STANDBY_BIT | OVERRIDE | band << 4))
    await harness.run(1 * US)
    await on_bus(harness, bus.write(CONTROL, ENABLE | OVERRIDE | band << 4))
    await harness.run(2 * US)
    status = await on_bus(harness, bus.read(STATUS))
    check(status & 0xF == FAIL and status & 0x200, f"STATUS reads {status:#06x} after the standby bit")
    check(len(harness.rose("cal_fail")) == 1 and not [time for time, value in harness.changes("cal_fail")
                                                      if not value and time > fail_at],
          "cal_fail dropped during standby")
    check(not [time for time in harness.entered(PRESET) if time > fail_at], "PRESET entered from FAIL")
    check(not harness.rose("vco_en", fail_at), "VCO started from FAIL")

    # Restart through enable
    harness.flag_forced = None
    await on_bus(harness, bus.write(CONTROL, MID_CODE << 4))
    await harness.run(100e-9)
    check(harness.state() == 0 and not int(dut.cal_fail.value), "enable 0 does not clear cal_fail")
    await on_bus(harness, bus.write(CONTROL, ENABLE | MID_CODE << 4))
    restart = harness.now()
    locked = await harness.run(30 * US, until=lambda: locked_now(dut))
    await harness.run(1 * US)
    picked = harness.record.searches[-1] if harness.record.searches else None
    check(locked and band_matches(picked, harness.params, 400e6), f"no lock after the restart, band {picked}")
    check(not harness.rose("cal_fail", restart), "cal_fail set again after the restart")
    check(not harness.record.overlaps, "pumps on together")
    dut._log.info(f"FAIL held through both standby pulses, locked in band {picked} "
                  f"{micro(harness.rose('locked', restart)[0] - restart if locked else None)} us after the restart")
    check.finish()


# ------------------------------------------------------------------------------
# Loss of lock
# ------------------------------------------------------------------------------

@cocotb.test()
async def ref_lost(dut):
    harness, bus, band = await lock_manual(dut, 400e6)
    await harness.run(1 * US)
    check = Checks(dut, harness)

    harness.reference = False
    stop = harness.now()
    await harness.run(1 * US)
    lost = harness.rose("ref_lost", stop)
    check(lost and lost[0] - stop <= 0.25 * US, f"ref_lost at {lost} after the stop at {stop}")
    check(not locked_now(dut) and not int(dut.sspd_en.value) and not int(dut.fll_en.value),
          "locked or a pump on with the reference stopped")

    harness.reference = True
    restart = harness.now()
    await harness.run(0.2 * US)
    check(not int(dut.ref_lost.value), "ref_lost held after the reference came back")
    relocked = await harness.run(15 * US, until=lambda: locked_now(dut))
    await harness.run(1 * US)
    check(relocked, "no relock after the reference came back")
    check(FLL in [state for time, state in harness.record.states if time > restart],
          "FLL not entered after the reference came back")
    events = await on_bus(harness, bus.read(EVENTS))
    check(events & 0x1, f"EVENTS reads {events:#06x} without ref_lost")
    await on_bus(harness, bus.write(EVENTS, 0x1))
    events = await on_bus(harness, bus.read(EVENTS))
    check(not events & 0x1, "ref_lost event not cleared by a write of 1")
    check(not harness.record.overlaps, "pumps on together")
    relock_at = harness.rose("locked", restart)
    dut._log.info(f"ref_lost {micro(lost[0] - stop if lost else None)} us after the stop, locked again "
                  f"{micro(relock_at[0] - restart if relock_at else None)} us after the restart")
    check.finish()


@cocotb.test()
async def vtmon_loss(dut):
    harness, bus, band = await lock_manual(dut, 400e6)
    params = harness.params
    await harness.run(1 * US)

    # Ramp the reference until Vtune passes the upper vtmon threshold
    target = float(params.frequency(band, params.vtmon_high_v + 0.05)) / N_DIVIDE
    fref = 400e6
    rate = 1e6 / US
    while fref < target and locked_now(dut):
        fref = min(fref + rate * 0.1 * US, target)
        harness.source.set_reference(fref)
        harness.fref = fref
        await harness.run(0.1 * US)
    await harness.run(2 * US, until=lambda: not locked_now(dut))
    loss = harness.now()
    relocked = await harness.run(15 * US, until=lambda: locked_now(dut))
    await harness.run(1 * US)

    check = Checks(dut, harness)
    first = harness.rose("locked")[0]
    falls = [time for time, value in harness.changes("locked") if not value and time > first]
    steps = [(time, value) for time, value in harness.changes("band") if falls and time >= falls[0]]
    check(len(falls) == 1, f"lock lost {len(falls)} times")
    check(steps and steps[0][0] - falls[0] <= 20e-9 and steps[0][1] == band - 1,
          f"band step at the loss {steps[:1]}, expected band {band - 1} at once")
    check(relocked, "no relock after the vtmon loss")
    vtune = harness.record.vtune[-1]
    check(params.vtmon_low_v < vtune < params.vtmon_high_v, f"Vtune {vtune:.3f} V after relock")
    check(not harness.record.overlaps, "pumps on together")
    dut._log.info(f"loss at fref {fref / 1e6:.2f} MHz ({loss / US:.2f} us), band {band} to "
                  f"{int(dut.band.value)}, Vtune {vtune:.3f} V")
    check.finish()


@cocotb.test()
async def reference_step(dut):
    harness, bus, band = await lock_manual(dut, 392e6)
    await harness.run(1 * US)
    harness.source.set_reference(408e6)
    harness.fref = 408e6
    step = harness.now()
    await harness.run(1 * US)
    relocked = await harness.run(40 * US, until=lambda: locked_now(dut))
    await harness.run(2 * US)

    check = Checks(dut, harness)
    params = harness.params
    target = expected_band(params, 408e6)[0]
    after = [state for time, state in harness.record.states if time > step]
    if abs(target - band) > 2:
        check(PRESET in after, "no second search after two band steps")
    research = next((time for time in harness.entered(PRESET) if time > step), float("inf"))
    steps = [value for time, value in harness.changes("band") if step < time < research]
    toward = -1 if target < band else 1
    check(len(steps) <= 2 and steps == [band + toward * (k + 1) for k in range(len(steps))],
          f"band steps {steps} before the second search, from {band} toward {target}")
    check(relocked and band_matches(int(dut.band.value), params, 408e6),
          f"band {int(dut.band.value)} after the step, expected {target}")
    check(not harness.rose("cal_fail"), "cal_fail asserted")
    settle = settle_time(harness.record.times, harness.record.errors, SETTLED)
    check(settle is not None and settle > step, "timing not settled after the step")
    check(not harness.record.overlaps, "pumps on together")
    dut._log.info(f"392 to 408 MHz: band {band} to {int(dut.band.value)}, relock "
                  f"{micro(settle - step if settle else None)} us")
    check.finish()


@cocotb.test()
async def band_step(dut):
    harness, bus, band = await lock_manual(dut, 400e6)
    params = harness.params
    await harness.run(1 * US)
    fref = float(params.frequency(band - 1, params.preset_v)) / N_DIVIDE
    harness.source.set_reference(fref)
    harness.fref = fref
    step = harness.now()
    relocked = await harness.run(15 * US, until=lambda: locked_now(dut))
    await harness.run(2 * US)

    check = Checks(dut, harness)
    steps = [value for time, value in harness.changes("band") if time > step]
    check(steps == [band - 1], f"band steps {steps} from {band}, expected one to {band - 1}")
    check(not [time for time in harness.entered(PRESET) if time > step], "a second search ran")
    check(relocked and not harness.rose("cal_fail"), "no relock after one band step")
    vtune = harness.record.vtune[-1]
    check(params.vtmon_low_v < vtune < params.vtmon_high_v, f"Vtune {vtune:.3f} V after relock")
    check(not harness.record.overlaps, "pumps on together")
    states = [STATES[state] for time, state in harness.record.states if time > step]
    dut._log.info(f"{fref / 1e6:.2f} MHz: band {band} to {int(dut.band.value)}, Vtune {vtune:.3f} V, "
                  f"states {' '.join(states[:6])}")
    check.finish()


async def slip(harness, dut):
    """Drop a clk_ref4 cycle of feedback edges once locked is held; the time lock was lost, or None."""
    locked = await harness.run(30 * US, until=lambda: locked_now(dut))
    if not locked:
        return None
    await harness.run(0.5 * US)
    harness.source.dropped = 4
    left = await harness.run(0.5 * US, until=lambda: harness.state() != LOCKED)
    return harness.now() if left else None


@cocotb.test()
async def repeated_loss(dut):
    fref = 400e6
    harness = await start(dut, fref,
                          source=lambda now: Slipping(Loop(Parameters.nominal(), fref, start_time_s=now)))
    bus = Bus(dut)
    check = Checks(dut, harness)

    # Two losses, lock held past the window, two more
    losses = [await slip(harness, dut) for _ in range(2)]
    await harness.run(30 * US, until=lambda: locked_now(dut))
    await harness.run(LOSS_WINDOW + 1 * US)
    losses += [await slip(harness, dut) for _ in range(2)]
    check(None not in losses, f"losses at {losses}")
    check(len(harness.entered(PRESET)) == 1, "search restarted with the count cleared by held lock")
    events = await on_bus(harness, bus.read(EVENTS))
    check(events & 0x2 and not events & 0x4, f"EVENTS reads {events:#06x} after four spaced losses")

    # Third loss within the window
    third = await slip(harness, dut)
    check(third is not None and harness.state() == PRESET, f"third loss leads to {STATES[harness.state()]}")
    research = harness.entered(PRESET)[1:]
    check(research and third is not None and research[0] - third <= 20e-9,
          f"second search at {research} after the third loss at {third}")
    events = await on_bus(harness, bus.read(EVENTS))
    check(events & 0x4, f"EVENTS reads {events:#06x} without the second search")

    # Three more after the second search
    after = [await slip(harness, dut) for _ in range(3)]
    picked = harness.record.searches[-1] if len(harness.record.searches) > 1 else None
    check(band_matches(picked, harness.params, fref), f"second search picked {picked}")
    check(None not in after[:2], f"losses after the second search at {after}")
    failed = await harness.run(0.2 * US, until=lambda: int(dut.cal_fail.value) == 1)
    cal_fail = harness.rose("cal_fail")
    check(failed and after[2] is not None and cal_fail[0] - after[2] <= 20e-9,
          f"cal_fail at {cal_fail} after the loss at {after[2]}")
    await harness.run(1 * US)
    check(harness.state() == FAIL and not int(dut.sspd_en.value) and not int(dut.fll_en.value),
          "not in FAIL with the pumps off")
    check(len(harness.entered(PRESET)) == 2, f"PRESET entered {len(harness.entered(PRESET))} times")
    check(not harness.record.overlaps, "pumps on together")
    dut._log.info("losses at " + ", ".join(micro(time) for time in losses + [third] + after)
                  + f" us, second search in band {picked}")
    check.finish()


# ------------------------------------------------------------------------------
# Handover
# ------------------------------------------------------------------------------

@cocotb.test()
async def handover(dut):
    harness = await start(dut, 400e6)
    bus = Bus(dut)
    band = expected_band(harness.params, 400e6)[0]
    await harness.run(100e-9)
    await on_bus(harness, bus.write(CONTROL, ENABLE | OVERRIDE | band << 4))

    # One dead-zone flag inside a flag-free window
    for _ in range(20):
        await harness.run(5 * US, until=lambda: harness.state() == HANDOVER)
        await harness.run(0.2 * US)
        if harness.state() == HANDOVER:
            break
    injected = harness.now()
    injected_in = harness.state()
    harness.flag_forced = True
    await harness.run(8 / harness.fref)
    harness.flag_forced = None
    locked = await harness.run(15 * US, until=lambda: locked_now(dut))
    await harness.run(1 * US)

    check = Checks(dut, harness)
    record = harness.record
    check(injected_in == HANDOVER, "no flag-free window lasted 0.2 us")
    back = [time for time, state in record.states if state == FLL and time > injected]
    check(back and back[0] - injected <= 60e-9, "flag in HANDOVER did not return to FLL")
    check(len(record.handovers) == 1 and harness.rose("sspd_en") == record.handovers,
          f"sampler pump on at {harness.rose('sspd_en')}, handovers at {record.handovers}")
    fll_off = [time for time, value in harness.changes("fll_en") if not value and time > injected]
    check(fll_off and record.handovers and fll_off[0] == record.handovers[0],
          "helper off and sampler pump on not in the same clk_ref4 edge")
    check(all(flag_free_before(harness, time) for time in record.handovers),
          "handover without 256 flag-free reference cycles")
    check(not record.overlaps, f"pumps on together at {record.overlaps[:3]}")
    check(locked, "no lock after handover")
    check.finish()


# ------------------------------------------------------------------------------
# Feedback count crossing
# ------------------------------------------------------------------------------

async def sample_counts(dut, samples):
    while True:
        await RisingEdge(dut.clk_ref4)
        await ReadOnly()
        samples.append((cocotb.simtime.get_sim_time("ps") * PS, int(dut.capture.count.value)))


@cocotb.test()
async def gray_crossing(dut):
    """clk_fb4 2 ns behind the Johnson bits, feedback slipping past clk_ref4."""
    fref = 400e6
    harness = await start(dut, fref, SKEWED,
                          source=lambda now: SteadySource(fref, fref * (1 + 1 / 500), now))
    samples = []
    sampler = cocotb.start_soon(sample_counts(dut, samples))
    await harness.run(8 * US)
    sampler.cancel()

    # Truth: Johnson steps before each sampling edge, since the last divider reset
    steps = harness.record.fb_steps
    reset = max((time for time, kind in steps if kind is None), default=0.0)
    edges = [time for time, kind in steps if kind and time > reset]
    times = [time for time, _ in samples]
    errors = []
    position = 0
    for index in range(2, len(samples)):
        sampled_at = times[index - 2]
        if sampled_at < reset + 100e-9:
            continue
        while position < len(edges) and edges[position] < sampled_at:
            position += 1
        errors.append((samples[index][1] - position) % 4096)
    base = errors[0] if errors else 0
    offsets = [(error - base + 2048) % 4096 - 2048 for error in errors]
    slip = (len(edges) - fref * (edges[-1] - edges[0])) / 4 if edges else 0

    check = Checks(dut, harness)
    check(len(offsets) > 500, f"only {len(offsets)} samples")
    check(slip >= 1, f"feedback slipped {slip:.2f} clk_fb4 periods, less than one")
    check(offsets and max(abs(offset) for offset in offsets) <= 1,
          f"sampled count off by up to {max((abs(o) for o in offsets), default=0)}")
    dut._log.info(f"{len(offsets)} samples over a slip of {slip:.2f} clk_fb4 periods, "
                  f"largest error {max((abs(o) for o in offsets), default=0)}")
    check.finish()


@cocotb.test()
async def offset_sweep(dut):
    """Feedback offset swept across the sampling edge in lock."""
    fref = 400e6
    fb_period = 1 / fref
    sweep = {"start": None, "shape": None}

    def offset(time):
        if sweep["start"] is None or time < sweep["start"]:
            return 0.0
        return sweep["shape"](time - sweep["start"])

    harness = await start(dut, fref, SKEWED, source=lambda now: SteadySource(fref, fref, now, offset))
    bus = Bus(dut)
    await harness.run(100e-9)
    await on_bus(harness, bus.write(CONTROL, ENABLE | OVERRIDE | MID_CODE << 4))
    locked = await harness.run(10 * US, until=lambda: locked_now(dut))
    check = Checks(dut, harness)
    check(locked, "no lock on a steady feedback")

    # One feedback period out and back: a count difference of 1 only
    span = 8 * US
    sweep["shape"] = lambda t: fb_period * (1 - abs(1 - 2 * t / span)) if t < span else 0.0
    sweep["start"] = harness.now() + 0.2 * US
    await harness.run(span + 0.5 * US)
    check(locked_now(dut) and len(harness.rose("locked")) == 1, "lock lost on a one-count sweep")

    # Three feedback periods out: lost at the second
    ramp = 3 * US
    sweep["shape"] = lambda t: 3 * fb_period * min(t / ramp, 1.0)
    sweep["start"] = harness.now() + 0.2 * US
    await harness.run(ramp + 0.5 * US, until=lambda: not locked_now(dut))
    lost_at = harness.now()
    shift = sweep["shape"](lost_at - sweep["start"])
    check(not locked_now(dut), "lock held over three feedback periods")
    check(fb_period < shift <= 2.2 * fb_period, f"lost at a shift of {shift / fb_period:.2f} periods")
    dut._log.info(f"loss at a feedback shift of {shift / fb_period:.2f} periods")
    check.finish()


# ------------------------------------------------------------------------------
# Register bus
# ------------------------------------------------------------------------------

@cocotb.test()
async def registers(dut):
    harness = await start(dut, 400e6)
    bus = Bus(dut)
    await harness.run(100e-9)
    check = Checks(dut, harness)

    control = await on_bus(harness, bus.read(CONTROL))
    check(control == 0x0081, f"CONTROL resets to {control:#06x}")
    status = await on_bus(harness, bus.read(STATUS))
    check(status & 0xF == PRESET and status >> 4 & 0xF == 0x8, f"STATUS reads {status:#06x} in PRESET")

    await on_bus(harness, bus.write(STATUS, 0xFFFF))
    await on_bus(harness, bus.write(CONTROL, ENABLE | STANDBY_BIT | MID_CODE << 4))
    await harness.run(100e-9)
    status = await on_bus(harness, bus.read(STATUS))
    check(status & 0xF == STANDBY and not int(dut.vco_en.value), f"STATUS reads {status:#06x} in standby")

    await on_bus(harness, bus.write(CONTROL, MID_CODE << 4))
    await harness.run(100e-9)
    check(harness.state() == 0 and not int(dut.vco_en.value), "enable 0 does not hold RESET")
    await on_bus(harness, bus.write(CONTROL, ENABLE | MID_CODE << 4))
    await harness.run(100e-9)
    check(harness.state() == PRESET, "enable 1 does not start PRESET")

    values = [await on_bus(harness, bus.read(address)) for address in (COUNT, EVENTS, 0x7, 0xF)]
    check(values == [0, 0, 0, 0], f"COUNT, EVENTS and unused addresses read {values}")
    check.finish()
