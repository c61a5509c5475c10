"""Long records through the channel model: linearity, sine and calibration (make targets
outside CI). Each reads the parameters that a model bench run wrote (model.json)."""
import argparse
import json
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import cuewave as model  # noqa: E402

SPAN_V = (0.125, 0.525)
SEED = 20261221
SINE_AMPLITUDE_V = 0.19
# cycles in a 65536-sample record: about 1 MHz and 31 MHz at 2 GS/s, both prime
SINE_CYCLES = (31, 1021)


def transitions(channel, step_v):
    """Input level (at IN) of every code transition, per cell, from a slow noiseless sweep:
    shape (16, COUNTS), NaN where the sweep never reaches that code."""
    levels = np.arange(0.0, 0.7, step_v)
    codes = channel.codes(np.repeat(levels[:, None], model.CELLS, axis=1))
    edges = np.full((model.CELLS, model.COUNTS), np.nan)
    for k in range(model.CELLS):
        # the sweep rises, and so does the code: the first level at or above each code
        first = np.searchsorted(codes[:, k], np.arange(model.COUNTS), side="left")
        inside = first < levels.size
        edges[k, inside] = levels[first[inside]]
    return edges


def linearity(channel, step_v=model.LSB_V / 50):
    """DNL and INL per cell over the codes whose transitions lie in the input span, in
    LSB of each cell's own mean code width (end-point straight line)."""
    edges = transitions(channel, step_v)
    result = {"cells": []}
    dnl_all, inl_all = [], []
    for k in range(model.CELLS):
        e = edges[k]
        codes = np.where((e >= SPAN_V[0]) & (e <= SPAN_V[1]))[0]
        if codes.size < 3:
            raise model.ModelError(f"cell {k}: fewer than three codes inside the span")
        t = e[codes[0]:codes[-1] + 1]
        if not np.all(np.isfinite(t)):
            raise model.ModelError(f"cell {k}: a code inside the span is never reached")
        width = (t[-1] - t[0]) / (t.size - 1)
        dnl = np.diff(t) / width - 1
        inl = (t - (t[0] + width * np.arange(t.size))) / width
        dnl_all.append(dnl)
        inl_all.append(inl)
        result["cells"].append({"cell": k, "first_code": int(codes[0]), "last_code": int(codes[-1]),
                                "lsb_uv": width * 1e6, "dnl_max": float(np.max(np.abs(dnl))),
                                "inl_max": float(np.max(np.abs(inl)))})
    result["dnl_max"] = max(c["dnl_max"] for c in result["cells"])
    result["inl_max"] = max(c["inl_max"] for c in result["cells"])
    return result, dnl_all, inl_all


def sine_record(channel, frames, cycles, amplitude_v, rng, calibration=None):
    """Codes of a sine at IN sampled as one continuous record through the 16 cells in turn
    (instant n T_stage plus the cell's step error), and the input estimated from them."""
    n = frames * model.CELLS
    cell = np.arange(n) % model.CELLS
    times = np.arange(n) * channel.stage_s + channel.step_error_s[cell]
    frequency = cycles / (n * channel.stage_s)
    middle = sum(SPAN_V) / 2
    v_in = middle + amplitude_v * np.sin(2 * np.pi * frequency * times)
    codes = channel.codes(v_in.reshape(frames, model.CELLS), rng).ravel()
    if calibration is None:
        estimate = codes.astype(float)
    else:
        offset, slope = calibration
        estimate = (codes - offset[cell]) / slope[cell]
    return estimate, frequency


def spectrum_figures(x, cycles, harmonics=5):
    """SNR, SINAD (dB) and ENOB of a coherent sine record (no window)."""
    n = x.size
    power = np.abs(np.fft.rfft(x - np.mean(x))) ** 2
    power[0] = 0.0
    signal = power[cycles]
    bins = [(h * cycles) % n for h in range(2, harmonics + 1)]
    bins = [min(b, n - b) for b in bins]
    distortion = sum(power[b] for b in bins if 0 < b < power.size and b != cycles)
    rest = power.sum() - signal
    noise = rest - distortion
    sinad = 10 * math.log10(signal / rest)
    return {"snr_db": 10 * math.log10(signal / noise), "sinad_db": sinad,
            "enob": (sinad - 1.76) / 6.02}


def calibrate(channel, rng, repeats=64):
    """Per-cell pedestal and gain from two DC levels near the span's ends, averaged over
    noisy conversions: code = offset_k + slope_k v_in."""
    low, high = SPAN_V[0] + 0.01, SPAN_V[1] - 0.01
    at_low = channel.codes(np.full((repeats, model.CELLS), low), rng).mean(axis=0)
    at_high = channel.codes(np.full((repeats, model.CELLS), high), rng).mean(axis=0)
    slope = (at_high - at_low) / (high - low)
    return at_low - slope * low, slope


