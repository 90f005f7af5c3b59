# ==============================================================================
# test_loopmeasure.py  known-answer cases of the loop measurement
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loopmeasure as lm  # noqa: E402

# ------------------------------------------------------------------------------
# Signals
# ------------------------------------------------------------------------------

FREF      = 400e6
TREF      = 1 / FREF
TVCO      = TREF / 24
RAMP      = 100e-12
REF_START = 0.3e-9
REF_EDGE  = REF_START + RAMP / 2
CYCLES    = 25
PS        = 1e-12


def time_grid(step=1.997e-12):
    return np.arange(0.0, CYCLES * TREF, step)


def reference(time, high=0.9e-9, low_level=0.0, high_level=1.2):
    """Trapezoid clock whose rising edge crosses mid-swing at REF_EDGE + n TREF."""
    phase = np.mod(time - REF_START, TREF)
    corners = [0.0, RAMP, RAMP + high, 2 * RAMP + high, TREF]
    return np.interp(phase, corners, [low_level, high_level, high_level, low_level, low_level])


def vco(time, ratio=24, offset=0.0, modulation=None, amplitude=0.25, detune=0.0):
    """Sine whose rising crossings sit offset + modulation(t) before the reference edges.

    detune moves the frequency off ratio times FREF by that many hertz, so the
    crossings drift against the reference from the first reference edge on.
    """
    shift = offset + (modulation(time) if modulation else 0.0)
    return amplitude * np.sin(2 * np.pi * (ratio * FREF + detune) * (time - REF_EDGE) + 2 * np.pi * ratio * FREF * shift)


def bump(centre, height, width=300e-12):
    return lambda time: height * np.exp(-0.5 * ((time - centre) / width) ** 2)


def write_wrdata(path, time, *values):
    """Write vectors in the layout of ngspice wrdata (a time column before each value)."""
    columns = np.column_stack([column for value in values for column in (time, value)])
    np.savetxt(path, columns, fmt=" %.8e", delimiter=" ")
    return path


def measure(tmp_path, vco_value, ref_value, time=None):
    time = time_grid() if time is None else time
    path = write_wrdata(tmp_path / "loop.txt", time, vco_value, ref_value)
    (tv, vv), (tr, vr) = lm.read_wrdata(path)
    return lm.rising_crossings(tv, vv), lm.reference_edges(tr, vr)


# ------------------------------------------------------------------------------
# Locked loop
# ------------------------------------------------------------------------------

def test_locked_sine_reads_24_with_zero_residual(tmp_path):
    time = time_grid()
    crossings, edges = measure(tmp_path, vco(time, offset=10 * PS), reference(time))
    _, timing = lm.steady_timing(crossings, edges)

    assert lm.cycles_per_ref(crossings, edges) == pytest.approx(24.0, abs=1e-6)
    assert lm.residual_ps(crossings, edges) == pytest.approx(0.0, abs=1e-3)
    assert timing == pytest.approx(np.full(21, 10 * PS), abs=1e-3 * PS)


def test_sinusoidal_timing_modulation_reads_its_amplitude(tmp_path):
    time = time_grid()
    modulation = lambda t: 3 * PS * np.sin(2 * np.pi * (FREF / 4) * (t - REF_EDGE))
    crossings, edges = measure(tmp_path, vco(time, offset=10 * PS, modulation=modulation),
                               reference(time))

    assert lm.residual_ps(crossings, edges) == pytest.approx(3.0, abs=0.1)
    assert lm.cycles_per_ref(crossings, edges) == pytest.approx(24.0, abs=1e-4)


