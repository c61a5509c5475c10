"""model: the channel's Python model, fed by block runs at signoff's corner and held
against whole-channel conversions at the same corner, clock and trim."""
import json
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import chandeck as cd  # noqa: E402
import cwmeas as m  # noqa: E402
import cuewave as model  # noqa: E402

# levels at IN: the block runs at the span's ends, the reference inside them
BLOCK_LEVELS = (0.125, 0.525)
REFERENCE_LEVELS = (0.175, 0.475)
COUNTS = model.COUNTS

# the cells run's ramp: FAST_SLOPES times the 10-bit slope up to TRIP_BELOW_V below the
# level, then the 10-bit slope until TRIP_ABOVE_V above it
TRIP_BELOW_V = 0.015
TRIP_ABOVE_V = 0.02
FAST_SLOPES = 16


# ---- ramp: a short trim search on the whole channel's ramp, with the wake-up ----
TRIM_AIM_V = 0.5465


def ramp_search(header, netlist, workdir, log):
    """A trim code whose ramp starts at or below 0.11 V and ends within 0.54-0.55 V, and
    that ramp at counts 1..1024. The ramp current is Iu (16 + code / 4), so the end is
    about linear in 64 + code: each run predicts the next, aimed inside the window. It
    takes one or two runs where the full search takes three or four."""
    t_rel = 50.0 + (cd.WAKE + 2) * cd.CCLK_NS
    tried = {}
    code = cd.trim_first(False)
    for _ in range(4):
        wave = f"ramp10_{code:03d}.txt"
        deck = cd.ramp_deck(f"model ramp, code {code}", header, netlist, code, False, t_rel,
                            COUNTS, wave=wave)
        f = cd.run_deck(f"ramp10_{code:03d}", deck, ["ramp_start_v", "ramp_end_v"], workdir,
                        log)
        t, (ramp,) = cd.read_wave(os.path.join(workdir, wave), 1)
        start, end = f["ramp_start_v"], f["ramp_end_v"]
        tried[code] = (start, end, cd.ramp_at_counts(t, ramp, t_rel, COUNTS))
        log.write(f"ramp code {code}: start {start:.5f} V, end {end:.5f} V\n")
        if m.RAMP_END_MIN_V <= end <= m.RAMP_END_MAX_V:
            if start > m.RAMP_START_MAX_V:
                raise m.MeasureError(f"ramp start {start:.4f} V > {m.RAMP_START_MAX_V} V at "
                                     f"code {code}")
            return code, tried[code][2]
        if len(tried) >= 2:
            (c1, (_, e1, _)), (c2, (_, e2, _)) = sorted(
                tried.items(), key=lambda item: abs(item[1][1] - TRIM_AIM_V))[:2]
            per_code = (e2 - e1) / (c2 - c1)
        else:
            per_code = (end - start) / (64 + code)
        if not per_code > 0:
            raise m.MeasureError(f"ramp end does not rise with the trim code: {sorted(tried)}")
        code = int(round(code + (TRIM_AIM_V - end) / per_code))
        code = min(max(code, 0), 255)
        if code in tried:
            raise m.MeasureError(f"no trim code puts the ramp's end within "
                                 f"{m.RAMP_END_MIN_V}-{m.RAMP_END_MAX_V} V: "
                                 f"{ {c: round(v[1], 4) for c, v in tried.items()} }")
    raise m.MeasureError(f"trim unsettled after 4 runs: "
                         f"{ {c: round(v[1], 4) for c, v in tried.items()} }")


# ---- line: the window, complement and clear edges of every cell at the product's clock ----
# (name, node prefix, rising): every cell's crossing of VDD/2, and cell 8's of 10 and 90 %
EDGES = (("win_rise", "win", True), ("win_fall", "win", False), ("winb_fall", "winb", False),
         ("winb_rise", "winb", True), ("clr_rise", "clr", True), ("clr_fall", "clr", False))
SHAPE_CELL = 8


