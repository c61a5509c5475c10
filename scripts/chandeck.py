"""ngspice decks around the whole channel (cw_channel) for the command benches, and
the runner that simulates them at signoff's corner.

The decks include $SIGNOFF_HEADER (models, corner, temperature, vdd, seed) and
$SIGNOFF_NETLIST (the listed cells). Every bench source enters through a real
source impedance with a real edge. The logic (rtl/cw_ctrl.sv) runs in d_cosim.
"""
import math
import os
import re
import subprocess

import numpy as np

import cwmeas as m
from cwmeas import MeasureError, read_figures

VCM = 0.325          # termination return and clear reference, V
CCLK_NS = 4.0        # 250 MHz count clock, rising at 2 ns + n 4 ns
WAKE = 128           # cw_ctrl's wake-up: BUSY rises WAKE + 2 counts before the release
VVP = os.path.join("build", "rtl", "cw_ctrl_cosim.vvp")

_REVERSAL = re.compile(r"Error: time reversal \(([-0-9.eE+]+)->([-0-9.eE+]+)\) in Icarus Shim VPI!")
CCLK_HISTORY = "cclk history"
_EVENT = re.compile(r"^\s*([-0-9.eE+]+)\s+([01UuXxZz][srzu])\s*$")

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


def env_paths():
    """The corner's header and netlist, and the run folder, from signoff."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
    except KeyError as exc:
        raise MeasureError(f"not run by signoff: {exc.args[0]} is unset")
    for p in (header, netlist):
        if not os.path.isfile(p):
            raise MeasureError(f"missing {p}")
    return header, netlist, workdir


def vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD unset or garbled")


def cclk_rises(text_out):
    """Rising edges of CCLK (s) from the event history that a logic run prints after the
    line CCLK_HISTORY (eprint of the logic's clock input)."""
    lines = text_out.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.strip() == CCLK_HISTORY)
    except StopIteration:
        raise MeasureError("no CCLK history in the run's output")
    rises, prev = [], None
    for line in lines[start + 1:]:
        event = _EVENT.match(line)
        if not event:
            if rises or prev is not None:
                break
            continue
        state = event.group(2)[0]
        if state == "1" and prev != "1":
            rises.append(float(event.group(1)))
        prev = state
    if not rises:
        raise MeasureError("no CCLK rise in the run's history")
    return rises


def check_log(name, text_out, log):
    """Fail on any ngspice error in a run's output, but for logic time reversals that
    hold no clock edge.

    d_cosim's Icarus shim reports "time reversal (t_logic->t_new)" when ngspice rejects a
    step after the logic has run on to t_logic; the logic does not go back. A CCLK edge
    strictly between t_new and t_logic was clocked in a step that ngspice then threw
    away: such a reversal fails the run, with the edges taken from the run's own CCLK
    history. An edge at either end (within 1 ps, the shim's time grid) is a step that
    ended on the clock event and was tried again shorter; what the rejected step made
    could only reach the logic after that end, so such a reversal is logged with those
    that hold no edge. A garbled reversal line fails."""
    rises = None
    for line in text_out.splitlines():
        if "time reversal" not in line:
            continue
        rev = _REVERSAL.search(line)
        if not rev:
            raise MeasureError(f"{name}: unread reversal line: {line.strip()!r}")
        t_logic, t_new = float(rev.group(1)), float(rev.group(2))
        if not t_new < t_logic:
            raise MeasureError(f"{name}: reversal that does not go back: {line.strip()!r}")
        if rises is None:
            rises = cclk_rises(text_out)
        inside = [e for e in rises if t_new + 1e-12 < e < t_logic - 1e-12]
        if inside:
            raise MeasureError(f"{name}: the logic was stepped back from {t_logic:.10g} to "
                               f"{t_new:.10g} s, across the CCLK edge at {inside[0]:.10g} s")
        ends = [e for e in rises if abs(e - t_logic) <= 1e-12 or abs(e - t_new) <= 1e-12]
        where = "a CCLK edge at its end" if ends else "no CCLK edge inside"
        log.write(f"{name}: logic time reversal {t_logic:.10g} -> {t_new:.10g} s "
                  f"({(t_logic - t_new) * 1e12:.0f} ps), {where}\n")
    rest = _REVERSAL.sub("", text_out)
    for bad in ("Error:", "error:", "Timestep too small", "doAnalyses: TRAN"):
        if bad in rest:
            raise MeasureError(f"ngspice reported '{bad}' on {name}")