@pytest.mark.parametrize("first, second", [(4, -2), (-2, 4), (-4, 2), (2, -4)])
def test_residual_takes_the_largest_deviation_of_either_sign(tmp_path, first, second):
    time = time_grid()
    early, late = REF_EDGE + 10 * TREF, REF_EDGE + 20 * TREF
    modulation = lambda t: bump(early, first * PS)(t) + bump(late, second * PS)(t)
    crossings, edges = measure(tmp_path, vco(time, offset=10 * PS, modulation=modulation),
                               reference(time))

    # The last edge of the window is clear of both bumps, so it holds the lock timing.
    assert lm.residual_ps(crossings, edges) == pytest.approx(max(abs(first), abs(second)), abs=0.01)


def test_lock_on_the_wrap_does_not_jump_a_period(tmp_path):
    time = time_grid()
    modulation = lambda t: 1 * PS * np.sin(2 * np.pi * (FREF / 4) * (t - REF_EDGE))
    crossings, edges = measure(tmp_path, vco(time, offset=TVCO / 2, modulation=modulation),
                               reference(time))
    _, raw = lm.lock_window(crossings, edges)

    assert raw.max() - raw.min() > TVCO / 2
    assert lm.residual_ps(crossings, edges) == pytest.approx(1.0, abs=0.05)


# ------------------------------------------------------------------------------
# Drift of a loop that has not locked
# ------------------------------------------------------------------------------

def drift_per_cycle_ps(detune):
    """Timing gained per reference cycle by a VCO detuned from 24 FREF."""
    return 1e12 * TREF * detune / (24 * FREF + detune)


@pytest.mark.parametrize("detune", [2e6, -2e6])
def test_free_running_vco_2mhz_off_fails_on_drift_and_residual(tmp_path, detune):
    time = time_grid()
    crossings, edges = measure(tmp_path, vco(time, offset=10 * PS, detune=detune), reference(time))
    drift = lm.drift_ps_per_cycle(crossings, edges)

    assert drift == pytest.approx(drift_per_cycle_ps(detune), rel=1e-3)
    assert abs(drift) > 0.1
    assert lm.residual_ps(crossings, edges) == pytest.approx(20 * abs(drift), rel=1e-3)
    assert lm.residual_ps(crossings, edges) > 5
    # The count alone still reads inside 23.99 to 24.01.
    assert lm.cycles_per_ref(crossings, edges) == pytest.approx(24 * (1 + detune / (24 * FREF)), abs=1e-6)


def test_free_running_vco_1p9mhz_off_no_longer_passes(tmp_path):
    time = time_grid()
    crossings, edges = measure(tmp_path, vco(time, offset=10 * PS, detune=1.9e6), reference(time))
    _, timing = lm.steady_timing(crossings, edges)

    # About the window's own mean the ramp read 4.95 ps and passed.
    assert 1e12 * np.max(np.abs(timing - timing.mean())) == pytest.approx(4.95, abs=0.01)
    assert lm.residual_ps(crossings, edges) == pytest.approx(9.90, abs=0.02)
    assert lm.drift_ps_per_cycle(crossings, edges) == pytest.approx(0.495, abs=1e-3)


@pytest.mark.parametrize("slope", [0.05, -0.05, 0.2])
def test_drift_reads_a_timing_ramp(tmp_path, slope):
    time = time_grid()
    ramp = lambda t: slope * PS * (t - REF_EDGE) / TREF
    crossings, edges = measure(tmp_path, vco(time, offset=10 * PS, modulation=ramp), reference(time))

    assert lm.drift_ps_per_cycle(crossings, edges) == pytest.approx(slope, abs=1e-3)
    assert lm.residual_ps(crossings, edges) == pytest.approx(20 * abs(slope), abs=2e-3)


def test_locked_sine_has_no_drift(tmp_path):
    time = time_grid()
    crossings, edges = measure(tmp_path, vco(time, offset=10 * PS), reference(time))

    assert lm.drift_ps_per_cycle(crossings, edges) == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("lock, expected", [(12.0, 2.0), (8.0, 2.0), (10.0, 0.0), (10.0 + TVCO / PS, 0.0)])
