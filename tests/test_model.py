# ==============================================================================
# test_model.py  known-answer cases of the loop model and its fit
# ==============================================================================

import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import fit  # noqa: E402
from model.linear import loop_margins, margins, worst  # noqa: E402
from model.loop import Controls, Loop, Parameters  # noqa: E402

CASES  = ROOT / "tests" / "cases"
LINEAR = CASES / "model_linear.json"
FREF   = 400e6
PS     = 1e-12


def linear_params(**changes):
    params = Parameters.load(LINEAR)
    for name, value in changes.items():
        setattr(params, name, value)
    params.__post_init__()
    return params


def locked(**changes):
    return Controls(**{"band": 7, "bias_en": True, "vco_en": True, "sspd_en": True, "div_rst": False,
                       "vtmon_en": True, **changes})


# ------------------------------------------------------------------------------
# Linear loop
# ------------------------------------------------------------------------------

def type_two(kpd, kvco, r1, c1):
    """Crossover, -3 dB bandwidth and margin of the loop with no C2 and no delay, in closed form."""
    k = kpd * 2 * np.pi * kvco / c1
    tau = r1 * c1
    crossover = math.sqrt((k ** 2 * tau ** 2 + math.sqrt(k ** 4 * tau ** 4 + 4 * k ** 2)) / 2)
    b = 2 * k + k ** 2 * tau ** 2
    bandwidth = math.sqrt((b + math.sqrt(b ** 2 + 4 * k ** 2)) / 2)
    return crossover / (2 * np.pi), bandwidth / (2 * np.pi), math.degrees(math.atan(crossover * tau))


def test_margins_match_the_closed_form_of_a_type_two_loop():
    crossover, bandwidth, margin = margins(5.5e-6, 200e6, 5e3, 20e-12, 1e-18, 1e15)
    expected = type_two(5.5e-6, 200e6, 5e3, 20e-12)

    assert crossover == pytest.approx(expected[0], rel=1e-3)
    assert bandwidth == pytest.approx(expected[1], rel=1e-3)
    assert margin == pytest.approx(expected[2], abs=0.05)


def test_design_point_gives_the_budget_crossover_and_margin():
    crossover, bandwidth, margin = margins(5.5e-6, 200e6, 5e3, 20e-12, 0.8e-12, FREF)

    assert crossover == pytest.approx(5.46e6, rel=0.01)
    assert margin == pytest.approx(63.8, abs=0.3)
    assert 7.5e6 < bandwidth < 8.5e6


def test_sample_and_hold_delay_costs_phase_and_no_gain():
    crossover, _, margin = margins(5.5e-6, 200e6, 5e3, 20e-12, 0.8e-12, FREF)
    far_crossover, _, far_margin = margins(5.5e-6, 200e6, 5e3, 20e-12, 0.8e-12, 1e15)

    assert crossover == pytest.approx(far_crossover, rel=1e-6)
    assert far_margin - margin == pytest.approx(360 * crossover / (2 * FREF), abs=0.01)


def test_pump_pole_costs_its_phase_at_the_crossover():
    crossover, _, margin = margins(5.5e-6, 200e6, 5e3, 20e-12, 1e-18, 1e15, pump_taus=[1e-12])
    _, _, slow = margins(5.5e-6, 200e6, 5e3, 20e-12, 1e-18, 1e15, pump_taus=[1e-12, 4e-9])
    lag = math.degrees(math.atan(2 * np.pi * crossover * 4e-9))

    assert 0.8 * lag < margin - slow < 1.2 * lag


def test_gain_sign_does_not_change_the_margins():
    assert margins(-5.5e-6, 200e6, 5e3, 20e-12, 0.8e-12, FREF) == \
        pytest.approx(margins(5.5e-6, -200e6, 5e3, 20e-12, 0.8e-12, FREF))


def test_detector_gain_of_the_linear_case():
    params = linear_params()

    assert params.detector_gain(1.0) == pytest.approx(44e-6 * 0.25 * 0.5, rel=1e-3)
    assert loop_margins(params, FREF, 7, 0.3875).kvco_hz_per_v == pytest.approx(200e6, rel=1e-6)


def test_worst_picks_the_right_rows_in_either_order():
    params = linear_params()
    slow = loop_margins(params, FREF, 7, 0.3875)
    params.c2_f = 2e-12
    params.pump_a = [-44e-6, 44e-6]
    params.__post_init__()
    fast = loop_margins(params, FREF, 7, 0.3875)

    assert fast.bandwidth_hz > slow.bandwidth_hz
    assert fast.phase_margin_deg < slow.phase_margin_deg
    for rows in ([slow, fast], [fast, slow]):
        low, high, margin = worst(rows)
        assert (low, high, margin) == (slow, fast, fast)


# ------------------------------------------------------------------------------
# Edge-by-edge loop
# ------------------------------------------------------------------------------

