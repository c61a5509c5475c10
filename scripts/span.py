"""span: the ends of the input span against the ramp, as a signoff command bench.

At signoff's corner: a trim search on the ramp alone in each mode (R2: the ramp must
start at or below 0.11 V and reach 0.54 V at the last count in both modes), then the
whole channel at WCLK duties of 45, 50 and 55 % (R9): 0.125 V and then 0.525 V written
into all cells, stop, an 8-bit conversion released by the bench (no logic), and the
ramp read at each comparator's edge (R11). Prints margin_mv, the least distance of
any cell's trip from the ramp's ends, gain_spread_pct, the spread of the per-cell
gains, and the trim codes. Exits non-zero, printing no figure, on any failure.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import chandeck as cd  # noqa: E402
import cwmeas as m  # noqa: E402

BOTTOM, TOP = 0.125, 0.525
DUTIES = (0.45, 0.50, 0.55)
VCTRL = 1.0
TPER_NS = 12.0
FRAMES = 3


def trim(header, netlist, workdir, log, mode8):
    counts = 256 if mode8 else 1024
    tag = "m8" if mode8 else "m10"

    def run(code):
        deck = cd.ramp_deck(f"trim search {tag}, code {code}", header, netlist, code, mode8,
                            50.0, counts)
        f = cd.run_deck(f"trim_{tag}_{code:02d}", deck, ["ramp_start_v", "ramp_end_v"],
                        workdir, log)
        return f["ramp_start_v"], f["ramp_end_v"]
    return m.pick_trim(run)


def trips(header, netlist, workdir, log, code, duty, level):
    t_stop = 2.0 + FRAMES * TPER_NS + TPER_NS / 4
    t_rel = t_stop + 3 * TPER_NS + 30.0
    name = f"span_{int(duty * 100)}_{int(level * 1000)}"
    deck = cd.channel_deck(name, header, netlist, vctrl=VCTRL, tper_ns=TPER_NS,
                           thigh_ns=duty * TPER_NS, t_stop_ns=t_stop,
                           vin_pwl=[(0, level), (t_rel + 2000, level)], code=code, mode8=True,
                           t_conv_ns=t_rel, counts=256, control="bench")
    f = cd.run_deck(name, deck, ["ramp_start_v", "ramp_end_v"], workdir, log)
    path = os.path.join(workdir, f"{name}_trips.txt")
    if not os.path.isfile(path):
        raise m.MeasureError(f"{name}: no waveform file")
    cols = list(zip(*[[float(x) for x in line.split()] for line in open(path) if line.strip()]))
    if len(cols) != 34:
        raise m.MeasureError(f"{name}: {len(cols)} columns in the waveform file, 34 expected")
    t, ramp = cols[0], cols[1]
    t_last = (t_rel + 256 * cd.CCLK_NS) * 1e-9
    trips = []
    for k in range(16):
        tr = m.first_rise(t, cols[3 + 2 * k], cd.vdd() / 2, t_rel * 1e-9)
        if tr is None or tr > t_last:
            # never fired within the conversion: reads full scale; counted as tripping
            # 1 mV past the ramp's end, so that its margin is negative
            trips.append(f["ramp_end_v"] + 1e-3)
            log.write(f"{name}: cell {k} never fired\n")
        else:
            # a cell already high at release gets the ramp at release: a margin <= 0
            trips.append(m.value_at(t, ramp, tr))
    log.write(f"{name}: trips {[round(v, 5) for v in trips]}\n")
    return trips, f["ramp_start_v"], f["ramp_end_v"]


def main():
    header, netlist, workdir = cd.env_paths()
    log = open(os.path.join(workdir, "span.log"), "w")
    code10, s10, e10, _ = trim(header, netlist, workdir, log, False)
    code8, s8, e8, _ = trim(header, netlist, workdir, log, True)
    margins, spreads = [], []
    for duty in DUTIES:
        lo, s_a, e_a = trips(header, netlist, workdir, log, code8, duty, BOTTOM)
        hi, s_b, e_b = trips(header, netlist, workdir, log, code8, duty, TOP)
        # each level against its own run's ramp: the bottom against that run's start,
        # the top against that run's end
        margin, spread = m.span_margins(lo, hi, s_a, e_b, TOP - BOTTOM)
        log.write(f"duty {duty}: margin {margin:.2f} mV, spread {spread:.3f} %\n")
        margins.append(margin)
        spreads.append(spread)
    print(f"trim10_code = {code10}")
    print(f"trim8_code = {code8}")
    print(f"ramp10_start_mv = {s10 * 1e3:.2f}")
    print(f"ramp10_end_mv = {e10 * 1e3:.2f}")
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