def run_deck(name, text, names, workdir, log, files=None):
    """Simulate one deck in workdir, with the data files it reads (name -> text);
    return its figures named in names."""
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    for fname, body in (files or {}).items():
        with open(os.path.join(workdir, fname), "w") as f:
            f.write(body)
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    out = os.path.join(workdir, name + ".out")
    with open(out, "w") as f:
        proc = subprocess.run(["ngspice", "-b", path], cwd=workdir, stdout=f,
                              stderr=subprocess.STDOUT)
    text_out = open(out).read()
    log.write(f"--- {name}: ngspice exit {proc.returncode}\n")
    if proc.returncode != 0:
        raise MeasureError(f"ngspice failed on {name} (exit {proc.returncode}); see {out}")
    check_log(name, text_out, log)
    return read_figures(text_out, names)


def read_wave(path, columns):
    """Columns of a wrdata file: time, then the values of each vector."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise MeasureError(f"garbled waveform file {path}")
    if data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: {data.shape[1]} columns, {2 * columns} expected")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(columns)]


def ramp_at_counts(t, ramp, t_rel_ns, counts):
    """The ramp at counts 1..counts after the release (count c at t_rel + c counts), from a
    record's times (s) and values."""
    times = (t_rel_ns + CCLK_NS * np.arange(1, counts + 1)) * 1e-9
    if times[-1] > t[-1] or times[0] < t[0]:
        raise MeasureError("the ramp record does not cover the conversion")
    return np.interp(times, t, ramp)


def bus(prefix, n=16):
    return " ".join(f"{prefix}{k}" for k in range(n))


CHANNEL = os.path.join("cells", "cw_channel.spice")
COMP = os.path.join("cells", "cw_comp.spice")
SAMPLE = os.path.join("cells", "cw_sample.spice")


# KLU about halves the CPU time of a whole-channel transient against the default sparse solver,
# for the same figures (the capture bench's zero run at tt, schematic). None of these decks
# runs .noise, which KLU breaks.
SOLVER = ".options klu"


def head(title, header, netlist):
    # the listed blocks come from signoff's netlist; cw_channel, the level above them, and
    # cw_comp (the ramp deck's stand-in load; inside cw_array it is drawn) from their files
    return f"""* {title}
.include {header}
.include {netlist}
.include {os.path.abspath(CHANNEL)}
.include {os.path.abspath(COMP)}
{SOLVER}
Vdd vdd 0 {{vdd}}
* board references: VCM (the termination's return, decoupled on the board: 0.5 ohm) and
* VCLR (10 ohm)
Vcm vcm0 0 {VCM}
Rcm vcm0 vcm 0.5
Vclr vclr0 0 {VCM}
Rclr vclr0 vclr 10
"""


# the shortest restart that the logic allows: CONV raised as BUSY falls at the last count is
# seen three counts later (synchroniser and edge detect), when BUSY rises again, and the ramp
# is released WAKE + 2 counts after that
RESTART_COUNTS = 3 + WAKE + 2


def ramp_deck(title, header, netlist, code, mode8, t_rel_ns, counts, wave=None,
              restart=False):
    """The ramp in the whole channel with nothing written, the comparators' holds left
    where the operating point puts them, busy raised WAKE + 2 counts before the release
    as the logic does. Prints ramp_start_v (one count after release) and ramp_end_v (last
    count). The whole channel rather than the ramp alone: the kit draws mismatch device
    by device in netlist order, so in a mismatch sample only a deck that holds cw_channel
    alone, as every whole-channel run does, has the channel's own ramp. The wake-up
    counts too: with busy high from the start the ramp ended 6.9 mV lower (10-bit, code
    18, tt, extracted array, the span bench's trim search). With wave, the ramp line is
    also written to that file (wrdata: time, V). With restart, the ramp is reset and busy
    falls at the last count, and a second conversion follows at the shortest restart
    (RESTART_COUNTS), released at restart_time()."""
    t_end = t_rel_ns + counts * CCLK_NS
    write = f"wrdata {wave} v(xch.ramp_a)\n" if wave else ""
    t_busy = busy_rise(t_rel_ns)
    rst, busy = f"{t_rel_ns}n {{vdd}} {t_rel_ns + 0.1}n 0", f"{t_busy}n 0 {t_busy + 0.1}n {{vdd}}"
    t_stop = t_end + 5
    if restart:
        t_rel2 = restart_time(t_rel_ns, counts)
        t_busy2 = busy_rise(t_rel2)
        rst += f" {t_end}n 0 {t_end + 0.1}n {{vdd}} {t_rel2}n {{vdd}} {t_rel2 + 0.1}n 0"
        busy += f" {t_end}n {{vdd}} {t_end + 0.1}n 0 {t_busy2}n 0 {t_busy2 + 0.1}n {{vdd}}"
        t_stop = t_rel2 + counts * CCLK_NS + 5
    return head(title, header, netlist) + f"""Vg gen 0 {2 * 0.6 - VCM}
Rg gen in 50
Vct vcts 0 1.0
Rct vcts vctrl 1k
Vw wcs 0 0
Rw wcs wclk 50
Vrun runs 0 {{vdd}}
Rrun runs run 50
Vrr rrs 0 pwl(0 {{vdd}} {rst})
Rrr rrs ramp_rst 1k
Vbusy busys 0 pwl(0 0 {busy})
Rbusy busys busy_c 1k
Vmode m8s 0 {{{'vdd' if mode8 else '0'}}}
Rmode m8s mode8_q 1k
{_levels("q", "trim_q", code, 8)}
XCH in vcm vclr vctrl wclk run ramp_rst busy_c mode8_q trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ trim_q6 trim_q7 {bus("comp")} vdd 0 cw_channel
""" + "\n".join(f"Cl{k} comp{k} 0 10f" for k in range(16)) + f"""
.control
set num_threads=1
save xch.ramp_a
tran 16n {t_stop}n
{write}meas tran ramp_start_v find v(xch.ramp_a) at={t_rel_ns + CCLK_NS}n
meas tran ramp_end_v find v(xch.ramp_a) at={t_end}n
.endc
.end
"""