def linear_step(params, vtune, cycles):
    """Timing error after a phase step, from the linear loop, at each reference edge.

    The half-period delay of the sampler enters as its (2, 2) Pade form.
    """
    kpd = params.detector_gain(1.0)
    kvco = float(params.kvco(7, vtune))
    r1, c1, c2 = params.r1_ohm, params.c1_f, params.c2_f
    delay = 1 / (2 * FREF)
    delay_num, delay_den = [delay ** 2 / 12, -delay / 2, 1], [delay ** 2 / 12, delay / 2, 1]
    gain = kpd * 2 * np.pi * kvco / (c1 + c2)
    numerator = np.polymul([gain * r1 * c1, gain], delay_num)
    denominator = np.polymul(np.polymul([1, 0, 0], [r1 * c1 * c2 / (c1 + c2), 1]), delay_den)
    error = signal.lti(denominator, np.polyadd(denominator, numerator))
    _, response = signal.step(error, T=np.arange(cycles) / FREF)
    return response


def test_phase_step_follows_the_linear_loop():
    params = linear_params()
    loop = Loop(params)
    loop.start_locked(7, 20 * PS)
    measured = np.array([loop.cycle(locked()).timing_error_s for _ in range(200)]) / (20 * PS)
    expected = linear_step(params, loop.vtune, 200)

    assert measured[0] == pytest.approx(1.0, abs=1e-6)
    assert np.max(np.abs(measured - expected)) < 0.06
    assert abs(measured[-1]) < 0.01


def test_phase_step_with_pump_poles_follows_the_linear_loop():
    params = linear_params(pump_tau_s=[0.4e-9, 4e-9])
    loop = Loop(params)
    loop.start_locked(7, 20 * PS)
    measured = np.array([loop.cycle(locked()).timing_error_s for _ in range(200)]) / (20 * PS)
    plain = linear_params()
    without = Loop(plain)
    without.start_locked(7, 20 * PS)
    reference = np.array([without.cycle(locked()).timing_error_s for _ in range(200)]) / (20 * PS)

    assert abs(measured[-1]) < 0.01
    assert np.min(measured) < np.min(reference)


def test_lock_point_follows_the_sign_of_kvco():
    params = linear_params()
    rising = Loop(params).lock_points(7, 0.4)
    params.tuning_freq_hz = [row[::-1] for row in params.tuning_freq_hz]
    params.__post_init__()
    falling = Loop(params).lock_points(7, 0.4)

    assert rising == pytest.approx([0.5], abs=1e-3)
    assert falling == pytest.approx([0.0], abs=1e-3)

    loop = Loop(params)
    vtune = params.lock_vtune(7, 24 * FREF)
    loop.start_locked(7, 30 * PS)
    errors = [loop.cycle(locked()).timing_error_s for _ in range(400)]
    assert abs(errors[-1]) < 0.1 * PS
    assert loop.vtune == pytest.approx(vtune, abs=1e-3)


def test_pump_offset_moves_the_lock_point_by_offset_over_slope():
    params = linear_params(pump_a=[-21e-6, 23e-6])
    shift = params.lock_phases(1.0)[0] - 0.5
    slope = 0.5 * 44e-6 * 0.25 * 2 * np.pi

    assert shift == pytest.approx(1e-6 / slope, rel=0.01)


def test_free_running_vco_gives_feedback_every_24_cycles():
    params = linear_params()
    loop = Loop(params, vtune_v=0.6, divider_offset=0.3)
    controls = Controls(band=7, bias_en=True, vco_en=True, div_rst=False)
    edges = [edge for _ in range(20) for edge in loop.cycle(controls).fb_edges]
    f_vco = float(params.frequency(7, 0.6))

    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, 24 / f_vco), rel=1e-9)


def test_new_reference_keeps_the_time_and_the_vco_phase():
    params = linear_params()
    loop = Loop(params, vtune_v=0.6, divider_offset=0.3)
    controls = Controls(band=7, bias_en=True, vco_en=True, div_rst=False)
    edges = [edge for _ in range(10) for edge in loop.cycle(controls).fb_edges]
    loop.set_reference(404e6)
    cycles = [loop.cycle(controls) for _ in range(10)]
    edges += [edge for cycle in cycles for edge in cycle.fb_edges]
    f_vco = float(params.frequency(7, 0.6))

    assert cycles[0].t_start == pytest.approx(10 / FREF, rel=1e-12)
    assert cycles[-1].t_end == pytest.approx(10 / FREF + 10 / 404e6, rel=1e-12)
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, 24 / f_vco), rel=1e-9)
    with pytest.raises(ValueError):
        loop.set_reference(0.0)


def test_divider_reset_stops_the_feedback():
    loop = Loop(linear_params(), vtune_v=0.6)
    held = Controls(band=7, bias_en=True, vco_en=True, div_rst=True)

    assert all(not loop.cycle(held).fb_edges for _ in range(10))