def line_deck(header, netlist, clock):
    vd = cd.vdd()
    t_fall = 2.0 + clock.thigh_ns
    cells = "\n".join(f"XC{k} in h{k} win{k} winb{k} clr{k} vclr vdd 0 cw_sample"
                      for k in range(16))
    crossings = []
    for edge, node, rising in EDGES:
        way = "rise" if rising else "fall"
        crossings += [f"meas tran {edge}{k} when v({node}{k})={vd / 2} {way}=1" for k in range(16)]
        first, last = (0.1, 0.9) if rising else (0.9, 0.1)
        crossings += [f"meas tran {edge}_early when v({node}{SHAPE_CELL})={first * vd} {way}=1",
                      f"meas tran {edge}_late when v({node}{SHAPE_CELL})={last * vd} {way}=1"]
    return f"""* model: the delay line's windows at VCTRL {clock.vctrl:.4f} V, loaded by 16 cells
.include {header}
.include {netlist}
.include {os.path.abspath(cd.SAMPLE)}
{cd.SOLVER}
Vdd vdd 0 {{vdd}}
XB vbp vbn vbpc vdd 0 cw_bias
Vct vcts 0 {clock.vctrl:.6f}
Rct vcts vctrl 1k
Vw wcs 0 pwl(0 0 2n 0 2.1n {{vdd}} {t_fall:.4f}n {{vdd}} {t_fall + 0.1:.4f}n 0)
Rw wcs wclk 50
Vrun runs 0 {{vdd}}
Rrun runs run 50
Vin ins 0 {cd.VCM}
Rin ins in 25
Vcl vcls 0 {cd.VCM}
Rcl vcls vclr 100
XL wclk run vctrl {cd.bus("win")} {cd.bus("winb")} {cd.bus("clr")} vbn vdd 0 cw_vcdl
{cells}
{cd.sync_run_ic("xl.xsync", vd)}
.control
set num_threads=1
save {cd.bus("win")} {cd.bus("winb")} {cd.bus("clr")}
tran 20p {t_fall + 20 * clock.stage_ps * 1e-3 + 2:.3f}n
""" + "\n".join(crossings) + """
.endc
.end
"""


def line_run(header, netlist, workdir, log, clock):
    """Every cell's crossings (ns) and, from cell 8, each edge's 10 and 90 % points as
    offsets from its middle crossing (ns)."""
    names = ([f"{e}{k}" for e, _, _ in EDGES for k in range(16)]
             + [f"{e}_{p}" for e, _, _ in EDGES for p in ("early", "late")])
    f = cd.run_deck("line", line_deck(header, netlist, clock), names, workdir, log)
    times = {e: np.array([f[f"{e}{k}"] for k in range(16)]) * 1e9 for e, _, _ in EDGES}
    shapes = {e: ((f[f"{e}_early"] * 1e9 - times[e][SHAPE_CELL]),
                  (f[f"{e}_late"] * 1e9 - times[e][SHAPE_CELL])) for e, _, _ in EDGES}
    closes = times["win_fall"]
    if not np.all(np.diff(closes) > 0):
        raise m.MeasureError(f"line: the windows do not close in cell order: {closes}")
    if not np.all(times["clr_fall"] < times["win_rise"]):
        raise m.MeasureError("line: a clear pulse overlaps its window")
    if not all(early < 0 < late for early, late in shapes.values()):
        raise m.MeasureError(f"line: garbled edge shapes {shapes}")
    log.write(f"line: closes {np.round(closes, 4).tolist()} ns; 10 and 90 % of cell "
              f"{SHAPE_CELL}'s edges about their middles "
              f"{ {e: (round(a * 1e3), round(b * 1e3)) for e, (a, b) in shapes.items()} } ps\n")
    return times, shapes


def _edge_points(middle, shape, rising, not_before=0.0):
    """(t_ns, fraction of VDD) of one edge through its 10, 50 and 90 % points, run out
    to 0 and 100 % at the slopes of its outer segments."""
    early, late = shape
    start = min(max(middle + early * 1.25, not_before), middle + early - 0.001)
    progress = [(start, 0.0), (middle + early, 0.1), (middle, 0.5), (middle + late, 0.9),
                (middle + late * 1.25, 1.0)]
    return [(t, p if rising else 1 - p) for t, p in progress]


