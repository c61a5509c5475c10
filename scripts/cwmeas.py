"""Measurements of cuewave's command benches: figures read from ngspice, the trim
search, the step and ghost of a capture, the span margins and the noise sum.

Each function takes plain numbers and raises MeasureError on input that it can't
judge (missing, garbled, non-finite, or too few cells); nothing returns a default.
"""
import math
import re

KT_J_PER_K = 1.380649e-23
SPAN_V = 0.45            # ramp span, 0.10 to 0.55 V
RAMP_START_MAX_V = 0.11  # ramp at count 0 (R2)
RAMP_END_MIN_V = 0.54    # ramp at the last count (R2)
# The trim aims the last count at 0.56 V: the top of the span (0.525 V) trips ~20-30 mV
# later than its sample (pedestal, buffer lag and comparator delay add up there), so a
# ramp that ends at 0.55 V sends the top cells to full scale.
RAMP_END_TARGET_V = 0.56


class MeasureError(ValueError):
    """An input that a measurement can't judge."""


_FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """Values of the lines 'name = number' for each of names; every name must
    appear once at least (the last one counts) with a finite number."""
    found = {}
    for line in text.splitlines():
        m = _FIG.match(line)
        if not m or m.group(1) not in names:
            continue
        try:
            value = float(m.group(2))
        except ValueError:
            raise MeasureError(f"garbled figure line: {line.strip()!r}")
        if not math.isfinite(value):
            raise MeasureError(f"non-finite figure: {line.strip()!r}")
        found[m.group(1)] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasureError(f"figures missing: {', '.join(missing)}")
    return found


def pick_trim(run, lo=0, hi=63):
    """Trim search on the ramp alone. run(code) -> (start_v, end_v) simulates the
    ramp with that code. The ramp end rises with the code (I = Iu (16 + code)), so a
    bisection finds the least code whose end reaches RAMP_END_TARGET_V; of it and
    the code below, the one nearer the target that still reaches RAMP_END_MIN_V is
    taken. Returns (code, start_v, end_v, tried) where tried maps code -> ends."""
    tried = {}

    def ends(code):
        if code not in tried:
            start, end = run(code)
            for v in (start, end):
                if not (isinstance(v, (int, float)) and math.isfinite(v)):
                    raise MeasureError(f"ramp run at code {code} gave {v!r}")
            tried[code] = (float(start), float(end))
        return tried[code]

    if ends(lo)[1] >= ends(hi)[1]:
        raise MeasureError("ramp end does not rise with the trim code")
    if ends(hi)[1] < RAMP_END_MIN_V:
        raise MeasureError(f"ramp end {ends(hi)[1]:.4f} V < {RAMP_END_MIN_V} V at code {hi}")
    a, b = lo, hi          # invariant: end(b) >= target or b == hi
    if ends(lo)[1] >= RAMP_END_TARGET_V:
        b = lo
    while b - a > 1:
        mid = (a + b) // 2
        if ends(mid)[1] >= RAMP_END_TARGET_V:
            b = mid
        else:
            a = mid
    best = b
    if b - 1 >= lo and ends(b - 1)[1] >= RAMP_END_MIN_V:
        if abs(ends(b - 1)[1] - RAMP_END_TARGET_V) < abs(ends(b)[1] - RAMP_END_TARGET_V):
            best = b - 1
    start, end = ends(best)
    if start > RAMP_START_MAX_V:
        raise MeasureError(f"ramp start {start:.4f} V > {RAMP_START_MAX_V} V at code {best}")
    if end < RAMP_END_MIN_V:
        raise MeasureError(f"ramp end {end:.4f} V < {RAMP_END_MIN_V} V at code {best}")
    return best, start, end, dict(tried)


def _finite_list(name, values, n=None):
    if values is None:
        raise MeasureError(f"{name} missing")
    out = []
    for v in values:
        try:
            f = float(v)
        except (TypeError, ValueError):
            raise MeasureError(f"{name}: garbled value {v!r}")
        if not math.isfinite(f):
            raise MeasureError(f"{name}: non-finite value {v!r}")
        out.append(f)
    if n is not None and len(out) != n:
        raise MeasureError(f"{name}: {len(out)} values, {n} expected")
    return out


def step_from_codes(codes, pedestal, t_sample_ns, t_edge_ns, guard_ns, lsb_v):
    """Step amplitude (V) of a captured edge: per-cell codes less the pedestal
    run's codes; cells sampled at least guard_ns before the edge make the low
    level, cells sampled at least guard_ns after it the high level."""
    n = len(codes)
    codes = _finite_list("codes", codes)
    pedestal = _finite_list("pedestal", pedestal, n)
    times = _finite_list("sample times", t_sample_ns, n)
    if not (lsb_v > 0):
        raise MeasureError("lsb must be positive")
    before = [c - p for c, p, t in zip(codes, pedestal, times) if t <= t_edge_ns - guard_ns]
    after = [c - p for c, p, t in zip(codes, pedestal, times) if t >= t_edge_ns + guard_ns]
    if len(before) < 2 or len(after) < 2:
        raise MeasureError(f"too few cells either side of the edge ({len(before)} before, {len(after)} after)")
    return (sum(after) / len(after) - sum(before) / len(before)) * lsb_v


