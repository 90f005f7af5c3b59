#!/usr/bin/env python3
# ==============================================================================
# plot_lock.py  timing error and Vtune of the loop bench runs
# ==============================================================================

import argparse
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLUMNS = ("ref_edge_s", "timing_error_s", "vtune_v")


def read(path):
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.dtype.names != COLUMNS:
        raise SystemExit(f"{path}: columns {data.dtype.names}, expected {COLUMNS}")
    if data.size < 2 or not np.all(np.isfinite(data["timing_error_s"])):
        raise SystemExit(f"{path}: too few or unreadable reference edges")
    return data


def main():
    parser = argparse.ArgumentParser(description="Plot the CSV traces written by benches/loop.py.")
    parser.add_argument("trace", help="settling.csv or whole.csv of a loop bench run")
    parser.add_argument("png", help="output picture")
    parser.add_argument("--ten", help="ten_cycle.csv of the same run, drawn on the same axes")
    parser.add_argument("--title", default="Loop bench at tt")
    args = parser.parse_args()

    trace = read(args.trace)
    error_ps = 1e12 * trace["timing_error_s"]
    # A settling trace is drawn from its reference step, the largest jump between edges.
    jump = np.argmax(np.abs(np.diff(error_ps))) + 1
    origin = trace["ref_edge_s"][jump] if abs(error_ps[jump] - error_ps[jump - 1]) > 10 else trace["ref_edge_s"][0]
    time_ns = 1e9 * (trace["ref_edge_s"] - origin)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    upper.axhspan(-5, 5, color="0.9")
    upper.plot(time_ns, error_ps, ".-", markersize=3, label=Path(args.trace).stem.replace("_", " "))
    if args.ten:
        ten = read(args.ten)
        ten_error = 1e12 * ten["timing_error_s"]
        start = np.argmax(np.abs(ten_error) > 10)
        upper.plot(1e9 * (ten["ref_edge_s"][start:] - ten["ref_edge_s"][start]), ten_error[start:], "s-",
                   markersize=3, label=Path(args.ten).stem.replace("_", " "))
    upper.set_ylabel("timing error (ps)")
    upper.set_title(args.title)
    upper.legend(fontsize=8)
    lower.plot(time_ns, trace["vtune_v"], ".-", markersize=3, color="C2")
    lower.set_ylabel("Vtune (V)")
    lower.set_xlabel("time from the step (ns)")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"wrote {Path(args.png)}")


if __name__ == "__main__":
    main()
