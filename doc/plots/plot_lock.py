#!/usr/bin/env python3
# ==============================================================================
# plot_lock.py  lock transient of a transistor loop run
# ==============================================================================

import argparse
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot lock.csv of a loop bench run.")
    parser.add_argument("csv", help="lock.csv written by benches/loop.py")
    parser.add_argument("png", help="output picture")
    parser.add_argument("--title", default="Transistor loop at tt")
    args = parser.parse_args()

    data = np.genfromtxt(args.csv, delimiter=",", names=True)
    if data.size < 2:
        raise SystemExit(f"{args.csv}: too few reference edges")
    time_ns = 1e9 * data["ref_edge_s"]
    timing = 1e12 * data["timing_s"]
    settled = timing[-20:].mean()

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    upper.plot(time_ns, timing - settled, ".-", markersize=3)
    upper.axhspan(-5, 5, color="0.9")
    upper.set_ylabel("timing error (ps)\nwrapped to one VCO period")
    upper.set_title(args.title)
    lower.plot(time_ns, data["vtune_v"], ".-", markersize=3, color="C1")
    lower.set_ylabel("Vtune (V)")
    lower.set_xlabel("time (ns)")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"wrote {Path(args.png)}")


if __name__ == "__main__":
    main()
