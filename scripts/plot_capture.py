"""Print the 16 codes of a capture run and plot the captured edge.

usage: python3 scripts/plot_capture.py CAPTURE_JSON OUT_PNG
CAPTURE_JSON is the capture.json that scripts/capture.py writes in its run folder.
"""
import json
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LSB8_MV = 450.0 / 256


def main(src, png):
    r = json.load(open(src))
    cap, zero = r["capture"], r["zero"]
    print(f"corner {r['corner']}, trim code {r['trim_code']}, edge at {r['t_edge_ns']:.3f} ns")
    print("cell  sample_ns  code  pedestal  code-pedestal")
    for k in range(16):
        print(f"{k:4d}  {cap['ts'][k]:9.3f}  {cap['codes'][k]:4.0f}  {zero['codes'][k]:8.0f}"
              f"  {cap['codes'][k] - zero['codes'][k]:6.0f}")
    print(f"step {r['step_v'] * 1e3:.1f} mV against {r['applied_v'] * 1e3:.1f} mV applied: "
          f"error {r['step_error_pct']:.2f} %")
    t0 = r["t_edge_ns"]
    fig, ax = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    x = [t - t0 for t in cap["ts"]]
    y = [(c - p) * LSB8_MV + 175.0 for c, p in zip(cap["codes"], zero["codes"])]
    ax.step([-1.5 * (x[1] - x[0]) + x[0], 0, 0, x[-1] + 1], [175, 175, 175 + r["applied_v"] * 1e3,
            175 + r["applied_v"] * 1e3], where="post", color="0.6", label="input at IN")
    ax.plot(x, y, "o", color="C0", label="16 cells, codes less pedestal")
    ax.axvspan(-1.5, 1.5, color="C1", alpha=0.12, label="1.5 ns guard")
    ax.set_xlabel("sample instant - edge (ns)")
    ax.set_ylabel("mV (8-bit codes x 1.76 mV + 175)")
    ax.set_title(f"cuewave capture at {r['corner']}, extracted array (capture bench)", fontsize=9)
    ax.legend(fontsize=7, loc="upper left")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