def restart_time(t_rel_ns, counts):
    """The second release of a ramp_deck with restart."""
    return round(t_rel_ns + (counts + RESTART_COUNTS) * CCLK_NS, 4)


def sync_run_ic(path, vd):
    """.ic lines that preset the line's synchroniser (cw_vsync at `path`) to its run
    state, q1 = q2 = 0, so that the first WCLK pulse enters the line. Left to the
    operating point, the flops' state differs from run to run (with 0.525 V at the input
    the first two pulses were held back)."""
    return _sync_ic(path, vd, ("a1", "a3", "q1", "c1", "c3", "q2"),
                    ("a2", "b1", "b3", "c2", "d1", "d3"))


def sync_stop_ic(path, vd):
    """.ic lines that preset the synchroniser as one WCLK fall after RUN fell: the first
    flop holds the stop (q1 = 1), the second still runs (q2 = 0). With RUN low from the
    start, pulse 0 alone enters the line, and the gate shuts at its falling edge."""
    return _sync_ic(path, vd, ("a2", "b1", "b3", "c1", "c3", "q2"),
                    ("a1", "a3", "q1", "c2", "d1", "d3"))


def _sync_ic(path, vd, low, high):
    terms = [f"v({path}.{n})=0" for n in low] + [f"v({path}.{n})={vd}" for n in high]
    return ".ic " + " ".join(terms[:6]) + "\n+ " + " ".join(terms[6:])


def vcdl_deck(title, header, netlist, vctrl, thigh_ns, t_end_ns):
    """The delay line alone at VCTRL, loaded as in the array: cw_vcdl with cw_bias,
    16 cw_sample cells on the input line, one WCLK pulse through 50 ohm. Prints
    stage_ps, the mean falling-edge delay of a stage over taps 2 to 14."""
    vd = vdd()
    cells = "\n".join(f"XC{k} in h{k} win{k} winb{k} clr{k} vclr vdd 0 cw_sample"
                      for k in range(16))
    return f"""* {title}
.include {header}
.include {netlist}
.include {os.path.abspath(SAMPLE)}
{SOLVER}
Vdd vdd 0 {{vdd}}
XB vbp vbn vbpc vdd 0 cw_bias
Vct vcts 0 {vctrl:.6f}
Rct vcts vctrl 1k
Vw wcs 0 pwl(0 0 1n 0 1.1n {{vdd}} {1 + thigh_ns:.4f}n {{vdd}} {1.1 + thigh_ns:.4f}n 0)
Rw wcs wclk 50
Vrun runs 0 {{vdd}}
Rrun runs run 50
* the input line at 0.325 V through 25 ohm (the terminated line), VCLR through 100 ohm
Vin ins 0 {VCM}
Rin ins in 25
Vcl vcls 0 {VCM}
Rcl vcls vclr 100
XL wclk run vctrl {bus("win")} {bus("winb")} {bus("clr")} vbn vdd 0 cw_vcdl
{cells}
{sync_run_ic("xl.xsync", vd)}
.control
set num_threads=1
save xl.t2 xl.t14
tran 100p {t_end_ns:.3f}n
meas tran tf2 when v(xl.t2)={vd / 2} fall=1
meas tran tf14 when v(xl.t14)={vd / 2} fall=1
let stage_ps = (tf14 - tf2) / 12 * 1e12
echo "stage_ps = $&stage_ps"
.endc
.end
"""


class Clock:
    """The write clock of a whole-channel run: VCTRL for 500 ps a stage at the corner,
    period 16 measured stage delays, high for `high_stages` of them."""

    def __init__(self, vctrl, stage_ps, high_stages=8.5):
        self.vctrl = vctrl
        self.stage_ps = stage_ps
        self.tper_ns = 16 * stage_ps * 1e-3
        self.thigh_ns = high_stages * stage_ps * 1e-3

    def with_high(self, high_stages):
        return Clock(self.vctrl, self.stage_ps, high_stages)


