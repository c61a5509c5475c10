"""span: the ends of the input span against the ramp, as a signoff command bench.

At signoff's corner: the product's clock (VCTRL searched for 500 ps a stage on the
delay line alone, WCLK at 16 stage delays), the termination's divider, a trim search on
the whole channel's ramp in 8-bit mode (R2: the ramp must start at or below 0.11 V and end
at 0.54-0.55 V at the last count; the model bench's ramp search holds the 10-bit mode to the
same at every corner), then the whole channel with WCLK high for 8, 8.5 and 9 stage delays
(R9):
0.125 V and then 0.525 V written into all cells, stop, an 8-bit conversion released by
the bench (no logic), and the ramp read at each comparator's edge (R11); the 0.125 V
run ends once the ramp has passed it by 50 mV. Prints
margin_mv, the least distance of any cell's trip from the ramp's ends, gain_spread_pct,
the spread of the per-cell gains, the trim codes and ramp ends, and the clock. Exits
non-zero, printing no figure, on any failure.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import chandeck as cd  # noqa: E402
import cwmeas as m  # noqa: E402

BOTTOM, TOP = 0.125, 0.525
HIGH_STAGES = (8.0, 8.5, 9.0)

def trips(header, netlist, workdir, log, clock, gain, trim, level, high):
    code, ramp_start, ramp_end = trim
    # the bottom's run ends once the ramp has passed it by 50 mV; the top's needs the end
    counts_run = cd.counts_past(level, ramp_start, ramp_end, 256) if level < TOP else 256
    t_stop, t_last_fall = cd.record_times(clock, cd.BENCH_FRAMES)
    t_rel = cd.release_time(clock, t_last_fall)
    name = f"span_h{int(high * 10)}_{int(level * 1000)}"
    deck, files = cd.channel_deck(name, header, netlist, clock=clock, t_stop_ns=t_stop,
                                  vin_pwl=[(0, level), (t_rel + 2000, level)], code=code,
                                  mode8=True, t_conv_ns=t_rel, counts=256, control="bench",
                                  tstep_ns=cd.BENCH_STEP_NS, gain=gain, hold_ic=level,
                                  counts_run=counts_run)
    names = (["ramp_start_v"] + cd.record_figures()
             + (["ramp_end_v"] if counts_run == 256 else []))
    f = cd.run_deck(name, deck, names, workdir, log, files)
    cd.check_record(name, f, t_last_fall, t_rel, clock)
    found, _ = cd.bench_trips(name, workdir, t_rel, counts_run, f["ramp_start_v"],
                               f.get("ramp_end_v"), log)
    return found, f["ramp_start_v"], f.get("ramp_end_v")


def main():
    header, netlist, workdir = cd.env_paths()
    log = open(os.path.join(workdir, "span.log"), "w", buffering=1)
    clock = cd.product_clock(header, netlist, workdir, log)
    gain = cd.pad_gain(header, netlist, workdir, log)
    trim8 = cd.trim_search(header, netlist, workdir, log, mode8=True)
    code8, s8, e8 = trim8
    margins, spreads = [], []
    for high in HIGH_STAGES:
        at = clock.with_high(high)
        lo, s_a, _ = trips(header, netlist, workdir, log, at, gain, trim8, BOTTOM, high)
        hi, _, e_b = trips(header, netlist, workdir, log, at, gain, trim8, TOP, high)
        # each level against its own run's ramp: the bottom against that run's start,
        # the top against that run's end
        margin, spread = m.span_margins(lo, hi, s_a, e_b, TOP - BOTTOM)
        log.write(f"high {high} stages: margin {margin:.2f} mV, spread {spread:.3f} %\n")
        margins.append(margin)
        spreads.append(spread)
    print(f"vctrl_v = {clock.vctrl:.4f}")
    print(f"stage_ps = {clock.stage_ps:.2f}")
    print(f"wclk_period_ns = {clock.tper_ns:.4f}")
    print(f"trim8_code = {code8}")
    print(f"ramp8_start_mv = {s8 * 1e3:.2f}")
    print(f"ramp8_end_mv = {e8 * 1e3:.2f}")
    print(f"margin_mv = {min(margins):.3f}")
    print(f"gain_spread_pct = {max(spreads):.4f}")


if __name__ == "__main__":
    try:
        main()
    except m.MeasureError as exc:
        print(f"span: {exc}", file=sys.stderr)
        sys.exit(1)