def test_residual_from_a_given_lock_timing(tmp_path, lock, expected):
    time = time_grid()
    crossings, edges = measure(tmp_path, vco(time, offset=10 * PS), reference(time))

    assert lm.residual_ps(crossings, edges, lock * PS) == pytest.approx(expected, abs=1e-3)


# ------------------------------------------------------------------------------
# Step response figures
# ------------------------------------------------------------------------------

def test_timing_series_follows_a_step_across_the_wrap(tmp_path):
    time = time_grid()
    step = lambda t: np.where(t > REF_EDGE + 10.5 * TREF, 30 * PS, 0.0)
    crossings, edges = measure(tmp_path, vco(time, offset=TVCO / 2 - 10 * PS, modulation=step),
                               reference(time))
    _, timing = lm.timing_series(crossings, edges)
    expected = np.where(np.arange(timing.size) > 10, TVCO / 2 + 20 * PS, TVCO / 2 - 10 * PS)

    assert timing == pytest.approx(expected, abs=1e-3 * PS)


@pytest.mark.parametrize("detune, expected", [(0.0, 240.0), (2e6, 240.05), (-2e6, 239.95)])
def test_cycles_over_ten_reference_cycles(tmp_path, detune, expected):
    time = time_grid()
    crossings, edges = measure(tmp_path, vco(time, detune=detune), reference(time))

    assert lm.cycles_between(crossings, edges[3], edges[13]) == pytest.approx(expected, abs=1e-4)


def test_cycles_outside_the_record_raise(tmp_path):
    time = time_grid()
    crossings, edges = measure(tmp_path, vco(time), reference(time))
    with pytest.raises(ValueError, match="not inside"):
        lm.cycles_between(crossings, edges[-3], edges[-1] + 10 * TREF)


@pytest.mark.parametrize("start, end, expected", [
    (30.0, 12.0, 60.0),
    (-30.0, -12.0, 60.0),
    (30.0, 36.0, -20.0),
    (30.0, -6.0, 120.0),
    (12.0, 30.0, -150.0),
])
def test_correction_share_and_sign(start, end, expected):
    assert lm.correction_pct(start * PS, end * PS) == pytest.approx(expected)


def test_correction_needs_a_start_error():
    with pytest.raises(ValueError, match="too small"):
        lm.correction_pct(2 * PS, 1 * PS)


def decay(start, rate, edges=11):
    """Timing errors of a first-order loop after a phase step."""
    return start * np.exp(-rate * np.arange(edges))


def test_model_error_of_the_same_loop_is_zero():
    run = decay(5 * PS, 0.07)
    assert lm.model_error_pct(run, run, np.full(11, run[0])) == pytest.approx(0, abs=1e-9)


def test_model_error_of_half_the_correction():
    # removes 20 % where the run removes 40 %, so the last edge differs by half the run's share
    run = np.array([10, 8, 6]) * PS
    model = np.array([10, 9, 8]) * PS
    assert lm.model_error_pct(run, model, np.full(3, 10 * PS)) == pytest.approx(50.0)


@pytest.mark.parametrize("first, second", [(0.07, 0.049), (0.049, 0.07)])
def test_model_error_of_a_gain_error_in_either_order(first, second):
    run, model = decay(5 * PS, first), decay(5 * PS, second)
    share_run, share_model = 1 - run / run[0], 1 - model / model[0]
    expected = 100 * np.max(np.abs(share_model - share_run)) / share_run[-1]
    found = lm.model_error_pct(run, model, np.full(11, run[0]))
    assert found == pytest.approx(expected)
    assert found > 20


def test_model_error_takes_the_worst_edge():
    run = np.array([10, 8, 6, 5]) * PS
    model = np.array([10, 8, 7.5, 5]) * PS
    assert lm.model_error_pct(run, model, np.full(4, 10 * PS)) == pytest.approx(30.0)


def test_model_error_of_a_frequency_step():
    # open-loop ramp of 1 ps a cycle; the run holds half of it, the model a quarter
    ramp = np.arange(1, 5) * PS
    run, model = ramp / 2, ramp / 4
    assert lm.model_error_pct(run, model, ramp) == pytest.approx(50.0)