# where a corner's VCTRL search starts: about where it lands; 1.0 V where not listed
VCTRL_FIRST = {"tt": 0.9342, "ss_cold": 1.09, "ss_hot": 1.013, "ff_hot": 0.88}


def product_clock(header, netlist, workdir, log):
    """Search VCTRL for 500 ps a stage on the delay line alone, and return its Clock."""
    def run(vctrl):
        # one pulse of the product's high time; the run ends once a 1 ns stage would
        # have carried it past tap 14
        name = f"vcdl_{int(round(vctrl * 1e4)):05d}"
        thigh = 8.5 * m.STAGE_TARGET_PS * 1e-3
        deck = vcdl_deck(f"delay line at VCTRL {vctrl:.4f} V", header, netlist, vctrl,
                         thigh, 1.1 + thigh + 16 * 1.0)
        f = run_deck(name, deck, ["stage_ps"], workdir, log)
        log.write(f"VCTRL {vctrl:.4f} V: {f['stage_ps']:.2f} ps a stage\n")
        return f["stage_ps"]

    first = VCTRL_FIRST.get(os.environ.get("SIGNOFF_CORNER", ""), 1.0)
    vctrl, stage_ps, tried = m.find_vctrl(run, first_v=first)
    log.write(f"clock: VCTRL {vctrl:.4f} V, {stage_ps:.2f} ps a stage after {len(tried)} runs\n")
    return Clock(vctrl, stage_ps)


def line_stage_ps(ts_ns):
    """Mean spacing of the window closings over cells 2 to 14 (ps)."""
    return (ts_ns[14] - ts_ns[2]) / 12 * 1e3


def _clock_pwl(tper_ns, thigh_ns, t_until_ns, edge_ns=0.1):
    """PWL points of a clock from 2 ns, whole periods until t_until, 0/{vdd}."""
    pts = ["0 0"]
    t = 2.0
    while t < t_until_ns:
        pts += [f"{t:.4f}n 0", f"{t + edge_ns:.4f}n {{vdd}}",
                f"{t + thigh_ns:.4f}n {{vdd}}", f"{t + thigh_ns + edge_ns:.4f}n 0"]
        t += tper_ns
    return " ".join(pts)


def _levels(prefix, node, code, nbits):
    return "\n".join(
        f"V{prefix}{b} lv_{prefix}{b} 0 {{{('vdd' if (code >> b) & 1 else '0')}}}\n"
        f"R{prefix}{b} lv_{prefix}{b} {node}{b} 1k" for b in range(nbits))


# CONV comes 40 ns after the last window's close. The logic raises BUSY ~2 counts later
# (S), wakes the array for WAKE counts and releases the ramp at S + 2 + WAKE; a
# bench-released ramp keeps the same times.
CONV_AFTER_NS = 40.0
RELEASE_AFTER_NS = 58.0

# Records of the bench-released conversions of a DC level (offset, power, span): one pulse
# through the line, the converted frame, with every hold node and comparator starting from
# the level itself, as after the frame before in a record of that level (hold_ic). The
# writes are most of a run's time, and each frame before the one converted cost another 40 %.
BENCH_FRAMES = -1
# their solver's largest step: the ramp is a straight line, and a comparator's edge cuts
# the step anyway (16 and 4 ns gave trips 0.04 mV apart, same run)
BENCH_STEP_NS = 16.0


def record_times(clock, frames):
    """RUN's fall (in write-clock pulse `frames`, counted from 0) and the falling edge of
    the last pulse through the line: the synchroniser passes two more falling edges of
    WCLK, so the last pulse is pulse frames + 1. With frames = -1, RUN is low from the
    start and the synchroniser preset one fall after it (sync_stop_ic): pulse 0 alone
    passes, and RUN's fall is None."""
    t_last_fall = 2.0 + (frames + 1) * clock.tper_ns + clock.thigh_ns
    if frames < 0:
        return None, t_last_fall
    t_stop = 2.0 + frames * clock.tper_ns + clock.tper_ns / 4
    return t_stop, t_last_fall


def last_close(clock, t_last_fall):
    """About when the last window of the record closes: stage P, 16 stages and the
    tap's driver after the last WCLK fall."""
    return t_last_fall + 18 * clock.stage_ps * 1e-3


def conv_time(clock, t_last_fall):
    return last_close(clock, t_last_fall) + CONV_AFTER_NS


def release_time(clock, t_last_fall):
    return last_close(clock, t_last_fall) + RELEASE_AFTER_NS + WAKE * CCLK_NS


def busy_rise(t_rel_ns):
    """When the logic raises BUSY for a release at t_rel: WAKE + 2 counts before it."""
    return round(t_rel_ns - (WAKE + 2) * CCLK_NS, 4)


