"""Plot the stage delay of the delay line against VCTRL, from the vctrl_sweep bench's run
folders (run.log: delay_ps_at_mv<VCTRL in mV> = delay).

usage: plot_vctrl.py OUT.png CORNER=RUN_FOLDER [CORNER=RUN_FOLDER ...]
"""
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def sweep(folder):
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise SystemExit(f"plot_vctrl: no {path}")
    points = sorted((int(mv) / 1e3, float(d)) for mv, d in
                    re.findall(r"^delay_ps_at_mv(\d+) = ([-0-9.eE+]+)\s*$", open(path).read(), re.M))
    if len(points) < 2:
        raise SystemExit(f"plot_vctrl: {path} holds {len(points)} points")
    return points


def main(out, runs):
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for run in runs:
        corner, folder = run.split("=", 1)
        v, d = zip(*sweep(folder))
        ax.semilogy(v, d, "o-", ms=3, lw=1, label=corner)
    ax.axvspan(0.6, 1.4, color="C2", alpha=0.08, label="control window")
    for limit in (500, 1000):
        ax.axhline(limit, color="grey", lw=0.8, ls="--")
    ax.set_xlabel("VCTRL (V)")
    ax.set_ylabel("delay a stage (ps)")
    ax.set_title("delay line, schematic with estimated wire loads", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2:])
