# ==============================================================================
# harness.py  loop model and clock edges around the RTL
# ==============================================================================

import heapq
from dataclasses import dataclass, field

import cocotb
from cocotb.triggers import First, ReadOnly, RisingEdge, Timer

from model.loop import Controls

PS = 1e-12

CONTROL_PORTS = ("preset", "bias_en", "vco_en", "sspd_en", "fll_en", "fll_clr",
                 "div_rst", "vtmon_en", "drv_en")
INPUT_PORTS   = ("standby", "clk_ref4", "clk_fb4", "fb_q0", "fb_q1", "vt_low", "vt_high",
                 "fll_flag", "psel", "penable", "pwrite", "paddr", "pwdata")
WATCHED       = ("locked", "cal_fail", "ref_lost", "band", "sspd_en", "fll_en", "vco_en", "div_rst")

# Output delays of the TSPC divide-by-4 stages. clk_fb4 is fb_q1 through two
# inverters, so it lags the Johnson bits.
REF_DELAY  = 60 * PS
FB_DELAY   = 40 * PS
CLOCK_SKEW = 20 * PS

STATES = ("RESET", "PRESET", "SEARCH", "FLL", "HANDOVER", "LOCKED", "STANDBY", "WAKE", "FAIL")
(RESET, PRESET, SEARCH, FLL, HANDOVER, LOCKED, STANDBY, WAKE, FAIL) = range(len(STATES))


def settle_time(times, errors, limit=5 * PS):
    """First reference edge after which every |error| stays within limit, or None.

    An error of nan (no reference edge or no VCO) counts as outside the limit.
    """
    if len(times) != len(errors):
        raise ValueError(f"{len(times)} times against {len(errors)} errors")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("reference edge times must rise")
    for index in range(len(errors) - 1, -1, -1):
        if not abs(errors[index]) <= limit:
            return times[index + 1] if index + 1 < len(times) else None
    return times[0] if times else None


# ------------------------------------------------------------------------------
# Johnson divide-by-4
# ------------------------------------------------------------------------------

class Johnson:
    def __init__(self):
        self.q0 = 0
        self.q1 = 0

    def reset(self):
        self.q0 = self.q1 = 0

    def step(self):
        self.q0, self.q1 = 1 - self.q1, self.q0


# ------------------------------------------------------------------------------
# Open-loop source
# ------------------------------------------------------------------------------

@dataclass
class SourceCycle:
    t_start:        float
    t_end:          float
    ref_edge:       float
    fb_edges:       list
    vt_low:         bool = False
    vt_high:        bool = False
    fll_flag:       bool = False
    vtune:          float = 0.6
    vco_hz:         float = 0.0
    timing_error_s: float = float("nan")


class SteadySource:
    """Reference and feedback at set frequencies, standing in for the Loop.

    Feedback edges fall every feedback period plus offset(t) from the release
    of div_rst, as the Loop gives them. vtmon and the dead-zone flag stay low.
    """

    def __init__(self, fref_hz, ffb_hz, start_time_s, offset=None):
        self.period = 1 / fref_hz
        self.fb_period = 1 / ffb_hz
        self.time = start_time_s
        self.offset = offset or (lambda t: 0.0)
        self.fb_next = None

    def cycle(self, controls, reference=True):
        t0, t1 = self.time, self.time + self.period
        edges = []
        if controls.div_rst or not controls.vco_en:
            self.fb_next = None
        else:
            if self.fb_next is None:
                self.fb_next = t0 + self.fb_period / 3
            while self.fb_next + self.offset(self.fb_next) < t1:
                edges.append(self.fb_next + self.offset(self.fb_next))
                self.fb_next += self.fb_period
        self.time = t1
        return SourceCycle(t0, t1, t0 if reference else None, edges)


# ------------------------------------------------------------------------------
# Harness
# ------------------------------------------------------------------------------

