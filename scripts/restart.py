"""restart: the ramps of two conversions at the shortest restart, as a signoff command bench.

At signoff's corner: the 10-bit trim search, then the whole channel with nothing written,
released once and, as BUSY falls at the last count, again at the shortest restart that the
logic allows. Prints restart_lsb, the largest difference of the second ramp from the first,
count by count over 0.10-0.55 V, in 10-bit LSB, and the two ramps' starts and ends.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import chandeck as cd  # noqa: E402
import cwmeas as m  # noqa: E402

COUNTS = 1024
LSB10 = m.SPAN_V / COUNTS


def restart_difference(first, second, low=0.10, high=m.RAMP_END_MAX_V):
    """Largest |second - first| (V) over the counts where the first ramp lies in low-high."""
    first, second = np.asarray(first, float), np.asarray(second, float)
    if first.shape != second.shape or not np.all(np.isfinite(first) & np.isfinite(second)):
        raise m.MeasureError("garbled ramps")
    if not (first.min() <= low + 0.005 and first.max() >= m.RAMP_END_MIN_V):
        raise m.MeasureError(f"the first ramp, {first.min():.4f} to {first.max():.4f} V, does not "
                             f"span {low}-{high} V")
    inside = (first >= low) & (first <= high)
    return float(np.max(np.abs(second[inside] - first[inside])))


def main():
    header, netlist, workdir = cd.env_paths()
    log = open(os.path.join(workdir, "restart.log"), "w", buffering=1)
    code, _, _ = cd.trim_search(header, netlist, workdir, log, mode8=False)
    t_rel = 50.0 + (cd.WAKE + 2) * cd.CCLK_NS
    t_rel2 = cd.restart_time(t_rel, COUNTS)
    wave = "restart_ramp.txt"
    deck = cd.ramp_deck(f"restart, code {code}", header, netlist, code, False, t_rel, COUNTS,
                        wave=wave, restart=True)
    cd.run_deck("restart", deck, [], workdir, log)
    t, (ramp,) = cd.read_wave(os.path.join(workdir, wave), 1)
    first = cd.ramp_at_counts(t, ramp, t_rel, COUNTS)
    second = cd.ramp_at_counts(t, ramp, t_rel2, COUNTS)
    diff = restart_difference(first, second)
    gap = t_rel2 - t_rel - COUNTS * cd.CCLK_NS
    log.write(f"code {code}: first ramp {first[0]:.5f} to {first[-1]:.5f} V, second "
              f"{second[0]:.5f} to {second[-1]:.5f} V, released {gap:.0f} ns after the first "
              f"one's last count\n")
    print(f"trim10_code = {code}")
    print(f"first_start_mv = {first[0] * 1e3:.3f}")
    print(f"second_start_mv = {second[0] * 1e3:.3f}")
    print(f"first_end_mv = {first[-1] * 1e3:.3f}")
    print(f"second_end_mv = {second[-1] * 1e3:.3f}")
    print(f"restart_lsb = {diff / LSB10:.4f}")


if __name__ == "__main__":
    try:
        main()
    except m.MeasureError as exc:
        print(f"restart: {exc}", file=sys.stderr)
        sys.exit(1)