@pytest.mark.parametrize("run, model, open_loop, message", [
    ([30, 20], [30, 20, 10], [30, 30, 30], "open-loop"),
    ([30, 20], [30, 20, 10], [30, 30], "trajectories"),
    ([], [], [], "open-loop"),
    ([30, 20], [30, np.nan], [30, 30], "non-finite"),
    ([30, 29.5], [30, 20], [30, 30], "too little"),
    ([0.01, 0.0], [0.01, 0.0], [0.01, 0.01], "too small"),
])
def test_model_error_refuses_bad_trajectories(run, model, open_loop, message):
    with pytest.raises(ValueError, match=message):
        lm.model_error_pct(np.array(run) * PS, np.array(model) * PS, np.array(open_loop) * PS)


@pytest.mark.parametrize("model, run, expected", [
    (3.0, 0.4, 10.0),
    (0.4, 3.0, 10.0),
    (52.0, 0.0, 200.0),
    (100.0, -3.0, 3.85),
])
def test_lock_error_wraps_by_the_period(model, run, expected):
    period = 104 * PS
    assert lm.lock_error_pct(model * PS, run * PS, period) == pytest.approx(expected, rel=1e-3)


def test_lock_error_refuses_a_bad_period():
    with pytest.raises(ValueError, match="period"):
        lm.lock_error_pct(1 * PS, 0.0, 0.0)


# ------------------------------------------------------------------------------
# Detector lock point from pump charge
# ------------------------------------------------------------------------------

def pump_charge(timing, lock, peak=10e-15, offset=0.0):
    """Charge per cycle of a detector whose stable zero sits at lock, falling through it."""
    return -peak * np.sin(2 * np.pi * (timing - lock) / TVCO) + offset


@pytest.mark.parametrize("lock", [19.4, -30.0, 45.0])
def test_detector_zero_finds_the_falling_zero(lock):
    timing = np.linspace(-TVCO / 2, TVCO / 2, 14, endpoint=False)
    found, slope = lm.detector_zero(timing, pump_charge(timing, lock * PS), TVCO)

    assert found / PS == pytest.approx(lock, abs=1e-6)
    assert slope == pytest.approx(2 * np.pi * 10e-15 / TVCO, rel=1e-6)


def test_detector_zero_moves_with_a_pump_offset():
    timing = np.linspace(-TVCO / 2, TVCO / 2, 14, endpoint=False)
    offset = 10e-15 * np.sin(np.pi / 6)
    found, _ = lm.detector_zero(timing, pump_charge(timing, 0.0, offset=offset), TVCO)

    # The charge offset of half the peak moves the zero 1/12 of a period later.
    assert found / PS == pytest.approx(TVCO / 12 / PS, abs=1e-6)


def test_detector_zero_ignores_the_rising_zero():
    timing = np.linspace(-TVCO / 2, TVCO / 2, 14, endpoint=False)
    found, _ = lm.detector_zero(timing, -pump_charge(timing, 10 * PS), TVCO)

    assert found / PS == pytest.approx(10 - TVCO / 2 / PS, abs=1e-6)


@pytest.mark.parametrize("charge, message", [
    (np.full(14, 1e-15), "does not follow"),
    (np.full(3, 1e-15), "four or more"),
])
def test_detector_zero_refuses_a_flat_or_short_record(charge, message):
    timing = np.linspace(-TVCO / 2, TVCO / 2, charge.size, endpoint=False)
    with pytest.raises(ValueError, match=message):
        lm.detector_zero(timing, charge, TVCO)


