"""capture: the main function of cuewave on transistors, as a signoff command bench.

At signoff's corner: the product's clock (VCTRL searched for 500 ps a stage on the
delay line alone, WCLK at 16 stage delays), a trim search on the whole channel's ramp (8-bit
mode), then three runs of the whole channel with the logic in d_cosim, each: write,
stop, one 8-bit conversion, read the 16 codes (the full run ends at the ramp's release,
since the ghost needs only its held samples).
  zero:    0.125 V (a zero frame), then 0.175 V from t_sw on, in the last frame;
  full:    0.525 V (a full-scale frame), then 0.175 V from t_sw on;
  capture: 0.175 V, then a 0.3 V step with a 100 ps edge through 50 ohm, placed
           mid-record (between cells 7 and 8 of the last frame, from the zero run).
The zero run is the pedestal. step_error_pct: the step from cells sampled at least
1.5 ns either side of the edge (R10), in LSB of the trimmed ramp's measured slope,
against the step read at IN. ghost_lsb: the held samples of the full and zero runs as
the ramp is released, in 10-bit LSB, over the cells whose previous sample was
taken before t_sw and whose last one at least 1.5 ns after it. Writes capture.json in
the run folder; exits non-zero, printing no figure, when anything can't be measured.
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
# RUN falls in write-clock pulse 0, so that the last frame follows one whole frame
# written through the line, and every hold node starts at the first level, as the frame
# before that one leaves it. With one pulse alone (the holds and comparators at the first
# level from the operating point) the ghost read 0.69 LSB against 0.47 (capture bench at
# tt, extracted), so the written frame before stays.
FRAMES = 0


class Record:
    """Times of one record at the clock: RUN's fall, the last pulse's falling edge at
    WCLK, the level change of the zero and full runs (before any sample of the last
    frame), and CONV; gain is the termination's divider (chandeck.pad_gain)."""

    def __init__(self, clock, gain):
        self.clock = clock
        self.gain = gain
        self.t_stop, self.t_last_fall = cd.record_times(clock, FRAMES)
        self.t_sw = self.t_last_fall + 0.3
        self.t_conv = cd.conv_time(clock, self.t_last_fall)
        self.t_end_in = self.t_conv + 2000.0


# The ghost compares held samples of two runs to a tenth of a millivolt. At the solver's
# default relative tolerance (1e-3) the cells' differences scattered by +-0.4 mV, and to
# -0.97 mV in one cell, at ss_cold (2.21 LSB); at 1e-4 the same zero and full decks gave
# +0.30 to -0.21 mV (0.68 LSB) at about twice the time (ss_cold, extracted array). The zero
# and full runs take it; the capture run's 8-bit step does not need it.
GHOST_RELTOL = 1e-4


def conversion(name, header, netlist, workdir, log, rec, code, vin_pwl, reltol=None, read=True):
    """One record and its 8-bit conversion by the logic. With read False the run ends
    just past the ramp's release, where the held samples are taken, and reads no code."""
    deck, files = cd.channel_deck(name, header, netlist, clock=rec.clock,
                                  t_stop_ns=rec.t_stop, vin_pwl=vin_pwl, code=code, mode8=True,
                                  t_conv_ns=rec.t_conv, counts=256, hold_at_ns="release",
                                  tstep_ns=2.0, gain=rec.gain, hold_ic=vin_pwl[0][1],
                                  reltol=reltol, read=read)
    codes = [f"code{k}" for k in range(16)] if read else []
    names = codes + [f"hold{k}" for k in range(16)] + ["vin_end"] + cd.record_figures()
    f = cd.run_deck(name, deck, names, workdir, log, files)
    run = {"codes": [f[c] for c in codes],
           "ts": cd.check_record(name, f, rec.t_last_fall, rec.t_conv, rec.clock),
           "hold": [f[f"hold{k}"] for k in range(16)],
           "vin_end": f["vin_end"]}
    if read:
        log.write(f"{name}: codes {run['codes']}\n")
    return run


