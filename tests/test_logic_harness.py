# ==============================================================================
# test_logic_harness.py  known-answer cases of the logic harness
# ==============================================================================

import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tb")]

import cases  # noqa: E402
import run  # noqa: E402
from harness import PS, Johnson, SteadySource, settle_time  # noqa: E402
from model.loop import Controls, Parameters  # noqa: E402


# ------------------------------------------------------------------------------
# Settling time
# ------------------------------------------------------------------------------

def test_settle_time_known_answer():
    times = [k * 2.5e-9 for k in range(10)]
    errors = [40e-12, -30e-12, 12e-12, -6e-12, 4.9e-12, -4.9e-12, 1e-12, 0.0, -2e-12, 3e-12]
    assert settle_time(times, errors, 5 * PS) == times[4]


def test_settle_time_limit_and_sign():
    times = [0.0, 1.0, 2.0, 3.0]
    assert settle_time(times, [0.0, -6e-12, 1e-12, 1e-12], 5 * PS) == 2.0
    assert settle_time(times, [0.0, 6e-12, 1e-12, 1e-12], 5 * PS) == 2.0
    assert settle_time(times, [0.0, 0.0, 4e-12, 0.0], 5 * PS) == 0.0
    assert settle_time(times, [0.0, 0.0, 4e-12, 0.0], 2.5 * PS) == 3.0


def test_settle_time_never_settled():
    assert settle_time([0.0, 1.0, 2.0], [0.0, 0.0, 8e-12], 5 * PS) is None
    assert settle_time([0.0, 1.0, 2.0], [0.0, 0.0, float("nan")], 5 * PS) is None
    assert settle_time([0.0, 1.0, 2.0], [float("nan"), 0.0, 0.0], 5 * PS) == 1.0
    assert settle_time([], [], 5 * PS) is None


def test_settle_time_garbled_input():
    with pytest.raises(ValueError):
        settle_time([0.0, 1.0], [0.0], 5 * PS)
    with pytest.raises(ValueError):
        settle_time([0.0, 2.0, 1.0], [0.0, 0.0, 0.0], 5 * PS)


# ------------------------------------------------------------------------------
# Dividers and the open-loop source
# ------------------------------------------------------------------------------

def test_johnson_counts_in_gray():
    divider = Johnson()
    states = []
    for _ in range(8):
        divider.step()
        states.append((divider.q1, divider.q0))
    assert states == [(0, 1), (1, 1), (1, 0), (0, 0)] * 2
    divider.reset()
    assert (divider.q1, divider.q0) == (0, 0)


def test_steady_source_edges():
    source = SteadySource(400e6, 400e6 * (1 + 1 / 100), 0.0)
    running = Controls(band=8, vco_en=True, bias_en=True, div_rst=False)
    edges = []
    for _ in range(1000):
        edges += source.cycle(running).fb_edges
    assert len(edges) in (1009, 1010)
    assert np.allclose(np.diff(edges), 1 / (400e6 * 1.01))

    held = Controls(band=8, vco_en=True, bias_en=True, div_rst=True)
    assert source.cycle(held).fb_edges == []
    stopped = source.cycle(running, reference=False)
    assert stopped.ref_edge is None and stopped.fb_edges


# ------------------------------------------------------------------------------
# Oracles of the cases
# ------------------------------------------------------------------------------

def linear_parameters():
    grid = [0.0, 0.6, 1.2]
    table = [[10.2e9 - band * 85e6 + (v - 0.6) * 200e6 for v in grid] for band in range(16)]
    return replace(Parameters.nominal(), tuning_vtune_v=grid, tuning_freq_hz=table, tuning_amplitude_v=[],
                   preset_v=0.6, vtmon_low_v=0.25, vtmon_high_v=0.95)


def test_expected_band():
    params = linear_parameters()
    # 9.605 GHz in band 7 counts 1024.5, 9.520 GHz in band 8 counts 1015.5
    assert cases.expected_band(params, 400e6) == (7, False)
    # Every band too fast, so the search keeps every bit
    assert cases.expected_band(params, 350e6)[0] == 15
    assert cases.expected_band(params, 450e6)[0] == 0


def test_beyond_reach():
    params = linear_parameters()
    low = float(params.frequency(15, 0.25)) / 24
    high = float(params.frequency(0, 0.95)) / 24
    assert cases.beyond_reach(params, "low") == pytest.approx(min(370e6, low * (1 - 2 / 1024)))
    assert cases.beyond_reach(params, "high") == pytest.approx(max(430e6, high * (1 + 2 / 1024)))


def test_case_list_matches_the_bench():
    text = (ROOT / "tb" / "cases.py").read_text()
    defined = re.findall(r"@cocotb\.test\(\)\nasync def (\w+)", text)
    assert sorted(defined) == sorted(run.CASES)
    assert set(run.OUT_OF_RANGE) <= set(run.CASES)


# ------------------------------------------------------------------------------
# run.py fails when it cannot run
# ------------------------------------------------------------------------------

def run_script(*arguments, path=None):
    environment = dict(os.environ)
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, str(ROOT / "tb" / "run.py"), *arguments],
                          capture_output=True, text=True, env=environment, timeout=300)


def test_bench_without_icarus_prints_no_figure():
    result = run_script("--bench", path="/nonexistent")
    assert result.returncode != 0
    assert not re.search(r"^\w+ = ", result.stdout, re.M)


def test_garbled_parameters_fail(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "temp_c": ')
    output = tmp_path / "out.json"
    result = run_script("--params", str(garbled), "--case", "cold_lock", "--json", str(output))
    assert result.returncode != 0
    assert not output.exists()
