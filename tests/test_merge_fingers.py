"""layout/merge_fingers.py: identical parallel fingers become one instance with m and mult."""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers as mf  # noqa: E402

HEAD = [".subckt cw_array a b g VDD VSS", "Cw0 a VSS 1e-15"]
P = "sky130_fd_pr__pfet_01v8"


def finger(name, d, s, ad="1", as_="1", pd="4", ps="4", w="2", g="g"):
    return f"{name} {d} {g} {s} VDD {P} ad={ad} pd={pd} as={as_} ps={ps} w={w} l=0.18"


def test_identical_fingers_merge_either_way_round():
    lines = HEAD + [finger("X1", "a", "b"), finger("X2", "b", "a"), finger("X3", "a", "b"),
                    finger("X4", "a", "b", w="3"), "X5 a VSS sky130_fd_pr__cap_mim_m3_1 l=6 w=6",
                    ".ends cw_array"]
    head, merged, tail = mf.merge(lines)
    assert head == HEAD + ["X5 a VSS sky130_fd_pr__cap_mim_m3_1 l=6 w=6"]
    assert tail == [".ends cw_array"]
    assert len(merged) == 2
    assert merged[0].startswith("X1 a g b VDD ") and merged[0].endswith(" m=3 mult=3")
    assert merged[1].startswith("X4 ") and " m=" not in merged[1]


def test_fingers_with_other_diffusion_stay_apart():
    # Magic gives a net's shared diffusion to one finger: that one is not like the others
    lines = HEAD + [finger("X1", "a", "b", as_="9", ps="20"), finger("X2", "a", "b"),
                    finger("X3", "a", "b"), ".ends cw_array"]
    _, merged, _ = mf.merge(lines)
    assert len(merged) == 2
    assert [x.split()[0] for x in merged] == ["X1", "X2"]
    assert "as=9" in merged[0] and merged[1].endswith(" m=2 mult=2")


def test_a_multiplied_or_garbled_input_fails(tmp_path):
    with pytest.raises(ValueError):
        mf.merge(HEAD + [finger("X1", "a", "b") + " m=2", ".ends cw_array"])
    bad = tmp_path / "bad.spice"
    bad.write_text("* no subcircuit\n")
    script = os.path.join(os.path.dirname(__file__), "..", "layout", "merge_fingers.py")
    run = subprocess.run([sys.executable, script, str(bad), str(tmp_path / "out.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0 and "no cw_array" in run.stderr
