"""backtoback: two records and two 10-bit conversions of one DC level, the second record
started right after BUSY falls, or a given number of ns after it (outside CI;
python3 scripts/backtoback.py [restart_ns])."""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import chandeck as cd  # noqa: E402
import cwmeas as m  # noqa: E402

LEVEL = 0.325
FRAMES = 1
COUNTS = 1024
RESTART_NS = 5.0      # RUN rises this long after BUSY falls, by default
READ_STEP_NS = 8.0    # ADDR steps every two counts
READ_AT_NS = 22.0     # D is read this long after its ADDR step
CONV_HIGH_NS = 40.0


def mid_cycle(t_ns):
    """The first middle of a CCLK low phase at or after t (CCLK rises at 2 + 4k ns)."""
    k = math.ceil((t_ns - 4.0) / cd.CCLK_NS - 1e-9)
    return 4.0 + k * cd.CCLK_NS


def logic_times(t_conv):
    """BUSY's rise, the release and BUSY's fall for CONV rising at mid-cycle t_conv: CONV
    is seen at the next edge, BUSY rises two edges later (S) and the ramp is released
    WAKE + 2 edges after S."""
    seen = t_conv + cd.CCLK_NS / 2
    busy = seen + 2 * cd.CCLK_NS
    release = busy + (cd.WAKE + 2) * cd.CCLK_NS
    return busy, release, release + COUNTS * cd.CCLK_NS


def clock_bursts(clock, bursts):
    """PWL points of WCLK for bursts of whole periods, (first rise, until) each."""
    pts = ["0 0"]
    for start, until in bursts:
        t = start
        while t < until:
            pts += [f"{t:.4f}n 0", f"{t + 0.1:.4f}n {{vdd}}",
                    f"{t + clock.thigh_ns:.4f}n {{vdd}}", f"{t + clock.thigh_ns + 0.1:.4f}n 0"]
            t += clock.tper_ns
    return " ".join(pts)


def pwl_steps(level0, changes):
    """PWL text of a 0/vdd signal from level0 with 100 ps edges at the given times."""
    pts = [f"0 {level0}"]
    level = level0
    for t, new in changes:
        if new == level:
            continue
        pts += [f"{t:.4f}n {level}", f"{t + 0.1:.4f}n {new}"]
        level = new
    return " ".join(pts)


class Plan:
    """Times of the run (ns): record 1, CONV 1, BUSY's fall, the restarted record 2 with its
    own CONV, and the two reads."""

    def __init__(self, clock, restart_ns):
        tper = clock.tper_ns
        self.t_stop1, self.t_last_fall1 = cd.record_times(clock, FRAMES)
        self.t_conv1 = mid_cycle(cd.conv_time(clock, self.t_last_fall1))
        self.t_busy1, self.t_rel1, self.t_busyfall1 = logic_times(self.t_conv1)

        # WCLK comes back with BUSY's fall and RUN a little later. The synchroniser takes
        # RUN at the second falling edge after its rise, so the first pulse into the line
        # is pulse 3 of the burst.
        self.t_wclk2 = round(self.t_busyfall1 + restart_ns - RESTART_NS, 4)
        self.t_run2 = round(self.t_busyfall1 + restart_ns, 4)
        self.t_stop2 = round(self.t_wclk2 + (3 + FRAMES) * tper + tper / 4, 4)
        self.t_last_fall2 = self.t_wclk2 + (4 + FRAMES) * tper + clock.thigh_ns
        self.t_read1 = mid_cycle(self.t_busyfall1 + 4.0)
        read1_done = self.t_read1 + 16 * READ_STEP_NS + READ_AT_NS
        self.t_conv2 = mid_cycle(max(cd.conv_time(clock, self.t_last_fall2), read1_done + 4.0))
        self.t_busy2, self.t_rel2, self.t_busyfall2 = logic_times(self.t_conv2)
        self.t_read2 = mid_cycle(self.t_busyfall2 + 4.0)
        self.t_end = self.t_read2 + 16 * READ_STEP_NS + READ_AT_NS + 8.0
        self.bursts = [(2.0, self.t_stop1 + 2 * tper), (self.t_wclk2, self.t_stop2 + 2 * tper)]

    def read_times(self, t_read):
        return [t_read + READ_STEP_NS * a + READ_AT_NS for a in range(16)]


