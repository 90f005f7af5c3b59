# ==============================================================================
# loop.py  edge-by-edge model of the sub-sampling loop
# ==============================================================================

import json
import math
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np

N_DIVIDE = 24
BANDS    = 16
NOMINAL  = Path(__file__).resolve().parent / "nominal.json"
C2_STEP  = 0.005

# Gauss-Legendre nodes on [0, 1]. The frequency at the nodes is turned into a
# cubic in the normalised segment time, whose integral is the VCO phase.
_NODES, _ = np.polynomial.legendre.leggauss(4)
_NODES    = (_NODES + 1) / 2
_MONOMIAL = np.linalg.inv(np.vander(_NODES, 4, increasing=True))
_INTEGRAL = 1 / np.arange(1, 5)


def vtune_for(grid, curve, f_target):
    """First Vtune on a tuning curve at which it runs at f_target, or None."""
    for k in range(len(curve) - 1):
        low, high = curve[k], curve[k + 1]
        if min(low, high) <= f_target <= max(low, high) and high != low:
            return float(grid[k] + (f_target - low) / (high - low) * (grid[k + 1] - grid[k]))
    return None


def _solve_phase(coefficients, span, target):
    """Normalised time x in [0, 1] at which span * integral of the cubic reaches target."""
    c0, c1, c2, c3 = (float(c) for c in coefficients)
    x = min(max(target / (span * c0), 0.0), 1.0)
    for _ in range(8):
        reached = span * x * (c0 + x * (c1 / 2 + x * (c2 / 3 + x * c3 / 4)))
        rate = span * (c0 + x * (c1 + x * (c2 + x * c3)))
        step = (target - reached) / rate
        x = min(max(x + step, 0.0), 1.0)
        if abs(step) < 1e-14:
            break
    return x


# ------------------------------------------------------------------------------
# Parameters of one corner
# ------------------------------------------------------------------------------

