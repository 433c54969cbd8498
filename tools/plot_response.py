#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_response.py : PNG of the filter's response on signed frequency
# ----------------------------------------------------------------------------
"""python3 tools/plot_response.py CSV PNG

CSV is the file that `python3 -m lowifpole.bench ac --csv` writes."""

import os
import sys

import numpy as np


def main(table, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = np.loadtxt(table, delimiter=",", skiprows=1)
    freq, positive, negative = data[:, 0] / 1e6, data[:, 1], data[:, 2]
    peak = positive.max()
    fig, axis = plt.subplots(figsize=(7, 3.5), dpi=80)
    axis.plot(freq, 20 * np.log10(positive / peak), label="positive frequencies")
    axis.plot(-freq, 20 * np.log10(negative / peak), label="negative frequencies (image)")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("|H| relative to peak (dB)")
    axis.set_ylim(-60, 3)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    fig.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
