"""The restart bench's measure and the timing of its second release."""
import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import chandeck as cd  # noqa: E402
import cwmeas as m  # noqa: E402
import restart  # noqa: E402

LSB = restart.LSB10
COUNTS = np.arange(1, restart.COUNTS + 1)


def straight(start=0.1, slope=LSB):
    return start + slope * COUNTS


def test_a_start_offset_reads_as_itself():
    first = straight()
    assert restart.restart_difference(first, first + 0.3 * LSB) / LSB == pytest.approx(0.3)
    assert restart.restart_difference(first, first - 0.3 * LSB) / LSB == pytest.approx(0.3)


def test_a_slope_error_counts_at_the_top_of_the_range():
    first = straight()
    second = straight(slope=LSB * 1.002)
    # 0.2 % of the 0.45 V span is about 2 LSB, reached at the last count inside 0.55 V
    assert restart.restart_difference(first, second) / LSB == pytest.approx(2.0, rel=0.05)


def test_counts_outside_the_range_are_not_judged():
    first = straight(start=0.0985, slope=LSB * 1.01)
    second = first.copy()
    second[first < 0.10] += 0.01    # the first counts, below 0.10 V
    second[first > 0.55] += 0.01    # the last ones, past 0.55 V
    assert np.sum(first < 0.10) == 3 and np.sum(first > 0.55) > 0
    assert restart.restart_difference(first, second) == 0.0


def test_garbled_or_short_ramps_fail():
    first = straight()
    with pytest.raises(m.MeasureError):
        restart.restart_difference(first, first[:-1])
    bad = first.copy()
    bad[100] = np.nan
    with pytest.raises(m.MeasureError):
        restart.restart_difference(first, bad)
    with pytest.raises(m.MeasureError):
        restart.restart_difference(np.full(restart.COUNTS, 0.2), np.full(restart.COUNTS, 0.2))


def test_second_release_at_the_shortest_restart(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    t_rel = 570.0
    deck = cd.ramp_deck("t", "/h", "/n", 73, False, t_rel, 1024, restart=True)
    last = t_rel + 1024 * cd.CCLK_NS
    # BUSY high again 3 counts after it fell, the ramp released WAKE + 2 counts later
    assert cd.restart_time(t_rel, 1024) == pytest.approx(last + (3 + cd.WAKE + 2) * cd.CCLK_NS)
    rst = re.search(r"^Vrr rrs 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    busy = re.search(r"^Vbusy busys 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    rst_times = [float(x[:-1]) for x in rst[2::2]]
    busy_times = [float(x[:-1]) for x in busy[2::2]]
    assert rst_times == pytest.approx([t_rel, t_rel + 0.1, last, last + 0.1,
                                       cd.restart_time(t_rel, 1024),
                                       cd.restart_time(t_rel, 1024) + 0.1])
    assert busy_times[2:] == pytest.approx([last, last + 0.1,
                                            last + 3 * cd.CCLK_NS,
                                            last + 3 * cd.CCLK_NS + 0.1])