def check_record(name, f, t_last_fall, t_next, clock):
    """The window closings of a run (figures ts<k> and tfirst, s): the first pulse
    through the line is pulse 0, the last frame is the expected one, in cell order,
    and done 5 ns before t_next (CONV or the ramp's release). Returns ts<k> in ns."""
    ts = [f[f"ts{k}"] * 1e9 for k in range(16)]
    first = f["tfirst"] * 1e9
    if not (2.0 + clock.thigh_ns < first < 2.0 + clock.tper_ns + clock.thigh_ns):
        raise MeasureError(f"{name}: the first pulse through the line is not pulse 0 "
                           f"(cell 0 first closed at {first:.2f} ns)")
    if sorted(ts) != ts:
        raise MeasureError(f"{name}: cells do not sample in order: {ts}")
    if not (t_last_fall < ts[0] < t_last_fall + clock.tper_ns):
        raise MeasureError(f"{name}: the last frame is not the one expected "
                           f"(cell 0 sampled at {ts[0]:.2f} ns)")
    if not ts[15] < t_next - 5.0:
        raise MeasureError(f"{name}: cell 15 sampled at {ts[15]:.2f} ns, too near "
                           f"{t_next:.2f} ns")
    return ts


def record_figures():
    return [f"ts{k}" for k in range(16)] + ["tfirst"]


def cclk_source(path, t_end_ns):
    """CCLK as a digital source reading `path`, and that file's text: rising at 2 ns and
    every CCLK_NS after, until t_end. A d_osc would place its edges where the solver's
    steps fall; a file source puts them exactly on the grid."""
    rows = ["0 0s"]
    k = 0
    while 2.0 + k * CCLK_NS < t_end_ns:
        t = 2.0 + k * CCLK_NS
        rows += [f"{t:.4f}e-9 1s", f"{t + CCLK_NS / 2:.4f}e-9 0s"]
        k += 1
    lines = ("acclk [di0] cclk_src\n"
             f'.model cclk_src d_source input_file="{path}"')
    return lines, "\n".join(rows) + "\n"


def pad_gain(header, netlist, workdir, log):
    """The share of the 50 ohm generator's EMF (about VCM) that reaches IN, from an
    operating point of cw_term alone at the corner: 0.5 with the termination at 50 ohm.
    The poly termination moves with the corner (~60 ohm with high poly), and a bench
    that took 0.5 everywhere wrote 0.105 and 0.544 V for 0.125 and 0.525 V (ss_hot)."""
    emf = 2 * 0.6 - VCM
    deck = head("termination divider", header, netlist) + f"""Vg gen 0 {emf}
Rg gen in 50
XT in vcm cw_term
.control
set num_threads=1
op
let pad = v(in)
echo "pad_v = $&pad"
.endc
.end
"""
    f = run_deck("pad_gain", deck, ["pad_v"], workdir, log)
    gain = (f["pad_v"] - VCM) / (emf - VCM)
    if not 0.3 < gain < 0.7:
        raise MeasureError(f"termination divider {gain:.4f}: IN at {f['pad_v']:.4f} V")
    log.write(f"termination divider {gain:.5f} (IN at {f['pad_v']:.5f} V for "
              f"{emf:.3f} V EMF)\n")
    return gain


def logic_lines(m8, code, addr):
    """The logic's pins in a channel deck, from MODE8 on: MODE8 and TRIM levels, ADDR
    (`addr`, its sources), the d_cosim bridges and model, the logic's output drivers into
    the channel, and dword, the read code as a voltage. CCLK, RST_N and CONV come before."""
    din = " ".join(f"di{k}" for k in range(31, -1, -1))
    din_a = " ".join(f"di{k}" for k in range(31, 0, -1))
    dout = " ".join(f"do{k}" for k in range(20, -1, -1))
    return f"""Vmode m8s 0 {{{m8}}}
Rmode m8s mode8 1k
{_levels("t", "trim", code, 8)}
{addr}
ain [addr3 addr2 addr1 addr0 {" ".join(f"comp{k}" for k in range(15, -1, -1))}
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 mode8 conv rst_n] [{din_a}] bridge_in
.model bridge_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=50p fall_delay=50p
actrl [{din}] [{dout}] cw_ctrl_logic
.model cw_ctrl_logic d_cosim simulation="ivlng" delay=300p sim_args=["{os.path.abspath(VVP)}"]
aout [{dout}] [d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 busy qt7 qt6 qt5 qt4 qt3 qt2 qt1 qt0 qm8 qrr] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=100p t_fall=100p
* the logic's output drivers (~1 kohm, a small standard cell) into the channel's pins. In the
* operating point the bridges show the logic's outputs low (ramp released) until its reset
* values arrive 300 ps in, so the ramp capacitor starts from its reset level (.ic) rather
* than from wherever a released ramp settles in DC.
.ic v(xch.rampc)=0.1
Rrr qrr ramp_rst 1k
Rm8 qm8 mode8_q 1k
""" + "\n".join(f"Rq{b} qt{b} trim_q{b} 1k" for b in range(8)) + """
Rbusy busy busy_c 1k
Bdw dword 0 V = u(v(d0)-{vdd/2}) + 2*u(v(d1)-{vdd/2}) + 4*u(v(d2)-{vdd/2}) + 8*u(v(d3)-{vdd/2})
+ + 16*u(v(d4)-{vdd/2}) + 32*u(v(d5)-{vdd/2}) + 64*u(v(d6)-{vdd/2}) + 128*u(v(d7)-{vdd/2})
+ + 256*u(v(d8)-{vdd/2}) + 512*u(v(d9)-{vdd/2})
"""


