# ==============================================================================
# noise.py  phase noise and integrated jitter of the loop
# ==============================================================================

import math
from dataclasses import dataclass, field

import numpy as np

from model.linear import open_loop

BOLTZMANN      = 1.380649e-23
F_LOW          = 1e4
F_HIGH         = 40e6
GRID_POINTS    = 400
HARMONICS      = 4
DIVIDE_OUT     = 2
TAU_RANGE      = (10e-12, 1.5e-9)
TAU_STEPS      = 40
TAIL_HARMONICS = 2


# ------------------------------------------------------------------------------
# Kicked oscillator: phase shift of each kick
# ------------------------------------------------------------------------------

def zero_crossings(time, value, rising=True):
    if rising:
        k = np.flatnonzero((value[:-1] < 0) & (value[1:] >= 0))
    else:
        k = np.flatnonzero((value[:-1] > 0) & (value[1:] <= 0))
    return time[k] - value[k] * (time[k + 1] - time[k]) / (value[k + 1] - value[k])


def _step_fit(edges, count, times, phases, tau, harmonics=TAIL_HARMONICS):
    """Least squares of the edges on offset, period, one step per kick and a decaying tail.

    The tail of each kick is the amplitude's recovery turned into phase. Its
    size follows the kick's phase through a short Fourier series, because a
    free size for every kick cannot be told from its step within one spacing.
    """
    after = edges[:, None] - np.asarray(times)[None, :]
    steps = (after > 0).astype(float)
    columns = [np.ones(edges.size), count, *steps.T]
    if tau is not None:
        decay = steps * np.exp(-np.clip(after, 0, None) / tau)
        shapes = [np.ones(len(times))]
        for n in range(1, harmonics + 1):
            shapes += [np.cos(2 * np.pi * n * phases), np.sin(2 * np.pi * n * phases)]
        columns += [decay @ shape for shape in shapes]
    basis = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(basis, edges, rcond=None)
    if rank < basis.shape[1]:
        return solution, math.inf
    return solution, float(np.sum((basis @ solution - edges) ** 2))


def _kick_phases(solution, times):
    offset, period = solution[0], solution[1]
    delays = solution[2:2 + len(times)]
    late = np.concatenate([[0.0], np.cumsum(delays)[:-1]])
    return ((np.asarray(times) - offset - late) / period) % 1.0


def kick_shifts(time, difference, times, start, quiet, width):
    """Phase of each kick (cycles after the rising zero crossing) and its lasting phase shift (rad).

    A phase advance is positive. Every zero crossing after start and
    outside a kick's pulse and quiet time is fitted at once by a common
    period, an offset, a step for each kick and the tails of the amplitude's
    recovery, whose rate is found by a bounded search. The step is the
    shift once the amplitude has settled.
    """
    time, difference = np.asarray(time, dtype=float), np.asarray(difference, dtype=float)
    times = np.asarray(times, dtype=float)
    if time.size != difference.size or not np.all(np.isfinite(difference)) or times.size < 1:
        raise ValueError("kicked waveform missing or not finite")
    rising = zero_crossings(time, difference, True)
    falling = zero_crossings(time, difference, False)
    edges = np.concatenate([rising, falling])
    half = np.concatenate([np.zeros(rising.size), np.full(falling.size, 0.5)])
    order = np.argsort(edges)
    edges, half = edges[order], half[order]
    keep = edges > start
    for centre in times:
        keep &= ~((edges > centre - width) & (edges < centre + quiet))
    edges, half = edges[keep], half[keep]
    if edges.size < 2 * times.size + 4 or rising[rising > start].size < 3:
        raise ValueError("too few zero crossings around the kicks")
    windows = np.searchsorted(edges, times)
    if np.any(np.diff(np.concatenate([[0], windows, [edges.size]])) < 1):
        raise ValueError("a kick has no crossing between it and the next")

    period = float(np.median(np.diff(rising[rising > start])))
    turns = (edges - edges[0]) / period + half[0]
    count = np.round(turns - half) + half

    first, error = _step_fit(edges, count, times, None, None)
    if not math.isfinite(error):
        raise ValueError("the kicks cannot be told apart from the crossings")
    phases = _kick_phases(first, times)
    fits = [_step_fit(edges, count, times, phases, tau) for tau in np.geomspace(*TAU_RANGE, TAU_STEPS)]
    solution, error = min(fits, key=lambda fit: fit[1])
    if not math.isfinite(error):
        solution = first
    period = solution[1]
    if not period > 0:
        raise ValueError("no period in the kicked waveform")
    delays = solution[2:2 + times.size]
    return _kick_phases(solution, times), -2 * np.pi * delays / period, float(period)


