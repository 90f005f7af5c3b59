# ==============================================================================
# test_spur.py  known-answer cases of the sideband measurement
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loopmeasure as lm  # noqa: E402
import spurmeasure as sm  # noqa: E402

CASES = ROOT / "tests" / "cases"

# ------------------------------------------------------------------------------
# Signals
# ------------------------------------------------------------------------------

FREF    = 400e6
FVCO    = 24 * FREF
STEP    = 0.5e-12
START   = 1.1e-9
CYCLES  = 4
STOP    = START + CYCLES / FREF


def carrier(beta=0.0, beta_phase=0.0, am=0.0, am_phase=0.0, drift=0.0):
    """A 9.6 GHz carrier with tones of PM and AM at fref and a slow phase drift."""
    time = np.arange(0.0, STOP + 0.2e-9, STEP)
    modulation = 2 * np.pi * FREF * (time - START)
    phase = beta * np.cos(modulation + beta_phase) + drift * (time - START) / (STOP - START)
    amplitude = 0.28 * (1 + am * np.cos(modulation + am_phase))
    return time, amplitude * np.cos(2 * np.pi * FVCO * time + phase)


def measured(time, value, with_envelope=True):
    crossings = lm.rising_crossings(time, value)
    if with_envelope:
        return sm.sidebands(crossings, START, STOP, FREF, time, value)
    return sm.sidebands(crossings, START, STOP, FREF)


def spectrum_dbc(time, value):
    """Both sidebands from a plain FFT of the carrier over the window, as a check of the convention."""
    inside = (time >= START) & (time < STOP - STEP / 2)
    spectrum = np.fft.rfft(value[inside])
    frequencies = np.fft.rfftfreq(inside.sum(), STEP)

    def level(frequency):
        return abs(spectrum[np.argmin(np.abs(frequencies - frequency))])

    carrier_level = level(FVCO)
    return 20 * math.log10(level(FVCO + FREF) / carrier_level), 20 * math.log10(level(FVCO - FREF) / carrier_level)


# ------------------------------------------------------------------------------
# Phase modulation alone
# ------------------------------------------------------------------------------

def test_pm_index_to_dbc():
    assert sm.pm_dbc(0.01) == pytest.approx(-46.02, abs=0.005)


@pytest.mark.parametrize("beta_phase", [0.0, 1.1, -2.4])
def test_pm_tone(beta_phase):
    found = measured(*carrier(beta=0.01, beta_phase=beta_phase))
    assert abs(found.pm) == pytest.approx(0.01, rel=2e-3)
    assert found.upper_dbc == pytest.approx(-46.02, abs=0.05)
    assert found.lower_dbc == pytest.approx(-46.02, abs=0.05)
    assert found.worst_dbc == pytest.approx(-46.02, abs=0.05)


def test_pm_without_envelope():
    found = measured(*carrier(beta=0.01), with_envelope=False)
    assert found.am == 0
    assert found.worst_dbc == pytest.approx(-46.02, abs=0.05)


def test_drift_does_not_leak():
    found = measured(*carrier(beta=0.001, drift=0.5))
    assert found.worst_dbc == pytest.approx(-66.02, abs=0.2)


def test_matches_spectrum():
    time, value = carrier(beta=0.02, beta_phase=0.7)
    upper, lower = spectrum_dbc(time, value)
    found = measured(time, value)
    assert found.upper_dbc == pytest.approx(upper, abs=0.1)
    assert found.lower_dbc == pytest.approx(lower, abs=0.1)


# ------------------------------------------------------------------------------
# Unequal sidebands from AM with PM
# ------------------------------------------------------------------------------

# AM of 0.02 with PM of 0.01 a quarter cycle behind it puts (0.02 + 0.01) / 2
# on one side and (0.02 - 0.01) / 2 on the other.
LARGER  = 20 * math.log10(0.015)
SMALLER = 20 * math.log10(0.005)


def test_upper_larger():
    time, value = carrier(beta=0.01, beta_phase=-np.pi / 2, am=0.02)
    found = measured(time, value)
    assert found.upper_dbc == pytest.approx(LARGER, abs=0.1)
    assert found.lower_dbc == pytest.approx(SMALLER, abs=0.2)
    assert found.worst_dbc == pytest.approx(LARGER, abs=0.1)
    upper, lower = spectrum_dbc(time, value)
    assert upper > lower + 6


def test_lower_larger():
    time, value = carrier(beta=0.01, beta_phase=np.pi / 2, am=0.02)
    found = measured(time, value)
    assert found.lower_dbc == pytest.approx(LARGER, abs=0.1)
    assert found.upper_dbc == pytest.approx(SMALLER, abs=0.2)
    assert found.worst_dbc == pytest.approx(LARGER, abs=0.1)
    upper, lower = spectrum_dbc(time, value)
    assert lower > upper + 6


# ------------------------------------------------------------------------------
# Tuning ripple through Kvco
# ------------------------------------------------------------------------------

def test_ripple_through_kvco():
    time = np.sort(np.concatenate([np.arange(0.0, STOP + 0.1e-9, 3e-12), START + np.arange(200) * 1e-14]))
    vtune = 0.4 + 2e-4 * time / STOP + 1e-3 * np.sin(2 * np.pi * FREF * time) + 3e-4 * np.cos(4 * np.pi * FREF * time)
    amplitude = sm.ripple(time, vtune, START, STOP, FREF)
    assert abs(amplitude) == pytest.approx(1e-3, rel=1e-3)
    # 1 mV through 200 MHz/V is 200 kHz of peak deviation, an index of 5e-4
    assert sm.ripple_dbc(amplitude, 200e6, FREF) == pytest.approx(20 * math.log10(2.5e-4), abs=0.01)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_no_crossings():
    with pytest.raises(ValueError):
        sm.sidebands(np.array([]), START, STOP, FREF)


def test_crossings_short_of_window():
    crossings = lm.rising_crossings(*carrier(beta=0.01))
    with pytest.raises(ValueError):
        sm.sidebands(crossings[crossings < STOP - 1e-9], START, STOP, FREF)


def test_window_not_whole_cycles():
    crossings = lm.rising_crossings(*carrier(beta=0.01))
    with pytest.raises(ValueError):
        sm.sidebands(crossings, START, STOP - 0.3 / FREF, FREF)


def test_non_finite_crossing():
    crossings = lm.rising_crossings(*carrier(beta=0.01))
    crossings[40] = np.nan
    with pytest.raises(ValueError):
        sm.sidebands(crossings, START, STOP, FREF)


def test_unmodulated_carrier_has_no_level():
    with pytest.raises(ValueError):
        sm.dbc(0.0)


def test_garbled_file():
    with pytest.raises(ValueError):
        sm.main([str(CASES / "spur_garbled.data"), "--start", "1.1e-9", "--cycles", "2"])


def test_missing_file():
    with pytest.raises(OSError):
        sm.main([str(CASES / "spur_missing.data"), "--start", "1.1e-9", "--cycles", "2"])
