"""The crowd bench's measure of the ramp line's move."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import crowd  # noqa: E402
import cwmeas as m  # noqa: E402

T = np.arange(0.0, 2e-6, 1e-9)
T_FIRE = 1e-6


def ramp(t):
    return 0.1 + 0.11e6 * t


def test_a_dip_reads_as_its_depth_either_way():
    for sign in (-1, 1):
        line = ramp(T) + sign * 0.2e-3 * np.exp(-((T - T_FIRE - 10e-9) / 4e-9) ** 2)
        move = crowd.crowd_move(T, line, T, ramp(T), T_FIRE)
        assert move == pytest.approx(0.2e-3, rel=0.02)


def test_a_steady_difference_before_the_crowd_is_taken_off():
    line = ramp(T) + 0.5e-3
    assert crowd.crowd_move(T, line, T, ramp(T), T_FIRE) == pytest.approx(0.0, abs=1e-9)


def test_a_move_after_the_window_is_not_counted():
    line = ramp(T) + 1e-3 * (T > T_FIRE + (crowd.SETTLE_NS + 20) * 1e-9)
    assert crowd.crowd_move(T, line, T, ramp(T), T_FIRE) == pytest.approx(0.0, abs=1e-9)


def test_a_run_that_ends_too_soon_fails():
    short = T[T < T_FIRE + 100e-9]
    with pytest.raises(m.MeasureError):
        crowd.crowd_move(short, ramp(short), T, ramp(T), T_FIRE)


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "lines.txt"
    path.write_text("0 0.1 0 1.8\n1e-9 nan 1e-9 1.8\n")
    with pytest.raises(m.MeasureError):
        crowd.read_lines(str(path))
    with pytest.raises(m.MeasureError):
        crowd.read_lines(str(tmp_path / "missing.txt"))
