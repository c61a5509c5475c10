"""Short tests of the measurement code: known answers, unequal values in both
orders where a worst is picked, and missing or garbled input that must fail."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import cwmeas as m  # noqa: E402


def test_read_figures_known_and_last_wins():
    text = "junk\nramp_end_mv = 549.5\nother = 3\nramp_end_mv = 551.0\n"
    assert m.read_figures(text, ["ramp_end_mv"]) == {"ramp_end_mv": 551.0}


def test_read_figures_missing_and_garbled_fail():
    with pytest.raises(m.MeasureError):
        m.read_figures("x = 1\n", ["y"])
    with pytest.raises(m.MeasureError):
        m.read_figures("y = abc\n", ["y"])
    with pytest.raises(m.MeasureError):
        m.read_figures("y = nan\n", ["y"])


def linear_ramp(gain, start=0.1):
    # end = start + gain * (64 + code): linear in the leg current, in quarter units
    return lambda code: (start, start + gain * (64 + code))


def counted(run):
    calls = []

    def wrapped(x):
        calls.append(x)
        return run(x)
    return wrapped, calls


def test_pick_trim_known_answer_from_either_side():
    # end(code) = 0.1 + 2.375 mV (64 + c): 0.55 V lies at c = 125.5, so 125 (0.5489 V)
    for first in (5, 80, 125, 126, 240):
        run, calls = counted(linear_ramp(0.002375))
        code, start, end, tried = m.pick_trim(run, first=first)
        assert code == 125
        assert math.isclose(end, 0.1 + 0.002375 * 189)
        assert tried[126][1] > m.RAMP_END_MAX_V         # the neighbour above was run
        assert len(calls) <= 3 and len(set(calls)) == len(calls)


def test_pick_trim_end_on_the_aim_is_taken():
    ends = lambda c: (0.1, 0.55 + (c - 117) * 0.0025)   # exactly 0.55 V at code 117
    for first in (0, 117, 180):
        assert m.pick_trim(ends, first=first)[0] == 117
    # 0.1 mV past it: the code below
    assert m.pick_trim(lambda c: (0.1, 0.5501 + (c - 117) * 0.002), first=117)[0] == 116


def test_pick_trim_bent_line_settles():
    # end bends away from a line (finite output resistance): still bounded and right
    bent = lambda c: (0.1, 0.1 + 0.002375 * (64 + c) - 1.25e-6 * c * c)
    code, _, end, tried = m.pick_trim(bent, first=40)
    assert end <= 0.55 and bent(code + 1)[1] > 0.55
    assert len(tried) <= 5


def test_pick_trim_step_at_a_leg_boundary():
    # 5 mV steps and one of 12 mV where the 8 Iu leg takes over from the smaller ones
    # (code 96), as the legs give at ff_hot: the search still lands
    ends = lambda c: (0.1, 0.5 + 0.005 * (c - 88) + (0.007 if c >= 96 else 0.0))
    code, _, end, tried = m.pick_trim(ends)
    assert code == 96 and 0.54 <= end <= 0.55
    assert len(tried) <= 5


def test_pick_trim_top_code_and_factor_two():
    code, _, end, _ = m.pick_trim(linear_ramp(0.001725))   # 0.1 + 260 x 1.725 mV = 0.5485 V
    assert code == 196
    # a slow ramp whose top code still ends in 0.54-0.55 V
    code, _, end, _ = m.pick_trim(linear_ramp(0.0014))
    assert code == 255 and 0.54 <= end <= 0.55
    # twice the current: code 29 (0.1 + 93 x 4.8 mV = 0.5464 V) against 125
    assert m.pick_trim(linear_ramp(0.0048))[0] == 29


def test_pick_trim_fails_with_figures():
    with pytest.raises(m.MeasureError, match="too coarse"):
        m.pick_trim(lambda c: (0.1, 0.532 + 0.024 * (c - 100)), first=100)   # 0.532 or 0.556 V
    with pytest.raises(m.MeasureError):
        m.pick_trim(lambda c: (0.1, 0.6 - 0.001 * c))    # falling
    with pytest.raises(m.MeasureError):
        m.pick_trim(linear_ramp(0.001))                  # can't reach 0.54 V at code 255
    with pytest.raises(m.MeasureError):
        m.pick_trim(linear_ramp(0.0075))                 # past 0.55 V at code 0
    with pytest.raises(m.MeasureError, match="start"):
        m.pick_trim(lambda c: (0.2, 0.1 + 0.002375 * (64 + c)))
    with pytest.raises(m.MeasureError):
        m.pick_trim(lambda c: (0.1, float("nan")))
    with pytest.raises(m.MeasureError):
        m.pick_trim(lambda c: (0.1, "0.5"))


def stage_rate_line(v):
    # delay of a line whose stage current is linear in VCTRL above 0.58 V
    return 1e3 / (5.6 * (v - 0.58))


def test_find_vctrl_linear_rate():
    run, calls = counted(stage_rate_line)
    v, d, tried = m.find_vctrl(run)
    assert abs(d - 500) <= 5
    assert math.isclose(d, stage_rate_line(v))
    assert len(calls) <= 3


def test_find_vctrl_curved_and_from_either_side():
    curved = lambda v: 2600 * math.exp(-(v - 0.6) / 0.35)     # 500 ps at 1.177 V
    for first in (0.7, 1.0, 1.35):
        run, calls = counted(curved)
        v, d, _ = m.find_vctrl(run, first_v=first)
        assert abs(d - 500) <= 5 and abs(v - 1.177) < 0.01
        assert len(calls) <= 6
        assert all(0.6 <= x <= 1.4 for x in calls)


def test_find_vctrl_fails():
    with pytest.raises(m.MeasureError, match="outside"):
        m.find_vctrl(lambda v: 900 - 100 * v)                  # slower than 500 ps everywhere
    with pytest.raises(m.MeasureError, match="outside"):
        m.find_vctrl(lambda v: 300 - 100 * v)                  # faster everywhere
    with pytest.raises(m.MeasureError):
        m.find_vctrl(lambda v: 150 + 300 * v)                  # rising with VCTRL
    with pytest.raises(m.MeasureError):
        m.find_vctrl(lambda v: float("nan"))
    with pytest.raises(m.MeasureError):
        m.find_vctrl(lambda v: -5.0)
    with pytest.raises(m.MeasureError, match="after 2 runs"):
        m.find_vctrl(stage_rate_line, tol_ps=0.0, max_runs=2)


def test_step_known_answer_and_guard():
    lsb = 0.45 / 256
    times = [float(t) for t in range(16)]        # one cell a ns
    ped = [10.0 + k for k in range(16)]          # per-cell pedestal
    codes = [p + (171 if t > 7.5 else 0) for p, t in zip(ped, times)]
    step = m.step_from_codes(codes, ped, times, 7.5, 1.5, lsb)
    assert math.isclose(step, 171 * lsb)
    # cells 7 and 8 lie within 1.5 ns of the edge and are left out: spoil them
    spoiled = list(codes)
    for k in (7, 8):
        spoiled[k] = 999
    assert math.isclose(m.step_from_codes(spoiled, ped, times, 7.5, 1.5, lsb), 171 * lsb)
    # a falling edge reads negative, so a swapped edge is seen
    falling = [p + (171 if t < 7.5 else 0) for p, t in zip(ped, times)]
    assert m.step_from_codes(falling, ped, times, 7.5, 1.5, lsb) < 0


def test_step_error_pct_known_and_fails():
    assert math.isclose(m.step_error_pct(0.315, 0.3), 5.0)
    assert math.isclose(m.step_error_pct(0.285, 0.3), 5.0)
    assert math.isclose(m.step_error_pct(0.6, 0.3), 100.0)      # factor of 2
    with pytest.raises(m.MeasureError):
        m.step_error_pct(0.3, 0.0)


def test_step_missing_input_fails():
    lsb = 0.45 / 256
    with pytest.raises(m.MeasureError):
        m.step_from_codes([1, 2, 3], [1, 2], [0, 1, 2], 1, 0.1, lsb)
    with pytest.raises(m.MeasureError):
        m.step_from_codes([1, "x", 3], [1, 2, 3], [0, 1, 2], 1, 0.1, lsb)
    with pytest.raises(m.MeasureError):
        m.step_from_codes([1, 2, 3, 4], [0] * 4, [0, 1, 2, 3], 1.5, 1.0, lsb)  # too few cells


def test_ghost_both_orders():
    lsb = 0.45 / 1024
    a = [0.325, 0.3252, 0.325]
    b = [0.325, 0.3250, 0.3246]
    assert math.isclose(m.ghost_lsb(a, b, lsb), 0.0004 / lsb)
    assert math.isclose(m.ghost_lsb(b, a, lsb), 0.0004 / lsb)
    with pytest.raises(m.MeasureError):
        m.ghost_lsb(a, b[:2], lsb)
    with pytest.raises(m.MeasureError):
        m.ghost_lsb([], [], lsb)


def test_span_margins_known_and_both_orders():
    lo = [0.130, 0.128, 0.135]
    hi = [0.530, 0.532, 0.531]
    margin, spread = m.span_margins(lo, hi, 0.1, 0.55)
    assert math.isclose(margin, 18.0)            # 0.55 - 0.532 = 18 mV < 28 mV
    gains = [(h - l) / 0.4 for l, h in zip(lo, hi)]
    assert math.isclose(spread, (max(gains) - min(gains)) / (sum(gains) / 3) * 100)
    margin2, spread2 = m.span_margins(lo[::-1], hi[::-1], 0.1, 0.55)
    assert math.isclose(margin, margin2) and math.isclose(spread, spread2)
    with pytest.raises(m.MeasureError):
        m.span_margins([0.13], [0.53], 0.1, 0.55)


def test_ends_margin_either_end_in_both_orders():
    # the top is nearer its end: 0.55 - 0.541 = 9 mV against 0.112 - 0.1 = 12 mV
    lo, hi = [0.120, 0.112, 0.130], [0.530, 0.541, 0.525]
    assert math.isclose(m.ends_margin_mv(lo, hi, 0.1, 0.55), 9.0)
    assert math.isclose(m.ends_margin_mv(lo[::-1], hi[::-1], 0.1, 0.55), 9.0)
    # the bottom is nearer: 0.104 - 0.1 = 4 mV
    lo2 = [0.104, 0.130, 0.120]
    assert math.isclose(m.ends_margin_mv(lo2, hi, 0.1, 0.55), 4.0)
    assert math.isclose(m.ends_margin_mv(lo2[::-1], hi, 0.1, 0.55), 4.0)
    # a cell at code 0 (tripped below the start) or full scale (past the end): negative
    assert m.ends_margin_mv([0.098, 0.13], [0.53, 0.53], 0.1, 0.55) < 0
    assert math.isclose(m.ends_margin_mv([0.13, 0.13], [0.53, 0.551], 0.1, 0.55), -1.0)


def test_ends_margin_bad_input_fails():
    with pytest.raises(m.MeasureError):
        m.ends_margin_mv([0.13, 0.12], [0.53], 0.1, 0.55)
    with pytest.raises(m.MeasureError):
        m.ends_margin_mv([0.13, "x"], [0.53, 0.52], 0.1, 0.55)
    with pytest.raises(m.MeasureError):
        m.ends_margin_mv([0.13, 0.12], [0.53, 0.52], float("nan"), 0.55)
    with pytest.raises(m.MeasureError):
        m.ends_margin_mv(None, [0.53, 0.52], 0.1, 0.55)


def test_noise_terms():
    # kT/C at 300 K on 100 fF: 0.2035 mV rms
    assert math.isclose(math.sqrt(m.ktc_v2(26.85, 100e-15)), 203.5e-6, rel_tol=1e-3)
    # ramp: S_i t / (2 C^2): 1e-26 A^2/Hz, 4 us, 4 pF -> sqrt(1.25e-9) V
    assert math.isclose(m.ramp_noise_v2(1e-26, 4e-6, 4e-12), 1e-26 * 4e-6 / (2 * 16e-24))
    total = m.noise_total_uv(4e-8, 1e-6, 100.0, 1e-8, 1e-8)
    assert math.isclose(total, math.sqrt(4e-8 + 1e-10 + 2e-8) * 1e6)
    with pytest.raises(m.MeasureError):
        m.noise_total_uv(-1e-8, 0, 10, 0, 0)
    with pytest.raises(m.MeasureError):
        m.noise_total_uv(1e-8, 0, 0.5, 0, 0)


def reversal(t_logic, t_new):
    return f"Error: time reversal ({t_logic:.10g}->{t_new:.10g}) in Icarus Shim VPI!\n"


def cclk_history(t_from_ns, t_to_ns):
    # as a logic run prints it: the marker, then eprint's table of CCLK events
    rows = ["cclk history", "**** Results Data ****", "Time or Step", "di0"]
    t = t_from_ns
    while t < t_to_ns:
        rows += [f"{t * 1e-9:.9e}    1s", f"{(t + 2) * 1e-9:.9e}    0s"]
        t += 4
    return "\n".join(rows + ["**** Messages ****", ""])


HISTORY = cclk_history(998.0, 2010.0)       # rises at 998, 1002, ... 2006 ns


def test_cclk_rises_read_and_missing_fails():
    import chandeck as cd
    rises = cd.cclk_rises("x = 1\n" + HISTORY)
    assert len(rises) == 253 and math.isclose(rises[1], 1002e-9)
    with pytest.raises(m.MeasureError):
        cd.cclk_rises("x = 1\n")
    with pytest.raises(m.MeasureError):
        cd.cclk_rises("cclk history\nTime or Step\ndi0\n1e-9 0s\n")


def test_check_log_reversals_judged_by_clock_edges():
    import io
    import chandeck as cd
    log = io.StringIO()
    # long (328 ps) and short (6 ps), neither holding a rise (1418, 1422 ns): logged, pass
    cd.check_log("run", "a\n" + reversal(1.421671e-6, 1.421343e-6) + HISTORY, log)
    cd.check_log("run", reversal(1.421006e-6, 1.421e-6) + HISTORY, log)
    assert log.getvalue().count("no CCLK edge inside") == 2
    # short ones across a rise fail: 6 ps across 1230 ns, 100 ps across 1422 ns
    with pytest.raises(m.MeasureError, match="CCLK edge"):
        cd.check_log("run", reversal(1.230003e-6, 1.229997e-6) + HISTORY, log)
    with pytest.raises(m.MeasureError, match="CCLK edge"):
        cd.check_log("run", reversal(1.42205e-6, 1.42195e-6) + HISTORY, log)
    # a long one across a rise fails; a 1 ns one between rises passes, across a fall too
    with pytest.raises(m.MeasureError, match="CCLK edge"):
        cd.check_log("run", reversal(1.0035e-6, 1.0015e-6) + HISTORY, log)
    cd.check_log("run", reversal(1.9995e-6, 1.9985e-6) + HISTORY, log)


def test_check_log_reversal_ending_on_an_edge_is_logged():
    import io
    import chandeck as cd
    log = io.StringIO()
    # a step that ended on the rise at 102 ns (or 1422 ns), tried again shorter; and one
    # whose new time is the rise, to within the shim's 1 ps
    for t_logic, t_new in ((1.02e-7, 1.013074434e-7), (1.422e-6, 1.421671e-6),
                           (1.4223e-6, 1.4219995e-6)):
        cd.check_log("run", reversal(t_logic, t_new) + cclk_history(2.0, 2010.0), log)
    assert log.getvalue().count("a CCLK edge at its end") == 3
    # 2 ps in from the end is inside
    with pytest.raises(m.MeasureError, match="CCLK edge"):
        cd.check_log("run", reversal(1.422002e-6, 1.421671e-6) + HISTORY, log)


def test_check_log_garbled_unjudged_and_other_errors_fail():
    import io
    import chandeck as cd
    log = io.StringIO()
    for bad in ("Error: time reversal (1e-06->abc) in Icarus Shim VPI!\n",
                "Error: time reversal (1e-06 -> 0.9e-06) in Icarus Shim VPI!\n",
                "Error: time reversal in Icarus Shim VPI!\n",
                reversal(1.0e-6, 1.5e-6),                 # goes forward
                reversal(1.0e-6, 1.0e-6)):                # goes nowhere
        with pytest.raises(m.MeasureError):
            cd.check_log("run", "x = 1\n" + bad + HISTORY, log)
    with pytest.raises(m.MeasureError, match="history"):   # no clock history to judge by
        cd.check_log("run", reversal(1.421006e-6, 1.421e-6), log)
    with pytest.raises(m.MeasureError):
        cd.check_log("run", reversal(1.421006e-6, 1.421e-6) + HISTORY
                     + "Error: measure code3 failed\n", log)
    with pytest.raises(m.MeasureError):
        cd.check_log("run", "Timestep too small\n", log)


def test_first_rise_known_already_never_and_garbled():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 0.0, 1.0, 2.0, 2.0]
    assert math.isclose(m.first_rise(t, v, 0.9, 0.5), 1.9)
    assert math.isclose(m.first_rise(t, v, 1.5, 0.5), 2.5)     # a later level, later time
    assert m.first_rise(t, v, 0.9, 3.5) == 3.5                 # already high: its start
    assert m.first_rise(t, [0.0] * 5, 0.9, 0.5) is None        # never rises
    falling = [2.0, 2.0, 1.0, 0.0, 0.0]
    assert m.first_rise(t, falling, 0.9, 2.5) is None          # a fall is no rise
    with pytest.raises(m.MeasureError):
        m.first_rise(t, v[:3], 0.9, 0.5)
    with pytest.raises(m.MeasureError):
        m.first_rise([0, 2, 1, 3, 4], v, 0.9, 0.5)
    with pytest.raises(m.MeasureError):
        m.first_rise(t, v, 0.9, 9.0)
    assert math.isclose(m.value_at(t, v, 2.5), 1.5)
    with pytest.raises(m.MeasureError):
        m.value_at(t, v, -1.0)
