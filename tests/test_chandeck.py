"""CCLK as the logic sees it: a d_cosim module that prints its clock input's rising
edges, clocked by channel_deck's own CCLK source, with coarse solver steps."""
import bisect
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import chandeck as cd  # noqa: E402

ECHO = """`timescale 1ps/1ps
module cclk_echo (input wire [0:0] din, output wire [0:0] dout);
    assign dout = din;
    always @(posedge din[0]) $display("CCLK rise seen at %0t ps", $time);
endmodule
"""


def test_cclk_history_on_the_grid_and_seen_no_later(tmp_path):
    for tool in ("iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on this machine"
    (tmp_path / "cclk_echo.sv").write_text(ECHO)
    vvp = tmp_path / "cclk_echo.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "cclk_echo", "-o", str(vvp),
                    str(tmp_path / "cclk_echo.sv")], check=True)
    lines, clock_file = cd.cclk_source("cclk.txt", 400.0)
    (tmp_path / "cclk.txt").write_text(clock_file)
    # a slow RC on the logic's output keeps the solver's steps near 1 ns, as in a
    # conversion
    deck = tmp_path / "cclk.sp"
    deck.write_text(f"""CCLK as the logic sees it
{lines}
actrl [di0] [do0] cclk_echo
.model cclk_echo d_cosim simulation="ivlng" delay=300p sim_args=["{vvp}"]
aout [do0] [q] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.8 t_rise=100p t_fall=100p
Rq q qc 1k
Cq qc 0 1p
.control
set num_threads=1
tran 1n 400n
wrdata cclk_times.txt v(qc)
echo "{cd.CCLK_HISTORY}"
eprint di0
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    rises = cd.cclk_rises(run.stdout)
    assert len(rises) == 100
    for n, e in enumerate(rises):
        assert abs(e - (2.0 + n * cd.CCLK_NS) * 1e-9) < 1e-15

    # the logic takes each rise at the solver's last accepted time before it, never later
    times = [float(line.split()[0]) for line in open(tmp_path / "cclk_times.txt") if line.strip()]
    seen = [int(t) * 1e-12 for t in re.findall(r"CCLK rise seen at (\d+) ps", run.stdout)]
    assert len(seen) == len(rises)
    for e, s in zip(rises, seen):
        before = times[bisect.bisect_right(times, e) - 1]
        assert before - 1e-12 <= s <= e + 1e-12


def write_record(path, t_ns, ramp, comps):
    # wrdata's layout: time and value for each vector in turn
    with open(path, "w") as f:
        for i, t in enumerate(t_ns):
            row = [t * 1e-9, ramp[i]]
            for c in comps:
                row += [t * 1e-9, c[i]]
            f.write(" ".join(f"{v:.9e}" for v in row) + "\n")


def test_bench_trips_states_and_margins(tmp_path, monkeypatch):
    import io
    import pytest
    import cwmeas as m
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    t = [100.0 + k for k in range(0, 1100, 10)]           # release at 100 ns, 256 counts
    ramp = [0.1 + (x - 100.0) * 0.45 / 1024 for x in t]
    comps = []
    for k in range(16):
        if k == 0:
            comps.append([1.8] * len(t))                     # already high: reads 0
        elif k == 1:
            comps.append([0.0] * len(t))                     # never fires: full scale
        else:
            rise = 150.0 + 40 * k
            comps.append([1.8 if x >= rise else 0.0 for x in t])
    write_record(tmp_path / "run_trips.txt", t, ramp, comps)
    trips, states = cd.bench_trips("run", str(tmp_path), 100.0, 256, 0.1, 0.55, io.StringIO())
    assert states[0] == "high" and states[1] == "never"
    assert states[2:] == ["fired"] * 14
    assert trips[0] == pytest.approx(0.099) and trips[1] == pytest.approx(0.551)
    # a fired cell: the ramp where its output crosses VDD/2, halfway between two points
    assert trips[2] == pytest.approx(0.1 + 125 * 0.45 / 1024)      # crossing at 225 ns
    assert m.ends_margin_mv(trips[:8], trips[8:], 0.1, 0.55) == pytest.approx(-1.0)

    (tmp_path / "bad_trips.txt").write_text("0 0.1 0 x\n")
    with pytest.raises(m.MeasureError):
        cd.bench_trips("bad", str(tmp_path), 100.0, 256, 0.1, 0.55, io.StringIO())
    (tmp_path / "short_trips.txt").write_text("0 0.1 0 0\n1e-9 0.1 1e-9 0\n")
    with pytest.raises(m.MeasureError):
        cd.bench_trips("short", str(tmp_path), 100.0, 256, 0.1, 0.55, io.StringIO())
    with pytest.raises(m.MeasureError):
        cd.bench_trips("missing", str(tmp_path), 100.0, 256, 0.1, 0.55, io.StringIO())


def test_generator_emf_follows_the_termination_divider(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    clock = cd.Clock(1.0, 500.0)

    def emf(gain):
        deck, _ = cd.channel_deck("emf", "h.spice", "n.spice", clock=clock, t_stop_ns=12.0,
                                  vin_pwl=[(0, 0.525), (100, 0.125)], code=18, mode8=True,
                                  t_conv_ns=600.0, counts=256, control="bench", gain=gain)
        line = next(x for x in deck.splitlines() if x.startswith("Vg gen 0 pwl("))
        return [float(v) for v in line[len("Vg gen 0 pwl("):-1].split()[1::2]]

    # 50 ohm: twice the step about VCM; 60 ohm (divider 0.545): less, never the other way
    assert emf(0.5) == [0.725, -0.075]
    high = emf(60 / 110)
    assert abs(high[0] - (0.325 + 0.2 * 110 / 60)) < 1e-6
    assert abs(high[1] - (0.325 - 0.2 * 110 / 60)) < 1e-6


def _trim_levels(deck, prefix):
    bits = re.findall(rf"^V{prefix}(\d) lv_{prefix}\d 0 {{(vdd|0)}}$", deck, re.M)
    return sum(1 << int(b) for b, level in bits if level == "vdd"), len(bits)


def _width(text, port):
    hi, lo = re.search(rf"wire \[(\d+):(\d+)\] {port}\b", text).groups()
    return int(hi) - int(lo) + 1


def test_trim_is_8_bits_in_every_deck(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    pins = " ".join(f"trim_q{b}" for b in range(8))
    ramp = cd.ramp_deck("ramp", "h.spice", "n.spice", 181, False, 600.0, 1024)
    assert _trim_levels(ramp, "q") == (181, 8)
    assert pins in " ".join(ramp.split("\n+ "))

    clock = cd.Clock(1.0, 500.0)
    decks = {}
    for control, prefix in (("logic", "t"), ("bench", "q")):
        deck, _ = cd.channel_deck("chan", "h.spice", "n.spice", clock=clock, t_stop_ns=100.0,
                                  vin_pwl=[(0, 0.3), (100, 0.3)], code=201, mode8=False,
                                  t_conv_ns=140.0, counts=1024, control=control)
        decks[control] = " ".join(deck.split("\n+ "))
        assert _trim_levels(deck, prefix) == (201, 8)
        assert pins in decks[control]

    # the d_cosim lists against the wrapper's ports: ain and CCLK make din, aout is dout
    cosim = open(os.path.join(os.path.dirname(__file__), "..", "rtl", "cw_ctrl_cosim.sv")).read()
    ain = re.search(r"^ain \[([^\]]*)\]", decks["logic"], re.M).group(1).split()
    aout = re.search(r"^aout \[[^\]]*\] \[([^\]]*)\]", decks["logic"], re.M).group(1).split()
    assert len(ain) + 1 == _width(cosim, "din")
    assert len(aout) == _width(cosim, "dout")
    assert ain[20:28] == [f"trim{b}" for b in range(7, -1, -1)]
    assert aout[11:19] == [f"qt{b}" for b in range(7, -1, -1)]


def _ic_terms(text):
    return dict(re.findall(r"v\(([^)]+)\)=([0-9.]+)", text))


def test_one_pulse_record_with_holds_at_the_level(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    clock = cd.Clock(1.0, 500.0)
    t_stop, t_last_fall = cd.record_times(clock, -1)
    assert t_stop is None and t_last_fall == 2.0 + 4.25
    assert cd.record_times(clock, 0) == (2.0 + 2.0, 2.0 + 8.0 + 4.25)

    # the stop preset is the run preset with the first flop turned over, the second not
    run, stop = _ic_terms(cd.sync_run_ic("s", 1.8)), _ic_terms(cd.sync_stop_ic("s", 1.8))
    assert set(run) == set(stop)
    flipped = {n for n in run if run[n] != stop[n]}
    assert flipped == {f"s.{n}" for n in ("a1", "a2", "a3", "b1", "q1", "b3")}
    assert stop["s.q1"] == "1.8" and stop["s.q2"] == "0"

    deck, _ = cd.channel_deck("one", "h.spice", "n.spice", clock=clock, t_stop_ns=None,
                              vin_pwl=[(0, 0.525), (900, 0.525)], code=72, mode8=True,
                              t_conv_ns=600.0, counts=256, control="bench", hold_ic=0.525,
                              counts_run=100)
    assert re.search(r"^Vrun runs 0 0$", deck, re.M)
    wclk = re.search(r"^Vw wcs 0 pwl\(([^)]*)\)", deck, re.M).group(1).split()
    assert wclk.count("{vdd}") == 2                          # one pulse
    holds = _ic_terms(next(x for x in deck.splitlines() if "xarr.hold0" in x))
    assert holds == {f"xch.xarr.hold{k}": "0.525000" for k in range(16)}
    assert _ic_terms(deck)["xch.xvcdl.xsync.q1"] == "1.8"
    # ended early: 100 counts after the release, and no ramp end
    assert re.search(r"^tran \S+ 1000\.0n$", deck, re.M)
    assert "ramp_end_v" not in deck


def test_counts_past_a_level():
    import pytest
    import cwmeas as m
    # 0.1 to 0.55 V over 256 counts: 0.45/255 V a count; 0.125 V is passed by 50 mV
    # at count ceil(0.075 / (0.45/255)) = 43, plus 2
    assert cd.counts_past(0.125, 0.1, 0.55, 256) == 45
    assert cd.counts_past(0.525, 0.1, 0.55, 256) == 256
    with pytest.raises(m.MeasureError):
        cd.counts_past(0.125, 0.55, 0.1, 256)


def test_bench_trips_of_a_run_that_ends_early(tmp_path, monkeypatch):
    import io
    import pytest
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    t = [100.0 + k for k in range(0, 170, 10)]            # ends 40 counts after release
    ramp = [0.1 + (x - 100.0) * 0.45 / 1024 for x in t]
    comps = [[0.0] * len(t)] + [[1.8 if x >= 200.0 else 0.0 for x in t]] * 15
    write_record(tmp_path / "early_trips.txt", t, ramp, comps)
    trips, states = cd.bench_trips("early", str(tmp_path), 100.0, 40, 0.1, None, io.StringIO())
    assert states[0] == "never" and states[1:] == ["fired"] * 15
    # a cell that has not fired sits 1 mV past the ramp where the run ended
    assert trips[0] == pytest.approx(ramp[-1] + 1e-3)


def test_solver_tolerance_only_where_asked(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    clock = cd.Clock(1.0, 500.0)
    kw = dict(clock=clock, t_stop_ns=4.0, vin_pwl=[(0, 0.125), (90, 0.175)], code=72,
              mode8=True, t_conv_ns=100.0, counts=256, hold_at_ns="release")
    tight, _ = cd.channel_deck("a", "h.spice", "n.spice", reltol=1e-4, **kw)
    plain, _ = cd.channel_deck("b", "h.spice", "n.spice", **kw)
    assert re.search(r"^\.options trtol=1 reltol=0\.0001$", tight, re.M)
    assert re.search(r"^\.options trtol=1$", plain, re.M)