def _pulse_pwl(first, second, high_first, not_before):
    """PWL text of a pulse made of two edges (middle, shape) in time order. A pulse too
    short for its edges (cell 0's clear at ss_cold) is cut where they meet, at the level
    that both reach there."""
    (m1, s1), (m2, s2) = first, second
    lead = _edge_points(m1, s1, not high_first, not_before)
    trail = _edge_points(m2, s2, high_first)
    if trail[0][0] <= lead[-1][0]:
        meet = (m1 + m2) / 2
        levels = [np.interp(meet, [t for t, _ in edge], [v for _, v in edge])
                  for edge in (lead, trail)]
        top = max(levels) if high_first else min(levels)
        inside = (lambda v: v > top) if high_first else (lambda v: v < top)
        lead = [pt for pt in lead if pt[0] < meet and inside(pt[1])] + [(meet, top)]
        trail = [pt for pt in trail if pt[0] > meet and inside(pt[1])]
    points = [(0.0, 1.0 if high_first else 0.0)] + lead + trail
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise m.MeasureError(f"line: edges of a pulse overlap: {points}")
    return " ".join(["0 " + ("{vdd}" if high_first else "0")]
                    + [f"{t:.4f}n {{{v:.3f}*vdd}}" for t, v in points[1:]])


# ---- cells: the array written at a DC level by bench windows with the line's edges ----
def cells_deck(title, header, netlist, line, level, pad, ramp_start_v, slope_v_per_ns):
    times, shapes = line
    vd = cd.vdd()
    last_close = float(times["win_fall"][-1])
    t_rel = round(last_close + cd.RELEASE_AFTER_NS + cd.WAKE * cd.CCLK_NS, 4)
    t_busy = cd.busy_rise(t_rel)
    fast_to = max(level - TRIP_BELOW_V, ramp_start_v)
    t_fast = t_rel + (fast_to - ramp_start_v) / (FAST_SLOPES * slope_v_per_ns)
    t_end = t_fast + (TRIP_BELOW_V + TRIP_ABOVE_V) / slope_v_per_ns
    top = fast_to + (TRIP_BELOW_V + TRIP_ABOVE_V)
    emf = cd.VCM + (level - cd.VCM) / pad
    comps = cd.bus("comp")
    windows = []
    for k in range(16):
        def edge(name):
            return times[name][k], shapes[name]
        # the soft opening must not reach back into the clear, which the real one ends
        # before the window starts to open
        cleared = times["clr_fall"][k] + shapes["clr_fall"][1] * 1.25 + 0.05
        windows += [
            f"Vwin{k} ws{k} 0 pwl({_pulse_pwl(edge('win_rise'), edge('win_fall'), False, cleared)})",
            f"Rwin{k} ws{k} win{k} 100",
            f"Vwinb{k} wbs{k} 0 pwl({_pulse_pwl(edge('winb_fall'), edge('winb_rise'), True, cleared)})",
            f"Rwinb{k} wbs{k} winb{k} 100",
            f"Vclr{k} cs{k} 0 pwl({_pulse_pwl(edge('clr_rise'), edge('clr_fall'), False, 0.0)})",
            f"Rclr{k} cs{k} clr{k} 100"]
    vectors = (["v(ramp_a)"] + [f"v(comp{k})" for k in range(16)]
               + [f"v(xarr.hold{k})" for k in range(16)])
    meas = "\n".join(f"meas tran hold{k} find v(xarr.hold{k}) at={t_rel}n" for k in range(16))
    deck = cd.head(title, header, netlist) + f"""
* held samples need the tight truncation error of the whole-channel decks
.options trtol=1
Vg gen 0 {emf:.6f}
Rg gen in 50
XT in vcm cw_term
* input and ramp wires: cw_channel's estimates, copied here
Rw_in in in_a 2
Cw_in_a in_a 0 20f
XB vbp vbn vbpc vdd 0 cw_bias
XBC vbn vbpa vdd 0 cw_bcopy
* windows, complements and clears of one frame, with the line's crossings and edges
""" + "\n".join(windows) + f"""
Vbusy busys 0 pwl(0 0 {t_busy}n 0 {t_busy + 0.1}n {{vdd}})
Rbusy busys busy 1k
* the ramp buffer from a bench ramp at its input: the reset level until the release, then
* fast to just below the level and at the 10-bit slope through it
Vrp rps 0 pwl(0 {ramp_start_v:.6f} {t_rel}n {ramp_start_v:.6f} {t_fast:.4f}n {fast_to:.6f} {t_end:.4f}n {top:.6f})
Rrp rps rampc 1k
XRBUF rampc ramp vbp busy vdd 0 cw_rampbuf
Rw_ramp ramp ramp_a 20
Cw_rampbuf ramp 0 15f
XARR in_a vclr ramp_a vbpa busy {cd.bus("win")} {cd.bus("winb")} {cd.bus("clr")}
+ {comps} vdd 0 cw_array
""" + "\n".join(f"Cl{k} comp{k} 0 10f" for k in range(16)) + f"""
.control
set num_threads=1
save ramp_a in {comps} {" ".join(f"xarr.hold{k}" for k in range(16))}
tran {cd.BENCH_STEP_NS}n {t_end + 5:.4f}n
{meas}
meas tran vin find v(in) at={t_rel}n
wrdata {title.replace(" ", "_")}_trips.txt {" ".join(vectors)}
.endc
.end
"""
    return deck, t_rel, t_fast, t_end