def channel_deck(title, header, netlist, *, clock, t_stop_ns, vin_pwl, code, mode8,
                 t_conv_ns, counts, control="logic", hold_at_ns=None, tstep_ns=1.0,
                 power=False, gain=0.5, hold_ic=None, counts_run=None, reltol=None, read=True):
    """The whole channel.

    vin_pwl: list of (t_ns, V at IN) points; the 50 ohm generator's EMF is
    VCM + (V - VCM) / gain (gain from pad_gain) so that IN takes V. WCLK runs from 2 ns at
    `clock`, whole periods until two after RUN's fall at t_stop (the synchroniser
    lets one more pulse through). Prints ts<k>, the last falling edge of each window
    (s), and vin_end, the input at the end.
    control = "logic": the logic in d_cosim: CONV rises at t_conv with MODE8 and
      TRIM = code at its inputs; after the conversion ADDR walks 0..15 and each
      code is printed as code<k>. With read False the run ends just past the ramp's
      release (WAKE + 16 counts after CONV) and prints no code.
    control = "bench": no logic; the ramp is released at t_conv for `counts` counts
      from a 1 kohm driver; writes the ramp and comp<k> to TITLE_trips.txt (wrdata) and
      prints ramp_start_v / ramp_end_v at one count and at the last count; with
      power, also vdd_iavg, the mean VDD current over the counts (A, negative).
    t_stop_ns None: one pulse (record_times with frames = -1).
    counts_run (control="bench"): the run ends that many counts after the release, short
      of the last count, and prints no ramp_end_v.
    hold_ic: where given, every hold node starts at that level (V).
    reltol: where given, the solver's relative tolerance (default 1e-3).
    hold_at_ns: where given, the held samples at that time (or "release": as ramp_rst
      falls) are printed as hold<k>.
    tstep_ns caps the solver's step. Returns the deck's text and the data files it
    reads (name -> text)."""
    vd = vdd()
    files = {}
    # times to 0.1 ps, so that the deck reads plainly
    t_conv_ns = round(t_conv_ns, 4)
    if t_stop_ns is None:
        clock_until = 2.0 + clock.tper_ns / 2
        run_src = "Vrun runs 0 0"
        sync_ic = sync_stop_ic("xch.xvcdl.xsync", vd)
        sync_note = "preset one WCLK fall after RUN fell, so that pulse 0 alone enters the line"
    else:
        t_stop_ns = round(t_stop_ns, 4)
        clock_until = t_stop_ns + 2 * clock.tper_ns
        run_src = f"Vrun runs 0 pwl(0 {{vdd}} {t_stop_ns}n {{vdd}} {t_stop_ns + 0.1}n 0)"
        sync_ic = sync_run_ic("xch.xvcdl.xsync", vd)
        sync_note = "preset to its run state, so that the record starts with pulse 0"
    if hold_ic is not None:
        sync_ic += ("\n* every hold node at the level, as left by the frame before\n.ic "
                    + " ".join(f"v(xch.xarr.hold{k})={hold_ic:.6f}" for k in range(16)))
    if hold_at_ns not in (None, "release"):
        hold_at_ns = round(hold_at_ns, 4)
    emf = " ".join(f"{t}n {VCM + (v - VCM) / gain:.6f}" for t, v in vin_pwl)
    m8 = "vdd" if mode8 else "0"
    comps = bus("comp")
    if control == "logic":
        # read: ADDR steps every 8 counts (32 ns); the logic's read pipeline shows the
        # addressed code 5 counts after ADDR settles, so D is read 27 ns into each step
        t_rd = t_conv_ns + (counts + WAKE + 12) * CCLK_NS + 2.0
        t_end = t_rd + 16 * 32 if read else t_conv_ns + (WAKE + 16) * CCLK_NS
        addr = "\n".join(
            f"Va{b} as{b} 0 pulse(0 {{vdd}} {t_rd + 32 * (1 << b)}n 100p 100p "
            f"{32 * (1 << b) - 0.1}n {64 * (1 << b)}n)\nRa{b} as{b} addr{b} 1k"
            for b in range(4))
        clock_file = f"{title.replace(' ', '_')}_cclk.txt"
        clock_lines, files[clock_file] = cclk_source(clock_file, t_end)
        drive = f"""
* ---- the logic in d_cosim. CCLK (250 MHz) goes to the logic alone, so it is a digital
* source and not an analog one: no analog block sees it, and the solver does not step
* through 500 clock edges a microsecond.
{clock_lines}
* bench levels into the logic: 1 kohm, 100 ps edges
Vrstn rstns 0 pwl(0 0 20n 0 20.1n {{vdd}})
Rrstn rstns rst_n 1k
Vconv convs 0 pwl(0 0 {t_conv_ns}n 0 {t_conv_ns + 0.1}n {{vdd}} {t_conv_ns + 40}n {{vdd}} {t_conv_ns + 40.1}n 0)
Rconv convs conv 1k
{logic_lines(m8, code, addr)}"""
        meas = "\n".join(f"meas tran code{a} find v(dword) at={t_rd + 32 * a + 27}n"
                         for a in range(16) if read)
        meas += f"\necho \"{CCLK_HISTORY}\"\neprint di0"
        saves = "dword"
    elif control == "bench":
        t_rel = t_conv_ns
        t_busy = busy_rise(t_rel)
        t_last = t_rel + counts * CCLK_NS
        t_end = t_last + 5
        if counts_run is not None and counts_run < counts:
            t_end = t_rel + counts_run * CCLK_NS
        drive = f"""
* ---- no logic: busy and the ramp's release from 1 kohm drivers at the logic's times (busy
* high WAKE + 2 counts before the release, low again after {counts} counts)
Vrr rrs 0 pwl(0 {{vdd}} {t_rel}n {{vdd}} {t_rel + 0.1}n 0 {t_last}n 0 {t_last + 0.1}n {{vdd}})
Rrr rrs ramp_rst 1k
Vbusy busys 0 pwl(0 0 {t_busy}n 0 {t_busy + 0.1}n {{vdd}} {t_last}n {{vdd}} {t_last + 0.1}n 0)
Rbusy busys busy_c 1k
Vmode m8s 0 {{{m8}}}
Rmode m8s mode8_q 1k
{_levels("q", "trim_q", code, 8)}
""" + "\n".join(f"Cl{k} comp{k} 0 10f" for k in range(16))
        # the ramp and the comparator outputs go to a file; the bench script finds each
        # comparator's first rise (a meas that finds none would stop the run)
        meas = f"""wrdata {title.replace(" ", "_")}_trips.txt v(xch.ramp_a) {" ".join(f"v(comp{k})" for k in range(16))}
meas tran ramp_start_v find v(xch.ramp_a) at={t_rel + CCLK_NS}n"""
        if t_end > t_last:
            meas += f"\nmeas tran ramp_end_v find v(xch.ramp_a) at={t_last}n"
        saves = "xch.ramp_a " + comps
        if power:
            meas += (f"\nmeas tran ivdd avg i(vdd) from={t_rel}n to={t_last}n"
                     f'\necho "vdd_iavg = $&ivdd"')
            saves += " vdd#branch"
    else:
        raise MeasureError(f"unknown control {control!r}")
    meas_ts = "\n".join(f"meas tran ts{k} when v(xch.win{k})={vd / 2} fall=LAST" for k in range(16))
    meas_ts += f"\nmeas tran tfirst when v(xch.win0)={vd / 2} fall=1"
    saves += " " + " ".join(f"xch.win{k}" for k in range(16)) + " in"
    if hold_at_ns is not None:
        at = (f"when v(ramp_rst)={vd / 2} fall=LAST" if hold_at_ns == "release"
              else f"at={hold_at_ns}n")
        meas += "\n" + "\n".join(
            f"meas tran hold{k} find v(xch.xarr.hold{k}) {at}" for k in range(16))
        if hold_at_ns == "release":
            saves += " ramp_rst"
        saves += " " + " ".join(f"xch.xarr.hold{k}" for k in range(16))
    deck = head(title, header, netlist) + f"""
* With the default truncation-error tolerance (trtol=7) the held samples scatter: 0.325 V
* written at tt came back as 313-325 mV in the 16 holds. trtol=1 holds them within 10 uV of
* a run with the logic in d_cosim, whose events cut the step as often (offset bench's
* 0.325 V run at tt, schematic).
.options trtol=1{"" if reltol is None else f" reltol={reltol:g}"}
* ---- input: 50 ohm generator
Vg gen 0 pwl({emf})
Rg gen in 50
* ---- delay-line control, write clock and run
Vct vcts 0 {clock.vctrl:.6f}
Rct vcts vctrl 1k
* WCLK at {clock.stage_ps:.2f} ps a stage: T {clock.tper_ns:.4f} ns, high {clock.thigh_ns:.4f} ns.
* Whole periods from 2 ns until the synchroniser has shut the gate, then held low: a clock
* left running would only toggle the stopped line's input stage, and slow the simulation.
Vw wcs 0 pwl({_clock_pwl(clock.tper_ns, clock.thigh_ns, clock_until)})
Rw wcs wclk 50
{run_src}
Rrun runs run 50
XCH in vcm vclr vctrl wclk run ramp_rst busy_c mode8_q trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ trim_q6 trim_q7 {comps} vdd 0 cw_channel
* synchroniser {sync_note}
{sync_ic}
{drive}
.control
set num_threads=1
save {saves}
tran {tstep_ns}n {t_end}n
{meas_ts}
meas tran vin_end find v(in) at={t_end - 1}n
{meas}
.endc
.end
"""
    return deck, files