@pytest.mark.parametrize("skew, excess", [(80 * PS, 0.0), (-80 * PS, 0.0), (150 * PS, 60 * PS),
                                           (-150 * PS, -60 * PS)])
def test_dead_zone_passes_no_charge_and_wider_pulses_pass_the_excess(skew, excess):
    loop = Loop(linear_params())
    period = 1 / FREF
    fb = [period + skew] if skew > 0 else []
    first, up, dn, flag_first = loop._pfd(0.0, period, False, [period + skew] if skew < 0 else [])
    loop.up_since, loop.dn_since = up, dn
    second, _, _, flag_second = loop._pfd(period, 2 * period, True, fb)
    passed = sum((end - start) * current for start, end, current in first + second)

    assert passed == pytest.approx(excess * 400e-6, abs=1e-21)
    assert (flag_first or flag_second) == (excess != 0)


def test_flag_is_sticky_until_cleared():
    params = linear_params()
    loop = Loop(params, vtune_v=0.6)
    helper = Controls(band=0, bias_en=True, vco_en=True, fll_en=True, div_rst=False)
    flags = [loop.cycle(helper).fll_flag for _ in range(5)]
    helper.fll_clr = True
    cleared = loop.cycle(helper).fll_flag

    assert flags[-1] and not cleared


def test_a_fit_for_lock_alone_refuses_the_helper_and_a_restart():
    params = linear_params(notes={"not_fitted": ["restart", "helper"]})
    loop = Loop(params)
    loop.start_locked(7, 0.0)
    in_lock = loop.cycle(locked(fll_clr=True))

    assert math.isfinite(in_lock.timing_error_s)
    with pytest.raises(ValueError, match="helper"):
        loop.cycle(locked(fll_en=True))
    with pytest.raises(ValueError, match="restart"):
        Loop(params, vtune_v=0.6).cycle(locked())


def test_standby_droop_follows_the_leakage():
    params = linear_params(leak_a=-2e-9)
    loop = Loop(params, vtune_v=0.6)
    standby = Controls(band=7, bias_en=True, div_rst=True)
    for _ in range(int(100e-6 * FREF)):
        cycle = loop.cycle(standby)
    droop = -2e-9 * 100e-6 / (params.c1_f + params.c2_f)

    assert cycle.vtune - 0.6 == pytest.approx(droop, rel=0.01)
    assert cycle.vco_hz == 0.0 and cycle.fb_edges == []


def test_standby_droop_follows_the_leakage_table():
    params = linear_params(leak_vtune_v=[0.2, 1.0], leak_table_a=[4e-9, -4e-9])
    loop = Loop(params, vtune_v=0.4)
    standby = Controls(band=7, bias_en=True, div_rst=True)
    for _ in range(int(100e-6 * FREF)):
        cycle = loop.cycle(standby)
    slope, capacitance = -8e-9 / 0.8, params.c1_f + params.c2_f
    rise = 2e-9 / -slope * (1 - math.exp(slope * 100e-6 / capacitance))

    assert params.leakage(0.4) == pytest.approx(2e-9)
    assert cycle.vtune - 0.4 == pytest.approx(rise, rel=0.02)


def test_pumps_stop_the_leakage():
    params = linear_params(leak_a=-5e-9)
    loop = Loop(params)
    loop.start_locked(7, 0.0)
    for _ in range(2000):
        cycle = loop.cycle(locked())

    assert abs(cycle.timing_error_s) < 1e-15


def test_preset_pulls_vtune_to_its_level():
    loop = Loop(linear_params(), vtune_v=0.2)
    preset = Controls(band=8, bias_en=True, preset=True)
    for _ in range(400):
        cycle = loop.cycle(preset)

    assert cycle.vtune == pytest.approx(0.6, abs=1e-3)


def test_vtmon_reads_only_while_enabled():
    low = Loop(linear_params(), vtune_v=0.1)
    high = Loop(linear_params(), vtune_v=1.1)

    assert low.cycle(Controls(bias_en=True, vtmon_en=True)).vt_low
    assert high.cycle(Controls(bias_en=True, vtmon_en=True)).vt_high
    assert not low.cycle(Controls(bias_en=True)).vt_low


# ------------------------------------------------------------------------------
# Fitting code on synthetic data
# ------------------------------------------------------------------------------

def test_trap_correction_recovers_the_true_frequency():
    f_true, step = 9.6e9, 3e-12
    omega = 2 * np.pi * f_true
    system = np.array([[0, 1], [-omega ** 2, 0]])
    update = np.linalg.solve(np.eye(2) - step / 2 * system, np.eye(2) + step / 2 * system)
    state, values = np.array([1.0, 0.0]), []
    for _ in range(4000):
        values.append(state[0])
        state = update @ state
    time = np.arange(4000) * step
    rising = fit.crossings(time, -np.gradient(np.array(values)))
    measured = (rising.size - 1) / (rising[-1] - rising[0])

    assert measured < f_true * (1 - 1e-3)
    assert fit.trap_correction(measured, step) == pytest.approx(f_true, rel=2e-5)