def cells_run(header, netlist, workdir, log, line, level, pad, ramp_start_v, slope):
    name = f"cells_{int(round(level * 1000))}"
    deck, t_rel, t_fast, t_end = cells_deck(name, header, netlist, line, level, pad,
                                            ramp_start_v, slope)
    names = [f"hold{k}" for k in range(16)] + ["vin"]
    f = cd.run_deck(name, deck, names, workdir, log)
    t, columns = cd.read_wave(os.path.join(workdir, f"{name}_trips.txt"), 33)
    ramp, comps, nodes = columns[0], columns[1:17], columns[17:33]
    trips, at_trip, after = [], [], []
    for k in range(16):
        edge = m.first_rise(t, comps[k], cd.vdd() / 2, t_rel * 1e-9)
        if edge is None or edge <= t_fast * 1e-9 or edge > t_end * 1e-9:
            raise m.MeasureError(f"{name}: cell {k} fired outside the slow part of the ramp "
                                 f"({t_fast:.1f}-{t_end:.1f} ns): {edge}")
        trips.append(m.value_at(t, ramp, edge))
        at_trip.append(m.value_at(t, nodes[k], edge))
        after.append(edge - t_rel * 1e-9)
    holds = np.array([f[f"hold{k}"] for k in range(16)])
    log.write(f"{name}: IN {f['vin']:.5f} V, holds {np.round(holds, 5).tolist()}, "
              f"trips {np.round(trips, 5).tolist()}, holds at the trips "
              f"{np.round(at_trip, 5).tolist()}\n")
    return f["vin"], holds, np.array(trips), np.array(at_trip), np.array(after)


# ---- noise: the hold node in track mode, and the conversion's terms ----
def hold_noise_deck(header, netlist):
    return f"""* model: noise of a hold node in track mode
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
Vcm vcm0 0 {cd.VCM}
Rcm vcm0 vcm 0.5
Vclr vclr0 0 {cd.VCM}
Rclr vclr0 vclr 10
XB vbp vbn vbpc vdd 0 cw_bias
Vg gen 0 dc {cd.VCM} ac 1
Rg gen in 50
XT in vcm cw_term
Vwin von 0 {{vdd}}
Rwin von wonx 100
Vwb voff 0 0
Rwb voff woffx 100
Vrb rbusy 0 0
Vr1 rs1 0 {{vdd}}
Rr1 rs1 ramp1 1k
XA in vclr ramp1 vbp rbusy {" ".join(["wonx"] * 16)}
+ {" ".join(["woffx"] * 32)}
+ {cd.bus("c")} vdd 0 cw_array
.control
set num_threads=1
noise v(xa.hold5) vg dec 10 10 100e9
let hold_uv = onoise_total*1e6
echo "hold_uv = $&hold_uv"
.endc
.end
"""