def dc_errors(channel, calibration, rng, points=41, repeats=16):
    """Error of the calibrated input estimate over the span (V): per level, cell and repeat."""
    offset, slope = calibration
    levels = np.linspace(*SPAN_V, points)
    errors = []
    for v in levels:
        codes = channel.codes(np.full((repeats, model.CELLS), v), rng)
        errors.append((codes - offset) / slope - v)
    return levels, np.array(errors)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=["linearity", "sine", "calibration"])
    parser.add_argument("model_json")
    parser.add_argument("out_dir")
    args = parser.parse_args()
    channel = model.Channel.load(args.model_json)
    os.makedirs(args.out_dir, exist_ok=True)
    rng = np.random.default_rng(SEED)
    lsb = model.LSB_V
    out = {"model_json": os.path.abspath(args.model_json)}

    if args.what == "linearity":
        result, dnl, inl = linearity(channel)
        out.update(result)
        out["dnl"] = [d.tolist() for d in dnl]
        out["inl"] = [i.tolist() for i in inl]
        print(f"linearity: DNL {result['dnl_max']:.3f} LSB, INL {result['inl_max']:.3f} LSB "
              f"(worst cell, codes inside {SPAN_V[0]}-{SPAN_V[1]} V at IN, noiseless sweep)")

    elif args.what == "sine":
        frames = 4096
        calibration = calibrate(channel, rng)
        figures = {}
        for cycles in SINE_CYCLES:
            for label, cal in (("raw", None), ("calibrated", calibration)):
                codes, frequency = sine_record(channel, frames, cycles, SINE_AMPLITUDE_V, rng, cal)
                result = spectrum_figures(codes, cycles)
                result["frequency_mhz"] = frequency * 1e-6
                figures[f"{label}_{cycles}"] = result
                print(f"sine {frequency * 1e-6:6.2f} MHz, {label:10s}: SNR {result['snr_db']:.2f} dB, "
                      f"SINAD {result['sinad_db']:.2f} dB, ENOB {result['enob']:.2f}")
        out["sine"] = figures
        out["amplitude_v"] = SINE_AMPLITUDE_V
        out["samples"] = frames * model.CELLS
        out["input_noise_uv"] = channel.input_noise_v() * 1e6
        print(f"sine: {SINE_AMPLITUDE_V} V amplitude about {sum(SPAN_V) / 2} V, {frames * 16} "
              f"samples in cell order, noise {channel.input_noise_v() * 1e6:.0f} uV rms at the input")

    elif args.what == "calibration":
        calibration = calibrate(channel, rng)
        offset, slope = calibration
        raw_levels = np.array([channel.codes(np.full(model.CELLS, v)) for v in SPAN_V])
        raw_offset_mv = (raw_levels[0] - raw_levels[0].mean()) * lsb * 1e3
        raw_gain = (raw_levels[1] - raw_levels[0]) / (SPAN_V[1] - SPAN_V[0])
        levels, errors = dc_errors(channel, calibration, rng)
        per_cell_mean = errors.mean(axis=1)
        residual = {
            "offset_sigma_before_mv": float(np.std(raw_offset_mv, ddof=1)),
            "gain_spread_before_pct": float(np.ptp(raw_gain) / raw_gain.mean() * 100),
            "static_error_max_mv": float(np.max(np.abs(per_cell_mean)) * 1e3),
            "static_error_max_lsb": float(np.max(np.abs(per_cell_mean)) / lsb),
            "random_error_rms_uv": float(np.std(errors - per_cell_mean[:, None, :]) * 1e6),
        }
        codes, frequency = sine_record(channel, 4096, 1021, 0.19, rng, calibration)
        residual.update({f"sine_{k}": v for k, v in spectrum_figures(codes, 1021).items()})
        out["calibration"] = {"offset_codes": offset.tolist(), "slope_codes_per_v": slope.tolist(),
                              "levels_v": levels.tolist()}
        out["residual"] = residual
        print(f"calibration: offset sigma {residual['offset_sigma_before_mv']:.2f} mV and gain "
              f"spread {residual['gain_spread_before_pct']:.3f} % before; after it the static "
              f"error is at most {residual['static_error_max_mv']:.3f} mV "
              f"({residual['static_error_max_lsb']:.2f} LSB), the random part "
              f"{residual['random_error_rms_uv']:.0f} uV rms, sine SINAD "
              f"{residual['sine_sinad_db']:.2f} dB, ENOB {residual['sine_enob']:.2f}")

    path = os.path.join(args.out_dir, f"model_{args.what}.json")
    with open(path, "w") as f:
        json.dump(out, f, indent=1)
    print(f"written {path}")


if __name__ == "__main__":
    try:
        main()
    except model.ModelError as exc:
        print(f"model_report: {exc}", file=sys.stderr)
        sys.exit(1)
