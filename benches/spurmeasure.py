#!/usr/bin/env python3
# ==============================================================================
# spurmeasure.py  sidebands at fref from VCO zero crossings
# ==============================================================================

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

import loopmeasure

# A window must hold this many VCO cycles per reference cycle, so that the
# tone at fref is resolved from the trend the fit takes out with it.
MIN_CYCLES_PER_REF = 4

# Harmonics of fref fitted beside the fundamental. A linear trend is not
# orthogonal to their sine terms over the window, so one left out of the fit
# would pull the trend and, through it, the fundamental.
HARMONICS = 8


# ------------------------------------------------------------------------------
# Tone fitting
# ------------------------------------------------------------------------------

def tone(times, values, frequency, start, stop, harmonics=HARMONICS):
    """Complex peak amplitude of values at frequency over start..stop.

    The tone is fitted by least squares together with an offset, a linear
    trend and its harmonics, so a slow drift of the loop does not leak into
    it. Harmonics above a third of the samples per cycle are left out. The
    result c describes values(t) = Re(c exp(j 2 pi frequency (t - start))).
    """
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.size != values.size:
        raise ValueError(f"{times.size} times against {values.size} values")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(values)):
        raise ValueError("a time or value is not finite")
    if not frequency > 0 or not stop > start:
        raise ValueError(f"no tone at {frequency:g} Hz over {start:.6g} to {stop:.6g} s")
    cycles = (stop - start) * frequency
    if cycles < 1 - 1e-6:
        raise ValueError(f"the window holds {cycles:.3f} cycles of the tone, need at least one")
    inside = (times >= start) & (times <= stop)
    if inside.sum() < 4 * math.ceil(cycles) + 2:
        raise ValueError(f"{inside.sum()} samples inside the window, too few for the tone")
    orders = range(1, max(1, min(harmonics, int(inside.sum() / cycles / 3))) + 1)
    phase = 2 * math.pi * frequency * (times[inside] - start)
    span = (times[inside] - start) / (stop - start)
    columns = [np.ones(phase.size), span]
    for order in orders:
        columns += [np.cos(order * phase), np.sin(order * phase)]
    fitted, *_ = np.linalg.lstsq(np.column_stack(columns), values[inside], rcond=None)
    return complex(fitted[2], -fitted[3])


def uniform(time, value, start, stop, points_per_cycle, frequency):
    """A waveform resampled on an even grid over start..stop.

    An ngspice record is dense near clock edges, where the step is cut, and
    a least-squares fit on it would weigh those edges more than the rest.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size < 2 or time[0] > start or time[-1] < stop:
        raise ValueError(f"the record does not cover {start:.6g} to {stop:.6g} s")
    count = int(round((stop - start) * frequency * points_per_cycle)) + 1
    grid = np.linspace(start, stop, count)
    return grid, np.interp(grid, time, value)


# ------------------------------------------------------------------------------
# Phase and amplitude of the carrier
# ------------------------------------------------------------------------------

def phase_deviation(crossings):
    """Excess phase of the carrier at each zero crossing, in radians.

    A straight line through the crossing times gives the mean period. A
    crossing late on that line is a phase lag, so the phase is minus the
    timing deviation in carrier radians.
    """
    crossings = np.asarray(crossings, float)
    if crossings.size < 3 or not np.all(np.isfinite(crossings)):
        raise ValueError(f"{crossings.size} zero crossings, need at least 3 finite ones")
    if np.any(np.diff(crossings) <= 0):
        raise ValueError("zero crossings are not in rising order")
    index = np.arange(crossings.size)
    period, offset = np.polyfit(index, crossings, 1)
    return crossings, -2 * math.pi * (crossings - (offset + period * index)) / period


def envelope(time, value, crossings):
    """Peak amplitude of each carrier cycle between two successive crossings, at its middle."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    crossings = np.asarray(crossings, float)
    if time.size != value.size or not np.all(np.isfinite(value)):
        raise ValueError("the carrier record is garbled")
    middles, amplitudes = [], []
    for begin, end in zip(crossings[:-1], crossings[1:]):
        inside = (time >= begin) & (time <= end)
        if inside.sum() < 4:
            raise ValueError(f"carrier cycle at {begin:.6g} s has {inside.sum()} samples")
        middles.append(0.5 * (begin + end))
        amplitudes.append(0.5 * np.ptp(value[inside]))
    return np.array(middles), np.array(amplitudes)


# ------------------------------------------------------------------------------
# Sidebands
# ------------------------------------------------------------------------------

