#!/usr/bin/env python3
# ==============================================================================
# plot_relock.py  cold lock and relock of the loop model with the RTL
# ==============================================================================

import argparse
import json
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLUMNS = ("time_s", "timing_error_s", "vtune_v")
RELOCK_BEFORE = 0.5e-6
RELOCK_AFTER  = 2e-6
ERROR_CLIP_PS = 60


def read(trace_path, result_path):
    data = np.genfromtxt(trace_path, delimiter=",", names=True)
    if data.dtype.names != COLUMNS or data.size < 2:
        raise SystemExit(f"{trace_path}: columns {data.dtype.names} or too few rows, expected {COLUMNS}")
    try:
        result = json.loads(Path(result_path).read_text())
        marks = {name: float(result[name]) for name in ("release_s", "wake_s", "cold_lock_us", "relock_us")}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"{result_path}: unreadable relock result ({error})")
    return data, marks, result


def panel(axes, data, start, stop, origin, label):
    inside = (data["time_s"] >= start) & (data["time_s"] <= stop)
    time_us = 1e6 * (data["time_s"][inside] - origin)
    error_ps = np.clip(1e12 * data["timing_error_s"][inside], -ERROR_CLIP_PS, ERROR_CLIP_PS)
    upper, lower = axes
    upper.axhspan(-5, 5, color="0.9")
    upper.plot(time_us, error_ps, ".", markersize=1.5)
    upper.set_title(label, fontsize=9)
    lower.plot(time_us, data["vtune_v"][inside], "-", linewidth=0.8, color="C2")
    lower.set_xlabel(f"time from {'release' if 'cold' in label else 'wake'} (us)")


def main():
    parser = argparse.ArgumentParser(description="Plot the relock trace written by the model bench.")
    parser.add_argument("trace", help="relock.csv of a model bench run")
    parser.add_argument("result", help="relock.json of the same run")
    parser.add_argument("png", help="output picture")
    parser.add_argument("--title", default="Loop model with the RTL at tt")
    args = parser.parse_args()

    data, marks, result = read(args.trace, args.result)
    release, wake = marks["release_s"], marks["wake_s"]
    figure, axes = plt.subplots(2, 2, sharex="col", figsize=(7.5, 4.2), dpi=100)
    panel(axes[:, 0], data, release, release + (marks["cold_lock_us"] + 3) * 1e-6, release,
          f"cold lock, {marks['cold_lock_us']:.2f} us at {result['fref_hz'] / 1e6:.0f} MHz")
    panel(axes[:, 1], data, wake - RELOCK_BEFORE, wake + RELOCK_AFTER, wake,
          f"relock after {result['standby_us']:.0f} us standby, {marks['relock_us']:.3f} us")
    axes[0, 0].set_ylabel(f"timing error (ps, clipped at {ERROR_CLIP_PS})")
    axes[1, 0].set_ylabel("Vtune (V)")
    for axis in axes.flat:
        axis.grid(True, linewidth=0.3)
    figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"wrote {Path(args.png)}")


if __name__ == "__main__":
    main()