def deck(title, header, netlist, clock, plan, code, gain):
    vd = cd.vdd()
    files = {}
    emf = cd.VCM + (LEVEL - cd.VCM) / gain
    run = pwl_steps("{vdd}", [(plan.t_stop1, 0), (plan.t_run2, "{vdd}"), (plan.t_stop2, 0)])
    conv = pwl_steps(0, [(plan.t_conv1, "{vdd}"), (plan.t_conv1 + CONV_HIGH_NS, 0),
                         (plan.t_conv2, "{vdd}"), (plan.t_conv2 + CONV_HIGH_NS, 0)])
    addr = []
    for b in range(4):
        changes = []
        for t_read in (plan.t_read1, plan.t_read2):
            changes += [(t_read + READ_STEP_NS * a, "{vdd}" if (a >> b) & 1 else 0)
                        for a in range(16)]
        addr.append(f"Va{b} as{b} 0 pwl({pwl_steps(0, changes)})\nRa{b} as{b} addr{b} 1k")
    clock_file = f"{title.replace(' ', '_')}_cclk.txt"
    clock_lines, files[clock_file] = cd.cclk_source(clock_file, plan.t_end)
    holds = " ".join(f"xch.xarr.hold{k}" for k in range(16))
    wins = " ".join(f"xch.win{k}" for k in range(16))

    meas = []
    for n, (t_rel, t_read) in enumerate(((plan.t_rel1, plan.t_read1),
                                          (plan.t_rel2, plan.t_read2)), start=1):
        meas += [f"meas tran trel{n} when v(ramp_rst)={vd / 2} fall={n}",
                 f"meas tran tbusy{n} when v(busy)={vd / 2} fall={n}",
                 f"meas tran ramp_rel{n} find v(xch.ramp_a) when v(ramp_rst)={vd / 2} fall={n}",
                 f"meas tran ramp_one{n} find v(xch.ramp_a) at={t_rel + cd.CCLK_NS:.4f}n",
                 f"meas tran ramp_last{n} find v(xch.ramp_a) at={t_rel + (COUNTS - 1) * cd.CCLK_NS:.4f}n",
                 f"meas tran rampc_rel{n} find v(xch.rampc) when v(ramp_rst)={vd / 2} fall={n}",
                 f"meas tran vrst_rel{n} find v(xch.xramp.vrst) when v(ramp_rst)={vd / 2} fall={n}",
                 f"meas tran vbp_rel{n} find v(xch.vbp) when v(ramp_rst)={vd / 2} fall={n}"]
        meas += [f"meas tran hold{n}_{k} find v(xch.xarr.hold{k}) when v(ramp_rst)={vd / 2} fall={n}"
                 for k in range(16)]
        meas += [f"meas tran code{n}_{a} find v(dword) at={t:.4f}n"
                 for a, t in enumerate(plan.read_times(t_read))]
    meas += [f"meas tran ts1_{k} when v(xch.win{k})={vd / 2} fall={FRAMES + 2}" for k in range(16)]
    meas += [f"meas tran ts2_{k} when v(xch.win{k})={vd / 2} fall=LAST" for k in range(16)]
    meas += [f"meas tran tfirst when v(xch.win0)={vd / 2} fall=1",
             f"meas tran vbp_before find v(xch.vbp) at={plan.t_busyfall1 - 10:.4f}n",
             f"meas tran vbp_low min v(xch.vbp) from={plan.t_busyfall1 - 2:.4f}n "
             f"to={plan.t_busyfall1 + 300:.4f}n",
             f"meas tran vbp_high max v(xch.vbp) from={plan.t_busyfall1 - 2:.4f}n "
             f"to={plan.t_busyfall1 + 300:.4f}n",
             'echo "vbp_low_v = $&vbp_low"', 'echo "vbp_high_v = $&vbp_high"',
             f"meas tran vin_end find v(in) at={plan.t_end - 1:.4f}n",
             f"wrdata {title.replace(' ', '_')}_lines.txt v(xch.win0) v(xch.win15)",
             f'echo "{cd.CCLK_HISTORY}"', "eprint di0"]

    return cd.head(title, header, netlist) + f"""
* the held samples need the tight truncation-error tolerance of the other channel decks
.options trtol=1
Vg gen 0 {emf:.6f}
Rg gen in 50
Vct vcts 0 {clock.vctrl:.6f}
Rct vcts vctrl 1k
* WCLK at {clock.stage_ps:.2f} ps a stage, in two bursts: record 1, then again from BUSY's fall
Vw wcs 0 pwl({clock_bursts(clock, plan.bursts)})
Rw wcs wclk 50
Vrun runs 0 pwl({run})
Rrun runs run 50
XCH in vcm vclr vctrl wclk run ramp_rst busy_c mode8_q trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ trim_q6 trim_q7 {cd.bus("comp")} vdd 0 cw_channel
{cd.sync_run_ic("xch.xvcdl.xsync", vd)}

* logic in d_cosim, clocked from a file
{clock_lines}
Vrstn rstns 0 pwl(0 0 20n 0 20.1n {{vdd}})
Rrstn rstns rst_n 1k
Vconv convs 0 pwl({conv})
Rconv convs conv 1k
{cd.logic_lines("0", code, chr(10).join(addr))}""" + f"""
.control
set num_threads=1
save dword ramp_rst busy in xch.ramp_a xch.rampc xch.xramp.vrst xch.vbp {holds} {wins}
tran 2n {plan.t_end:.4f}n
{chr(10).join(meas)}
.endc
.end
""", files


