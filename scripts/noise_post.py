"""noise post script: reads the noise deck's terms from run.log in $SIGNOFF_DIR and
prints ramp_uv and total_uv, the input-referred noise of a held sample (an estimate
from .noise plus the sampled track-mode noise; ngspice has no periodic noise analysis).
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cwmeas as m  # noqa: E402

T_CONV_S = 1024 * 4e-9   # a 10-bit conversion: 1024 counts of 4 ns


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    if not os.path.isfile(path):
        raise m.MeasureError(f"missing {path}")
    f = m.read_figures(open(path).read(),
                       ["hold_uv", "comp_uv", "comp_a0", "buf_uv", "ramp_si", "ramp_cf"])
    ramp_v2 = m.ramp_noise_v2(f["ramp_si"], T_CONV_S, f["ramp_cf"])
    comp_on_v2 = (f["comp_uv"] * 1e-6 * f["comp_a0"]) ** 2
    # the buffer's noise is inside the comparator-output term (buffer and comparator were
    # simulated together), so its own term enters the sum as zero
    total = m.noise_total_uv((f["hold_uv"] * 1e-6) ** 2, comp_on_v2, f["comp_a0"], 0.0, ramp_v2)
    print(f"ramp_uv = {math.sqrt(ramp_v2) * 1e6:.2f}")
    print(f"total_uv = {total:.2f}")


if __name__ == "__main__":
    try:
        main()
    except m.MeasureError as exc:
        print(f"noise_post: {exc}", file=sys.stderr)
        sys.exit(1)
