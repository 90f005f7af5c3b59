# ==============================================================================
# test_noise.py  known-answer cases of the phase-noise estimate
# ==============================================================================

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import noise  # noqa: E402
from model import noise_decks  # noqa: E402
from model.fit import SimulationError  # noqa: E402

CASES   = ROOT / "tests" / "cases"
F_VCO   = 9.6e9
Q_MAX   = 0.4e-12
CHARGE  = 5e-15
BOLTZ   = 1.380649e-23


def sine_isf(dc=0.0):
    """Gamma = dc + cos(2 pi x), the ISF of an ideal LC tank with a dc term added."""
    coefficients = np.zeros(2 * noise.HARMONICS + 1)
    coefficients[0], coefficients[1] = dc, 1.0
    return noise.Isf(coefficients=coefficients, q_max_c=Q_MAX)


def typical_loop(**changes):
    values = dict(kpd=5.5e-6, kvco=200e6, r1=5e3, c1=20e-12, c2=0.8e-12, fref=400e6, taus=[])
    values.update(changes)
    return noise.Loop(**values)


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def test_white_floor_integrates_to_its_known_jitter():
    freq = noise.frequency_grid()
    floor = 1e-14
    expected = math.sqrt(2 * floor * (40e6 - 1e4)) / (2 * math.pi * 4.8e9)
    assert noise.integrated_jitter(freq, np.full(freq.size, floor), 4.8e9) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(29.65e-15, rel=1e-3)


def test_referring_to_half_the_frequency_takes_six_db():
    assert 10 * math.log10(noise.refer(np.array([1.0]))[0]) == pytest.approx(-6.02, abs=0.01)


def test_one_over_f_squared_integral():
    # L = a / f^2 integrates to a (1/f1 - 1/f2)
    freq = noise.frequency_grid(points=4000)
    a = 1e-2
    expected = math.sqrt(2 * a * (1 / 1e4 - 1 / 40e6)) / (2 * math.pi * 4.8e9)
    assert noise.integrated_jitter(freq, a / freq ** 2, 4.8e9) == pytest.approx(expected, rel=1e-3)


def test_integration_refuses_a_short_grid_or_bad_values():
    freq = np.geomspace(1e5, 40e6, 100)
    with pytest.raises(ValueError):
        noise.integrated_jitter(freq, np.ones(freq.size), 4.8e9)
    freq = noise.frequency_grid()
    bad = np.ones(freq.size)
    bad[7] = np.nan
    with pytest.raises(ValueError):
        noise.integrated_jitter(freq, bad, 4.8e9)
    with pytest.raises(ValueError):
        noise.integrated_jitter(freq[::-1], np.ones(freq.size), 4.8e9)


# ------------------------------------------------------------------------------
# Oscillator phase noise
# ------------------------------------------------------------------------------

def test_white_current_gives_one_over_f_squared_of_known_level():
    phases = np.arange(8) / 8
    density = 4e-22
    freq = np.array([1e6, 1e7])
    white, flicker = noise.vco_phase_noise(freq, sine_isf(), phases, np.full(8, density), [{}] * 8, 1e5)
    # Gamma_rms^2 = 1/2 for a sine
    expected = 0.5 / Q_MAX ** 2 * density / (2 * (2 * np.pi * 1e6) ** 2)
    assert white[0] == pytest.approx(expected, rel=1e-9)
    assert 10 * math.log10(white[1] / white[0]) == pytest.approx(-20.0, abs=1e-9)
    assert np.all(flicker == 0)


def test_flicker_enters_through_gamma_dc_with_its_own_slope():
    phases = np.arange(8) / 8
    density = 1e-20
    freq = np.array([1e5, 1e6])
    tables = [{"m1": density}] * 8
    _, flicker = noise.vco_phase_noise(freq, sine_isf(dc=0.1), phases, np.zeros(8), tables, 1e5)
    expected = (0.1 / Q_MAX) ** 2 * density / (2 * (2 * np.pi * 1e5) ** 2)
    assert flicker[0] == pytest.approx(expected, rel=1e-9)
    assert 10 * math.log10(flicker[1] / flicker[0]) == pytest.approx(-30.0, abs=1e-9)
    # a flicker source that is steady over the cycle is not upconverted by a pure sine
    _, none = noise.vco_phase_noise(freq, sine_isf(), phases, np.zeros(8), tables, 1e5)
    assert none[0] == pytest.approx(0.0, abs=expected * 1e-9)


def test_oscillator_noise_refuses_missing_points():
    phases = np.arange(8) / 8
    with pytest.raises(ValueError):
        noise.vco_phase_noise(np.array([1e6]), sine_isf(), phases, np.ones(7), [{}] * 8, 1e5)
    with pytest.raises(ValueError):
        noise.vco_phase_noise(np.array([1e6]), sine_isf(), phases, np.full(8, np.nan), [{}] * 8, 1e5)


# ------------------------------------------------------------------------------
# ISF from kicks
# ------------------------------------------------------------------------------

def kicked_sine(amplitude=0.5, step=1e-12, count=20, tail=0.3, tau=0.2e-9):
    """An ideal tank oscillator kicked count times, with an amplitude tail that decays into phase.

    A charge q at phase theta moves the phase by (q / q_max) cos(theta),
    which is Gamma = cos(2 pi x) with x in cycles from the rising zero
    crossing, and an advance is positive.
    """
    times, spacing = noise_decks.kick_times(F_VCO, count)
    time = np.arange(0, times[-1] + spacing, step)
    theta = 2 * np.pi * F_VCO * time
    kick_phase = []
    epsilon = CHARGE / Q_MAX
    for centre in times:
        here = (2 * np.pi * F_VCO * centre + np.interp(centre, time, theta - 2 * np.pi * F_VCO * time)) % (2 * np.pi)
        kick_phase.append(here / (2 * np.pi))
        after = time >= centre
        shift = epsilon * math.cos(here)
        theta[after] += shift + tail * epsilon * math.sin(here) * np.exp(-(time[after] - centre) / tau)
    return time, amplitude * np.sin(theta), times, np.array(kick_phase)


