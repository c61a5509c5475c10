"""Behavioural model of the cuewave channel, with its parameters from the model bench."""
import json
import math

import numpy as np

K_BOLTZMANN = 1.380649e-23     # J/K
CELLS = 16
BITS = 10
COUNTS = 1 << BITS
COUNT_S = 4e-9                 # one count of the 250 MHz clock
RAMP_LOW_V, RAMP_HIGH_V = 0.10, 0.55
LSB_V = (RAMP_HIGH_V - RAMP_LOW_V) / COUNTS
# the logic's comparator synchroniser: an edge in count interval n reads n + 2
SYNC_COUNTS = 2


class ModelError(ValueError):
    """Parameters or inputs that the model can't use."""


# ---- parameters: name, unit, shape, the model bench's block run that sets it ----
PARAMETERS = {
    "gain": ("V/V", (CELLS,), "cells run: held sample against IN at two levels"),
    "pedestal_v": ("V", (CELLS,), "cells run: held sample at zero input, by the line fit"),
    "trip_levels_v": ("V", (2,), "cells run: mean held sample at the two levels"),
    "trip_shift_v": ("V", (CELLS, 2), "cells run: ramp at the comparator's edge less the held sample at the release"),
    "stage_s": ("s", (), "cells run: mean spacing of the window closes, cells 0 to 15"),
    "step_error_s": ("s", (CELLS,), "cells run: each close less k stage_s from cell 0's"),
    "ramp_start_v": ("V", (), "ramp run: best-fit line at the release"),
    "ramp_slope_v": ("V", (), "ramp run: best-fit line, per count"),
    "ramp_inl_v": ("V", (COUNTS,), "ramp run: ramp less its line at counts 1 to 1024"),
    "hold_noise_v": ("V", (), "noise run: .noise of a hold node in track mode, 10 Hz-100 GHz"),
    "conversion_noise_v": ("V", (), "noise run: comparator, ramp buffer and ramp legs at the input"),
    "temp_c": ("C", (), "signoff's corner"),
}


def ktc_noise_v(capacitance_f, temp_c):
    """rms kT/C noise of a sampled capacitor."""
    if not capacitance_f > 0:
        raise ModelError("capacitance must be positive")
    return math.sqrt(K_BOLTZMANN * (temp_c + 273.15) / capacitance_f)


def fit_line(counts, values):
    """Least-squares line through (counts, values): (value at count 0, per count)."""
    slope, start = np.polyfit(np.asarray(counts, float), np.asarray(values, float), 1)
    return float(start), float(slope)


def ramp_inl(ramp_v):
    """INL of a ramp sampled at counts 1..N: its deviation from the best-fit line over the
    counts where it lies within 0.10-0.55 V, in volts (NaN outside)."""
    ramp_v = np.asarray(ramp_v, float)
    if ramp_v.ndim != 1 or ramp_v.size < 3 or not np.all(np.isfinite(ramp_v)):
        raise ModelError("ramp must be a finite 1-D record of three counts at least")
    counts = np.arange(1, ramp_v.size + 1)
    inside = (ramp_v >= RAMP_LOW_V) & (ramp_v <= RAMP_HIGH_V)
    if inside.sum() < 3:
        raise ModelError("fewer than three counts of the ramp lie within 0.10-0.55 V")
    start, slope = fit_line(counts[inside], ramp_v[inside])
    deviation = np.full(ramp_v.size, np.nan)
    deviation[inside] = ramp_v[inside] - (start + slope * counts[inside])
    return deviation, start, slope


def ramp_inl_lsb(ramp_v):
    """Largest |deviation from the best-fit line| of a ramp at counts 1..N, in 10-bit LSB."""
    deviation, _, _ = ramp_inl(ramp_v)
    return float(np.nanmax(np.abs(deviation)) / LSB_V)


def input_gain(level_1_v, level_2_v, codes_1, codes_2):
    """Input-to-code gain, counts per volt at IN: the mean code's change over the cells."""
    codes_1 = np.asarray(codes_1, float)
    codes_2 = np.asarray(codes_2, float)
    if codes_1.size == 0 or codes_1.shape != codes_2.shape:
        raise ModelError("codes at the two levels must have the same cells")
    if not np.all(np.isfinite(codes_1)) or not np.all(np.isfinite(codes_2)):
        raise ModelError("codes must be finite")
    if not abs(level_2_v - level_1_v) > 1e-3:
        raise ModelError("the two levels must differ by 1 mV at least")
    return float((codes_2.mean() - codes_1.mean()) / (level_2_v - level_1_v))


def gain_error_pct(model_gain, reference_gain):
    """|model / reference - 1| in %."""
    if not (math.isfinite(model_gain) and math.isfinite(reference_gain)) or reference_gain == 0:
        raise ModelError("gains must be finite, the reference non-zero")
    return abs(model_gain / reference_gain - 1.0) * 100.0


def _array(name, value):
    unit, shape, _ = PARAMETERS[name]
    try:
        out = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name}: garbled value")
    if out.shape != shape:
        raise ModelError(f"{name}: shape {out.shape}, {shape} expected")
    if not np.all(np.isfinite(out)):
        raise ModelError(f"{name}: non-finite value")
    return out