def comparator_noise_deck(header, netlist):
    loads = "\n".join(f"XL{k} pk ramp3a vbp cbusy l{k} vdd 0 cw_comp" for k in range(17))
    return f"""* model: ramp buffer and comparator noise at the comparator's output
.include {header}
.include {netlist}
.include {os.path.abspath(cd.COMP)}
.include {os.path.abspath(cd.SAMPLE)}
Vdd vdd 0 {{vdd}}
Vbusy cbusy_s 0 {{vdd}}
Rbusy cbusy_s cbusy 1k
Vclr vclr0 0 {cd.VCM}
Rclr vclr0 vclr 10
XB vbp vbn vbpc vdd 0 cw_bias
* one comparator on a real cell at {cd.VCM} V, balanced through a DC-only loop from its OTA
* output to the buffer's input; the other 17 comparators parked above the span
Vh2 hs2 0 {cd.VCM}
Rh2 hs2 hold2 1e12
XS2 in2 hold2 woffx2 wonx2 woffx2 vclr vdd 0 cw_sample
Vin2 in2 0 {cd.VCM}
Vwo2 woffx2 0 0
Vwn2 wonx2 0 {{vdd}}
Vrp rp2s 0 dc 0 ac 1
Rrp rp2s rp2r 20
Crp rp2r bufin 1
Lfb xc2.d2 bufin 1e9
XF bufin ramp3 vbp cbusy vdd 0 cw_rampbuf
Rw_ramp3 ramp3 ramp3a 20
Cw_ramp3 ramp3a 0 60f
XC2 hold2 ramp3a vbp cbusy out2 vdd 0 cw_comp
Vpk pk0 0 0.6
Rpk pk0 pk 1k
{loads}
.control
set num_threads=1
* results in the const plot, declared before the analyses
let comp_v2 = -1
let comp_a0 = -1
noise v(xc2.d2) vrp dec 10 10 10e9
let comp_v2 = onoise_total^2
ac lin 1 10 10
let comp_a0 = mean(mag(v(xc2.d2)/v(bufin)))
let comp_uv = sqrt(comp_v2)/comp_a0*1e6
echo "comp_uv = $&comp_uv"
echo "comp_a0 = $&comp_a0"
.endc
.end
"""


def ramp_noise_deck(header, netlist):
    return f"""* model: current noise of the ramp legs into the ramp capacitor
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
Vclr vclr0 0 {cd.VCM}
Rclr vclr0 vclr 10
XB vbp vbn vbpc vdd 0 cw_bias
* legs in 10-bit mode at trim 128, their node held at mid-ramp by a sensing source
Vrr4 rr4s 0 0
Rrr4 rr4s rst4 1k
Vm84 m84s 0 0
Rm84 m84s m84 1k
Vtlo tlo 0 0
Vthi thi 0 {{vdd}}
XR4 vbp vbpc vclr rst4 m84 tlo tlo tlo tlo tlo tlo tlo thi rampc4 vdd 0 cw_ramp
Vsense rampc4 rh4 0
Vhold4 rh4 0 dc {cd.VCM} ac 1
Hs hout 0 Vsense 1
.control
set num_threads=1
let ramp_si = -1
let ramp_cf = -1
noise v(hout) vhold4 lin 2 1e6 1.001e6
let ramp_si = onoise_total^2/1e3
ac lin 1 1e6 1e6
let ramp_cf = mean(mag(i(vhold4)))/(2*3.14159265*1e6)
echo "ramp_si = $&ramp_si"
echo "ramp_cf = $&ramp_cf"
.endc
.end
"""