def physical_tuning(code, vtune):
    """1/f^2 = L (C0 + bank + Cvar(Vtune)) with a knee in the varactor, 9.3 to 10.4 GHz."""
    bank = sum(((code >> bit) & 1) * 9e-15 * 2 ** bit for bit in range(4))
    cvar = 60e-15 - 20e-15 * np.tanh((vtune - 0.6) / 0.2)
    return 1 / (2 * np.pi * np.sqrt(352e-12 * (600e-15 + bank + cvar)))


def test_tuning_fit_recovers_a_physical_tank():
    points = fit.flip_points() + [(6, v) for v in fit.SWEEP_VTUNE]
    results = [(code, v, float(physical_tuning(code, v)), 0.5) for code, v in points]
    results.append((3, 0.9, float(physical_tuning(3, 0.9)), 0.5))
    table, amplitudes, checks = fit.fit_tuning(results, 6)
    grid = fit.TUNING_GRID
    sweep = np.array(fit.SWEEP_VTUNE)

    assert fit.sweep_band(results, float(physical_tuning(6, 0.6))) == 6
    for code in (0, 6, 15):
        inside = (grid >= sweep[0]) & (grid <= sweep[-1])
        assert np.array(table[code])[inside] == pytest.approx(physical_tuning(code, grid[inside]), rel=1e-3)
    assert [c[0] for c in checks] == [3]
    assert abs(checks[0][3]) < 1e-3
    assert np.array(amplitudes) == pytest.approx(0.5)


def test_tuning_fit_needs_every_flip():
    points = fit.flip_points()[:-1] + [(8, v) for v in fit.SWEEP_VTUNE]
    results = [(code, v, float(physical_tuning(code, v)), 0.5) for code, v in points]

    with pytest.raises(ValueError):
        fit.fit_tuning(results, 8)


def test_oscillation_reads_frequency_and_amplitude_at_the_slowest_band():
    time = np.arange(0, fit.VCO_STOP, fit.VCO_STEP)
    for f_tank in (8.4e9, 10.8e9):
        value = 0.45 * np.sin(2 * np.pi * f_tank * time + 0.3) * (1 - np.exp(-time / 0.2e-9))
        frequency, amplitude = fit.oscillation(time, value, "test")

        assert frequency == pytest.approx(f_tank, rel=2e-4)
        assert amplitude == pytest.approx(0.45, rel=0.01)
    with pytest.raises(fit.SimulationError):
        fit.oscillation(time, 0.45 * np.exp(-time / 0.1e-9) * np.sin(2 * np.pi * 9e9 * time), "test")


def test_sampler_record_reads_the_tank_phase_at_each_falling_edge():
    vdd, gain, delta, amplitude, start = 1.2, 0.14, -1.1, 0.5, 0.7
    time = np.arange(0, (fit.SETTLE_REFS + fit.SLIDE + 0.5) * fit.T_REF, 1e-12)
    clock = vdd * np.clip(0.5 - 20 * np.sin(2 * np.pi * time / fit.T_REF), 0, 1)
    tank = amplitude * np.sin(2 * np.pi * fit.F_TANK * time + start)
    falls = np.floor(time / fit.T_REF) * fit.T_REF
    held = gain * np.sin(2 * np.pi * fit.F_TANK * falls + start + delta)
    vectors = [(time, tank), (time, held), (time, 1e-4 * held), (time, clock)]
    phases, holds, node, duty, waveform = fit.sampler_record(fit.F_TANK, vectors, vdd)
    found_gain, found_delta, offset, error = fit.fit_held(phases, holds)

    assert np.diff(np.sort(phases)) == pytest.approx(np.full(fit.SLIDE - 1, 1 / fit.SLIDE), abs=2e-3)
    assert node == pytest.approx(amplitude, rel=1e-3)
    assert duty == pytest.approx(0.5, abs=0.01)
    assert (found_gain, found_delta, offset) == pytest.approx((gain, delta, 0.0), abs=2e-3)
    assert error < 0.02
    assert waveform[0][0] == pytest.approx(fit.T_REF, abs=5e-12)