# ------------------------------------------------------------------------------
# Impulse sensitivity function
# ------------------------------------------------------------------------------

@dataclass
class Isf:
    coefficients: np.ndarray
    q_max_c:      float

    def __call__(self, phase):
        """Gamma at phase (cycles), dimensionless."""
        phase = np.asarray(phase, dtype=float)
        value = np.full(phase.shape, self.coefficients[0])
        for n in range(1, (len(self.coefficients) - 1) // 2 + 1):
            a, b = self.coefficients[2 * n - 1], self.coefficients[2 * n]
            value = value + a * np.cos(2 * np.pi * n * phase) + b * np.sin(2 * np.pi * n * phase)
        return value

    def per_charge(self, phase):
        """Phase shift per unit of injected charge, rad/C."""
        return self(phase) / self.q_max_c

    @property
    def rms(self):
        c = self.coefficients
        return float(math.sqrt(c[0] ** 2 + np.sum(c[1:] ** 2) / 2))

    @property
    def dc(self):
        return float(self.coefficients[0])


def isf_from_shifts(phases, shifts_rad, charge_c, q_max_c, harmonics=HARMONICS):
    """Gamma = shift q_max / q at each kick's phase, fitted by a Fourier series."""
    phases, shifts = np.asarray(phases, dtype=float), np.asarray(shifts_rad, dtype=float)
    if phases.size != shifts.size or not np.all(np.isfinite(np.append(phases, shifts))):
        raise ValueError("kick phases and shifts missing or not finite")
    if phases.size < 2 * harmonics + 3:
        raise ValueError(f"{phases.size} kicks are too few for {harmonics} harmonics")
    if not (charge_c > 0 and q_max_c > 0):
        raise ValueError("kick charge and q_max must be positive")
    columns = [np.ones(phases.size)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * n * phases), np.sin(2 * np.pi * n * phases)]
    basis = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, shifts * q_max_c / charge_c, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("the kick phases do not spread over the cycle")
    return Isf(coefficients=coefficients, q_max_c=float(q_max_c))


# ------------------------------------------------------------------------------
# Oscillator phase noise
# ------------------------------------------------------------------------------