# ------------------------------------------------------------------------------
# Nearest crossing, edge and sign
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset, expected", [
    (30.0, 30.0),
    (-30.0, -30.0),
    (70.0, 70.0 - TVCO / PS),
    (-70.0, TVCO / PS - 70.0),
])
def test_timing_uses_the_nearest_crossing(tmp_path, offset, expected):
    time = time_grid()
    crossings, edges = measure(tmp_path, vco(time, offset=offset * PS), reference(time))
    _, timing = lm.lock_window(crossings, edges)

    assert timing / PS == pytest.approx(np.full(21, expected), abs=1e-3)


@pytest.mark.parametrize("ratio, period", [(12, 2 * TVCO), (48, TVCO / 2)])
def test_half_and_double_rate_are_not_read_as_24(tmp_path, ratio, period):
    time = time_grid()
    crossings, edges = measure(tmp_path, vco(time, ratio=ratio, offset=10 * PS), reference(time))
    _, timing = lm.lock_window(crossings, edges)

    assert lm.cycles_per_ref(crossings, edges) == pytest.approx(ratio, abs=1e-5)
    assert np.diff(crossings).mean() == pytest.approx(period, rel=1e-6)
    assert timing / PS == pytest.approx(np.full(21, 10.0), abs=5e-3)


def test_inverted_vco_shifts_timing_by_half_a_period(tmp_path):
    time = time_grid()
    crossings, edges = measure(tmp_path, -vco(time, offset=10 * PS), reference(time))
    _, timing = lm.lock_window(crossings, edges)

    assert timing / PS == pytest.approx(np.full(21, 10.0 - TVCO / 2 / PS), abs=1e-3)
    assert lm.cycles_per_ref(crossings, edges) == pytest.approx(24.0, abs=1e-6)


def test_inverted_reference_is_timed_on_its_own_rising_edges(tmp_path):
    time = time_grid()
    crossings, edges = measure(tmp_path, vco(time, offset=10 * PS), 1.2 - reference(time))
    _, timing = lm.lock_window(crossings, edges)

    # The falling edges come 1.0 ns (9.6 VCO periods) after the rising ones.
    falling = REF_EDGE + 1.0e-9 + TREF * np.arange(CYCLES)
    assert edges == pytest.approx(falling[falling < time[-1]], abs=1e-3 * PS)
    assert timing / PS == pytest.approx(np.full(21, 10.0 + 62.5 - TVCO / PS), abs=1e-3)


def test_reference_threshold_is_mid_swing():
    time = time_grid()
    edges = lm.reference_edges(time, reference(time, low_level=0.4, high_level=1.2))
    expected = REF_EDGE + TREF * np.arange(CYCLES)

    assert edges == pytest.approx(expected, abs=1e-3 * PS)


def test_ngspice_wrdata_file():
    (tv, vv), (tr, vr) = lm.read_wrdata(ROOT / "tests" / "cases" / "wrdata_format.txt")

    assert lm.rising_crossings(tv, vv) == pytest.approx([1.1e-9, 2.1e-9], abs=1e-3 * PS)
    assert lm.reference_edges(tr, vr) == pytest.approx([0.35e-9, 2.85e-9], abs=1e-3 * PS)