@dataclass
class Record:
    times:     list = field(default_factory=list)
    errors:    list = field(default_factory=list)
    vtune:     list = field(default_factory=list)
    flags:     list = field(default_factory=list)
    states:    list = field(default_factory=list)
    searches:  list = field(default_factory=list)
    changes:   dict = field(default_factory=dict)
    overlaps:  list = field(default_factory=list)
    handovers: list = field(default_factory=list)
    fb_steps:  list = field(default_factory=list)


class Harness:
    """Runs the RTL against a loop source, one reference period at a time.

    At the start of each period the RTL outputs are read as Controls and the
    source is advanced by one period. Its reference edge steps a free-running
    Johnson divide-by-4 (clk_ref4), and its feedback edges step a second one
    (fb_q0, fb_q1, clk_fb4) that div_rst holds at 00. vtmon and the flag are
    applied as levels at the end of the period.
    """

    def __init__(self, dut, clock_skew=CLOCK_SKEW):
        self.dut = dut
        self.source = None
        self.clock_skew = clock_skew
        self.reference = True
        self.flag_forced = None
        self.ref_divider = Johnson()
        self.fb_divider = Johnson()
        self.pending = []
        self.order = 0
        self.record = Record()
        self.release_time = None
        self.running = True

    def now(self):
        return cocotb.simtime.get_sim_time("ps") * PS

    def state(self):
        return int(self.dut.control.state.value)

    def entered(self, state):
        """Times at which the sequencer entered state."""
        return [time for time, code in self.record.states if code == state]

    def changes(self, name):
        return self.record.changes[name]

    def rose(self, name, after=0.0):
        return [time for time, value in self.changes(name) if value and time >= after]

    # --------------------------------------------------------------------------
    # Reset
    # --------------------------------------------------------------------------

    async def assert_reset(self):
        dut = self.dut
        for name in INPUT_PORTS:
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        await Timer(1, unit="ps")
        for name in WATCHED:
            self.record.changes[name] = []
            cocotb.start_soon(self.watch(name))
        cocotb.start_soon(self.watch_pumps())
        cocotb.start_soon(self.watch_state())

    def release(self):
        self.dut.rst_n.value = 1
        self.release_time = self.now()

    def stop(self):
        """Let the monitors end at their next event, before another harness takes over."""
        self.running = False

    # --------------------------------------------------------------------------
    # Periods
    # --------------------------------------------------------------------------

    def controls(self):
        dut = self.dut
        levels = {name: bool(getattr(dut, name).value) for name in CONTROL_PORTS}
        return Controls(band=int(dut.band.value), **levels)

    def schedule(self, time, name, value):
        heapq.heappush(self.pending, (time, self.order, name, value))
        self.order += 1

    async def advance_to(self, time):
        """Apply every pending edge before time, then wait until time."""
        dut = self.dut
        while self.pending and self.pending[0][0] < time:
            when, _, name, value = heapq.heappop(self.pending)
            step = round(when / PS) - cocotb.simtime.get_sim_time("ps")
            if step > 0:
                await Timer(step, unit="ps")
            getattr(dut, name).value = value
        step = round(time / PS) - cocotb.simtime.get_sim_time("ps")
        if step > 0:
            await Timer(step, unit="ps")

    async def period(self):
        controls = self.controls()
        cycle = self.source.cycle(controls, reference=self.reference)

        # clk_ref4
        if cycle.ref_edge is not None:
            before = self.ref_divider.q1
            self.ref_divider.step()
            if self.ref_divider.q1 != before:
                self.schedule(cycle.ref_edge + REF_DELAY, "clk_ref4", self.ref_divider.q1)

        # clk_fb4 and the Johnson bits
        if controls.div_rst:
            if self.fb_divider.q0 or self.fb_divider.q1:
                self.fb_divider.reset()
                self.schedule(cycle.t_start, "fb_q0", 0)
                self.schedule(cycle.t_start, "fb_q1", 0)
                self.schedule(cycle.t_start + self.clock_skew, "clk_fb4", 0)
            if self.record.fb_steps and self.record.fb_steps[-1][1] is None:
                self.record.fb_steps[-1] = (cycle.t_end, None)
            else:
                self.record.fb_steps.append((cycle.t_end, None))
        else:
            for edge in cycle.fb_edges:
                before = self.fb_divider.q1
                self.fb_divider.step()
                self.schedule(edge + FB_DELAY, "fb_q0", self.fb_divider.q0)
                self.schedule(edge + FB_DELAY, "fb_q1", self.fb_divider.q1)
                if self.fb_divider.q1 != before:
                    self.schedule(edge + FB_DELAY + self.clock_skew, "clk_fb4", self.fb_divider.q1)
                self.record.fb_steps.append((edge + FB_DELAY, 1))

        # Levels
        flag = cycle.fll_flag if self.flag_forced is None else self.flag_forced
        self.schedule(cycle.t_end - PS, "vt_low", int(cycle.vt_low))
        self.schedule(cycle.t_end - PS, "vt_high", int(cycle.vt_high))
        self.schedule(cycle.t_end - PS, "fll_flag", int(flag))

        record = self.record
        if cycle.ref_edge is not None:
            record.times.append(cycle.ref_edge)
            record.errors.append(cycle.timing_error_s)
            record.vtune.append(cycle.vtune)
            record.flags.append(bool(flag))

        await self.advance_to(cycle.t_end)

    async def run(self, duration_s, until=None):
        """Run for duration_s, or until until() holds after a period; True if it did."""
        end = self.now() + duration_s
        while self.now() < end - PS:
            await self.period()
            if until is not None and until():
                return True
        return False

    # --------------------------------------------------------------------------
    # Monitors
    # --------------------------------------------------------------------------

    async def watch(self, name):
        signal = getattr(self.dut, name)
        changes = self.record.changes[name]
        changes.append((self.now(), int(signal.value)))
        while self.running:
            await signal.value_change
            await ReadOnly()
            changes.append((self.now(), int(signal.value)))

    async def watch_state(self):
        dut = self.dut
        state = int(dut.control.state.value)
        self.record.states.append((self.now(), state))
        while self.running:
            await dut.control.state.value_change
            await ReadOnly()
            if state == SEARCH:
                self.record.searches.append(int(dut.band.value))
            state = int(dut.control.state.value)
            self.record.states.append((self.now(), state))

    async def watch_pumps(self):
        dut = self.dut
        sspd_before, fll_before = 0, 0
        while self.running:
            await First(dut.sspd_en.value_change, dut.fll_en.value_change)
            await ReadOnly()
            sspd, fll = int(dut.sspd_en.value), int(dut.fll_en.value)
            time = self.now()
            if sspd and fll:
                self.record.overlaps.append(time)
            if fll_before and not fll and sspd and not sspd_before:
                self.record.handovers.append(time)
            sspd_before, fll_before = sspd, fll


# ------------------------------------------------------------------------------
# Register bus, timed by pclk
# ------------------------------------------------------------------------------

class Bus:
    HOLD = 1000 * PS

    def __init__(self, dut):
        self.dut = dut

    async def transfer(self, address, write, data=0):
        dut = self.dut
        await RisingEdge(dut.pclk)
        await Timer(round(self.HOLD / PS), unit="ps")
        dut.paddr.value = address
        dut.pwrite.value = int(write)
        dut.pwdata.value = data if write else 0
        dut.psel.value = 1
        dut.penable.value = 0
        await RisingEdge(dut.pclk)
        await Timer(round(self.HOLD / PS), unit="ps")
        dut.penable.value = 1
        await RisingEdge(dut.pclk)
        value = int(dut.prdata.value)
        await Timer(round(self.HOLD / PS), unit="ps")
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return value

    async def write(self, address, data):
        await self.transfer(address, True, data)

    async def read(self, address):
        return await self.transfer(address, False)
