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
RAMP_END_MAX_V = 0.55    # the trim's aim: the last count at 0.55 V, never past it
STAGE_TARGET_PS = 500.0  # delay-line stage at the product's clock (2 GS/s)
VCTRL_WINDOW_V = (0.6, 1.4)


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


def _finite(name, v):
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise MeasureError(f"{name} gave {v!r}")
    return float(v)


def pick_trim(run, first=80, lo=0, hi=255, max_runs=5):
    """Trim search on the ramp: the largest code whose ramp end is at or below
    RAMP_END_MAX_V. run(code) -> (start_v, end_v) simulates the ramp with that code
    (start one count after release, end at the last count).

    The ramp current is Iu (16 + code/4), so the end is linear in the code: one run
    predicts the code, two runs fit the line, and a run of the neighbouring code on the
    far side of 0.55 V confirms it. The picked code must meet R2 (start <= 0.11 V, end
    >= 0.54 V); where it can't, the search fails with its figures. Returns (code,
    start_v, end_v, tried) where tried maps code -> (start_v, end_v)."""
    tried = {}

    def measure(code):
        start, end = run(code)
        tried[code] = (_finite(f"ramp run at code {code}", start),
                       _finite(f"ramp run at code {code}", end))

    def figures():
        return ", ".join(f"code {c}: {s:.4f}-{e:.4f} V" for c, (s, e) in sorted(tried.items()))

    code = min(max(first, lo), hi)
    while True:
        measure(code)
        below = [c for c in tried if tried[c][1] <= RAMP_END_MAX_V]
        above = [c for c in tried if tried[c][1] > RAMP_END_MAX_V]
        if below and above and max(below) >= min(above):
            raise MeasureError(f"ramp end does not rise with the trim code ({figures()})")
        if below and (max(below) == hi or (above and min(above) == max(below) + 1)):
            best = max(below)
            break
        if above and min(above) == lo:
            raise MeasureError(f"the ramp passes {RAMP_END_MAX_V} V at code {lo} ({figures()})")
        if len(tried) >= max_runs:
            raise MeasureError(f"trim search unsettled after {max_runs} runs ({figures()})")

        # next code: from the line through the two runs nearest 0.55 V, or from one run
        # with the ramp taken to start at its first count
        near = sorted(tried, key=lambda c: abs(tried[c][1] - RAMP_END_MAX_V))[:2]
        if len(near) == 2:
            (ca, (_, ea)), (cb, (_, eb)) = [(c, tried[c]) for c in near]
            per_code = (eb - ea) / (cb - ca)
            base_code, base_end = ca, ea
        else:
            start, end = tried[code]
            per_code = (end - start) / (64 + code)
            base_code, base_end = code, end
        if not per_code > 0:
            raise MeasureError(f"ramp end does not rise with the trim code ({figures()})")
        guess = base_code + math.floor((RAMP_END_MAX_V - base_end) / per_code + 1e-9)

        # keep it strictly inside what the runs have bracketed, and untried
        floor_code = max(below) + 1 if below else lo
        ceil_code = min(above) - 1 if above else hi
        code = min(max(guess, floor_code), ceil_code)

    start, end = tried[best]
    if start > RAMP_START_MAX_V:
        raise MeasureError(f"ramp start {start:.4f} V > {RAMP_START_MAX_V} V at code {best} "
                           f"({figures()})")
    if end < RAMP_END_MIN_V:
        raise MeasureError(f"ramp end {end:.4f} V < {RAMP_END_MIN_V} V at code {best}, the largest "
                           f"code at or below {RAMP_END_MAX_V} V: the trim's step is too coarse "
                           f"here ({figures()})")
    return best, start, end, dict(tried)