def dbc(magnitude):
    """A sideband's magnitude relative to the carrier, in dB."""
    if not magnitude > 0:
        raise ValueError(f"sideband magnitude {magnitude:g} has no level in dBc")
    return 20 * math.log10(magnitude)


def pm_dbc(beta):
    """Each sideband of narrowband phase modulation with peak index beta."""
    return dbc(abs(beta) / 2)


@dataclass
class Sidebands:
    """Modulation of the carrier at fref and the two sidebands it makes.

    pm is the peak phase modulation in radians and am the peak relative
    amplitude modulation, both complex against the window's start. The
    carrier's envelope 1 + Re(am e^jwt) times e^(j Re(pm e^jwt)) puts
    (am + j pm) / 2 at the upper sideband and the conjugate of
    (am - j pm) / 2 at the lower one.
    """
    pm: complex
    am: complex

    @property
    def upper_dbc(self):
        return dbc(abs(self.am + 1j * self.pm) / 2)

    @property
    def lower_dbc(self):
        return dbc(abs(self.am - 1j * self.pm) / 2)

    @property
    def worst_dbc(self):
        return max(self.upper_dbc, self.lower_dbc)

    @property
    def pm_dbc(self):
        return pm_dbc(abs(self.pm))


def sidebands(crossings, start, stop, fref, time=None, value=None):
    """Modulation at fref over start..stop from the carrier's rising zero crossings.

    With the carrier record (time, value) the amplitude envelope is added,
    otherwise the modulation is taken as phase alone. The window should span
    an integer number of reference cycles.
    """
    crossings = np.asarray(crossings, float)
    if not np.all(np.isfinite(crossings)):
        raise ValueError("a zero crossing is not finite")
    cycles = (stop - start) * fref
    if abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 1:
        raise ValueError(f"the window spans {cycles:.4f} reference cycles, not a whole number")
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if inside.size < MIN_CYCLES_PER_REF * round(cycles):
        raise ValueError(f"{inside.size} zero crossings in {round(cycles)} reference cycles")
    if crossings[0] > start + 1 / (MIN_CYCLES_PER_REF * fref) or crossings[-1] < stop - 1 / (MIN_CYCLES_PER_REF * fref):
        raise ValueError("the zero crossings do not cover the window")
    times, phase = phase_deviation(inside)
    pm = tone(times, phase, fref, start, stop)
    am = 0j
    if time is not None:
        middles, amplitudes = envelope(time, value, inside)
        am = tone(middles, amplitudes / np.mean(amplitudes) - 1, fref, start, stop)
    return Sidebands(pm=pm, am=am)


def ripple(time, value, start, stop, fref, points_per_cycle=256):
    """Complex peak amplitude of a waveform at fref over start..stop, in its own unit."""
    grid, even = uniform(time, value, start, stop, points_per_cycle, fref)
    return tone(grid, even, fref, start, stop)


def ripple_dbc(amplitude, kvco, fref):
    """Sideband that a tuning ripple of peak amplitude gives through kvco (Hz per unit)."""
    return pm_dbc(kvco * abs(amplitude) / fref)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Sidebands at fref of a carrier from ngspice wrdata files. "
                    "FILE:N selects the Nth vector of FILE (from 1).")
    parser.add_argument("carrier", help="differential VCO voltage")
    parser.add_argument("--start", type=float, required=True, help="window start, s")
    parser.add_argument("--cycles", type=int, required=True, help="reference cycles in the window")
    parser.add_argument("--fref", type=float, default=400e6, help="reference frequency, Hz")
    parser.add_argument("--vtune", help="tuning voltage, for its ripple")
    parser.add_argument("--kvco", type=float, help="VCO gain for the ripple, Hz/V")
    args = parser.parse_args(argv)

    time, value = loopmeasure.read_vector(args.carrier)
    stop = args.start + args.cycles / args.fref
    found = sidebands(loopmeasure.rising_crossings(time, value), args.start, stop, args.fref, time, value)
    print(f"ref_spur_dbc = {found.worst_dbc:.3f}")
    print(f"upper_spur_dbc = {found.upper_dbc:.3f}")
    print(f"lower_spur_dbc = {found.lower_dbc:.3f}")
    print(f"pm_spur_dbc = {found.pm_dbc:.3f}")
    if args.vtune:
        amplitude = ripple(*loopmeasure.read_vector(args.vtune), args.start, stop, args.fref)
        print(f"vtune_ripple_mv = {1e3 * abs(amplitude):.4f}")
        if args.kvco:
            print(f"ripple_spur_dbc = {ripple_dbc(amplitude, args.kvco, args.fref):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"spurmeasure: {error}")