# where a corner's trim search starts: the code that it picked in CI's runs at that corner
# (8-bit: capture and span; 10-bit: the model bench's ramp and power), so that the code and
# its neighbour settle it in two runs; 80 where the corner is not listed
TRIM_FIRST = {True: {"tt": 74, "ss_cold": 184, "ss_hot": 120, "ff_hot": 22},
              False: {"tt": 73, "ss_cold": 178, "ss_hot": 117, "ff_hot": 21}}


def trim_first(mode8):
    return TRIM_FIRST[mode8].get(os.environ.get("SIGNOFF_CORNER", ""), 80)


def trim_search(header, netlist, workdir, log, mode8, first=None):
    """The trim search (cwmeas.pick_trim) on the ramp in 8-bit or 10-bit mode."""
    if first is None:
        first = trim_first(mode8)
    counts = 256 if mode8 else 1024
    tag = "trim8" if mode8 else "trim10"
    t_rel = 50.0 + (WAKE + 2) * CCLK_NS

    def run(code):
        deck = ramp_deck(f"{tag} search, code {code}", header, netlist, code, mode8, t_rel,
                         counts)
        f = run_deck(f"{tag}_{code:03d}", deck, ["ramp_start_v", "ramp_end_v"], workdir, log)
        log.write(f"{tag} {code}: start {f['ramp_start_v']:.5f} V, end {f['ramp_end_v']:.5f} V\n")
        return f["ramp_start_v"], f["ramp_end_v"]

    code, start, end, tried = m.pick_trim(run, first=first)
    log.write(f"{tag}: code {code} after {len(tried)} runs\n")
    return code, start, end