def noise_runs(header, netlist, workdir, log):
    # .noise decks of their own, without the KLU solver of the transient decks
    hold = cd.run_deck("noise_hold", hold_noise_deck(header, netlist), ["hold_uv"], workdir, log)
    comp = cd.run_deck("noise_comparator", comparator_noise_deck(header, netlist),
                       ["comp_uv", "comp_a0"], workdir, log)
    ramp = cd.run_deck("noise_ramp", ramp_noise_deck(header, netlist), ["ramp_si", "ramp_cf"],
                       workdir, log)
    ramp_v2 = m.ramp_noise_v2(ramp["ramp_si"], COUNTS * cd.CCLK_NS * 1e-9, ramp["ramp_cf"])
    conversion_v = math.sqrt((comp["comp_uv"] * 1e-6) ** 2 + ramp_v2)
    log.write(f"noise: hold {hold['hold_uv']:.1f} uV, ramp buffer and comparator "
              f"{comp['comp_uv']:.1f} uV, ramp legs {math.sqrt(ramp_v2) * 1e6:.1f} uV\n")
    return hold["hold_uv"] * 1e-6, conversion_v


# ---- reference: whole-channel conversions, read as codes ----
def reference_codes(header, netlist, workdir, log, clock, pad, code, level, ramp_v):
    # the ramp runs until 40 mV past the level (by the model's ramp run) and a few counts
    # more, in whole 64s: a low level needs a quarter of the conversion
    past = np.searchsorted(np.maximum.accumulate(ramp_v), level + 0.04)
    counts = int(min(COUNTS, 64 * math.ceil((past + 16) / 64)))
    t_stop, t_last_fall = cd.record_times(clock, cd.BENCH_FRAMES)
    t_rel = cd.release_time(clock, t_last_fall)
    name = f"reference_{int(round(level * 1000))}"
    deck, files = cd.channel_deck(name, header, netlist, clock=clock, t_stop_ns=t_stop,
                                  vin_pwl=[(0, level), (t_rel + 5000, level)], code=code,
                                  mode8=False, t_conv_ns=t_rel, counts=counts,
                                  control="bench", tstep_ns=cd.BENCH_STEP_NS, gain=pad,
                                  hold_ic=level)
    names = ["ramp_start_v", "ramp_end_v", "vin_end"] + cd.record_figures()
    f = cd.run_deck(name, deck, names, workdir, log, files)
    cd.check_record(name, f, t_last_fall, t_rel, clock)
    t, columns = cd.read_wave(os.path.join(workdir, f"{name}_trips.txt"), 17)
    codes = []
    for k in range(16):
        edge = m.first_rise(t, columns[1 + k], cd.vdd() / 2, t_rel * 1e-9)
        if edge is None or edge <= t_rel * 1e-9 or edge > (t_rel + counts * cd.CCLK_NS) * 1e-9:
            raise m.MeasureError(f"{name}: cell {k} did not fire inside its {counts} counts")
        count = math.floor((edge * 1e9 - t_rel) / cd.CCLK_NS)
        codes.append(min(count + model.SYNC_COUNTS, COUNTS - 1))
    log.write(f"{name}: IN {f['vin_end']:.5f} V, {counts} counts, codes {codes}\n")
    return f["vin_end"], np.array(codes)


# ---- the model's parameters from the block runs ----
def build_model(ramp_v, line, cells, noise, temp_c):
    _, start, slope = model.ramp_inl(ramp_v)
    inl_all = ramp_v - (start + slope * np.arange(1, COUNTS + 1))
    (vin_1, holds_1, trips_1, _, _), (vin_2, holds_2, trips_2, _, _) = cells
    gain = (holds_2 - holds_1) / (vin_2 - vin_1)
    pedestal = holds_1 - gain * vin_1
    closes = line[0]["win_fall"] * 1e-9
    stage = (closes[-1] - closes[0]) / 15
    step_error = closes - closes[0] - stage * np.arange(16)
    hold_noise, conversion_noise = noise
    return model.Channel(
        gain=gain, pedestal_v=pedestal,
        trip_levels_v=[holds_1.mean(), holds_2.mean()],
        trip_shift_v=np.stack([trips_1 - holds_1, trips_2 - holds_2], axis=1),
        stage_s=stage, step_error_s=step_error,
        ramp_start_v=start, ramp_slope_v=slope, ramp_inl_v=inl_all,
        hold_noise_v=hold_noise, conversion_noise_v=conversion_noise, temp_c=temp_c)