def test_helper_cycles_recover_the_dead_zone_from_a_sliding_skew():
    vdd, deadzone, current, first = 1.2, 90e-12, 450e-6, -455e-12
    step = 1e-12
    time = np.arange(0, 11 * fit.T_REF, step)
    ref_edges = np.arange(2, 10) * fit.T_REF + 0.1e-9
    fb_edges = ref_edges[0] + first - fit.T_REF - fit.HELPER_STEP + np.arange(9) * (fit.T_REF + fit.HELPER_STEP)

    def square(edges):
        level = np.zeros_like(time)
        for edge in edges:
            level[(time >= edge) & (time < edge + fit.T_REF / 4)] = vdd
        return level

    pulses = np.zeros_like(time)
    for ref in ref_edges:
        fb = fb_edges[np.argmin(np.abs(fb_edges - ref))]
        if abs(fb - ref) > deadzone:
            side = 1.0 if fb > ref else -1.0
            start = min(ref, fb) + deadzone
            pulses[(time >= start) & (time < max(ref, fb))] = side * current
    skews, charges = fit.helper_cycles([(time, square(ref_edges)), (time, square(fb_edges)), (time, pulses)], vdd)
    found, amps, _ = fit.fit_helper(skews, charges)

    assert skews[:3] == pytest.approx(first + fit.HELPER_STEP * np.arange(3), abs=2e-12)
    assert found == pytest.approx(deadzone, abs=3e-12)
    assert amps == pytest.approx(current, rel=0.03)


def test_filter_fit_recovers_r1_c1_c2():
    freq = np.logspace(5, 9, 81)
    impedance = fit.filter_impedance(freq, 4.8e3, 21e-12, 1.3e-12)
    r1, c1, c2, error = fit.fit_filter(freq, impedance)

    assert (r1, c1, c2) == pytest.approx((4.8e3, 21e-12, 1.3e-12), rel=1e-4)
    assert error < 1e-6
    assert fit.fit_filter(freq, fit.filter_impedance(freq, 4.8e3, 21e-12, 0.9e-12),
                          fixed=(4.8e3, 21e-12))[2] == pytest.approx(0.9e-12, rel=1e-4)


def test_held_fit_recovers_gain_phase_and_offset():
    phases = (np.arange(16) / 16 + 0.03) % 1
    holds = 0.135 * np.sin(2 * np.pi * phases - 1.2) + 0.002
    gain, delta, offset, error = fit.fit_held(phases, holds)

    assert (gain, delta, offset) == pytest.approx((0.135, -1.2, 0.002), abs=1e-9)
    assert error < 1e-9


def test_pump_fit_recovers_transfer_and_poles():
    grid = np.arange(0, 45e-9, 5e-12)
    phase = (grid * FREF) % 1
    hold = phase < 0.5
    held = 0.13 * np.sin(2 * np.pi * np.floor(grid * FREF) / 16)
    truth = [0.05e-6, 80e-6, 10e-6, -200e-6, math.log(0.4e-9), math.log(4e-9), 0.0, 0.0]
    current = fit.pump_response(truth, grid, held, hold)
    coefficients, taus, error = fit.fit_pump(grid, held, current, hold)

    assert coefficients[1] == pytest.approx(80e-6, rel=0.01)
    assert taus == pytest.approx([0.4e-9, 4e-9], rel=0.02)
    assert error < 0.01


def test_helper_fit_finds_width_and_current_about_an_offset_balance():
    skews = np.array([330, 200, 70, -60, -190, -320]) * PS
    balance, deadzone, current = -40 * PS, 95 * PS, 500e-6
    charges = np.where(np.abs(skews - balance) > deadzone,
                       current * (np.abs(skews - balance) - deadzone) * np.sign(skews - balance), 0.0)
    found, amps, sides = fit.fit_helper(skews, charges)

    assert found == pytest.approx(deadzone, rel=1e-6)
    assert amps == pytest.approx(current, rel=1e-6)
    assert sides["up"][0] < sides["dn"][0]


def test_leakage_picks_the_largest_magnitude_in_either_order():
    points = [(0.2, 3e-9), (0.6, -0.5e-9), (1.0, -4e-9)]

    assert fit.fit_leakage(points) == -4e-9
    assert fit.fit_leakage(points[::-1]) == -4e-9


def test_vtmon_thresholds_from_a_sweep():
    sweep = np.linspace(0, 1.2, 601)
    low = np.where(sweep < 0.251, 1.2, 0.0)
    high = np.where(sweep > 0.947, 1.2, 0.0)
    found = fit.fit_thresholds(sweep, low, high, 1.2)

    assert found == pytest.approx((0.251, 0.947), abs=0.003)


def test_preset_path_from_two_points():
    level, resistance, r1 = 0.597, 1.83e3, 4.96e3
    points = [(v, (level - v) / (resistance + r1)) for v in (0.4, 0.8)]

    assert fit.fit_preset(*points, r1) == pytest.approx((level, resistance), rel=1e-9)


# ------------------------------------------------------------------------------
# Missing or garbled simulation output
# ------------------------------------------------------------------------------

def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(fit.SimulationError):
        fit.read_wrdata(tmp_path / "absent.data")


def test_garbled_wrdata_fails(tmp_path):
    garbled = tmp_path / "garbled.data"
    shutil.copy(CASES / "model_garbled.data", garbled)
    with pytest.raises(fit.SimulationError):
        fit.read_wrdata(garbled, 2)