def main():
    header, netlist, workdir = cd.env_paths()
    if not os.path.isfile(cd.VVP):
        raise m.MeasureError(f"{cd.VVP} is not built (make rtl)")
    log = open(os.path.join(workdir, "capture.log"), "w", buffering=1)
    clock = cd.product_clock(header, netlist, workdir, log)
    rec = Record(clock, cd.pad_gain(header, netlist, workdir, log))
    code, rstart, rend = cd.trim_search(header, netlist, workdir, log, mode8=True)
    t_sw, t_end_in = rec.t_sw, rec.t_end_in
    zero = conversion("zero", header, netlist, workdir, log, rec, code,
                      [(0, ZERO), (t_sw - 0.05, ZERO), (t_sw + 0.05, VLO), (t_end_in, VLO)],
                      reltol=GHOST_RELTOL)
    full = conversion("full", header, netlist, workdir, log, rec, code,
                      [(0, FULL), (t_sw - 0.05, FULL), (t_sw + 0.05, VLO), (t_end_in, VLO)],
                      reltol=GHOST_RELTOL, read=False)
    ts = zero["ts"]
    t_edge = (ts[7] + ts[8]) / 2
    cap = conversion("capture", header, netlist, workdir, log, rec, code,
                     [(0, VLO), (t_edge - 0.05, VLO), (t_edge + 0.05, VHI), (t_end_in, VHI)])
    # The instants move a little with the input level (up to ~50 ps at cell 15 between a
    # 0.175 V and a 0.475 V record, tt): the step only needs each cell to stay on its side
    # of the guard, so a tenth of the guard is allowed and the largest move is printed.
    move_ns = max(abs(a - b) for run in (full, cap) for a, b in zip(ts, run["ts"]))
    if move_ns > GUARD_NS / 10:
        raise m.MeasureError(f"sample instants moved by {move_ns * 1e3:.0f} ps between runs")
    line_ps = cd.line_stage_ps(ts)
    log.write(f"windows close {line_ps:.2f} ps apart in the channel, against "
              f"{clock.stage_ps:.2f} ps on the line alone\n")

    # the LSB is the trimmed ramp's own slope, measured on the ramp line by the trim run
    # (one count after release to the last count)
    lsb8 = (rend - rstart) / 255
    step = m.step_from_codes(cap["codes"], zero["codes"], cap["ts"], t_edge, GUARD_NS, lsb8)
    # the applied step is read at IN, so the termination's tolerance is not counted
    applied = cap["vin_end"] - zero["vin_end"]
    err = m.step_error_pct(step, applied)
    tper = clock.tper_ns
    cells = [k for k in range(16) if ts[k] - tper < t_sw and ts[k] >= t_sw + GUARD_NS]
    if len(cells) < 8:
        raise m.MeasureError(f"only {len(cells)} cells qualify for the ghost figure")
    ghost = m.ghost_lsb([full["hold"][k] for k in cells], [zero["hold"][k] for k in cells], LSB10)
    result = {"corner": os.environ.get("SIGNOFF_CORNER"), "vctrl_v": clock.vctrl,
              "stage_ps": clock.stage_ps, "line_stage_ps": line_ps,
              "wclk_period_ns": tper, "wclk_high_ns": clock.thigh_ns, "trim_code": code,
              "ramp_start_v": rstart, "ramp_end_v": rend, "lsb_v": lsb8, "t_edge_ns": t_edge,
              "t_sw_ns": t_sw, "ghost_cells": cells, "zero": zero, "full": full,
              "capture": cap, "step_v": step, "applied_v": applied,
              "step_error_pct": err, "ghost_lsb": ghost}
    with open(os.path.join(workdir, "capture.json"), "w") as f:
        json.dump(result, f, indent=1)
    print(f"vctrl_v = {clock.vctrl:.4f}")
    print(f"stage_ps = {clock.stage_ps:.2f}")
    print(f"line_stage_ps = {line_ps:.2f}")
    print(f"wclk_period_ns = {tper:.4f}")
    print(f"wclk_high_ns = {clock.thigh_ns:.4f}")
    print(f"trim_code = {code}")
    print(f"ramp8_end_mv = {rend * 1e3:.2f}")
    print(f"step_mv = {step * 1e3:.3f}")
    print(f"applied_mv = {applied * 1e3:.3f}")
    print(f"step_error_pct = {err:.4f}")
    print(f"ghost_cells = {len(cells)}")
    print(f"ghost_lsb = {ghost:.4f}")
    print(f"instant_move_ps = {move_ns * 1e3:.1f}")


if __name__ == "__main__":
    try:
        main()
    except m.MeasureError as exc:
        print(f"capture: {exc}", file=sys.stderr)
        sys.exit(1)
