"""rampkick: the ramp line's move where a comparator fires, cw_rampbuf driving the line
into the array (8-bit ramp, the fastest), against a run in which no cell fires."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import chandeck as cd  # noqa: E402
import cwmeas as m  # noqa: E402

# Three cells fire alone, 100 mV apart (about 230 ns at the 8-bit slope), after the other
# thirteen have fired together. The line takes over 100 ns to settle after the cluster.
SINGLES = {1: 0.27, 8: 0.37, 14: 0.47}
CLUSTER = 0.17
ABOVE = 0.60
TRIM_FIRST = 80
CLOSE_FIRST_NS, CLOSE_STEP_NS = 5.0, 4.0
BUSY_NS = 80.0
COUNTS = 256
BASE_NS = (-40.0, -12.0)
LOOK_NS = (-12.0, 60.0)


def ramp_lines(code, t_rel):
    """BUSY, the ramp's release, MODE8 and TRIM, the ramp and its buffer on vbp, and the
    ramp line's wire, as in the channel."""
    return f"""Vbz bzs 0 pwl(0 0 {BUSY_NS}n 0 {BUSY_NS + 0.1}n {{vdd}})
Rbz bzs busy 1k
Vrr rrs 0 pwl(0 {{vdd}} {t_rel}n {{vdd}} {t_rel + 0.1}n 0)
Rrr rrs ramp_rst 1k
Vm8 m8s 0 {{vdd}}
Rm8 m8s mode8 1k
{cd._levels("t", "trim", code, 8)}
XRAMP vbp vbpc vclr ramp_rst mode8 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 rampc vdd 0 cw_ramp
XRBUF rampc ramp vbp busy vdd 0 cw_rampbuf
Rw_ramp ramp ramp_a 20
Cw_ramp ramp 0 15f
.ic v(rampc)=0.1"""


def ramp_deck(header, netlist, code, t_rel, t_end):
    """The ramp and its buffer alone, the line loaded by its wire: the ramp at one count
    and at the last count."""
    return cd.head("ramp alone", header, netlist) + f"""
XBIAS vbp vbn vbpc vdd 0 cw_bias
{ramp_lines(code, t_rel)}
.control
set num_threads=1
save ramp_a
tran 4n {t_end}n
meas tran ramp_start_v find v(ramp_a) at={t_rel + cd.CCLK_NS}n
meas tran ramp_end_v find v(ramp_a) at={t_rel + COUNTS * cd.CCLK_NS}n
.endc
.end
"""


def pick_code(header, netlist, workdir, log, t_rel, t_end):
    """The code whose ramp ends nearest 0.55 V from below, from one run at TRIM_FIRST: the
    ramp current is Iu (16 + code/4)."""
    f = cd.run_deck("ramp_alone", ramp_deck(header, netlist, TRIM_FIRST, t_rel, t_end),
                    ["ramp_start_v", "ramp_end_v"], workdir, log)
    span = f["ramp_end_v"] - f["ramp_start_v"]
    if span <= 0.05:
        raise m.MeasureError(f"the ramp alone moved {span * 1e3:.1f} mV")
    units = (m.RAMP_END_MAX_V - f["ramp_start_v"]) / span * (16 + TRIM_FIRST / 4)
    code = max(0, min(255, int((units - 16) * 4)))
    log.write(f"ramp alone at code {TRIM_FIRST}: {f['ramp_start_v']:.4f} to "
              f"{f['ramp_end_v']:.4f} V; code {code}\n")
    return code


def deck(title, header, netlist, gain, t_rel, t_end, code, lv, data):
    close = [CLOSE_FIRST_NS + CLOSE_STEP_NS * k for k in range(16)]
    pts = []
    for k, v in enumerate(lv):
        emf = cd.VCM + (v - cd.VCM) / gain
        start = 0.0 if k == 0 else close[k - 1] + 1.0
        pts += [f"{start:.3f}n {emf:.6f}", f"{close[k] + 0.5:.3f}n {emf:.6f}"]
    windows = "\n".join(
        f"Vw{k} vw{k} 0 pwl(0 {{vdd}} {close[k]:.3f}n {{vdd}} {close[k] + 0.05:.3f}n 0)\n"
        f"Rw{k} vw{k} win{k} 100\n"
        f"Vb{k} vb{k} 0 pwl(0 0 {close[k]:.3f}n 0 {close[k] + 0.05:.3f}n {{vdd}})\n"
        f"Rb{k} vb{k} winb{k} 100" for k in range(16))
    cols = "v(ramp_a) " + " ".join(f"v(comp{k})" for k in range(16))
    return cd.head(title, header, netlist) + f"""
* tight tolerances: the kick is a fraction of a millivolt on a 0.45 V ramp
.options reltol=1e-5 abstol=1e-12 vntol=1e-7 trtol=1

* input through 50 ohm into the termination and the line; each cell closes on its own level
Vg gen 0 pwl({" ".join(pts)})
Rg gen in 50
XTERM in vcm cw_term
Rw_in in in_a 2
Cw_in in_a 0 20f

* windows close 4 ns apart through 100 ohm tap drivers; clears off
{windows}
Vclr0 clr 0 0

* bias, ramp and buffer as in the channel; ramp line 20 ohm and 15 fF
XBIAS vbp vbn vbpc vdd 0 cw_bias
XBCOPY vbn vbpa vdd 0 cw_bcopy
{ramp_lines(code, t_rel)}

XARR in_a vclr ramp_a vbpa busy
+ {cd.bus("win")}
+ {cd.bus("winb")}
+ {" ".join(["clr"] * 16)}
+ {cd.bus("comp")} vdd 0 cw_array
""" + "\n".join(f"Cl{k} comp{k} 0 10f" for k in range(16)) + f"""

.control
set num_threads=1
save ramp_a {cd.bus("comp")}
tran 0.5n {t_end}n
wrdata {data} {cols}
.endc
.end
"""