@pytest.mark.parametrize("text", ["", "0 1 2\n1 2 3\n", "0 1\n1 nan\n", "1 1\n0 2\n"])
def test_wrdata_of_wrong_shape_fails(tmp_path, text):
    path = tmp_path / "bad.data"
    path.write_text(text)
    with pytest.raises(fit.SimulationError):
        fit.read_wrdata(path, 1)


def test_a_deck_that_stops_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    with pytest.raises(fit.SimulationError):
        fit.ngspice(tmp_path, "broken", header, header, "r1 a 0 1k\nvbad a\n", "op", ["none.data"])


@pytest.mark.parametrize("log, fails", [
    ("Warning: singular matrix:  check node q1\n\nNote: Starting dynamic gmin stepping\n"
     "Note: Dynamic gmin stepping completed\nNo. of Data Rows : 3\n", False),
    ("Warning: singular matrix:  check node q1\n\nNote: Starting dynamic gmin stepping\n"
     "Warning: Dynamic gmin stepping failed\n", True),
    ("No. of Data Rows : 3\nError: no such vector v(out)\n", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-09\n", True),
    ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", False),
    ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node q1\n\n"
     "Note: Dynamic gmin stepping completed\n", False),
    ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node q1\n\n"
     "Warning: Dynamic gmin stepping failed\n", True),
])
def test_log_trouble_allows_only_a_recovered_operating_point(log, fails):
    assert (fit.trouble(log) is not None) == fails


@pytest.mark.parametrize("log, fails", [
    ("Warning: singular matrix:  check node q1\n\nNote: Starting dynamic gmin stepping\n"
     "Note: self-heating node initialised\nNote: Dynamic gmin stepping completed\n", False),
    ("Warning: singular matrix:  check node q1\nNote: Starting dynamic gmin stepping\n"
     "OSDI(debug) n.xdiv1.xrvb.nr1: WARNING: V(i1,c) voltage is greateNote: Dynamic gmin stepping completed\n", False),
    ("Warning: singular matrix:  check node q1\nError: no such vector v(out)\n"
     "Note: Dynamic gmin stepping completed\n", True),
    ("Warning: singular matrix:  check node q1\nWarning: Dynamic gmin stepping failed\n"
     "Note: Starting source stepping\nNote: Source stepping completed\n", False),
    ("Warning: singular matrix:  check node q1\n", True),
    ("Note: Transient op started\nNote: Transient op finished successfully\n", False),
])
def test_log_trouble_looks_past_notices(log, fails):
    assert (fit.trouble(log) is not None) == fails


def test_log_trouble_fails_a_transient_op_where_holds_matter():
    log = "Note: Transient op started\nNote: Transient op finished successfully\n"
    assert fit.trouble(log, op_fallback=False) == "Note: Transient op started"


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "params.json"
    path.write_text("{ not json")
    with pytest.raises(ValueError):
        Parameters.load(path)
    data = json.loads(LINEAR.read_text())
    del data["r1_ohm"]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Parameters.load(path)
    data = json.loads(LINEAR.read_text())
    data["tuning_freq_hz"] = data["tuning_freq_hz"][:15]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Parameters.load(path)


def test_parameters_survive_a_round_trip(tmp_path):
    params = linear_params(pump_tau_s=[1e-9, 3e-9])
    params.save(tmp_path / "params.json")

    assert Parameters.load(tmp_path / "params.json") == params


def test_nominal_parameters_load():
    params = Parameters.nominal()

    assert params.generated_by
    assert params.lock_phases(1.0).size >= 1


# ------------------------------------------------------------------------------
# VCO restart
# ------------------------------------------------------------------------------

def restart_waveform(build=1.5e-9, error=2e-3, tau=5.4e-9, f_settled=9.6e9, amplitude=0.5, step=3 * PS):
    """A tank that grows logistically to its amplitude, reaching 90 % of it at build, while its
    frequency settles as f_settled (1 + error exp(-t / tau))."""
    time = np.arange(0.0, fit.RESTART_STOP + step, step)
    envelope = 1 / (1 + np.exp(-(time - build) / 0.15e-9) / 9)
    phase = f_settled * (time - error * tau * np.expm1(-time / tau))
    return time, amplitude * envelope * np.sin(2 * np.pi * phase)


@pytest.mark.parametrize("error", [2e-3, -5e-4, 0.0])
def test_restart_fit_recovers_the_build_up_and_the_frequency_error(error):
    time, value = restart_waveform(error=error)
    times, envelope, at_enable, build, (middle, measured) = fit.fit_restart(time, value, 9.6e9, 5.4e-9, step=None)

    assert build == pytest.approx(1.5e-9, abs=0.11e-9)
    assert at_enable == pytest.approx(error, rel=0.01, abs=2e-5)
    assert measured == pytest.approx(error * math.exp(-middle / 5.4e-9), rel=0.01, abs=1e-5)
    assert fit.RESTART_WINDOW[0] < middle < fit.RESTART_WINDOW[1]
    assert envelope[-1] == pytest.approx(1.0, abs=0.01) and envelope[0] < 0.01
    assert np.all(np.diff(times) > 0)