def test_isf_of_a_sine_tank():
    time, value, times, true_phase = kicked_sine()
    phases, shifts, period = noise.kick_shifts(time, value, times, noise_decks.FIT_FROM, noise_decks.KICK_QUIET,
                                               noise_decks.KICK_WIDTH)
    assert period == pytest.approx(1 / F_VCO, rel=1e-6)
    assert np.max(np.abs((phases - true_phase + 0.5) % 1.0 - 0.5)) < 2e-3
    isf = noise.isf_from_shifts(phases, shifts, CHARGE, Q_MAX)
    assert isf.rms == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert isf(np.array([0.0]))[0] == pytest.approx(1.0, abs=0.02)
    assert isf(np.array([0.5]))[0] == pytest.approx(-1.0, abs=0.02)
    assert isf(np.array([0.25]))[0] == pytest.approx(0.0, abs=0.02)
    assert isf.dc == pytest.approx(0.0, abs=0.01)


def test_isf_refuses_few_or_bad_kicks():
    with pytest.raises(ValueError):
        noise.isf_from_shifts(np.arange(5) / 5, np.ones(5), CHARGE, Q_MAX)
    with pytest.raises(ValueError):
        noise.isf_from_shifts(np.arange(20) / 20, np.full(20, np.nan), CHARGE, Q_MAX)
    with pytest.raises(ValueError):
        noise.isf_from_shifts(np.zeros(20), np.ones(20), CHARGE, Q_MAX)
    time, value, times, _ = kicked_sine()
    with pytest.raises(ValueError):
        noise.kick_shifts(time, np.zeros(time.size), times, 1.0e-9, 0.1e-9, 4e-12)


# ------------------------------------------------------------------------------
# Closed-loop shaping
# ------------------------------------------------------------------------------

def test_vco_noise_is_high_passed_and_reference_low_passed():
    loop = typical_loop()
    low, high = np.array([1e4, 2e4]), np.array([2e9])
    assert loop.vco(low)[0] < 1e-4
    assert loop.vco(low)[1] / loop.vco(low)[0] == pytest.approx(16.0, rel=0.05)
    assert loop.vco(high)[0] == pytest.approx(1.0, abs=0.01)
    assert loop.reference(low)[0] == pytest.approx(1.0, abs=1e-3)
    assert loop.reference(high)[0] < 1e-3


def test_current_into_vtune_is_held_off_by_the_loop():
    loop = typical_loop()
    # inside the bandwidth the loop answers a pump current with a phase of i / K_pd
    assert loop.current(np.array([1e4]))[0] == pytest.approx(1 / 5.5e-6 ** 2, rel=0.01)
    assert loop.r1_current(np.array([1e9]), 300.0)[0] == pytest.approx(4 * BOLTZ * 300 / 5e3, rel=1e-3)


def test_sampled_sequence_density():
    assert noise.sampled_density(1e-6, 400e6) == pytest.approx(5e-15)
    with pytest.raises(ValueError):
        noise.sampled_density(-1.0, 400e6)


# ------------------------------------------------------------------------------
# ngspice noise output
# ------------------------------------------------------------------------------

def test_noise_points_are_read_by_device():
    densities = noise_decks.read_densities(CASES / "noise_point.txt", CASES / "noise_point.data", (1e5, 9.6e9),
                                           "noise1")
    white = [value[1] for key, value in densities if key == "spectrum"]
    assert white == [2e-11]
    flicker = noise_decks._flicker_generators([(key, value[0]) for key, value in densities])
    # the PSP device lists two flicker generators under one name
    assert flicker["n.xvco.xcore.xm30.nsg13_hv_nmos_flicker"] == pytest.approx(25e-24)
    assert flicker["q.xvco.xcore.xq1.qnpn13g2_1overfbe"] == pytest.approx(1e-22)
    assert flicker["n.xvco.xcore.xr1.nr1_body 1/f noise"] == pytest.approx(0.25e-22)
    assert len(flicker) == 4


def test_garbled_or_missing_noise_output_fails():
    names, data, freq = CASES / "noise_point.txt", CASES / "noise_point.data", (1e5, 9.6e9)
    with pytest.raises(SimulationError):
        noise_decks.read_densities(names, CASES / "noise_point_garbled.data", freq, "noise1")
    with pytest.raises(SimulationError):
        noise_decks.read_densities(names, CASES / "noise_absent.data", freq, "noise1")
    with pytest.raises(SimulationError):
        noise_decks.read_densities(CASES / "noise_absent.txt", data, freq, "noise1")
    # a failed analysis leaves the listing of an earlier plot
    with pytest.raises(SimulationError):
        noise_decks.read_densities(names, data, freq, "noise3")
    with pytest.raises(SimulationError):
        noise_decks.read_densities(names, data, (1e5, 4.8e9), "noise1")


def test_plot_refuses_a_garbled_table():
    spec = importlib.util.spec_from_file_location("plot_phase_noise", ROOT / "doc" / "plots" / "plot_phase_noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    with pytest.raises(SystemExit):
        module.read(CASES / "noise_garbled.json")
    with pytest.raises(SystemExit):
        module.read(CASES / "noise_missing.json")
