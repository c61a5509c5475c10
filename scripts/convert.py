"""convert: conversions of DC levels written into all 16 cells, as the signoff command
benches offset and power (python3 scripts/convert.py offset|power).

At signoff's corner or mismatch sample: the product's clock (VCTRL searched for 500 ps a
stage on the delay line alone, WCLK at 16 stage delays), the termination's divider, and
a 10-bit trim search on the ramp of the whole channel with nothing written; then the whole
channel: a level written into all cells, stop, a 10-bit conversion released by the bench
(no logic, whose power is not counted).

offset writes 0.325 V and prints sigma_mv, the standard deviation (n - 1) over the 16
cells of offset_k = ramp at comp_k's edge - the input at IN, before pedestal
subtraction, and mean_mv. It then writes and converts both span ends, 0.125 and 0.525 V,
and prints ends_margin_mv, the least margin of any cell's trip inside the ramp at either
end (negative where a cell reads 0 or full scale). The ends are converted at 10 bits too.
The runs of 0.325 and 0.125 V end once the ramp has passed the level by 50 mV, where a
cell that has not fired counts as full scale. The top trips are judged against the run's
own ramp end, and never against more than 0.55 V.

power writes 0.325 V and prints convert_mw, the mean VDD current over the conversion
times VDD (the termination returns to VCM, the bench's logic levels have their own
sources).
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import chandeck as cd  # noqa: E402
import cwmeas as m  # noqa: E402

MID = 0.325
BOTTOM, TOP = 0.125, 0.525

def conversion(header, netlist, workdir, log, clock, gain, trim, level, mode8, power=False,
               early=False):
    """One conversion of `level` at the trim (code, ramp start, ramp end); early: the run
    ends once the ramp has passed the level by 50 mV."""
    code, ramp_start, ramp_end = trim
    counts = 256 if mode8 else 1024
    counts_run = cd.counts_past(level, ramp_start, ramp_end, counts) if early else counts
    t_stop, t_last_fall = cd.record_times(clock, cd.BENCH_FRAMES)
    t_rel = cd.release_time(clock, t_last_fall)
    name = f"conv{8 if mode8 else 10}_{int(round(level * 1000))}"
    deck, files = cd.channel_deck(name, header, netlist, clock=clock, t_stop_ns=t_stop,
                                  vin_pwl=[(0, level), (t_rel + 5000, level)], code=code,
                                  mode8=mode8, t_conv_ns=t_rel, counts=counts, control="bench",
                                  power=power, tstep_ns=cd.BENCH_STEP_NS, gain=gain,
                                  hold_ic=level, counts_run=counts_run)
    names = (["ramp_start_v", "vin_end"] + cd.record_figures()
             + (["ramp_end_v"] if counts_run == counts else [])
             + (["vdd_iavg"] if power else []))
    f = cd.run_deck(name, deck, names, workdir, log, files)
    cd.check_record(name, f, t_last_fall, t_rel, clock)
    trips, states = cd.bench_trips(name, workdir, t_rel, counts_run, f["ramp_start_v"],
                                    f.get("ramp_end_v"), log)
    return f, trips, states


def offsets(f, trips, states):
    if any(s != "fired" for s in states):
        raise m.MeasureError(f"at {MID} V not every comparator fired within the ramp: {states}")
    offs = [tr - f["vin_end"] for tr in trips]
    mean = sum(offs) / len(offs)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in offs) / (len(offs) - 1))
    return mean, sigma


def main(what):
    header, netlist, workdir = cd.env_paths()
    log = open(os.path.join(workdir, f"{what}.log"), "w", buffering=1)
    clock = cd.product_clock(header, netlist, workdir, log)
    gain = cd.pad_gain(header, netlist, workdir, log)
    trim = cd.trim_search(header, netlist, workdir, log, mode8=False)
    code10, s10, e10 = trim
    f, trips, states = conversion(header, netlist, workdir, log, clock, gain, trim, MID, False,
                                  power=(what == "power"), early=(what == "offset"))
    print(f"vctrl_v = {clock.vctrl:.4f}")
    print(f"stage_ps = {clock.stage_ps:.2f}")
    print(f"wclk_period_ns = {clock.tper_ns:.4f}")
    print(f"trim10_code = {code10}")
    print(f"ramp10_start_mv = {s10 * 1e3:.2f}")
    print(f"ramp10_end_mv = {e10 * 1e3:.2f}")
    if what == "power":
        print(f"convert_mw = {-f['vdd_iavg'] * cd.vdd() * 1e3:.4f}")
        return
    mean, sigma = offsets(f, trips, states)

    fb, lo, _ = conversion(header, netlist, workdir, log, clock, gain, trim, BOTTOM, False,
                           early=True)
    ft, hi, _ = conversion(header, netlist, workdir, log, clock, gain, trim, TOP, False)
    top_end = min(ft["ramp_end_v"], m.RAMP_END_MAX_V)
    log.write(f"ends: ramp start {fb['ramp_start_v']:.5f} V, end {ft['ramp_end_v']:.5f} V "
              f"(judged against {top_end:.5f} V)\n")
    margin = m.ends_margin_mv(lo, hi, fb["ramp_start_v"], top_end)
    print(f"mean_mv = {mean * 1e3:.4f}")
    print(f"sigma_mv = {sigma * 1e3:.4f}")
    print(f"ends_margin_mv = {margin:.3f}")


if __name__ == "__main__":
    try:
        if len(sys.argv) != 2 or sys.argv[1] not in ("offset", "power"):
            raise m.MeasureError("usage: convert.py offset|power")
        main(sys.argv[1])
    except m.MeasureError as exc:
        print(f"convert: {exc}", file=sys.stderr)
        sys.exit(1)
