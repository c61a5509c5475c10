"""scripts/pulse.py: the detector-like pulse's points."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import pulse  # noqa: E402


def test_pulse_rises_then_falls_by_its_time_constant():
    pts = pulse.pulse_points(10.0, 200.0)
    t, v = zip(*pts)
    assert list(t) == sorted(t)
    assert v[0] == v[1] == pulse.BASE and t[1] == 10.0
    peak = v.index(max(v))
    assert t[peak] == pytest.approx(10.0 + pulse.RISE_NS)
    assert max(v) == pytest.approx(pulse.BASE + pulse.HEIGHT)
    # one decay constant after the peak: 1/e of the height is left
    k = min(range(len(t)), key=lambda i: abs(t[i] - (t[peak] + pulse.DECAY_NS)))
    assert v[k] - pulse.BASE == pytest.approx(pulse.HEIGHT / math.e, rel=1e-3)
    assert pts[-1] == (200.0, pulse.BASE)
