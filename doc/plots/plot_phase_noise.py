#!/usr/bin/env python3
# ==============================================================================
# plot_phase_noise.py  generates phase_noise.png from a model bench run
# ==============================================================================

import argparse
import json
import math
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SOURCES = ("vco", "sampler", "refbuf", "r1")
LABELS  = {"vco": "VCO", "sampler": "sampler and pump", "refbuf": "reference buffer", "r1": "R1"}


def read(path):
    """The frequency grid, L(f) of every source and the total, checked."""
    try:
        table = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SystemExit(f"{path}: unreadable: {error}") from None
    try:
        freq = np.array(table["freq_hz"], dtype=float)
        curves = {name: np.array(table["phase_noise"][name], dtype=float) for name in SOURCES}
        curves["total"] = np.array(table["total"], dtype=float)
        jitter = {name: float(table["jitter_ps"][name]) for name in (*SOURCES, "total")}
        carrier = float(table["carrier_hz"])
        corner = f"{table.get('corner', '')} {table['temp_c']:g} C" if "temp_c" in table else ""
    except (KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"{path}: missing or garbled field: {error}") from None
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise SystemExit(f"{path}: frequency grid does not rise")
    for name, curve in curves.items():
        if curve.shape != freq.shape or np.any(~(curve > 0)):
            raise SystemExit(f"{path}: {name} is not a positive curve on the grid")
    return freq, curves, jitter, carrier, corner


def main():
    parser = argparse.ArgumentParser(description="Plot phase_noise.json of a model bench run.")
    parser.add_argument("table", help="phase_noise.json of the run")
    parser.add_argument("png", help="output picture")
    parser.add_argument("--title", help="default: the run's corner")
    args = parser.parse_args()

    freq, curves, jitter, carrier, corner = read(args.table)
    title = args.title or ", ".join(part for part in ("Phase noise at the output", corner,
                                                      "estimated from .noise and the ISF") if part)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=80)
    for name in SOURCES:
        axis.semilogx(freq, 10 * np.log10(curves[name]), linewidth=1.2,
                      label=f"{LABELS[name]} ({1e3 * jitter[name]:.0f} fs)")
    axis.semilogx(freq, 10 * np.log10(curves["total"]), "k", linewidth=2,
                  label=f"total ({1e3 * jitter['total']:.0f} fs rms)")
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel(f"L(f) at {carrier / 1e9:.1f} GHz (dBc/Hz)")
    axis.set_title(title, fontsize=9)
    axis.set_xlim(freq[0], freq[-1])
    axis.set_ylim(10 * math.floor(np.log10(curves["total"]).min()) - 30,
                  10 * math.ceil(np.log10(curves["total"]).max()) + 10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"wrote {Path(args.png)}")


if __name__ == "__main__":
    main()
