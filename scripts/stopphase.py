"""stopphase: which frame the line holds as RUN's fall moves across one WCLK period, and
what CONV too soon after RUN's fall does to the held samples (outside CI;
python3 scripts/stopphase.py phase|convdelay)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import chandeck as cd  # noqa: E402
import cwmeas as m  # noqa: E402

LEVEL = 0.325
PHASES = 8
BUSY_AFTER_CONV_NS = 8.0     # the logic raises BUSY 2 to 3 counts after CONV; the earliest
HOLD_AFTER_BUSY_NS = 500.0   # the held samples just before the release (WAKE counts)
# CONV's delay after RUN's fall, against the rule of two WCLK periods and 16 stage delays
CONV_OFFSETS_NS = (-12.0, -8.0, -4.0, 0.0)
REFERENCE_OFFSET_NS = 100.0


def record_deck(title, header, netlist, clock, gain, t_stop, t_end, t_busy=None,
                hold_at=None):
    """The channel records LEVEL until RUN falls at t_stop; busy rises at t_busy if given
    (ramp held in reset). Prints ts<k> (last close of each window) and tfirst, and the
    held samples hold<k> at hold_at if given."""
    vd = cd.vdd()
    emf = cd.VCM + (LEVEL - cd.VCM) / gain
    busy = "0" if t_busy is None else f"pwl(0 0 {t_busy:.4f}n 0 {t_busy + 0.1:.4f}n {{vdd}})"
    meas = [f"meas tran ts{k} when v(xch.win{k})={vd / 2} fall=LAST" for k in range(16)]
    meas.append(f"meas tran tfirst when v(xch.win0)={vd / 2} fall=1")
    saves = " ".join(f"xch.win{k}" for k in range(16))
    if hold_at is not None:
        meas += [f"meas tran hold{k} find v(xch.xarr.hold{k}) at={hold_at:.4f}n"
                 for k in range(16)]
        meas.append(f"meas tran vin find v(in) at={hold_at:.4f}n")
        saves += " in " + " ".join(f"xch.xarr.hold{k}" for k in range(16))
    return cd.head(title, header, netlist) + f"""
.options trtol=1
Vg gen 0 {emf:.6f}
Rg gen in 50
Vct vcts 0 {clock.vctrl:.6f}
Rct vcts vctrl 1k
Vw wcs 0 pwl({cd._clock_pwl(clock.tper_ns, clock.thigh_ns, t_stop + 2 * clock.tper_ns)})
Rw wcs wclk 50
Vrun runs 0 pwl(0 {{vdd}} {t_stop:.4f}n {{vdd}} {t_stop + 0.1:.4f}n 0)
Rrun runs run 50
Vrr rrs 0 {{vdd}}
Rrr rrs ramp_rst 1k
Vbusy busys 0 {busy}
Rbusy busys busy_c 1k
Vmode m8s 0 0
Rmode m8s mode8_q 1k
{cd._levels("q", "trim_q", 128, 8)}
XCH in vcm vclr vctrl wclk run ramp_rst busy_c mode8_q trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ trim_q6 trim_q7 {cd.bus("comp")} vdd 0 cw_channel
""" + "\n".join(f"Cl{k} comp{k} 0 10f" for k in range(16)) + f"""
{cd.sync_run_ic("xch.xvcdl.xsync", vd)}
.control
set num_threads=1
save {saves}
tran 1n {t_end:.4f}n
{chr(10).join(meas)}
.endc
.end
"""


def wclk_fall(clock, pulse):
    """WCLK's falling edge (50 %) of pulse `pulse`, counted from 0 at 2 ns."""
    return 2.0 + pulse * clock.tper_ns + clock.thigh_ns + 0.05


