"""pulse: a detector-like pulse captured by the whole channel and converted, a command bench
outside CI (benches/outside_ci.toml, make pulse).

At signoff's corner, as the capture bench: the product's clock, the termination's divider,
an 8-bit trim search, then two runs with the logic in d_cosim: the pedestal (0.175 V held)
and the pulse, 0.3 V above 0.175 V, rising linearly in 0.4 ns and falling exponentially
with a 2 ns time constant, through 50 ohm, its start between cells 3 and 4 of the last
frame. Prints the 16 codes less the pedestal in mV and writes pulse.json in the run folder.
"""
import json
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import capture as cap  # noqa: E402
import chandeck as cd  # noqa: E402
import cwmeas as m  # noqa: E402

BASE, HEIGHT = 0.175, 0.3
RISE_NS, DECAY_NS = 0.4, 2.0


def pulse_points(t0, t_end):
    """(t_ns, V) of the pulse: flat, a linear rise, then an exponential fall."""
    pts = [(0.0, BASE), (t0, BASE), (t0 + RISE_NS, BASE + HEIGHT)]
    t = t0 + RISE_NS
    while t < t0 + RISE_NS + 8 * DECAY_NS:
        t += 0.1
        pts.append((round(t, 4), BASE + HEIGHT * math.exp(-(t - t0 - RISE_NS) / DECAY_NS)))
    pts.append((t_end, BASE))
    return pts


def main():
    header, netlist, workdir = cd.env_paths()
    if not os.path.isfile(cd.VVP):
        raise m.MeasureError(f"{cd.VVP} is not built (make rtl)")
    log = open(os.path.join(workdir, "pulse.log"), "w", buffering=1)
    clock = cd.product_clock(header, netlist, workdir, log)
    rec = cap.Record(clock, cd.pad_gain(header, netlist, workdir, log))
    code, rstart, rend = cd.trim_search(header, netlist, workdir, log, mode8=True)
    flat = cap.conversion("pedestal", header, netlist, workdir, log, rec, code,
                          [(0, BASE), (rec.t_end_in, BASE)])
    ts = flat["ts"]
    t0 = (ts[3] + ts[4]) / 2
    pts = pulse_points(t0, rec.t_end_in)
    run = cap.conversion("pulse", header, netlist, workdir, log, rec, code, pts)
    lsb = (rend - rstart) / 255
    held_mv = [(c - p) * lsb * 1e3 + BASE * 1e3 for c, p in zip(run["codes"], flat["codes"])]
    result = {"corner": os.environ.get("SIGNOFF_CORNER"), "stage_ps": clock.stage_ps,
              "trim_code": code, "lsb_v": lsb, "t0_ns": t0, "input": pts, "ts": run["ts"],
              "codes": run["codes"], "pedestal": flat["codes"], "held_mv": held_mv}
    with open(os.path.join(workdir, "pulse.json"), "w") as f:
        json.dump(result, f, indent=1)
    peak = max(held_mv) - BASE * 1e3
    print(f"stage_ps = {clock.stage_ps:.2f}")
    print(f"peak_mv = {peak:.2f}")


if __name__ == "__main__":
    try:
        main()
    except m.MeasureError as exc:
        print(f"pulse: {exc}", file=sys.stderr)
        sys.exit(1)
