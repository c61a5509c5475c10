"""capture: the main function of cuewave on transistors, as a signoff command bench.

At signoff's corner: a trim search on the ramp alone (8-bit mode), then three runs of
the whole channel with the logic in d_cosim, each: write, stop, one 8-bit conversion,
read the 16 codes.
  zero:    0.125 V (a zero frame), then 0.175 V from t_sw on, in the last frame;
  full:    0.525 V (a full-scale frame), then 0.175 V from t_sw on;
  capture: 0.175 V, then a 0.3 V step with a 100 ps edge through 50 ohm, placed
           mid-record (between cells 7 and 8 of the last frame, from the zero run).
The zero run is the pedestal. step_error_pct: the step from cells sampled at least
1.5 ns either side of the edge (R10), in LSB of the trimmed ramp's measured slope,
against the step read at IN. ghost_lsb: the held
samples of the full and zero runs at the start of the conversion, in 10-bit LSB, over
the cells whose previous sample was taken before t_sw and whose last one at least
1.5 ns after it. Writes capture.json in the run folder; exits non-zero, printing no
figure, when anything can't be measured.
"""
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import chandeck as cd  # noqa: E402
import cwmeas as m  # noqa: E402

VLO, VHI = 0.175, 0.475
ZERO, FULL = 0.125, 0.525
GUARD_NS = 1.5                 # R10: cells >= 1.5 ns either side of the edge
LSB10 = m.SPAN_V / 1024        # 10-bit LSB, V
VCTRL = 1.0                    # inside the delay line's control window (0.6-1.4 V)
TPER_NS, THIGH_NS = 12.0, 6.4  # write clock; at VCTRL = 1.0 V a stage takes ~0.42 ns at tt,
                               # so the 16 samples span ~6.4 ns of each 12 ns period
FRAMES = 1                     # RUN falls in write-clock pulse FRAMES (counted from 0)
# The synchroniser passes two more falling edges of WCLK: the last pulse through the
# line is pulse FRAMES + 1, whose falling edge is at T_LAST_FALL.
T_STOP = 2.0 + FRAMES * TPER_NS + TPER_NS / 4
T_LAST_FALL = 2.0 + (FRAMES + 1) * TPER_NS + THIGH_NS
T_SW = T_LAST_FALL + 0.3       # level change: before any sample of the last frame
T_CONV = T_LAST_FALL + TPER_NS + 30.0
T_END_IN = T_CONV + 2000.0


def trim_search(header, netlist, workdir, log):
    def run(code):
        deck = cd.ramp_deck(f"trim search, code {code}", header, netlist, code, True, 50.0, 256)
        f = cd.run_deck(f"trim{code:02d}", deck, ["ramp_start_v", "ramp_end_v"], workdir, log)
        log.write(f"trim {code}: start {f['ramp_start_v']:.5f} end {f['ramp_end_v']:.5f}\n")
        return f["ramp_start_v"], f["ramp_end_v"]
    return m.pick_trim(run)


def conversion(name, header, netlist, workdir, log, code, vin_pwl):
    deck = cd.channel_deck(name, header, netlist, vctrl=VCTRL, tper_ns=TPER_NS,
                           thigh_ns=THIGH_NS, t_stop_ns=T_STOP, vin_pwl=vin_pwl, code=code,
                           mode8=True, t_conv_ns=T_CONV, counts=256, hold_at_ns=T_CONV)
    names = ([f"code{k}" for k in range(16)] + [f"ts{k}" for k in range(16)]
             + [f"hold{k}" for k in range(16)] + ["vin_end"])
    f = cd.run_deck(name, deck, names, workdir, log)
    run = {"codes": [f[f"code{k}"] for k in range(16)],
           "ts": [f[f"ts{k}"] * 1e9 for k in range(16)],
           "hold": [f[f"hold{k}"] for k in range(16)],
           "vin_end": f["vin_end"]}
    ts = run["ts"]
    if sorted(ts) != ts:
        raise m.MeasureError(f"{name}: cells do not sample in order: {ts}")
    if not (T_LAST_FALL < ts[0] < T_LAST_FALL + TPER_NS):
        raise m.MeasureError(f"{name}: the last frame is not the one expected "
                             f"(cell 0 sampled at {ts[0]:.2f} ns)")
    log.write(f"{name}: codes {run['codes']}\n")
    return run


def main():
    header, netlist, workdir = cd.env_paths()
    if not os.path.isfile(cd.VVP):
        raise m.MeasureError(f"{cd.VVP} is not built (make rtl)")
    log = open(os.path.join(workdir, "capture.log"), "w")
    code, rstart, rend, _ = trim_search(header, netlist, workdir, log)
    zero = conversion("zero", header, netlist, workdir, log, code,
                      [(0, ZERO), (T_SW - 0.05, ZERO), (T_SW + 0.05, VLO), (T_END_IN, VLO)])
    full = conversion("full", header, netlist, workdir, log, code,
                      [(0, FULL), (T_SW - 0.05, FULL), (T_SW + 0.05, VLO), (T_END_IN, VLO)])
    ts = zero["ts"]
    t_edge = (ts[7] + ts[8]) / 2
    cap = conversion("capture", header, netlist, workdir, log, code,
                     [(0, VLO), (t_edge - 0.05, VLO), (t_edge + 0.05, VHI), (T_END_IN, VHI)])
    for run in (full, cap):
        if max(abs(a - b) for a, b in zip(ts, run["ts"])) > 0.05:
            raise m.MeasureError("sample instants moved between runs")
    # the LSB is the trimmed ramp's own slope, measured on the ramp line by the trim run
    # (one count after release to the last count)
    lsb8 = (rend - rstart) / 255
    step = m.step_from_codes(cap["codes"], zero["codes"], cap["ts"], t_edge, GUARD_NS, lsb8)
    # the applied step is read at IN, so the termination's tolerance is not counted
    applied = cap["vin_end"] - zero["vin_end"]
    err = m.step_error_pct(step, applied)
    cells = [k for k in range(16) if ts[k] - TPER_NS < T_SW and ts[k] >= T_SW + GUARD_NS]
    if len(cells) < 8:
        raise m.MeasureError(f"only {len(cells)} cells qualify for the ghost figure")
    ghost = m.ghost_lsb([full["hold"][k] for k in cells], [zero["hold"][k] for k in cells], LSB10)
    result = {"corner": os.environ.get("SIGNOFF_CORNER"), "trim_code": code,
              "ramp_start_v": rstart, "ramp_end_v": rend, "lsb_v": lsb8, "t_edge_ns": t_edge,
              "t_sw_ns": T_SW, "ghost_cells": cells, "zero": zero, "full": full,
              "capture": cap, "step_v": step, "applied_v": applied,
              "step_error_pct": err, "ghost_lsb": ghost}
    with open(os.path.join(workdir, "capture.json"), "w") as f:
        json.dump(result, f, indent=1)
    print(f"trim_code = {code}")
    print(f"step_mv = {step * 1e3:.3f}")
    print(f"applied_mv = {applied * 1e3:.3f}")
    print(f"step_error_pct = {err:.4f}")
    print(f"ghost_cells = {len(cells)}")
    print(f"ghost_lsb = {ghost:.4f}")


if __name__ == "__main__":
    try:
        main()
    except m.MeasureError as exc:
        print(f"capture: {exc}", file=sys.stderr)
        sys.exit(1)