def test_command_line(tmp_path, capsys):
    time = time_grid()
    path = write_wrdata(tmp_path / "loop.txt", time, vco(time, offset=10 * PS), reference(time),
                        np.full(time.size, 1.2), np.full(time.size, -2e-3))
    lm.main([f"{path}:1", f"{path}:2", "--supply", f"{path}:3", f"{path}:4"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())

    assert float(figures["residual_ps"]) == pytest.approx(0.0, abs=1e-3)
    assert float(figures["cycles_per_ref"]) == pytest.approx(24.0, abs=1e-5)
    assert float(figures["drift_ps_per_cycle"]) == pytest.approx(0.0, abs=1e-3)
    assert float(figures["timing_ps"]) == pytest.approx(10.0, abs=1e-3)
    assert float(figures["power_mw"]) == pytest.approx(2.4, abs=1e-4)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

STEP_TIME = np.arange(0.0, 10e-9, 1e-12)
STEP_CURRENT = (STEP_TIME, np.where(STEP_TIME < 5e-9, -1e-3, -3e-3))
SUPPLY = (np.array([0.0, 10e-9]), np.array([1.2, 1.2]))


@pytest.mark.parametrize("start, stop, expected", [
    (1e-9, 4e-9, 1.2),
    (6e-9, 9e-9, 3.6),
    (2.5e-9, 7.5e-9, 2.4),
])
def test_power_over_window(start, stop, expected):
    assert lm.mean_power_mw(SUPPLY, STEP_CURRENT, start, stop) == pytest.approx(expected, abs=1e-3)


def test_power_with_ripple_and_separate_time_grids():
    time = np.arange(0.0, 10e-9 + 0.5e-12, 1e-12)
    current = (time, -1e-3 * (1 + 0.5 * np.sin(2 * np.pi * 1e9 * time)))
    ramp = (np.linspace(0.0, 10e-9, 101), np.linspace(1.0, 1.2, 101))

    # The rising voltage correlates with the ripple and takes 0.1 / (2 pi 10) off 1.1 mW.
    expected = 1.1 - 0.1 / (2 * np.pi * 10)
    assert lm.mean_power_mw(ramp, current, 0.0, 10e-9) == pytest.approx(expected, abs=1e-5)


def test_power_refuses_a_flipped_current_and_a_bad_window():
    flipped = (STEP_CURRENT[0], -STEP_CURRENT[1])
    with pytest.raises(ValueError, match="sign"):
        lm.mean_power_mw(SUPPLY, flipped, 1e-9, 4e-9)
    with pytest.raises(ValueError, match="outside"):
        lm.mean_power_mw(SUPPLY, STEP_CURRENT, 1e-9, 11e-9)
    with pytest.raises(ValueError, match="empty"):
        lm.mean_power_mw(SUPPLY, STEP_CURRENT, 4e-9, 4e-9)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        lm.read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("", "no data"),
    ("\n   \n", "no data"),
    (" 0.0 0.1 0.0 1.2\n 1e-12 0.2 1e-12 x.2\n", "garbled"),
    (" 0.0 0.1 0.0 1.2\n 1e-12 0.2 1e-12\n", "garbled"),
    (" 0.0 0.1 0.0 1.2\n 1e-12 0.2 1e-12 1.2 7.0\n", "garbled"),
    (" 0.0 0.1 0.0\n 1e-12 0.2 1e-12\n", "pairs"),
    (" 0.0 0.1\n 1e-12 nan\n", "non-finite"),
    (" 0.0 0.1\n 2e-12 0.2\n 1e-12 0.3\n", "backwards"),
])
def test_garbled_file_raises(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        lm.read_wrdata(path)


def test_missing_vector_raises(tmp_path):
    time = time_grid()
    path = write_wrdata(tmp_path / "one.txt", time, vco(time))
    with pytest.raises(ValueError, match="no vector 2"):
        lm.read_vector(f"{path}:2")


def test_too_few_reference_edges_raise():
    time = np.arange(0.0, 20 * TREF, 1e-12)
    crossings = lm.rising_crossings(time, vco(time))
    edges = lm.reference_edges(time, reference(time))

    assert edges.size == 20
    with pytest.raises(ValueError, match="reference edges"):
        lm.residual_ps(crossings, edges)
    with pytest.raises(ValueError, match="reference edges"):
        lm.cycles_per_ref(crossings, edges)


@pytest.mark.parametrize("level", [0.0, -0.1])
def test_no_vco_crossings_raise(level):
    time = time_grid()
    crossings = lm.rising_crossings(time, np.full(time.size, level))
    edges = lm.reference_edges(time, reference(time))

    with pytest.raises(ValueError, match="VCO rising crossings"):
        lm.residual_ps(crossings, edges)


def test_flat_reference_has_no_edges():
    time = time_grid()
    assert lm.reference_edges(time, np.full(time.size, 1.2)).size == 0