@dataclass
class Parameters:
    corner:             str
    temp_c:             float
    tuning_vtune_v:     list
    tuning_freq_hz:     list
    pump_v:             list
    pump_a:             list
    held_gain_v:        float
    pump_duty:          float
    r1_ohm:             float
    c1_f:               float
    c2_f:               float
    leak_a:             float
    deadzone_s:         float
    helper_a:           float
    preset_v:           float
    vtmon_low_v:        float
    vtmon_high_v:       float
    preset_ohm:         float = 1.5e3
    pump_tau_s:         list = field(default_factory=list)
    c2_vtune_v:         list = field(default_factory=list)
    c2_table_f:         list = field(default_factory=list)
    leak_vtune_v:       list = field(default_factory=list)
    leak_table_a:       list = field(default_factory=list)
    tuning_amplitude_v: list = field(default_factory=list)
    amplitude_ref_v:    float = 1.0
    held_offset_v:      float = 0.0
    vdd_v:              float = 1.2
    restart_time_s:     list = field(default_factory=list)
    restart_amplitude:  list = field(default_factory=list)
    restart_error:      float = 0.0
    restart_tau_s:      float = 0.0
    generated_by:       str = ""
    notes:              dict = field(default_factory=dict)

    def __post_init__(self):
        self.tuning_vtune_v = [float(v) for v in self.tuning_vtune_v]
        self.tuning_freq_hz = [[float(f) for f in row] for row in self.tuning_freq_hz]
        self.tuning_amplitude_v = [[float(a) for a in row] for row in self.tuning_amplitude_v]
        for name in ("pump_v", "pump_a", "pump_tau_s", "c2_vtune_v", "c2_table_f", "leak_vtune_v",
                     "leak_table_a", "restart_time_s", "restart_amplitude"):
            setattr(self, name, [float(x) for x in getattr(self, name)])
        self.check()
        self._grid = np.array(self.tuning_vtune_v)
        self._table = np.array(self.tuning_freq_hz)
        self._amplitude = np.array(self.tuning_amplitude_v)
        self._pump_v = np.array(self.pump_v)
        self._pump_a = np.array(self.pump_a)

    def check(self):
        grid = np.array(self.tuning_vtune_v)
        table = np.array(self.tuning_freq_hz, dtype=float)
        if grid.ndim != 1 or grid.size < 2 or np.any(np.diff(grid) <= 0):
            raise ValueError("tuning_vtune_v must be a rising grid of two or more points")
        if table.shape != (BANDS, grid.size):
            raise ValueError(f"tuning_freq_hz must be {BANDS} rows of {grid.size}, not {table.shape}")
        if np.any(~(table > 0)):
            raise ValueError("tuning_freq_hz holds a frequency that is not positive")
        amplitudes = np.array(self.tuning_amplitude_v, dtype=float)
        if amplitudes.size and (amplitudes.shape != table.shape or np.any(~(amplitudes > 0))):
            raise ValueError("tuning_amplitude_v must be empty or positive and shaped as tuning_freq_hz")
        if len(self.pump_v) != len(self.pump_a) or len(self.pump_v) < 2:
            raise ValueError("pump_v and pump_a must be tables of equal length, two or more points")
        if np.any(np.diff(self.pump_v) <= 0):
            raise ValueError("pump_v must rise")
        if len(self.pump_tau_s) > 2 or any(not t > 0 for t in self.pump_tau_s):
            raise ValueError("pump_tau_s holds at most two positive time constants")
        if len(self.c2_vtune_v) != len(self.c2_table_f) or len(self.c2_vtune_v) == 1:
            raise ValueError("c2_vtune_v and c2_table_f must be empty or tables of equal length")
        if np.any(np.diff(self.c2_vtune_v) <= 0) or any(not c > 0 for c in self.c2_table_f):
            raise ValueError("c2_vtune_v must rise and c2_table_f must be positive")
        if len(self.leak_vtune_v) != len(self.leak_table_a) or len(self.leak_vtune_v) == 1:
            raise ValueError("leak_vtune_v and leak_table_a must be empty or tables of equal length")
        if np.any(np.diff(self.leak_vtune_v) <= 0) or not np.all(np.isfinite(self.leak_table_a)):
            raise ValueError("leak_vtune_v must rise and leak_table_a must be finite")
        if len(self.restart_time_s) != len(self.restart_amplitude) or len(self.restart_time_s) == 1:
            raise ValueError("restart_time_s and restart_amplitude must be empty or tables of equal length")
        if np.any(np.diff(self.restart_time_s) <= 0) or any(not a >= 0 for a in self.restart_amplitude):
            raise ValueError("restart_time_s must rise and restart_amplitude must not be negative")
        if self.restart_amplitude and not self.restart_amplitude[-1] > 0:
            raise ValueError("restart_amplitude must end above zero")
        if not self.restart_tau_s >= 0:
            raise ValueError("restart_tau_s must not be negative")
        numbers = [self.held_gain_v, self.pump_duty, self.r1_ohm, self.c1_f, self.c2_f, self.leak_a,
                   self.deadzone_s, self.helper_a, self.preset_v, self.vtmon_low_v, self.vtmon_high_v,
                   self.preset_ohm, self.amplitude_ref_v, self.held_offset_v, self.vdd_v,
                   self.restart_error, self.restart_tau_s]
        if not np.all(np.isfinite(numbers)) or not np.all(np.isfinite(self.pump_a)):
            raise ValueError("a parameter is not a finite number")
        if min(self.r1_ohm, self.c1_f, self.c2_f, self.preset_ohm, self.amplitude_ref_v) <= 0:
            raise ValueError("r1_ohm, c1_f, c2_f, preset_ohm and amplitude_ref_v must be positive")
        if not 0 < self.pump_duty <= 1:
            raise ValueError("pump_duty must lie in (0, 1]")
        if self.deadzone_s < 0:
            raise ValueError("deadzone_s must not be negative")

    # --------------------------------------------------------------------------
    # Files
    # --------------------------------------------------------------------------

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not JSON: {error}") from None
        if not isinstance(data, dict):
            raise ValueError(f"{path}: not a parameter set")
        unknown = sorted(set(data) - {item.name for item in fields(cls)})
        if unknown:
            raise ValueError(f"{path}: unknown fields {', '.join(unknown)}")
        try:
            return cls(**data)
        except TypeError as error:
            raise ValueError(f"{path}: {error}") from None

    @classmethod
    def nominal(cls):
        return cls.load(NOMINAL)

    def save(self, path):
        lines = [f" {json.dumps(name)}: {json.dumps(value)}" for name, value in asdict(self).items()]
        Path(path).write_text("{\n" + ",\n".join(lines) + "\n}\n")

    # --------------------------------------------------------------------------
    # VCO
    # --------------------------------------------------------------------------

    def frequency(self, band, vtune):
        return np.interp(vtune, self._grid, self._table[band])

    def kvco(self, band, vtune, step=0.01):
        """Local tuning slope in Hz/V, by a central difference."""
        high, low = np.interp((vtune + step, vtune - step), self._grid, self._table[band])
        return (high - low) / (2 * step)

    def lock_vtune(self, band, f_target):
        """Vtune at which the band runs at f_target, or None outside its range."""
        return vtune_for(self._grid, self._table[band], f_target)

    def amplitude(self, band, vtune):
        """Tank amplitude relative to the one at which held_gain_v was fitted."""
        if not self.tuning_amplitude_v:
            return 1.0
        return float(np.interp(vtune, self._grid, self._amplitude[band])) / self.amplitude_ref_v

    # --------------------------------------------------------------------------
    # VCO restart
    # --------------------------------------------------------------------------

    def envelope(self, since):
        """Tank amplitude since since seconds after enable, relative to the settled one."""
        if not self.restart_time_s:
            return 1.0
        return float(np.interp(since, self.restart_time_s, self.restart_amplitude))

    def restart_offset(self, since):
        """Relative frequency error since seconds after enable."""
        if self.restart_tau_s <= 0:
            return 0.0
        return self.restart_error * math.exp(-max(since, 0.0) / self.restart_tau_s)

    def ready_time(self, band, vtune):
        """Time after enable at which the tank first swings enough for the detector to have a lock point."""
        if not self.restart_time_s:
            return 0.0
        sign = 1.0 if self.kvco(band, vtune) >= 0 else -1.0
        scale = self.amplitude(band, vtune)
        for time, relative in zip(self.restart_time_s, self.restart_amplitude):
            if relative > 0 and self.lock_phases(sign, scale * relative, points=512).size:
                return float(time)
        return float(self.restart_time_s[-1])

    # --------------------------------------------------------------------------
    # Filter, sampler and pump
    # --------------------------------------------------------------------------

    def c2_at(self, vtune):
        """C2 seen on vtune, which holds the varactors' share where a table is given."""
        if not self.c2_vtune_v:
            return self.c2_f
        return float(np.interp(vtune, self.c2_vtune_v, self.c2_table_f))

    def leakage(self, vtune):
        """Standby leakage into vtune, from the table where one is given, else leak_a."""
        if not self.leak_vtune_v:
            return self.leak_a
        return float(np.interp(vtune, self.leak_vtune_v, self.leak_table_a))

    def pump(self, held_v):
        """Static pump current into vtune for a held differential voltage."""
        return np.interp(held_v, self._pump_v, self._pump_a)

    def held(self, phase, scale=1.0):
        """Held differential voltage at VCO phase (cycles), scale being the relative amplitude."""
        return self.held_gain_v * scale * np.sin(2 * np.pi * np.asarray(phase)) + self.held_offset_v

    def cycle_current(self, phase, scale=1.0):
        """Mean pump current into vtune in steady state, sampling at VCO phase (cycles).

        The pump sees the held voltage for pump_duty of the period and a
        shorted input for the rest. The standby leakage is not counted, as
        the model applies it only while both pumps are off.
        """
        duty = self.pump_duty
        return duty * self.pump(self.held(phase, scale)) + (1 - duty) * self.pump(0.0)

    def lock_phases(self, kvco_sign, scale=1.0, points=4096):
        """Stable lock points of the detector in VCO cycles, in [0, 1).

        The grid is offset by half a step, so that a lock point at a round
        phase falls between two samples.
        """
        grid = (np.arange(points) + 0.5) / points
        current = self.cycle_current(grid, scale) * kvco_sign
        following = np.roll(current, -1)
        found = []
        for k in np.flatnonzero((current > 0) & (following <= 0)):
            a, b = current[k], following[k]
            found.append((grid[k] + a / (a - b) / points) % 1.0)
        return np.array(sorted(found))

    def detector_gain(self, kvco_sign=1.0, scale=1.0):
        """K_pd in A per radian of VCO phase at the stable lock point, at DC."""
        phases = self.lock_phases(kvco_sign, scale)
        if not phases.size:
            return float("nan")
        step = 1e-4
        slope = (self.cycle_current(phases[0] + step, scale)
                 - self.cycle_current(phases[0] - step, scale)) / (2 * step)
        return float(abs(slope) / (2 * np.pi))


