"""Plots of the channel model: the ramp's INL, the channel's DNL and INL, the noise terms."""
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import cuewave as model  # noqa: E402


def load(path):
    try:
        with open(path) as f:
            return json.load(f)
    except (OSError, json.JSONDecodeError) as exc:
        raise SystemExit(f"plot_model: can't read {path}: {exc}")


def ramp_inl(bench, out, corner):
    ramp = np.asarray(bench["ramp_v"])
    deviation, _, _ = model.ramp_inl(ramp)
    counts = np.arange(1, ramp.size + 1)
    fig, ax = plt.subplots(figsize=(6, 3.2))
    ax.plot(counts, deviation / model.LSB_V, lw=1)
    ax.axhline(3, color="r", ls="--", lw=0.8)
    ax.axhline(-3, color="r", ls="--", lw=0.8)
    ax.set_xlabel("count")
    ax.set_ylabel("ramp INL (LSB)")
    ax.set_title(f"Ramp INL: model bench at {corner}, whole-channel ramp run with the wake-up\n"
                 "(ramp and buffer schematic, array extracted)", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=110)


def linearity(lin, out, corner):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    for k, cell in enumerate(lin["cells"]):
        codes = np.arange(cell["first_code"], cell["last_code"] + 1)
        top.plot(codes[:-1], lin["dnl"][k], lw=0.5)
        bottom.plot(codes, lin["inl"][k], lw=0.5)
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title(f"make linearity: the model fed by the model bench at {corner},\n"
                  "16 cells, slow sweep over 0.125-0.525 V", fontsize=9)
    for ax in (top, bottom):
        ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=110)


def noise(benches, out):
    corners = list(benches)
    hold = [benches[c]["figures"]["hold_noise_uv"] for c in corners]
    conversion = [benches[c]["figures"]["conversion_noise_uv"] for c in corners]
    total = [benches[c]["figures"]["input_noise_uv"] for c in corners]
    x = np.arange(len(corners))
    fig, ax = plt.subplots(figsize=(6, 3.2))
    ax.bar(x - 0.25, hold, 0.25, label="hold node (.noise, track mode)")
    ax.bar(x, conversion, 0.25, label="comparator, buffer, ramp legs")
    ax.bar(x + 0.25, total, 0.25, label="at the input, rms sum")
    ax.axhline(600, color="r", ls="--", lw=0.8)
    ax.set_xticks(x, corners)
    ax.set_ylabel("uV rms")
    ax.set_title("Noise terms of the model: model bench, .noise estimates\n"
                 "(comparator, buffer and ramp schematic, array extracted)", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3, axis="y")
    fig.tight_layout()
    fig.savefig(out, dpi=110)


def main():
    if len(sys.argv) < 4:
        raise SystemExit("usage: plot_model.py OUT_DIR LINEARITY_JSON MODEL_JSON [MODEL_JSON ...]")
    out_dir, lin_path, bench_paths = sys.argv[1], sys.argv[2], sys.argv[3:]
    benches = {}
    for path in bench_paths:
        bench = load(path)
        benches[bench.get("corner") or os.path.basename(os.path.dirname(path))] = bench
    first = next(iter(benches))
    os.makedirs(out_dir, exist_ok=True)
    ramp_inl(benches[first], os.path.join(out_dir, f"model_ramp_inl_{first}.png"), first)
    linearity(load(lin_path), os.path.join(out_dir, f"model_linearity_{first}.png"), first)
    noise(benches, os.path.join(out_dir, "model_noise.png"))


if __name__ == "__main__":
    main()
