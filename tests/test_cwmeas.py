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


def linear_ramp(gain):
    # end = 0.1 + gain * (16 + code): linear in the leg count
    return lambda code: (0.1, 0.1 + gain * (16 + code))


def test_pick_trim_known_answer():
    # end(code) = 0.1 + 0.0095 (16 + c): the target 0.56 V lies at c = 32.42, so 32 (0.5560)
    code, start, end, tried = m.pick_trim(linear_ramp(0.0095))
    assert code == 32
    assert abs(end - m.RAMP_END_TARGET_V) <= 0.0095 / 2 + 1e-12
    assert end >= m.RAMP_END_MIN_V
    assert len(tried) <= 9


def test_pick_trim_factor_two_moves_code():
    c1 = m.pick_trim(linear_ramp(0.0095))[0]
    c2 = m.pick_trim(linear_ramp(0.0095 * 2))[0]     # twice the current: code ~8
    assert c2 < c1 - 15
    c3 = m.pick_trim(linear_ramp(0.0095 * 2 / 3))[0]  # two thirds: code ~55
    assert c3 > c1 + 15


def test_pick_trim_falling_or_short_ramp_fails():
    with pytest.raises(m.MeasureError):
        m.pick_trim(lambda c: (0.1, 0.6 - 0.001 * c))      # swapped sign
    with pytest.raises(m.MeasureError):
        m.pick_trim(linear_ramp(0.004))                     # can't reach 0.54 V
    with pytest.raises(m.MeasureError):
        m.pick_trim(lambda c: (0.2, 0.1 + 0.0095 * (16 + c)))  # start too high
    with pytest.raises(m.MeasureError):
        m.pick_trim(lambda c: (0.1, float("nan")))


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
    # bottom nearer its end than the top: the bottom one is picked
    margin3, _ = m.span_margins([0.104, 0.13], [0.5, 0.5], 0.1, 0.55)
    assert math.isclose(margin3, 4.0)
    with pytest.raises(m.MeasureError):
        m.span_margins([0.13], [0.53], 0.1, 0.55)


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


def test_check_log_reversal_and_errors():
    import io
    import chandeck as cd
    log = io.StringIO()
    short = "a\nError: time reversal (1.23e-06->1.229993878e-06) in Icarus Shim VPI!\nts0 = 1\n"
    cd.check_log("run", short, log)                       # 6 ps: logged, passes
    assert "time reversal" in log.getvalue()
    with pytest.raises(m.MeasureError):                   # 1 ns back: fails
        cd.check_log("run", "Error: time reversal (2e-06->1.999e-06) in Icarus Shim VPI!\n", log)
    with pytest.raises(m.MeasureError):                   # forward 'reversal' is garbled: fails
        cd.check_log("run", "Error: time reversal (1e-06->1.5e-06) in Icarus Shim VPI!\n", log)
    with pytest.raises(m.MeasureError):                   # any other error fails
        cd.check_log("run", short + "Error: measure code3 failed\n", log)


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