class Channel:
    """One channel at one corner. Cell k holds v_k = g_k (v_in(t_k) + n_k) + p_k, written
    at t_k = k T_stage + dt_k, and reads the count at which the ramp, with its INL and
    the conversion noise, passes v_k shifted by the comparator's trip shift s_k(v_k)."""

    def __init__(self, **parameters):
        missing = [n for n in PARAMETERS if n not in parameters]
        if missing:
            raise ModelError(f"parameters missing: {', '.join(missing)}")
        extra = [n for n in parameters if n not in PARAMETERS]
        if extra:
            raise ModelError(f"unknown parameters: {', '.join(extra)}")
        for name, value in parameters.items():
            setattr(self, name, _array(name, value))
        if not self.ramp_slope_v > 0:
            raise ModelError("the ramp must rise")
        if not self.stage_s > 0:
            raise ModelError("stage delay must be positive")
        if self.hold_noise_v < 0 or self.conversion_noise_v < 0:
            raise ModelError("noise must not be negative")
        if not self.trip_levels_v[1] > self.trip_levels_v[0]:
            raise ModelError("trip levels must rise")

    # ---- storage ----
    def to_dict(self):
        return {name: getattr(self, name).tolist() for name in PARAMETERS}

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ModelError("parameters must be a mapping")
        return cls(**data)

    @classmethod
    def load(cls, path):
        try:
            with open(path) as f:
                data = json.load(f)
        except (OSError, json.JSONDecodeError) as exc:
            raise ModelError(f"can't read the model's parameters from {path}: {exc}")
        if not isinstance(data, dict) or "parameters" not in data:
            raise ModelError(f"{path} holds no parameters")
        return cls.from_dict(data["parameters"])

    # ---- the ramp ----
    def ramp_at(self, count):
        """Ramp voltage at a (fractional) count after the release."""
        count = np.asarray(count, float)
        inl = np.interp(count, np.arange(1, COUNTS + 1), self.ramp_inl_v)
        return self.ramp_start_v + self.ramp_slope_v * count + inl

    def crossing_count(self, level_v):
        """Fractional count at which the ramp first reaches level_v (the ramp rises)."""
        level_v = np.asarray(level_v, float)
        grid = np.arange(0, COUNTS + 1, dtype=float)
        ramp = self.ramp_at(grid)
        # the INL may leave small dips; the comparator fires on the first passage
        rising = np.maximum.accumulate(ramp)
        index = np.searchsorted(rising, level_v, side="left")
        index = np.clip(index, 1, COUNTS)
        below, above = rising[index - 1], rising[index]
        step = np.where(above > below, above - below, 1.0)
        count = grid[index - 1] + np.clip((level_v - below) / step, 0.0, 1.0)
        count = np.where(level_v <= rising[0], 0.0, count)
        return np.where(level_v > rising[-1], np.inf, count)

    # ---- write and convert ----
    def trip_shift(self, held_v):
        """Ramp at the comparator's edge less the held sample at the release (V): the
        comparator's offset and delay, and what the sample does after the release. Per
        cell, linear in the held level through the two measured levels."""
        low, high = self.trip_levels_v
        held_v = np.asarray(held_v, float)
        table = self.trip_shift_v
        return table[:, 0] + (table[:, 1] - table[:, 0]) * (held_v - low) / (high - low)

    def sample_times(self, t_first_s=0.0):
        k = np.arange(CELLS)
        return t_first_s + k * self.stage_s + self.step_error_s

    def hold(self, v_in, rng=None):
        """Held samples of per-cell inputs v_in (shape (..., 16)); with rng, kT/C noise."""
        v_in = np.asarray(v_in, float)
        noise = 0.0
        if rng is not None:
            noise = rng.normal(0.0, float(self.hold_noise_v), v_in.shape)
        return self.gain * (v_in + noise) + self.pedestal_v

    def convert(self, held_v, rng=None):
        """Codes of held samples: the count at whose interval the comparator fires, plus the
        synchroniser's two counts; full scale where it never fires in time, 0 where it is
        high at the release."""
        held_v = np.asarray(held_v, float)
        trip_v = held_v + self.trip_shift(held_v)
        if rng is not None:
            trip_v = trip_v + rng.normal(0.0, float(self.conversion_noise_v), trip_v.shape)
        count = self.crossing_count(trip_v)
        code = np.floor(count) + SYNC_COUNTS
        code = np.where(count <= 0.0, 0.0, code)
        code = np.where(code > COUNTS - 1, COUNTS - 1, code)
        return code.astype(int)

    def codes(self, v_in, rng=None):
        return self.convert(self.hold(v_in, rng), rng)

    def record(self, signal, t_first_s=0.0, rng=None):
        """Codes of one frame of signal(t) (a function of time in s, V at IN)."""
        times = self.sample_times(t_first_s)
        return self.codes(np.array([signal(t) for t in times]), rng)

    def input_noise_v(self):
        """Input-referred noise of a held sample (rms, V): kT/C and the conversion's."""
        mean_gain = float(np.mean(self.gain))
        return math.sqrt(float(self.hold_noise_v) ** 2
                         + (float(self.conversion_noise_v) / mean_gain) ** 2)
