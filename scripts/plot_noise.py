"""Plot the noise bench's terms (hold node, buffer and comparator, ramp legs) and their
root-sum-square at each corner, from the bench's run folders (run.log and post.log).

usage: plot_noise.py OUT.png CORNER=RUN_FOLDER [CORNER=RUN_FOLDER ...]
"""
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

TERMS = (("hold_uv", "hold kT/C"), ("comp_uv", "buffer, comparator"),
         ("ramp_uv", "ramp legs"), ("total_uv", "total"))
LIMIT_UV = 600


def figures(folder):
    text = ""
    for name in ("run.log", "post.log"):
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise SystemExit(f"plot_noise: no {path}")
        text += open(path).read()
    found = dict(re.findall(r"^\s*(\w+) = ([-0-9.eE+]+)\s*$", text, re.M))
    missing = [k for k, _ in TERMS if k not in found]
    if missing:
        raise SystemExit(f"plot_noise: {folder} lacks {missing}")
    return [float(found[k]) for k, _ in TERMS]


def main(out, runs):
    corners = [r.split("=", 1) for r in runs]
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    width = 0.8 / len(corners)
    for i, (corner, folder) in enumerate(corners):
        values = figures(folder)
        xs = [j + (i - (len(corners) - 1) / 2) * width for j in range(len(TERMS))]
        ax.bar(xs, values, width, label=corner)
    ax.axhline(LIMIT_UV, color="grey", lw=0.8, ls="--")
    ax.set_xticks(range(len(TERMS)))
    ax.set_xticklabels([label for _, label in TERMS], fontsize=8)
    ax.set_ylabel("input-referred noise (uV rms)")
    ax.set_title("noise of a held sample (.noise estimate plus kT/C)")
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2:])