# ------------------------------------------------------------------------------
# Controls and one reference period
# ------------------------------------------------------------------------------

@dataclass
class Controls:
    band:     int = 8
    preset:   bool = False
    bias_en:  bool = False
    vco_en:   bool = False
    sspd_en:  bool = False
    fll_en:   bool = False
    fll_clr:  bool = False
    div_rst:  bool = True
    vtmon_en: bool = False
    drv_en:   bool = False

    @classmethod
    def from_ports(cls, b0=0, b1=0, b2=0, b3=0, **levels):
        band = int(bool(b0)) + 2 * int(bool(b1)) + 4 * int(bool(b2)) + 8 * int(bool(b3))
        return cls(band=band, **{name: bool(value) for name, value in levels.items()})


@dataclass
class Cycle:
    t_start:        float
    t_end:          float
    ref_edge:       float
    fb_edges:       list
    vt_low:         bool
    vt_high:        bool
    fll_flag:       bool
    vtune:          float
    vco_hz:         float
    timing_error_s: float
    held_v:         float = 0.0
    charge_c:       float = 0.0


# ------------------------------------------------------------------------------
# Filter and pump as one linear system
# ------------------------------------------------------------------------------

class _System:
    """Loop filter with the preset on the C1 node, and the pump's poles.

    The state is (vtune, zero, pump states). The pump states low-pass its
    static current, and the last one flows into vtune. Inputs are constant
    between charge events, so x(t) = exp(At) x0 + t phi1(At) b, taken in the
    eigenbasis of A, whose eigenvalues are real and distinct.
    """

    def __init__(self, params, preset, c2):
        r1, c1 = params.r1_ohm, params.c1_f
        g = 1 / params.preset_ohm if preset else 0.0
        taus = list(params.pump_tau_s)
        for k in range(1, len(taus)):
            if abs(taus[k] - taus[k - 1]) < 1e-6 * taus[k]:
                taus[k] *= 1.001
        n = 2 + len(taus)
        a = np.zeros((n, n))
        a[0, 0], a[0, 1] = -1 / (r1 * c2), 1 / (r1 * c2)
        a[1, 0], a[1, 1] = 1 / (r1 * c1), -(1 / r1 + g) / c1
        for k, tau in enumerate(taus):
            a[2 + k, 2 + k] = -1 / tau
            if k:
                a[2 + k, 1 + k] = 1 / tau
        if taus:
            a[0, n - 1] = 1 / c2
        lam, vectors = np.linalg.eig(a)
        self.lam = lam.real
        self.p = vectors.real
        self.q = np.linalg.inv(self.p)
        self.n = n
        self.c2 = c2
        self.zero_input = g * params.preset_v / c1
        self.pump_input = 1 / taus[0] if taus else None
        self.cache = {}

    def inputs(self, direct, pump):
        b = np.zeros(self.n)
        b[1] = self.zero_input
        if self.pump_input is None:
            b[0] = (direct + pump) / self.c2
        else:
            b[0] = direct / self.c2
            b[2] = pump * self.pump_input
        return b

    def propagator(self, span):
        """Matrices giving the state at span and Vtune at the quadrature nodes from (x0, b).

        They are kept per span, because the hold and track segments repeat
        every period once the helper is off.
        """
        key = round(span * 1e15)
        found = self.cache.get(key)
        if found is None:
            taus = np.append(_NODES * span, span)
            z = np.outer(self.lam, taus)
            small = np.abs(z) < 1e-12
            ramp = taus * np.where(small, 1.0 + z / 2, np.expm1(z) / np.where(small, 1.0, z))
            decay = np.exp(z)
            state_x = self.p @ (decay[:, -1:] * self.q)
            state_b = self.p @ (ramp[:, -1:] * self.q)
            nodes_x = (self.p[0][:, None] * decay[:, :-1]).T @ self.q
            nodes_b = (self.p[0][:, None] * ramp[:, :-1]).T @ self.q
            found = (state_x, state_b, nodes_x, nodes_b)
            if len(self.cache) > 4096:
                self.cache.clear()
            self.cache[key] = found
        return found


