"""Short tests of the sequencing benches' measurement code (backtoback, stopphase,
rampkick)."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import backtoback as bb  # noqa: E402
import chandeck as cd  # noqa: E402
import cwmeas as m  # noqa: E402
import rampkick as rk  # noqa: E402
import stopphase as sp  # noqa: E402


def test_mid_cycle_and_the_logic_times():
    assert bb.mid_cycle(72.0) == 72.0
    assert bb.mid_cycle(72.1) == 76.0
    assert bb.mid_cycle(69.0) == 72.0
    # CONV at 72 ns is seen at 74 ns; BUSY rises two edges later and the ramp goes
    # WAKE + 2 edges after that, as the logic bench expects (74 + (WAKE + 4) 4 ns)
    busy, release, end = bb.logic_times(72.0)
    assert busy == 82.0
    assert release == 74.0 + (cd.WAKE + 4) * 4.0
    assert end == release + 1024 * 4.0


def test_falls_known_crossings(tmp_path):
    path = tmp_path / "w.txt"
    # two columns per vector (time, value), two vectors; one falls twice, one once
    rows = [(0, 1.8, 0, 1.8), (1, 1.8, 1, 1.8), (2, 0.0, 2, 1.8), (3, 1.8, 3, 0.0),
            (4, 0.0, 4, 0.0)]
    path.write_text("\n".join(" ".join(str(x) for x in r) for r in rows) + "\n")
    assert bb.falls(str(path), 1, 0.9, 0) == [1.5, 3.5]
    assert bb.falls(str(path), 3, 0.9, 0) == [2.5]
    assert bb.falls(str(path), 1, 0.9, 2.0) == [3.5]


def test_falls_missing_or_garbled_fail(tmp_path):
    with pytest.raises(m.MeasureError):
        bb.falls(str(tmp_path / "none.txt"), 1, 0.9, 0)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1.8\n1 x\n")
    with pytest.raises(m.MeasureError):
        bb.falls(str(bad), 1, 0.9, 0)
    narrow = tmp_path / "narrow.txt"
    narrow.write_text("0 1.8\n1 0.0\n")
    with pytest.raises(m.MeasureError):
        bb.falls(str(narrow), 3, 0.9, 0)


def test_held_pulse_either_side_of_a_fall():
    clock = cd.Clock(1.0, 500.0)            # T 8 ns, high 4.25 ns
    fall1 = sp.wclk_fall(clock, 1)
    assert fall1 == pytest.approx(14.3)
    assert sp.held_pulse(clock, fall1 + 1.2) == 1
    assert sp.held_pulse(clock, fall1 - 0.2) == 0
    assert sp.held_pulse(clock, sp.wclk_fall(clock, 3) + 7.9) == 3


def test_kick_known_bump_and_flat_line():
    t = np.arange(0, 400e-9, 0.25e-9)
    line = 1e3 * t + 0.02                    # 1 mV/ns of drift, removed by the fit
    t_fire = 200e-9
    bump = 0.3e-3 * np.exp(-((t - t_fire - 10e-9) / 3e-9) ** 2)
    assert rk.kick(t, line + bump, t_fire) == pytest.approx(0.3e-3, rel=1e-3)
    assert rk.kick(t, line - 2 * bump, t_fire) == pytest.approx(0.6e-3, rel=1e-3)
    assert rk.kick(t, line, t_fire) < 1e-9


def test_kick_and_lines_fail_on_too_little(tmp_path):
    t = np.arange(0, 30e-9, 1e-9)
    with pytest.raises(m.MeasureError):
        rk.kick(t, t, 20e-9)
    with pytest.raises(m.MeasureError):
        rk.read_lines(str(tmp_path / "none.txt"))
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(m.MeasureError):
        rk.read_lines(str(short))