def step_error_pct(step_measured_v, step_applied_v):
    """Error of a measured step against the applied one, in % of the applied."""
    if not (abs(step_applied_v) > 0):
        raise MeasureError("applied step is zero")
    return abs(step_measured_v - step_applied_v) / abs(step_applied_v) * 100.0


def ghost_lsb(held_after_full, held_after_zero, lsb_v):
    """Ghost: the largest difference, in LSB, between what a cell holds after a
    full-scale frame and after a zero frame, the same input being written next."""
    a = _finite_list("held after full scale", held_after_full)
    b = _finite_list("held after zero", held_after_zero, len(a))
    if not a:
        raise MeasureError("no cells")
    if not (lsb_v > 0):
        raise MeasureError("lsb must be positive")
    return max(abs(x - y) for x, y in zip(a, b)) / lsb_v


def span_margins(trip_low_v, trip_high_v, ramp_start_v, ramp_end_v, span_in_v=0.4):
    """Span bench. trip_low/high: ramp at each cell's comparator edge with the
    bottom (0.125 V) and the top (0.525 V) of the span written. Returns
    (margin_mv, gain_spread_pct): the least distance of any trip from the ramp's
    ends (ramp_start_v at count 0 of the bottom's run, ramp_end_v at the last count
    of the top's run), and the spread (max - min) of
    the per-cell gains (trip_high - trip_low) / span_in_v, in % of their mean."""
    lo = _finite_list("trips at the bottom", trip_low_v)
    hi = _finite_list("trips at the top", trip_high_v, len(lo))
    if len(lo) < 2:
        raise MeasureError("too few cells")
    margin = min(min(v - ramp_start_v for v in lo), min(ramp_end_v - v for v in hi))
    gains = [(h - l) / span_in_v for l, h in zip(lo, hi)]
    mean = sum(gains) / len(gains)
    if not (mean > 0):
        raise MeasureError("gain is not positive")
    return margin * 1e3, (max(gains) - min(gains)) / mean * 100.0


def ktc_v2(temp_c, c_farad):
    """kT/C, V^2."""
    if not (c_farad > 0):
        raise MeasureError("capacitance must be positive")
    return KT_J_PER_K * (temp_c + 273.15) / c_farad


def ramp_noise_v2(si_a2_per_hz, t_conv_s, c_ramp_f):
    """Variance of the ramp voltage at the end of a conversion from a white
    current noise S_i (one-sided, A^2/Hz) integrated on C_r over t_conv:
    var(int i dt) = S_i t / 2, so var(v) = S_i t / (2 C_r^2)."""
    if not (si_a2_per_hz >= 0 and t_conv_s > 0 and c_ramp_f > 0):
        raise MeasureError("ramp noise inputs out of range")
    return si_a2_per_hz * t_conv_s / (2.0 * c_ramp_f ** 2)


def noise_total_uv(hold_v2, comp_onoise_v2, comp_gain, buf_v2, ramp_v2):
    """Input-referred noise of a held sample, uV rms (an estimate):
    sqrt(kT/C_eff + onoise(comparator output)/A0^2 + buffer + ramp legs)."""
    for name, v in (("hold", hold_v2), ("comparator", comp_onoise_v2), ("buffer", buf_v2),
                    ("ramp", ramp_v2)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v >= 0):
            raise MeasureError(f"{name} noise {v!r} is not a variance")
    if not (comp_gain > 1):
        raise MeasureError("comparator gain must exceed 1")
    return math.sqrt(hold_v2 + comp_onoise_v2 / comp_gain ** 2 + buf_v2 + ramp_v2) * 1e6


def first_rise(t, v, level, t_from):
    """Time at which v first rises through level at or after t_from (linear
    interpolation). Returns t_from where v is already above level there, and None
    where it never rises. t must increase."""
    t = _finite_list("time", t)
    v = _finite_list("values", v, len(t))
    if len(t) < 2 or any(b <= a for a, b in zip(t, t[1:])):
        raise MeasureError("time must increase over two points at least")
    if not (t[0] <= t_from <= t[-1]):
        raise MeasureError(f"{t_from} lies outside the record")
    i = next(k for k in range(len(t)) if t[k] >= t_from)
    v0 = v[i] if t[i] == t_from or i == 0 else (
        v[i - 1] + (v[i] - v[i - 1]) * (t_from - t[i - 1]) / (t[i] - t[i - 1]))
    if v0 > level:
        return t_from
    prev_t, prev_v = t_from, v0
    for k in range(i, len(t)):
        if v[k] > level:
            return prev_t + (level - prev_v) * (t[k] - prev_t) / (v[k] - prev_v)
        prev_t, prev_v = t[k], v[k]
    return None


def value_at(t, v, when):
    """v at time when, by linear interpolation."""
    t = _finite_list("time", t)
    v = _finite_list("values", v, len(t))
    if not (t[0] <= when <= t[-1]):
        raise MeasureError(f"{when} lies outside the record")
    for k in range(1, len(t)):
        if t[k] >= when:
            return v[k - 1] + (v[k] - v[k - 1]) * (when - t[k - 1]) / (t[k] - t[k - 1])
    return v[-1]