def counts_past(level, ramp_start_v, ramp_end_v, counts, past_v=0.05):
    """Counts after the release at which the trimmed ramp has passed `level` by past_v:
    where a run of a DC level can end once every cell has fired."""
    per_count = (ramp_end_v - ramp_start_v) / (counts - 1)
    if not per_count > 0:
        raise MeasureError(f"ramp from {ramp_start_v} to {ramp_end_v} V does not rise")
    return min(counts, 2 + math.ceil((level + past_v - ramp_start_v) / per_count))


def bench_trips(name, workdir, t_rel_ns, counts, ramp_start_v, ramp_end_v, log):
    """Ramp at each comparator's first rise in a control="bench" run's record, and each
    cell's state ("fired", "high" already at release, "never" within the counts, or
    within the run where it ends early). A cell that reads 0 (already high) gets a trip
    1 mV below the ramp's start, one that never fires 1 mV past ramp_end_v (None: the
    ramp at the run's end, where it ends early), so that its margin is negative. The ramp can dip
    just after its release, so the ramp at release is no such bound."""
    path = os.path.join(workdir, f"{name}_trips.txt")
    if not os.path.isfile(path):
        raise MeasureError(f"{name}: no waveform file")
    try:
        rows = [[float(x) for x in line.split()] for line in open(path) if line.strip()]
    except ValueError:
        raise MeasureError(f"{name}: garbled waveform file")
    cols = list(zip(*rows))
    if len(cols) != 34:
        raise MeasureError(f"{name}: {len(cols)} columns in the waveform file, 34 expected")
    t, ramp = cols[0], cols[1]
    if ramp_end_v is None:
        ramp_end_v = ramp[-1]
    t_rel = t_rel_ns * 1e-9
    t_last = (t_rel_ns + counts * CCLK_NS) * 1e-9
    trips, states = [], []
    for k in range(16):
        tr = m.first_rise(t, cols[3 + 2 * k], vdd() / 2, t_rel)
        if tr is None or tr > t_last:
            trips.append(ramp_end_v + 1e-3)
            states.append("never")
        elif tr == t_rel:
            trips.append(ramp_start_v - 1e-3)
            states.append("high")
        else:
            trips.append(m.value_at(t, ramp, tr))
            states.append("fired")
    odd = {k: s for k, s in enumerate(states) if s != "fired"}
    note = f", not fired: {odd}" if odd else ""
    log.write(f"{name}: trips {[round(v, 5) for v in trips]}{note}\n")
    return trips, states
