"""Plot a detector-like pulse as cuewave captured it, from the pulse bench's pulse.json.

usage: plot_pulse.py PULSE_JSON OUT.png
"""
import json
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(src, out):
    r = json.load(open(src))
    t0 = r["t0_ns"]
    tin = [t - t0 for t, _ in r["input"]]
    vin = [v * 1e3 for _, v in r["input"]]
    fig, ax = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    ax.plot(tin, vin, color="0.6", label="input at IN")
    ax.plot([t - t0 for t in r["ts"]], r["held_mv"], "o", color="C0",
            label="16 cells, codes less pedestal")
    ax.set_xlim(min(r["ts"]) - t0 - 1, max(r["ts"]) - t0 + 1)
    ax.set_xlabel("time from the pulse's start (ns)")
    ax.set_ylabel("mV")
    ax.set_title(f"detector-like pulse at {r['corner']}, 8-bit, extracted array", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