def read_lines(path):
    if not os.path.isfile(path):
        raise m.MeasureError("no waveform file")
    try:
        data = np.loadtxt(path)
    except ValueError:
        raise m.MeasureError("garbled waveform file")
    if data.ndim != 2 or data.shape[1] != 34:
        raise m.MeasureError(f"waveform file has shape {data.shape}, 34 columns expected")
    return data[:, 0], data[:, 1], [data[:, 3 + 2 * k] for k in range(16)]


def kick(t, line, t_fire):
    """Largest move of line around t_fire from the straight line fitted just before (V)."""
    base = (t >= t_fire + BASE_NS[0] * 1e-9) & (t <= t_fire + BASE_NS[1] * 1e-9)
    look = (t >= t_fire + LOOK_NS[0] * 1e-9) & (t <= t_fire + LOOK_NS[1] * 1e-9)
    if base.sum() < 10 or look.sum() < 10:
        raise m.MeasureError(f"too few points around {t_fire * 1e9:.1f} ns")
    slope, offset = np.polyfit(t[base] - t_fire, line[base], 1)
    return float(np.max(np.abs(line[look] - (offset + slope * (t[look] - t_fire)))))


def main():
    header, netlist, workdir = cd.env_paths()
    log = open(os.path.join(workdir, "rampkick.log"), "w", buffering=1)
    gain = cd.pad_gain(header, netlist, workdir, log)
    t_rel = BUSY_NS + cd.WAKE * cd.CCLK_NS
    t_end = t_rel + COUNTS * cd.CCLK_NS + 5.0
    code = pick_code(header, netlist, workdir, log, t_rel, t_end)
    firing = [SINGLES.get(k, CLUSTER) for k in range(16)]
    cd.run_deck("kick", deck("ramp kick", header, netlist, gain, t_rel, t_end, code, firing,
                             "kick_lines.txt"), [], workdir, log)
    cd.run_deck("still", deck("ramp still", header, netlist, gain, t_rel, t_end, code,
                              [ABOVE] * 16, "still_lines.txt"), [], workdir, log)
    t, ramp, comps = read_lines(os.path.join(workdir, "kick_lines.txt"))
    t_still, ramp_still, comps_still = read_lines(os.path.join(workdir, "still_lines.txt"))
    vd = cd.vdd()
    if any(c[t_still >= t_rel * 1e-9].max() > vd / 2 for c in comps_still):
        raise m.MeasureError(f"a cell held at {ABOVE} V fired")
    fires = []
    for k in range(16):
        tf = m.first_rise(t, comps[k], vd / 2, t_rel * 1e-9)
        if tf is None or tf <= t_rel * 1e-9:
            raise m.MeasureError(f"cell {k} did not fire within the ramp")
        fires.append(tf)
    log.write("fires (ns): " + " ".join(f"{x * 1e9:.2f}" for x in fires) + "\n")

    moved = ramp - np.interp(t, t_still, ramp_still)
    singles = {k: kick(t, moved, fires[k]) for k in SINGLES}
    cluster_cells = [k for k in range(16) if k not in SINGLES]
    cluster_at = min(fires[k] for k in cluster_cells)
    cluster = kick(t, moved, cluster_at)
    # the same measure halfway between the last two single firings: the floor
    last = sorted(fires[k] for k in SINGLES)[-2:]
    quiet = kick(t, moved, sum(last) / 2)
    for k, v in singles.items():
        log.write(f"cell {k} at {SINGLES[k]:.3f} V: fired at {fires[k] * 1e9:.2f} ns, "
                  f"line moved {v * 1e3:.4f} mV\n")
    log.write(f"cluster of {len(cluster_cells)} at {CLUSTER:.3f} V: {cluster * 1e3:.4f} mV\n")
    first, top = min(SINGLES, key=SINGLES.get), max(SINGLES, key=SINGLES.get)
    slope = ((m.value_at(t, ramp, fires[top]) - m.value_at(t, ramp, fires[first]))
             / (fires[top] - fires[first]))
    print(f"trim8_code = {code}")
    print(f"ramp_slope_mv_per_ns = {slope * 1e-6:.4f}")
    print(f"quiet_mv = {quiet * 1e3:.4f}")
    print(f"cluster_kick_mv = {cluster * 1e3:.4f}")
    print(f"kick_mv = {max(singles.values()) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except m.MeasureError as exc:
        print(f"rampkick: {exc}", file=sys.stderr)
        sys.exit(1)