def find_vctrl(run, target_ps=STAGE_TARGET_PS, tol_ps=5.0, first_v=1.0, window=VCTRL_WINDOW_V,
               max_runs=6):
    """VCTRL for a stage delay of target_ps. run(vctrl) -> mean stage delay (ps), which
    falls as VCTRL rises. The stage current is linear in VCTRL above the V-to-I's knee, so
    the search is a secant on the stage rate (1 / delay), kept inside any bracket found.
    Returns (vctrl, delay_ps, tried) with tried a list of (vctrl, delay_ps); fails with
    its figures when max_runs runs leave the delay more than tol_ps off."""
    lo, hi = window
    tried = []

    def figures():
        return ", ".join(f"{v:.4f} V: {d:.1f} ps" for v, d in tried)

    v = min(max(first_v, lo), hi)
    for _ in range(max_runs):
        d = _finite(f"delay-line run at VCTRL {v:.4f} V", run(v))
        if not d > 0:
            raise MeasureError(f"delay-line run at VCTRL {v:.4f} V gave {d} ps")
        tried.append((v, d))
        ordered = sorted(tried)
        if any(b[1] >= a[1] for a, b in zip(ordered, ordered[1:])):
            raise MeasureError(f"stage delay does not fall as VCTRL rises ({figures()})")
        if abs(d - target_ps) <= tol_ps:
            return v, d, list(tried)

        slow = [p for p in tried if p[1] > target_ps]
        fast = [p for p in tried if p[1] < target_ps]
        if slow and fast:
            a = max(slow)              # the slow point of highest VCTRL
            b = min(fast)              # the fast point of lowest VCTRL
            pair = (a, b)
        elif len(tried) >= 2:
            pair = tuple(sorted(tried, key=lambda p: abs(1 / p[1] - 1 / target_ps))[:2])
        else:
            # one run: the rate taken as proportional to VCTRL - 0.6 V, where its line
            # meets zero at tt (capture bench's clock search, schematic)
            knee = 0.6
            step = (v - knee) * (d / target_ps - 1)
            nxt = v + max(-0.3, min(0.3, step))
            pair = None
        if pair is not None:
            (va, da), (vb, db) = pair
            ra, rb = 1 / da, 1 / db
            nxt = va + (1 / target_ps - ra) * (vb - va) / (rb - ra)
            if slow and fast:
                # stay inside the bracket, off its ends
                margin = 0.05 * (b[0] - a[0])
                nxt = min(max(nxt, a[0] + margin), b[0] - margin)
        nxt = min(max(nxt, lo), hi)
        if any(abs(nxt - p[0]) < 1e-6 for p in tried):
            if nxt in (lo, hi):
                raise MeasureError(f"{target_ps:.0f} ps a stage lies outside the control window "
                                   f"{lo}-{hi} V ({figures()})")
            raise MeasureError(f"VCTRL search stalled ({figures()})")
        v = nxt
    raise MeasureError(f"stage delay not within {tol_ps} ps of {target_ps:.0f} ps after "
                       f"{max_runs} runs ({figures()})")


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


def ends_margin_mv(trip_low_v, trip_high_v, ramp_start_v, ramp_end_v):
    """The least distance (mV) of any cell's trip inside the ramp: the bottom trips
    (0.125 V written) above ramp_start_v, the top trips (0.525 V written) below
    ramp_end_v. A cell that reads 0 or full scale comes in with a trip at or beyond
    the end it missed, so the margin is negative there."""
    lo = _finite_list("trips at the bottom", trip_low_v)
    hi = _finite_list("trips at the top", trip_high_v, len(lo))
    if len(lo) < 2:
        raise MeasureError("too few cells")
    start = _finite("ramp start", ramp_start_v)
    end = _finite("ramp end", ramp_end_v)
    return min(min(v - start for v in lo), min(end - v for v in hi)) * 1e3


def span_margins(trip_low_v, trip_high_v, ramp_start_v, ramp_end_v, span_in_v=0.4):
    """Span bench. trip_low/high: ramp at each cell's comparator edge with the
    bottom (0.125 V) and the top (0.525 V) of the span written. Returns
    (margin_mv, gain_spread_pct): ends_margin_mv against ramp_start_v (count 0 of the
    bottom's run) and ramp_end_v (the last count of the top's run), and the spread
    (max - min) of the per-cell gains (trip_high - trip_low) / span_in_v, in % of
    their mean."""
    margin = ends_margin_mv(trip_low_v, trip_high_v, ramp_start_v, ramp_end_v)
    gains = [(h - l) / span_in_v for l, h in zip(trip_low_v, trip_high_v)]
    mean = sum(gains) / len(gains)
    if not (mean > 0):
        raise MeasureError("gain is not positive")
    return margin, (max(gains) - min(gains)) / mean * 100.0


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