def _same_pulses(first, second, tolerance=1e-15):
    if len(first) != len(second):
        return False
    return all(abs(a[0] - b[0]) < tolerance and abs(a[1] - b[1]) < tolerance and a[2] == b[2]
               for a, b in zip(first, second))


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

class Loop:
    """The loop advanced one reference period at a time.

    The VCO phase is counted in cycles and sampled at each reference edge, the
    start of every period. divider_offset is the fixed fraction of a VCO cycle
    at which feedback edges fall, and vco_start_phase the phase at which the
    VCO starts; either is drawn from the seeded generator when left None.
    wake_phase, when given, sets instead the phase at the first reference edge
    that the sampler pump sees after a start, in cycles from the stable lock
    point. After enable the VCO stays silent until its tank swings enough for
    the detector to have a lock point, then runs off its curve by the decaying
    restart error.
    """

    def __init__(self, params, fref_hz=400e6, vtune_v=None, start_time_s=0.0,
                 seed=1, divider_offset=None, vco_start_phase=None, wake_phase=None):
        self.params = params
        self.fref = float(fref_hz)
        self.period = 1 / self.fref
        self.start_time = float(start_time_s)
        self.count = 0
        self.random = np.random.default_rng(seed)
        self.divider_offset = (self.random.uniform() if divider_offset is None else float(divider_offset)) % 1.0
        self.vco_start_phase = vco_start_phase
        self.wake_phase = wake_phase

        vtune = params.preset_v if vtune_v is None else float(vtune_v)
        self.systems = {}
        self.lock = {}
        self.state = np.zeros(2 + len(params.pump_tau_s))
        self.state[:2] = vtune

        self.phase = 0.0
        self.vco_running = False
        self.enabled_at = -math.inf
        self.aligning = False
        self.ready = {}
        self.fb_next = None
        self.up_since = None
        self.dn_since = None
        self.flag = False
        self.held_v = params.held_offset_v
        self.band = 8

    def set_reference(self, fref_hz):
        """Run at fref_hz from the next period on, keeping the VCO, filter and pfd state."""
        if not fref_hz > 0:
            raise ValueError(f"reference frequency {fref_hz} is not positive")
        self.start_time = self.time
        self.count = 0
        self.fref = float(fref_hz)
        self.period = 1 / self.fref

    @property
    def time(self):
        return self.start_time + self.count * self.period

    @property
    def vtune(self):
        return float(self.state[0])

    def system(self, preset, vtune):
        """Linear system for this period, with C2 taken at Vtune on a C2_STEP grid."""
        key = (preset, round(vtune / C2_STEP))
        if key not in self.systems:
            self.systems[key] = _System(self.params, preset, self.params.c2_at(key[1] * C2_STEP))
        return self.systems[key]

    # --------------------------------------------------------------------------
    # Lock points and start in lock
    # --------------------------------------------------------------------------

    def lock_points(self, band, vtune):
        """Stable lock points for the Kvco sign and tank amplitude at (band, Vtune)."""
        sign = 1.0 if self.params.kvco(band, vtune) >= 0 else -1.0
        key = (sign, round(self.params.amplitude(band, vtune), 3))
        if key not in self.lock:
            self.lock[key] = self.params.lock_phases(sign, key[1])
        return self.lock[key]

    def ready_time(self, band, vtune):
        key = (band, round(vtune, 3))
        if key not in self.ready:
            self.ready[key] = self.params.ready_time(band, vtune)
        return self.ready[key]

    def timing_error(self, band, vtune, phase):
        """Reference edge minus the nearest stable lock point, in seconds."""
        f = float(self.params.frequency(band, vtune))
        points = self.lock_points(band, vtune)
        if not points.size or f <= 0:
            return float("nan")
        best = min(((phase - point + 0.5) % 1.0 - 0.5 for point in points), key=abs)
        return best / f

    def start_locked(self, band, phase_error_s):
        """Put the loop in lock in the band, with the given timing error at the next edge."""
        p = self.params
        vtune = p.lock_vtune(band, N_DIVIDE * self.fref)
        if vtune is None:
            raise ValueError(f"band {band} does not reach {N_DIVIDE * self.fref / 1e9:.4f} GHz")
        points = self.lock_points(band, vtune)
        if not points.size:
            raise ValueError("the detector has no stable lock point")
        f = float(p.frequency(band, vtune))
        scale = p.amplitude(band, vtune)
        self.band = band
        self.state[:2] = vtune
        self.state[2:] = float(p.cycle_current(points[0], scale))
        self.phase = math.floor(self.phase) + points[0] + phase_error_s * f
        self.vco_running = True
        self.fb_next = math.floor(self.phase - self.divider_offset) + 1 + self.divider_offset
        self.up_since = self.dn_since = None
        self.held_v = float(p.held(self.phase, scale))

    # --------------------------------------------------------------------------
    # One period
    # --------------------------------------------------------------------------

    def cycle(self, controls, reference=True):
        p = self.params
        t0 = self.time
        t1 = t0 + self.period
        band = int(controls.band)
        if not 0 <= band < BANDS:
            raise ValueError(f"band {band} out of range")
        self.band = band

        vco_on = bool(controls.vco_en and controls.bias_en)
        pump_on = bool(controls.sspd_en and controls.bias_en)
        helper_on = bool(controls.fll_en and controls.bias_en)
        missing = p.notes.get("not_fitted", ())
        if helper_on and "helper" in missing:
            raise ValueError("the helper is enabled, but this parameter set holds no helper fit")
        if vco_on and not self.vco_running and "restart" in missing:
            raise ValueError("the VCO restarts, but this parameter set holds no restart fit")
        system = self.system(bool(controls.preset), self.vtune)

        # VCO start and stop
        if vco_on and not self.vco_running:
            start = self.random.uniform() if self.vco_start_phase is None else self.vco_start_phase
            self.phase = math.floor(self.phase) + start
            self.enabled_at = t0
            self.aligning = self.wake_phase is not None
        self.vco_running = vco_on
        since = t0 - self.enabled_at
        running = vco_on and since >= self.ready_time(band, self.vtune)
        offset = p.restart_offset(since + self.period / 2) if running else 0.0

        # divider and pfd reset
        if controls.div_rst:
            self.up_since = self.dn_since = None
        if controls.div_rst or not running:
            self.fb_next = None
        elif self.fb_next is None:
            skip = self.random.uniform(0.0, N_DIVIDE)
            self.fb_next = math.ceil(self.phase + skip - self.divider_offset) + self.divider_offset

        # wake phase
        # The whole phase history since enable moves by the same shift, which is
        # the same as a start at another phase, as nothing has been sampled yet.
        points = self.lock_points(band, self.vtune) if self.aligning else ()
        if self.aligning and reference and running and pump_on and len(points):
            shift = (points[0] + self.wake_phase - self.phase) % 1.0
            self.phase += shift
            if self.fb_next is not None:
                self.fb_next += shift
            self.aligning = False

        # sampling
        error = float("nan")
        if reference:
            if running:
                scale = p.amplitude(band, self.vtune) * p.envelope(since)
                self.held_v = p.held_gain_v * scale * math.sin(2 * math.pi * self.phase) + p.held_offset_v
                error = self.timing_error(band, self.vtune, self.phase)
            else:
                self.held_v = p.held_offset_v
        if pump_on:
            hold_a, track_a = float(p.pump(self.held_v)), float(p.pump(0.0))
        else:
            hold_a = track_a = 0.0
            self.state[2:] = 0.0
        hold_end = t0 + p.pump_duty * self.period if reference else t1
        leak = p.leakage(self.vtune) if not (pump_on or helper_on) else 0.0

        # the helper pulses depend on the feedback edges, which depend on the helper
        helper = []
        for _ in range(4):
            edges, phase_end, state_end, charge = self._propagate(
                t0, t1, band, running, system, (hold_a, track_a, hold_end, leak), helper, offset)
            pulses, up, dn, flag = self._pfd(t0, t1, reference and not controls.div_rst, edges)
            pulses = pulses if helper_on else []
            if _same_pulses(pulses, helper):
                break
            helper = pulses

        self.phase = phase_end
        self.state = state_end
        self.up_since, self.dn_since = up, dn
        if edges:
            self.fb_next += len(edges) * N_DIVIDE
        if controls.fll_clr:
            self.flag = False
        elif helper_on and flag:
            self.flag = True
        self.count += 1

        vtune = self.vtune
        low = bool(controls.vtmon_en and controls.bias_en and vtune < p.vtmon_low_v)
        high = bool(controls.vtmon_en and controls.bias_en and vtune > p.vtmon_high_v)
        return Cycle(t_start=t0, t_end=t1, ref_edge=t0 if reference else None, fb_edges=edges,
                     vt_low=low, vt_high=high, fll_flag=self.flag, vtune=vtune,
                     vco_hz=float(p.frequency(band, vtune)) * (1 + offset) if running else 0.0,
                     timing_error_s=error, held_v=self.held_v, charge_c=charge)

    # --------------------------------------------------------------------------
    # Filter, VCO phase and feedback edges over one period
    # --------------------------------------------------------------------------

    def _propagate(self, t0, t1, band, vco_on, system, pump, helper, offset=0.0):
        """State, VCO phase and feedback edges over [t0, t1).

        pump is (hold current, track current, end of hold, leakage); helper is
        a list of (start, end, current) pulses inside the period; offset is the
        relative frequency error of the VCO.
        """
        p = self.params
        hold_a, track_a, hold_end, leak = pump
        cuts = {t0, t1}
        if t0 < hold_end < t1:
            cuts.add(hold_end)
        for start, end, _ in helper:
            cuts.update((start, end))
        cuts = sorted(cut for cut in cuts if t0 <= cut <= t1)

        state = self.state.copy()
        phase = self.phase
        charge = 0.0
        edges = []
        fb_next = self.fb_next
        for a, b in zip(cuts[:-1], cuts[1:]):
            span = b - a
            if span <= 0:
                continue
            mid = a + span / 2
            direct = leak
            for start, end, amps in helper:
                if start <= mid < end:
                    direct += amps
            drive = hold_a if mid < hold_end else track_a
            outgoing = direct + (drive if system.pump_input is None else state[-1])
            if state[0] >= p.vdd_v and outgoing > 0 or state[0] <= 0 and outgoing < 0:
                direct, drive = 0.0, 0.0
                state[2:] = 0.0
            b_in = system.inputs(direct, drive)
            state_x, state_b, nodes_x, nodes_b = system.propagator(span)
            if vco_on:
                volts = nodes_x @ state + nodes_b @ b_in
                coefficients = _MONOMIAL @ (p.frequency(band, volts) * (1 + offset))
                advance = span * float(coefficients @ _INTEGRAL)
                while fb_next is not None and phase + advance >= fb_next:
                    edges.append(a + span * _solve_phase(coefficients, span, fb_next - phase))
                    fb_next += N_DIVIDE
                phase += advance
            end_state = state_x @ state + state_b @ b_in
            charge += (end_state[0] - state[0]) * system.c2 + (end_state[1] - state[1]) * p.c1_f
            state = end_state
            state[0] = min(max(state[0], 0.0), p.vdd_v)
            state[1] = min(max(state[1], 0.0), p.vdd_v)
        return edges, phase, state, charge

    def _pfd(self, t0, t1, ref_edge, fb_edges):
        """Tri-state pfd and dead-zone gate: helper pulses inside [t0, t1).

        A pulse passes current only for the part that outlasts the dead zone.
        Returns the pulses, the pfd state at t1 and whether a pulse passed.
        """
        p = self.params
        events = sorted([(t, "fb") for t in fb_edges] + ([(t0, "ref")] if ref_edge else []))
        up, dn = self.up_since, self.dn_since
        pulses, flag = [], False

        def gated(since, end, current):
            nonlocal flag
            start = since + p.deadzone_s
            if start < end:
                flag = True
                a, b = max(start, t0), min(end, t1)
                if a < b:
                    pulses.append((a, b, current))

        for time, kind in events:
            if kind == "ref":
                if dn is not None:
                    gated(dn, time, -p.helper_a)
                    dn = None
                elif up is None:
                    up = time
            else:
                if up is not None:
                    gated(up, time, p.helper_a)
                    up = None
                elif dn is None:
                    dn = time
        if up is not None:
            gated(up, t1, p.helper_a)
        if dn is not None:
            gated(dn, t1, -p.helper_a)
        return pulses, up, dn, flag