def main():
    header, netlist, workdir = cd.env_paths()
    log = open(os.path.join(workdir, "model.log"), "w", buffering=1)
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise m.MeasureError("SIGNOFF_TEMP unset or garbled")

    # blocks
    clock = cd.product_clock(header, netlist, workdir, log)
    pad = cd.pad_gain(header, netlist, workdir, log)
    code, ramp_v = ramp_search(header, netlist, workdir, log)
    _, start, slope = model.ramp_inl(ramp_v)
    line = line_run(header, netlist, workdir, log, clock)
    cells = [cells_run(header, netlist, workdir, log, line, level, pad, start,
                       slope / cd.CCLK_NS) for level in BLOCK_LEVELS]
    noise = noise_runs(header, netlist, workdir, log)
    channel = build_model(ramp_v, line, cells, noise, temp_c)
    inl_lsb = model.ramp_inl_lsb(ramp_v)

    # reference, never fed to the model
    reference = [reference_codes(header, netlist, workdir, log, clock, pad, code, level, ramp_v)
                 for level in REFERENCE_LEVELS]
    (vin_1, codes_1), (vin_2, codes_2) = reference
    reference_gain = model.input_gain(vin_1, vin_2, codes_1, codes_2)
    model_1 = channel.codes(np.full(16, vin_1))
    model_2 = channel.codes(np.full(16, vin_2))
    model_gain = model.input_gain(vin_1, vin_2, model_1, model_2)
    error = model.gain_error_pct(model_gain, reference_gain)
    log.write(f"model codes {model_1.tolist()} and {model_2.tolist()}\n")

    figures = {
        "ramp_inl_lsb": inl_lsb,
        "gain_error_pct": error,
        "model_gain_per_v": model_gain,
        "reference_gain_per_v": reference_gain,
        "trim10_code": code,
        "ramp_start_mv": (start + slope) * 1e3,
        "ramp_end_mv": (start + slope * COUNTS) * 1e3,
        "stage_ps": channel.stage_s * 1e12,
        "step_error_ps": float(np.max(np.abs(channel.step_error_s))) * 1e12,
        "gain_spread_pct": float(np.ptp(channel.gain) / np.mean(channel.gain)) * 100,
        "pedestal_sigma_mv": float(np.std(channel.pedestal_v + channel.gain * cd.VCM, ddof=1)) * 1e3,
        "hold_noise_uv": channel.hold_noise_v * 1e6,
        "conversion_noise_uv": channel.conversion_noise_v * 1e6,
        "input_noise_uv": channel.input_noise_v() * 1e6,
    }
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "parameters": channel.to_dict(),
        "units": {n: model.PARAMETERS[n][0] for n in model.PARAMETERS},
        "sources": {n: model.PARAMETERS[n][2] for n in model.PARAMETERS},
        "ramp_v": np.asarray(ramp_v).tolist(),
        "reference": {"levels_v": [vin_1, vin_2],
                      "codes": [codes_1.tolist(), codes_2.tolist()],
                      "model_codes": [model_1.tolist(), model_2.tolist()]},
        "figures": figures,
    }
    with open(os.path.join(workdir, "model.json"), "w") as f:
        json.dump(record, f, indent=1)

    print("model: ramp_inl_lsb, gain_error_pct and the figures below them come from the Python "
          "model (model/cuewave.py) fed by this corner's block runs; reference_gain_per_v from "
          "whole-channel conversions")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (m.MeasureError, model.ModelError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        sys.exit(1)