def vco_phase_noise(freq, isf, phases, white, flicker, f_flicker):
    """Single-sideband phase noise L(f) of the free-running VCO, white and flicker parts.

    white holds the differential noise current density (A^2/Hz, one-sided)
    into the tank at each of the equally spaced phases, flicker one dict per
    phase of each generator's flicker density at f_flicker. White noise
    enters through the effective Gamma (Gamma times the noise modulating
    function), flicker through its mean, generator by generator because
    each keeps its sign.
    """
    freq = np.asarray(freq, dtype=float)
    white = np.asarray(white, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if white.size != phases.size or len(flicker) != phases.size or phases.size < 2:
        raise ValueError("one white density and one flicker table are needed at every phase")
    if not np.all(np.isfinite(white)) or np.any(white < 0):
        raise ValueError("white densities not finite or negative")
    rho = isf.per_charge(phases)
    omega = 2 * np.pi * freq

    white_part = np.mean(rho ** 2 * white) / (2 * omega ** 2)

    effective = 0.0
    for generator in sorted(set().union(*flicker)):
        density = np.array([table.get(generator, 0.0) for table in flicker])
        if not np.all(np.isfinite(density)) or np.any(density < 0):
            raise ValueError(f"flicker density of {generator} not finite or negative")
        effective += np.mean(rho * np.sqrt(density)) ** 2
    flicker_part = effective * (f_flicker / freq) / (2 * omega ** 2)
    return white_part, flicker_part


# ------------------------------------------------------------------------------
# Loop shaping
# ------------------------------------------------------------------------------

@dataclass
class Loop:
    kpd:    float
    kvco:   float
    r1:     float
    c1:     float
    c2:     float
    fref:   float
    taus:   list = field(default_factory=list)

    def gain(self, freq):
        return open_loop(freq, abs(self.kpd), abs(self.kvco), self.r1, self.c1, self.c2, self.fref, self.taus)

    def vco(self, freq):
        """|1 / (1 + G)|^2, the high-pass seen by the VCO's own phase noise."""
        return np.abs(1 / (1 + self.gain(freq))) ** 2

    def reference(self, freq):
        """|G / (1 + G)|^2, the low-pass seen by reference phase in VCO radians."""
        gain = self.gain(freq)
        return np.abs(gain / (1 + gain)) ** 2

    def filter_impedance(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        z1 = self.r1 + 1 / (s * self.c1)
        return z1 / (1 + s * self.c2 * z1)

    def current(self, freq):
        """|phase per unit current into vtune|^2 in closed loop, rad^2/A^2."""
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        tuning = self.filter_impedance(freq) * 2 * np.pi * abs(self.kvco) / s
        return np.abs(tuning / (1 + self.gain(freq))) ** 2

    def r1_current(self, freq, temp_k):
        """Density (A^2/Hz) of the current that R1's thermal noise drives into vtune."""
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        z1 = self.r1 + 1 / (s * self.c1)
        return 4 * BOLTZMANN * temp_k * self.r1 / np.abs(z1) ** 2


def sampled_density(variance, fref):
    """One-sided density of a white sequence of the variance at rate fref."""
    if not (variance >= 0 and fref > 0):
        raise ValueError("variance must not be negative and fref must be positive")
    return 2 * variance / fref


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def frequency_grid(low=F_LOW, high=F_HIGH, points=GRID_POINTS):
    return np.geomspace(low, high, points)


def refer(phase_noise, divide=DIVIDE_OUT):
    """L(f) after an ideal divider by divide."""
    return np.asarray(phase_noise) / divide ** 2


def integrated_jitter(freq, phase_noise, carrier, low=F_LOW, high=F_HIGH):
    """rms jitter (s) of L(f) integrated from low to high: sqrt(2 int L df) / (2 pi carrier)."""
    freq, phase_noise = np.asarray(freq, dtype=float), np.asarray(phase_noise, dtype=float)
    if freq.size != phase_noise.size or freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise ValueError("phase noise needs a rising frequency grid of two or more points")
    if not np.all(np.isfinite(phase_noise)) or np.any(phase_noise < 0):
        raise ValueError("phase noise not finite or negative")
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise ValueError("the grid does not cover the integration band")
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    return float(math.sqrt(2 * np.trapezoid(phase_noise[inside], freq[inside])) / (2 * np.pi * carrier))


def log_interp(freq, grid, density):
    """Density on freq from a positive density on a rising grid, straight in log-log, flat outside."""
    grid, density = np.asarray(grid, dtype=float), np.asarray(density, dtype=float)
    if grid.size < 2 or np.any(np.diff(grid) <= 0) or np.any(~(density > 0)):
        raise ValueError("density needs a rising grid and positive finite values")
    return np.exp(np.interp(np.log(freq), np.log(grid), np.log(density)))


# ------------------------------------------------------------------------------
# Whole estimate
# ------------------------------------------------------------------------------

SOURCES = ("vco", "sampler", "refbuf", "r1")


@dataclass
class Estimate:
    freq_hz:       np.ndarray
    carrier_hz:    float
    phase_noise:   dict
    jitter_s:      dict
    isf:           Isf
    details:       dict

    @property
    def total(self):
        return sum(self.phase_noise[name] for name in SOURCES)

    @property
    def total_jitter_s(self):
        return integrated_jitter(self.freq_hz, self.total, self.carrier_hz)

    def table(self):
        """Frequency grid, L(f) of each source and the total at the output, for a plot."""
        return {"carrier_hz": self.carrier_hz, "freq_hz": self.freq_hz.tolist(),
                "phase_noise": {name: self.phase_noise[name].tolist() for name in SOURCES},
                "total": self.total.tolist(),
                "jitter_ps": {**{name: self.jitter_s[name] * 1e12 for name in SOURCES},
                              "total": self.total_jitter_s * 1e12},
                "details": self.details}


def estimate(inputs, loop, temp_c, pump_gm, duty, f_vco, freq=None):
    """Phase noise at the output (f_vco / DIVIDE_OUT) of each source, shaped by the closed loop.

    pump_gm is the pump's static transconductance, duty its hold fraction.
    """
    freq = frequency_grid() if freq is None else np.asarray(freq, dtype=float)
    kicks = inputs.kicks
    q_max = inputs.tank_c_f * kicks.amplitude_v
    isf = isf_from_shifts(kicks.phases, kicks.shifts_rad, kicks.charge_c, q_max)
    temp_k = temp_c + 273.15

    # oscillator
    white, flicker = vco_phase_noise(freq, isf, kicks.levels["phase"], inputs.white_a2, inputs.flicker_a2,
                                     inputs.flicker_at_hz)
    vco = 2 * (white + flicker) * loop.vco(freq)

    # sampler and pump
    held = sampled_density((pump_gm * duty) ** 2 * inputs.held_var_v2, loop.fref)
    pump = log_interp(freq, inputs.pump_freq_hz, inputs.pump_a2)
    sampler = (pump + held) * loop.current(freq)

    # reference buffer, as edge timing in VCO radians
    if not (inputs.buffer_gain > 0 and inputs.edge_slew_v_s > 0 and inputs.buffer_var_v2 >= 0):
        raise ValueError("reference buffer gain, slew or noise not usable")
    edge_var = inputs.buffer_var_v2 / (inputs.buffer_gain * inputs.edge_slew_v_s) ** 2
    refbuf = (2 * np.pi * f_vco) ** 2 * sampled_density(edge_var, loop.fref) * loop.reference(freq)

    # filter resistor
    r1 = loop.r1_current(freq, temp_k) * loop.current(freq)

    spectra = {"vco": vco, "sampler": sampler, "refbuf": refbuf, "r1": r1}
    carrier = f_vco / DIVIDE_OUT
    phase_noise = {name: refer(density / 2) for name, density in spectra.items()}
    jitter = {name: integrated_jitter(freq, phase_noise[name], carrier) for name in SOURCES}
    details = {
        "gamma_rms": isf.rms, "gamma_dc": isf.dc, "q_max_c": q_max, "tank_c_f": inputs.tank_c_f,
        "amplitude_v": kicks.amplitude_v, "kick_phases": kicks.phases.tolist(),
        "kick_shifts_rad": kicks.shifts_rad.tolist(), "kick_charge_c": kicks.charge_c,
        "white_a2_per_hz": np.asarray(inputs.white_a2).tolist(),
        "held_rms_v": math.sqrt(inputs.held_var_v2), "edge_rms_s": math.sqrt(edge_var),
        "vco_free_dbc_hz_at_1mhz": float(10 * np.log10(sum(vco_phase_noise(np.array([1e6]), isf,
                                        kicks.levels["phase"], inputs.white_a2, inputs.flicker_a2,
                                        inputs.flicker_at_hz))[0])),
    }
    return Estimate(freq_hz=freq, carrier_hz=carrier, phase_noise=phase_noise, jitter_s=jitter, isf=isf,
                    details=details)
