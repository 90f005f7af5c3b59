#!/usr/bin/env python3
# ==============================================================================
# plot_tuning.py  VCO tuning curves of a vco bench run
# ==============================================================================

import argparse
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

BANDS = 16
BAND_IN_USE_GHZ = (9.408, 9.792)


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


def main():
    parser = argparse.ArgumentParser(description="Plot vco_tuning.dat of a vco bench run.")
    parser.add_argument("data", help="vco_tuning.dat written by benches/vco.sp")
    parser.add_argument("png", help="output picture")
    parser.add_argument("--title", default="VCO tuning curves at tt")
    args = parser.parse_args()

    table = read_tuning(args.data)
    for name in ("code", "vtune", "f_hz"):
        if name not in table:
            raise SystemExit(f"{args.data}: no column {name}")
    code = table["code"].astype(int)
    if sorted(set(code)) != list(range(BANDS)):
        raise SystemExit(f"{args.data}: expected band codes 0 to {BANDS - 1}")

    figure, axis = plt.subplots(figsize=(5.5, 4.0), dpi=90)
    axis.axhspan(*BAND_IN_USE_GHZ, color="0.88", label="in use")
    colours = plt.cm.viridis(np.linspace(0, 0.9, BANDS))
    for band in range(BANDS):
        pick = code == band
        order = np.argsort(table["vtune"][pick])
        axis.plot(table["vtune"][pick][order], 1e-9 * table["f_hz"][pick][order],
                  ".-", color=colours[band], linewidth=1, markersize=4)
        axis.annotate(str(band), (table["vtune"][pick][order][-1], 1e-9 * table["f_hz"][pick][order][-1]),
                      xytext=(3, -2), textcoords="offset points", fontsize=6)
    axis.set_xlabel("Vtune (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(args.title)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="lower right", fontsize=7)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