def falls(path, column, level, t_from):
    """Falling crossings of column (1-based after time) through level after t_from (s)."""
    if not os.path.isfile(path):
        raise m.MeasureError(f"no waveform file {path}")
    try:
        rows = [[float(x) for x in line.split()] for line in open(path) if line.strip()]
    except ValueError:
        raise m.MeasureError(f"garbled waveform file {path}")
    if len(rows) < 2 or any(len(r) <= column for r in rows):
        raise m.MeasureError(f"waveform file {path} is short of rows or columns")
    out = []
    for a, b in zip(rows, rows[1:]):
        if a[0] >= t_from and a[column] >= level > b[column]:
            out.append(a[0] + (level - a[column]) * (b[0] - a[0]) / (b[column] - a[column]))
    return out


def main(restart_ns):
    header, netlist, workdir = cd.env_paths()
    if not os.path.isfile(cd.VVP):
        raise m.MeasureError(f"{cd.VVP} is not built (make rtl)")
    log = open(os.path.join(workdir, "backtoback.log"), "w", buffering=1)
    clock = cd.product_clock(header, netlist, workdir, log)
    gain = cd.pad_gain(header, netlist, workdir, log)
    code, rstart, rend = cd.trim_search(header, netlist, workdir, log, mode8=False)
    plan = Plan(clock, restart_ns)
    log.write("plan (ns): " + ", ".join(f"{k} {v:.3f}" for k, v in vars(plan).items()
                                        if isinstance(v, float)) + "\n")

    name = "backtoback"
    text, files = deck("back to back", header, netlist, clock, plan, code, gain)
    names = (["trel1", "trel2", "tbusy1", "tbusy2", "ramp_rel1", "ramp_rel2", "ramp_one1",
              "ramp_one2", "ramp_last1", "ramp_last2", "vrst_rel1", "vrst_rel2", "vbp_rel1",
              "vbp_rel2", "rampc_rel1", "rampc_rel2", "tfirst", "vbp_before", "vbp_low_v",
              "vbp_high_v", "vin_end"]
             + [f"hold{n}_{k}" for n in (1, 2) for k in range(16)]
             + [f"code{n}_{k}" for n in (1, 2) for k in range(16)]
             + [f"ts{n}_{k}" for n in (1, 2) for k in range(16)])
    f = cd.run_deck(name, text, names, workdir, log, files)

    # the logic's times against the plan
    for got, want, what in ((f["trel1"], plan.t_rel1, "release 1"),
                            (f["trel2"], plan.t_rel2, "release 2"),
                            (f["tbusy1"], plan.t_busyfall1, "BUSY's fall 1"),
                            (f["tbusy2"], plan.t_busyfall2, "BUSY's fall 2")):
        if abs(got * 1e9 - want) > 1.0:
            raise m.MeasureError(f"{what} at {got * 1e9:.3f} ns, planned {want:.3f} ns")

    # record 1 is the one the other channel benches check; record 2 is judged here
    ts1 = [f[f"ts1_{k}"] * 1e9 for k in range(16)]
    cd.check_record(name, {**{f"ts{k}": f[f"ts1_{k}"] for k in range(16)}, "tfirst": f["tfirst"]},
                    plan.t_last_fall1, plan.t_conv1, clock)
    ts2 = [f[f"ts2_{k}"] * 1e9 for k in range(16)]
    lines = os.path.join(workdir, "back_to_back_lines.txt")
    vd = cd.vdd()
    pulses0 = falls(lines, 1, vd / 2, plan.t_run2 * 1e-9)
    pulses15 = falls(lines, 3, vd / 2, plan.t_run2 * 1e-9)
    spread1 = ts1[15] - ts1[0]
    spread2 = ts2[15] - ts2[0]
    whole = (len(pulses0) >= 1 and len(pulses0) == len(pulses15)
             and sorted(ts2) == ts2 and ts2[0] > plan.t_run2
             and abs(spread2 - spread1) < 2 * clock.stage_ps * 1e-3
             and ts2[15] < plan.t_conv2 - 5.0)
    log.write(f"record 2: {len(pulses0)} pulses at cell 0, {len(pulses15)} at cell 15; "
              f"closes {[round(t, 3) for t in ts2]}\n")

    codes1 = [f[f"code1_{k}"] for k in range(16)]
    codes2 = [f[f"code2_{k}"] for k in range(16)]
    hold1 = [f[f"hold1_{k}"] for k in range(16)]
    hold2 = [f[f"hold2_{k}"] for k in range(16)]
    log.write(f"codes 1 {codes1}\ncodes 2 {codes2}\n")
    log.write(f"holds 1 {[round(v, 5) for v in hold1]}\nholds 2 {[round(v, 5) for v in hold2]}\n")
    if not all(0 < c < COUNTS - 1 for c in codes1 + codes2):
        raise m.MeasureError(f"a code at an end of the range: {codes1} {codes2}")
    diffs = [b - a for a, b in zip(codes1, codes2)]

    print(f"stage_ps = {clock.stage_ps:.2f}")
    print(f"wclk_period_ns = {clock.tper_ns:.4f}")
    print(f"trim10_code = {code}")
    print(f"vin_mv = {f['vin_end'] * 1e3:.2f}")
    print(f"restart_after_busy_ns = {plan.t_run2 - f['tbusy1'] * 1e9:.2f}")
    print(f"reset_time_ns = {plan.t_rel2 - f['tbusy1'] * 1e9:.1f}")
    print(f"ramp_release1_mv = {f['ramp_rel1'] * 1e3:.3f}")
    print(f"ramp_release2_mv = {f['ramp_rel2'] * 1e3:.3f}")
    print(f"ramp_start1_mv = {f['ramp_one1'] * 1e3:.3f}")
    print(f"ramp_start2_mv = {f['ramp_one2'] * 1e3:.3f}")
    print(f"ramp_start_shift_mv = {(f['ramp_one2'] - f['ramp_one1']) * 1e3:.3f}")
    print(f"rampc_release2_mv = {f['rampc_rel2'] * 1e3:.3f}")
    slope1 = (f["ramp_last1"] - f["ramp_one1"]) / (COUNTS - 2)
    slope2 = (f["ramp_last2"] - f["ramp_one2"]) / (COUNTS - 2)
    print(f"ramp_last1_mv = {f['ramp_last1'] * 1e3:.3f}")
    print(f"ramp_last2_mv = {f['ramp_last2'] * 1e3:.3f}")
    print(f"ramp_slope_shift_pct = {(slope2 / slope1 - 1) * 100:.3f}")
    print(f"vrst_release1_mv = {f['vrst_rel1'] * 1e3:.3f}")
    print(f"vrst_release2_mv = {f['vrst_rel2'] * 1e3:.3f}")
    print(f"vbp_release_shift_mv = {(f['vbp_rel2'] - f['vbp_rel1']) * 1e3:.3f}")
    print(f"vbp_move_mv = {max(f['vbp_high_v'] - f['vbp_before'], f['vbp_before'] - f['vbp_low_v']) * 1e3:.3f}")
    print(f"record2_pulses = {len(pulses0)}")
    print(f"record2_whole = {1 if whole else 0}")
    print(f"hold_shift_max_mv = {max(abs(b - a) for a, b in zip(hold1, hold2)) * 1e3:.3f}")
    print(f"code_shift_mean = {sum(diffs) / 16:.3f}")
    print(f"code_shift_max = {max(abs(d) for d in diffs):.0f}")


if __name__ == "__main__":
    try:
        if len(sys.argv) > 2:
            raise m.MeasureError("usage: backtoback.py [restart_ns]")
        try:
            restart = float(sys.argv[1]) if len(sys.argv) == 2 else RESTART_NS
        except ValueError:
            raise m.MeasureError(f"restart {sys.argv[1]!r} is not a number of ns")
        if not RESTART_NS <= restart <= 20000:
            raise m.MeasureError(f"restart {restart} ns is outside {RESTART_NS} to 20000 ns")
        main(restart)
    except m.MeasureError as exc:
        print(f"backtoback: {exc}", file=sys.stderr)
        sys.exit(1)
