"""Plot the track-mode response from the 50 ohm source to the hold nodes of cells 0 and 15
at the three input levels, from the bandwidth bench's bandwidth_ac.txt of one or more
corners, each relative to its low-frequency gain.

usage: plot_bandwidth.py OUT.png CORNER=RUN_FOLDER [CORNER=RUN_FOLDER ...]
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LEVELS = (0.125, 0.325, 0.525)


def sweeps(path):
    """The three level sweeps of a bandwidth_ac.txt: (freq, dB cell 0, dB cell 15) each."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 4:
        raise SystemExit(f"plot_bandwidth: {path}: 4 columns expected")
    starts = [0] + [i for i in range(1, len(data)) if data[i, 0] < data[i - 1, 0]]
    if len(starts) != len(LEVELS):
        raise SystemExit(f"plot_bandwidth: {path}: {len(starts)} sweeps, {len(LEVELS)} expected")
    ends = starts[1:] + [len(data)]
    return [(data[a:b, 0], data[a:b, 1], data[a:b, 3]) for a, b in zip(starts, ends)]


def main(out, runs):
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for run in runs:
        corner, folder = run.split("=", 1)
        for level, (f, g0, g15) in zip(LEVELS, sweeps(os.path.join(folder, "bandwidth_ac.txt"))):
            for cell, g in ((0, g0), (15, g15)):
                ax.semilogx(f / 1e6, g - g[0], lw=1,
                            label=f"{corner}, {level:.3f} V, cell {cell}")
    ax.axhline(-3, color="grey", lw=0.8, ls="--")
    ax.set_xlim(10, 1e5)
    ax.set_ylim(-12, 1)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("gain to hold (dB, rel. DC)")
    ax.set_title("track-mode response, extracted array")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2:])
