"""crowd: the ramp line's move when fifteen comparators fire together, as a signoff command
bench.

At signoff's corner, at the corner's 10-bit trim code (chandeck.TRIM_FIRST): the bias, its
copy, the ramp and its buffer driving the array, every hold set at the start. In one run
cells 0 to 14 hold CROWD and cell 15 sits above the ramp, in the other every cell sits above
the ramp. Prints crowd_lsb, the largest move of the ramp line at the array against the
quiet run from the crowd's first edge until SETTLE_NS after it, less the lines' difference
just before it, in 10-bit LSB.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import chandeck as cd  # noqa: E402
import cwmeas as m  # noqa: E402

CROWD = 0.20
ABOVE = 0.60
CROWD_CELLS = 15
COUNTS = 1024
LSB10 = m.SPAN_V / COUNTS
BUSY_NS = 20.0
BASE_NS = (-40.0, -10.0)
SETTLE_NS = 300.0


def deck(title, header, netlist, code, holds, t_rel, t_end, data):
    t_busy = cd.busy_rise(t_rel)
    ics = " ".join(f"v(xarr.hold{k})={v:.4f}" for k, v in enumerate(holds))
    return cd.head(title, header, netlist) + f"""
* the crowd's kick is a fraction of a millivolt on the ramp
.options reltol=1e-4 trtol=1

* the input line at VCM, every window shut and every clear off
Vin ins 0 {cd.VCM}
Rin ins in_a 25
Vwoff woff 0 0
Vwon won 0 {{vdd}}
Vclr0 clr 0 0

Vbz bzs 0 pwl(0 0 {t_busy}n 0 {t_busy + 0.1}n {{vdd}})
Rbz bzs busy 1k
Vrr rrs 0 pwl(0 {{vdd}} {t_rel}n {{vdd}} {t_rel + 0.1}n 0)
Rrr rrs ramp_rst 1k
Vm8 m8s 0 0
Rm8 m8s mode8 1k
{cd._levels("t", "trim", code, 8)}

* bias, ramp and buffer as in the channel; ramp line 20 ohm and 15 fF
XBIAS vbp vbn vbpc vdd 0 cw_bias
XBCOPY vbn vbpa vdd 0 cw_bcopy
XRAMP vbp vbpc vclr ramp_rst mode8 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 rampc vdd 0 cw_ramp
XRBUF rampc ramp vbp busy vdd 0 cw_rampbuf
Rw_ramp ramp ramp_a 20
Cw_ramp ramp 0 15f
XARR in_a vclr ramp_a vbpa busy
+ {" ".join(["woff"] * 16)}
+ {" ".join(["won"] * 16)}
+ {" ".join(["clr"] * 16)}
+ {cd.bus("comp")} vdd 0 cw_array
""" + "\n".join(f"Cl{k} comp{k} 0 10f" for k in range(16)) + f"""
.ic v(rampc)=0.1 {ics}

.control
set num_threads=1
save ramp_a {cd.bus("comp")}
tran 4n {t_end}n
wrdata {data} v(ramp_a) {" ".join(f"v(comp{k})" for k in range(16))}
.endc
.end
"""


def read_lines(path):
    t, columns = cd.read_wave(path, 17)
    return t, columns[0], columns[1:]


def crowd_move(t, line, t_quiet, line_quiet, t_fire, settle_s=SETTLE_NS * 1e-9):
    """Largest |line - line_quiet| from t_fire until settle_s after it, less their mean
    difference over BASE_NS before t_fire (V)."""
    moved = np.asarray(line) - np.interp(t, t_quiet, line_quiet)
    base = (t >= t_fire + BASE_NS[0] * 1e-9) & (t <= t_fire + BASE_NS[1] * 1e-9)
    look = (t >= t_fire) & (t <= t_fire + settle_s)
    if base.sum() < 3 or look.sum() < 10 or t[-1] < t_fire + settle_s:
        raise m.MeasureError(f"too few points around the crowd's edge at {t_fire * 1e9:.1f} ns")
    return float(np.max(np.abs(moved[look] - moved[base].mean())))


def main():
    header, netlist, workdir = cd.env_paths()
    log = open(os.path.join(workdir, "crowd.log"), "w", buffering=1)
    code = cd.trim_first(False)
    t_rel = round(BUSY_NS + (cd.WAKE + 2) * cd.CCLK_NS, 4)
    # the crowd fires about (CROWD - 0.1 V) / LSB counts after the release
    t_end = round(t_rel + ((CROWD - 0.1) / LSB10 * 1.3) * cd.CCLK_NS + SETTLE_NS + 50.0, 4)
    crowd = [CROWD] * CROWD_CELLS + [ABOVE] * (16 - CROWD_CELLS)
    cd.run_deck("crowd", deck("crowd fires", header, netlist, code, crowd, t_rel, t_end,
                              "crowd_lines.txt"), [], workdir, log)
    cd.run_deck("quiet", deck("no cell fires", header, netlist, code, [ABOVE] * 16, t_rel,
                              t_end, "quiet_lines.txt"), [], workdir, log)
    t, line, comps = read_lines(os.path.join(workdir, "crowd_lines.txt"))
    t_q, line_q, comps_q = read_lines(os.path.join(workdir, "quiet_lines.txt"))
    vd = cd.vdd()
    if any(c[t_q >= t_rel * 1e-9].max() > vd / 2 for c in comps_q):
        raise m.MeasureError(f"a cell held at {ABOVE} V fired")
    if comps[15][t >= t_rel * 1e-9].max() > vd / 2:
        raise m.MeasureError(f"cell 15, held at {ABOVE} V, fired")
    fires = [m.first_rise(t, comps[k], vd / 2, t_rel * 1e-9) for k in range(CROWD_CELLS)]
    if any(f is None or f <= t_rel * 1e-9 for f in fires):
        raise m.MeasureError(f"not every cell of the crowd fired within the ramp: {fires}")
    t_fire = min(fires)
    move = crowd_move(t, line, t_q, line_q, t_fire)
    at_fire = m.value_at(t, line, t_fire)
    log.write(f"code {code}: crowd fired from {t_fire * 1e9:.2f} to {max(fires) * 1e9:.2f} ns "
              f"with the ramp at {at_fire * 1e3:.2f} mV; the line moved {move * 1e3:.4f} mV\n")
    print(f"trim10_code = {code}")
    print(f"crowd_ramp_mv = {at_fire * 1e3:.3f}")
    print(f"crowd_spread_ns = {(max(fires) - t_fire) * 1e9:.3f}")
    print(f"crowd_mv = {move * 1e3:.4f}")
    print(f"crowd_lsb = {move / LSB10:.4f}")


if __name__ == "__main__":
    try:
        main()
    except m.MeasureError as exc:
        print(f"crowd: {exc}", file=sys.stderr)
        sys.exit(1)
