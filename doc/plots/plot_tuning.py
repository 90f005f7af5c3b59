#!/usr/bin/env python3
# ==============================================================================
# plot_tuning.py  VCO tuning curves and gain of a vco bench run
# ==============================================================================

import argparse
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

BANDS = 16
BAND_IN_USE_GHZ = (9.408, 9.792)
GAIN_WINDOW_V = (0.35, 0.85)


def read_tuning(path):
    """Columns of an ngspice wrdata file, keyed by vector name.

    wrdata writes a scale column before every vector, so only every second
    column holds data.
    """
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2:
        raise SystemExit(f"{path}: no data rows")
    names = lines[0].split()[1::2]
    rows = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    if rows.ndim != 2 or rows.shape[1] != 2 * len(names):
        raise SystemExit(f"{path}: garbled data rows")
    return {name: rows[:, 2 * i + 1] for i, name in enumerate(names)}


def band_curve(table, band):
    pick = table["code"].astype(int) == band
    order = np.argsort(table["vtune"][pick])
    return table["vtune"][pick][order], table["f_hz"][pick][order]


def main():
    parser = argparse.ArgumentParser(description="Plot vco_tuning.dat of a vco bench run.")
    parser.add_argument("data", help="vco_tuning.dat written by benches/vco.sp")
    parser.add_argument("png", help="output picture")
    parser.add_argument("--title", default="VCO at tt")
    args = parser.parse_args()

    table = read_tuning(args.data)
    for name in ("code", "vtune", "f_hz"):
        if name not in table:
            raise SystemExit(f"{args.data}: no column {name}")
    code = table["code"].astype(int)
    if sorted(set(code)) != list(range(BANDS)):
        raise SystemExit(f"{args.data}: expected band codes 0 to {BANDS - 1}")
    if np.any(table["f_hz"] <= 0):
        raise SystemExit(f"{args.data}: a point did not oscillate")

    # The gain band is the one the bench ran at more than three levels.
    counts = np.bincount(code, minlength=BANDS)
    gain_band = int(np.argmax(counts))
    if counts[gain_band] < 5:
        raise SystemExit(f"{args.data}: no band with the extra gain levels")

    figure, (curves, gain) = plt.subplots(1, 2, figsize=(8.0, 3.6), dpi=80,
                                          gridspec_kw={"width_ratios": [1.3, 1]})
    curves.axhspan(*BAND_IN_USE_GHZ, color="0.88", label="in use")
    colours = plt.cm.viridis(np.linspace(0, 0.9, BANDS))
    for band in range(BANDS):
        vtune, f_hz = band_curve(table, band)
        width = 2.0 if band == gain_band else 1.0
        curves.plot(vtune, 1e-9 * f_hz, ".-", color=colours[band], linewidth=width, markersize=3)
        curves.annotate(str(band), (vtune[-1], 1e-9 * f_hz[-1]), xytext=(3, -2),
                        textcoords="offset points", fontsize=6)
    curves.set_xlabel("Vtune (V)")
    curves.set_ylabel("frequency (GHz)")
    curves.set_title(f"{args.title}, 16 bands", fontsize=9)
    curves.grid(True, linewidth=0.3)
    curves.legend(loc="lower right", fontsize=7)

    vtune, f_hz = band_curve(table, gain_band)
    middle = 0.5 * (vtune[1:] + vtune[:-1])
    kvco = 1e-6 * np.diff(f_hz) / np.diff(vtune)
    gain.axvspan(*GAIN_WINDOW_V, color="0.88", label="landing window")
    gain.step(np.concatenate(([vtune[0]], vtune[1:])), np.concatenate(([kvco[0]], kvco)),
              where="pre", color=colours[gain_band], linewidth=1.5)
    gain.plot(middle, kvco, "o", color=colours[gain_band], markersize=3)
    gain.set_xlim(0.15, 1.05)
    gain.set_ylim(0, 1.25 * max(kvco.max(), 1.0))
    gain.set_xlabel("Vtune (V)")
    gain.set_ylabel("Kvco (MHz/V)")
    gain.set_title(f"band {gain_band}, gain between levels", fontsize=9)
    gain.grid(True, linewidth=0.3)
    gain.legend(loc="lower center", fontsize=7)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