def test_restart_fit_corrects_trap_like_the_tuning_runs():
    time, value = restart_waveform(error=0.0)
    warped = fit.trap_correction(9.6e9, fit.VCO_STEP)

    assert fit.fit_restart(time, value, warped, 5.4e-9)[4][1] == pytest.approx(0.0, abs=1e-5)


def test_restart_fit_rejects_missing_or_garbled_waveforms():
    time, value = restart_waveform()
    broken = value.copy()
    broken[200] = np.nan
    with pytest.raises(ValueError):
        fit.fit_restart(time, broken, 9.6e9, 5.4e-9)
    with pytest.raises(ValueError):
        fit.fit_restart(time[:1000], value[:1000], 9.6e9, 5.4e-9)
    with pytest.raises(ValueError):
        fit.fit_restart(time, value[:-1], 9.6e9, 5.4e-9)
    with pytest.raises(ValueError):
        fit.fit_restart(time, np.full(time.size, 1e-4), 9.6e9, 5.4e-9)
    with pytest.raises(ValueError):
        fit.fit_restart(time, value, 9.6e9, 0.0)
    with pytest.raises(ValueError):
        fit.fit_restart(time, value, float("nan"), 5.4e-9)
    with pytest.raises(ValueError):
        fit.fit_restart(time[::-1], value, 9.6e9, 5.4e-9)


def test_restart_deck_steps_the_enable_of_the_tuning_deck(tmp_path, monkeypatch):
    decks = {}

    def run(folder, name, header, netlist, body, control, outputs=(), partial=False):
        decks[name] = (body, control)
        time, value = restart_waveform()
        (Path(folder) / outputs[0]).write_text("".join(f"{t:.6e} {v:.6e}\n" for t, v in zip(time, value)))
        return ""

    monkeypatch.setattr(fit, "ngspice", run)
    time, _ = fit.measure_restart("header", "netlist", tmp_path, 7, 0.6)
    body, control = decks["restart"]

    assert "ib_vco vco_en vdd" in body and "ib_vco on vdd" not in body and "vvco_en vco_en 0 pwl(0 0" in body
    assert f"alterparam kick={fit.RESTART_KICK}" in control and time[-1] >= fit.RESTART_STOP * (1 - 1e-6)

    for text in ("", "0 1\n1e-9 nan\n", "0 1\n1e-9 0.5\n"):
        def garbled(folder, name, header, netlist, body, control, outputs=(), partial=False, text=text):
            (Path(folder) / outputs[0]).write_text(text)
            return ""

        monkeypatch.setattr(fit, "ngspice", garbled)
        with pytest.raises(fit.SimulationError):
            fit.measure_restart("header", "netlist", tmp_path, 7, 0.6)


def test_thermal_time_constant_of_the_tail_npn():
    assert fit.thermal_tau(8) == pytest.approx(3.09e-12 * 1.746e3, rel=0.01)
    assert fit.thermal_tau(4) == pytest.approx(1.6e-12 * 3.26e3, rel=1e-9)


@pytest.mark.parametrize("changes", [{"restart_time_s": [0.0, 1e-9], "restart_amplitude": [0.1]},
                                     {"restart_time_s": [1e-9, 0.0], "restart_amplitude": [0.1, 1.0]},
                                     {"restart_time_s": [0.0, 1e-9], "restart_amplitude": [0.1, -1.0]},
                                     {"restart_tau_s": -1e-9},
                                     {"restart_error": float("nan")}])
def test_garbled_restart_parameters_fail(changes):
    with pytest.raises(ValueError):
        linear_params(**changes)


def restart_params(**changes):
    """A tank that reaches a lock point of the offset pump 2 ns after enable."""
    return linear_params(pump_a=[-21e-6, 23e-6], restart_time_s=[0.0, 1e-9, 2e-9, 3e-9],
                         restart_amplitude=[1e-4, 0.01, 0.5, 1.0], restart_error=-1e-3, restart_tau_s=5e-9,
                         **changes)


def test_restarted_vco_stays_silent_until_the_tank_has_built_up():
    params = restart_params()
    loop = Loop(params, vtune_v=0.6)
    running = Controls(band=7, bias_en=True, vco_en=True, div_rst=False)
    cycles = [loop.cycle(running) for _ in range(8)]

    assert params.ready_time(7, 0.6) == pytest.approx(2e-9)
    assert cycles[0].vco_hz == 0.0 and not cycles[0].fb_edges
    assert cycles[1].vco_hz == pytest.approx(params.frequency(7, 0.6) * (1 - 1e-3 * math.exp(-3.75 / 5)))
    assert any(cycle.fb_edges for cycle in cycles)