def held_pulse(clock, ts0):
    """The WCLK pulse whose falling edge came last before cell 0's close."""
    return int((ts0 - 2.0 - clock.thigh_ns - 0.05) // clock.tper_ns)


def sweep_phase(header, netlist, workdir, log, clock, gain):
    tper, stage = clock.tper_ns, clock.stage_ps * 1e-3
    rows = []
    for i in range(PHASES):
        # RUN falls across pulse 0's period, off the edges by a sixteenth of it
        t_stop = round(2.0 + tper / 16 + i * tper / PHASES, 4)
        t_end = t_stop + 2 * tper + clock.thigh_ns + 20 * stage + 5.0
        name = f"phase{i}"
        f = cd.run_deck(name, record_deck(f"stop phase {i}", header, netlist, clock, gain,
                                          t_stop, t_end),
                        cd.record_figures(), workdir, log)
        ts = [f[f"ts{k}"] * 1e9 for k in range(16)]
        if sorted(ts) != ts:
            raise m.MeasureError(f"{name}: cells do not sample in order: {ts}")
        first = f["tfirst"] * 1e9
        if not 2.0 < first < 2.0 + tper + clock.thigh_ns:
            raise m.MeasureError(f"{name}: the first pulse through the line is not pulse 0")
        pulse = held_pulse(clock, ts[0])
        fall = wclk_fall(clock, pulse)
        falls_before = sum(1 for p in range(pulse + 1) if wclk_fall(clock, p) > t_stop)
        rows.append({"phase": (t_stop - 2.0) / tper, "t_stop": t_stop, "pulse": pulse,
                     "falls_after_run": falls_before, "fall_after_run_ns": fall - t_stop,
                     "first_close_ns": ts[0] - t_stop, "last_close_ns": ts[15] - t_stop,
                     "close0_after_fall_ns": ts[0] - fall})
        log.write(f"{name}: RUN falls at {t_stop:.3f} ns; held pulse {pulse}, its WCLK fall "
                  f"{fall - t_stop:.3f} ns later; closes {ts[0] - t_stop:.3f} to "
                  f"{ts[15] - t_stop:.3f} ns after RUN's fall\n")
    for r in rows:
        i = rows.index(r)
        print(f"phase{i}_of_period = {r['phase']:.4f}")
        print(f"phase{i}_pulse = {r['pulse']}")
        print(f"phase{i}_wclk_falls = {r['falls_after_run']}")
        print(f"phase{i}_last_close_ns = {r['last_close_ns']:.3f}")
    late = max(rows, key=lambda r: r["last_close_ns"])
    early = min(rows, key=lambda r: r["last_close_ns"])
    print(f"stage_ps = {clock.stage_ps:.2f}")
    print(f"wclk_period_ns = {tper:.4f}")
    print(f"falls_min = {min(r['falls_after_run'] for r in rows)}")
    print(f"falls_max = {max(r['falls_after_run'] for r in rows)}")
    print(f"close0_after_fall_ns = {sum(r['close0_after_fall_ns'] for r in rows) / len(rows):.3f}")
    print(f"last_close_min_ns = {early['last_close_ns']:.3f}")
    print(f"last_close_max_ns = {late['last_close_ns']:.3f}")
    print(f"last_close_max_periods = {late['last_close_ns'] / tper:.3f}")


def sweep_conv(header, netlist, workdir, log, clock, gain):
    tper, stage = clock.tper_ns, clock.stage_ps * 1e-3
    # RUN falls 0.5 ns after pulse 0's WCLK fall: the latest record for its phase
    t_stop = round(wclk_fall(clock, 0) + 0.5, 4)
    rule = 2 * tper + 16 * stage
    runs = {}
    for offset in CONV_OFFSETS_NS + (REFERENCE_OFFSET_NS,):
        t_busy = round(t_stop + rule + offset + BUSY_AFTER_CONV_NS, 4)
        hold_at = t_busy + HOLD_AFTER_BUSY_NS
        name = f"conv_{int(round(offset * 10)):+04d}"
        f = cd.run_deck(name, record_deck(f"CONV at rule {offset:+.1f} ns", header, netlist,
                                          clock, gain, t_stop, hold_at + 1.0, t_busy, hold_at),
                        cd.record_figures() + [f"hold{k}" for k in range(16)] + ["vin"],
                        workdir, log)
        ts = [f[f"ts{k}"] * 1e9 for k in range(16)]
        runs[offset] = {"ts": ts, "hold": [f[f"hold{k}"] for k in range(16)],
                        "open": sum(1 for t in ts if t > t_busy), "t_busy": t_busy}
        log.write(f"{name}: busy at {t_busy:.3f} ns, cell 15 closes at {ts[15]:.3f} ns, "
                  f"{runs[offset]['open']} windows open at busy; holds "
                  f"{[round(h, 5) for h in runs[offset]['hold']]}\n")
    ref = runs[REFERENCE_OFFSET_NS]
    if ref["open"]:
        raise m.MeasureError("the reference run raised busy with a window open")
    print(f"stage_ps = {clock.stage_ps:.2f}")
    print(f"wclk_period_ns = {tper:.4f}")
    print(f"rule_ns = {rule:.3f}")
    print(f"last_close_after_run_ns = {ref['ts'][15] - t_stop:.3f}")
    for i, offset in enumerate(CONV_OFFSETS_NS):
        run = runs[offset]
        err = max(abs(a - b) for a, b in zip(run["hold"], ref["hold"])) * 1e3
        print(f"conv{i}_offset_ns = {offset:.1f}")
        print(f"conv{i}_open_windows = {run['open']}")
        print(f"conv{i}_hold_error_mv = {err:.3f}")
    at_rule = runs[0.0]
    print(f"rule_hold_error_mv = "
          f"{max(abs(a - b) for a, b in zip(at_rule['hold'], ref['hold'])) * 1e3:.3f}")


def main(what):
    header, netlist, workdir = cd.env_paths()
    log = open(os.path.join(workdir, f"{what}.log"), "w", buffering=1)
    clock = cd.product_clock(header, netlist, workdir, log)
    gain = cd.pad_gain(header, netlist, workdir, log)
    if what == "phase":
        sweep_phase(header, netlist, workdir, log, clock, gain)
    else:
        sweep_conv(header, netlist, workdir, log, clock, gain)


if __name__ == "__main__":
    try:
        if len(sys.argv) != 2 or sys.argv[1] not in ("phase", "convdelay"):
            raise m.MeasureError("usage: stopphase.py phase|convdelay")
        main(sys.argv[1])
    except m.MeasureError as exc:
        print(f"stopphase: {exc}", file=sys.stderr)
        sys.exit(1)