def test_restart_error_slows_the_vco_as_it_decays():
    params = restart_params(leak_a=0.0)
    loop = Loop(params, vtune_v=0.6, divider_offset=0.0, vco_start_phase=0.0)
    running = Controls(band=7, bias_en=True, vco_en=True, div_rst=True)
    for _ in range(41):
        loop.cycle(running)
    f_vco = float(params.frequency(7, 0.6))
    period = 1 / FREF
    expected = f_vco * (40 * period + sum(-1e-3 * math.exp(-(k + 0.5) * period / 5e-9) * period
                                          for k in range(1, 41)))

    assert loop.phase == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("wake_phase", [0.0, 0.25, 0.5])
def test_wake_phase_sets_the_phase_at_the_first_sample(wake_phase):
    params = restart_params()
    loop = Loop(params, vtune_v=0.6, wake_phase=wake_phase)
    loop.cycle(Controls(band=7, bias_en=True, vco_en=True, div_rst=True))
    first = loop.cycle(locked())
    point = loop.lock_points(7, 0.6)[0]
    expected = ((wake_phase + 0.5) % 1.0 - 0.5) / float(params.frequency(7, 0.6))

    assert first.timing_error_s == pytest.approx(expected, abs=1e-15)
    assert 0 <= point < 1


# ------------------------------------------------------------------------------
# Model bench: results of the logic harness
# ------------------------------------------------------------------------------

def model_bench():
    import importlib.util

    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_bench_reads_a_cold_start():
    bench = model_bench()
    row = {"fref_hz": 392e6, "band": 9, "vtune_v": 0.366, "locked": True, "cal_fail": False,
           "cold_lock_us": 13.2}

    assert bench.operating_point(row) == (392e6, 9, 0.366, True)
    assert bench.figure(row, "cold_lock_us") == 13.2
    assert bench.figure({"cold_lock_us": None}, "cold_lock_us") is None
    assert bench.operating_point({**row, "cal_fail": True})[3] is False


def test_an_unsettled_run_counts_as_its_length_in_either_order():
    longest = model_bench().longest

    assert longest([13.2, 9.1], 65e-6) == 13.2
    assert longest([9.1, 13.2], 65e-6) == 13.2
    assert longest([None, 13.2], 65e-6) == pytest.approx(65.0)
    assert longest([13.2, None], 65e-6) == pytest.approx(65.0)
    with pytest.raises(fit.SimulationError):
        longest([], 65e-6)


@pytest.mark.parametrize("result", [{}, {"bands": []}, {"bands": "392e6"}, {"bands": [3]}])
def test_bench_rejects_garbled_bands(result):
    bench = model_bench()
    with pytest.raises(fit.SimulationError):
        bench.band_rows(result)


@pytest.mark.parametrize("row", [{"fref_hz": 392e6, "band": 16, "vtune_v": 0.4, "locked": True},
                                 {"fref_hz": 392e6, "band": 3, "vtune_v": "low", "locked": True},
                                 {"fref_hz": 392e6, "band": 3, "locked": True}])
def test_bench_rejects_garbled_rows(row):
    with pytest.raises(fit.SimulationError):
        model_bench().operating_point(row)


@pytest.mark.parametrize("value", ["13", -1.0, float("nan")])
def test_bench_rejects_garbled_times(value):
    with pytest.raises(fit.SimulationError):
        model_bench().figure({"relock_us": value}, "relock_us")
    with pytest.raises(fit.SimulationError):
        model_bench().figure({}, "relock_us")


def test_bench_fails_without_the_harness(tmp_path):
    bench = model_bench()
    bench.HARNESS = tmp_path / "absent.py"
    with pytest.raises(fit.SimulationError):
        bench.harness(LINEAR, "relock", tmp_path)


def test_wake_worst_picks_the_worst_in_either_order():
    bench = model_bench()

    assert bench.worst_wake([(0.0, 0.1), (0.5, 0.41)], 2e-6) == (0.41, 0.1, 0.5)
    assert bench.worst_wake([(0.5, 0.41), (0.0, 0.1)], 2e-6) == (0.41, 0.1, 0.5)
    assert bench.worst_wake([(0.25, 0.3), (0.5, None)], 2e-6) == (pytest.approx(2.0), 0.3, 0.5)
    assert bench.worst_wake([(0.5, None), (0.25, 0.3)], 2e-6) == (pytest.approx(2.0), 0.3, 0.5)
    with pytest.raises(fit.SimulationError):
        bench.worst_wake([], 2e-6)


@pytest.mark.parametrize("result", [{}, {"wakes": []}, {"wakes": [{"phase": 1.5, "relock_us": 0.2}]},
                                    {"wakes": [{"phase": 0.5}]}, {"wakes": [{"relock_us": 0.2}]},
                                    {"wakes": [{"phase": 0.5, "relock_us": "0.2"}]}])
def test_bench_rejects_garbled_wakes(result):
    with pytest.raises(fit.SimulationError):
        model_bench().wake_rows(result)
