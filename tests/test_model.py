"""Known answers of the channel model and its bench's readers."""
import json
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import cuewave as model  # noqa: E402
import cwmeas as m  # noqa: E402
import model_bench as bench  # noqa: E402

COUNTS = np.arange(1, model.COUNTS + 1)


def ideal(**changes):
    parameters = dict(
        gain=np.ones(16), pedestal_v=np.zeros(16), trip_levels_v=[0.125, 0.525],
        trip_shift_v=np.zeros((16, 2)), stage_s=500e-12, step_error_s=np.zeros(16),
        ramp_start_v=0.1, ramp_slope_v=model.LSB_V, ramp_inl_v=np.zeros(model.COUNTS),
        hold_noise_v=0.0, conversion_noise_v=0.0, temp_c=27.0)
    parameters.update(changes)
    return model.Channel(**parameters)


# ---- ramp INL ----
def test_straight_ramp_has_no_inl():
    ramp = 0.1 + model.LSB_V * COUNTS
    assert model.ramp_inl_lsb(ramp) < 1e-6


def test_bowed_ramp_inl_is_a_sixth_of_its_bow():
    # q x^2 over the range leaves q/6 at the ends of the best-fit line
    x = (COUNTS - 1) / (model.COUNTS - 1)
    bow = 12 * model.LSB_V
    ramp = 0.1 + 0.44 * x + bow * x ** 2
    assert model.ramp_inl_lsb(ramp) == pytest.approx(2.0, rel=0.01)
    assert model.ramp_inl_lsb(0.1 + 0.44 * x - bow * x ** 2) == pytest.approx(2.0, rel=0.01)


def test_inl_only_inside_the_range():
    ramp = 0.1 + model.LSB_V * COUNTS
    ramp[:3] = 0.05            # a dip below 0.10 V at the release is outside the range
    assert model.ramp_inl_lsb(ramp) < 1e-6


def test_garbled_ramp_fails():
    with pytest.raises(model.ModelError):
        model.ramp_inl_lsb([0.1, np.nan, 0.2, 0.3])
    with pytest.raises(model.ModelError):
        model.ramp_inl_lsb(np.full(100, 0.7))


# ---- codes ----
def test_code_of_a_known_level():
    channel = ideal()
    level = 0.1 + 512.5 * model.LSB_V
    # crossing at count 512.5, plus the synchroniser's two counts
    assert channel.codes(np.full(16, level)).tolist() == [514] * 16


def test_pedestal_and_trip_shift_move_the_code_their_way():
    level = 0.1 + 300.5 * model.LSB_V
    up = ideal(pedestal_v=np.full(16, 10 * model.LSB_V))
    assert up.codes(np.full(16, level))[0] == 312
    late = ideal(trip_shift_v=np.full((16, 2), -20 * model.LSB_V))
    assert late.codes(np.full(16, level))[0] == 282


def test_ends_of_the_conversion():
    channel = ideal()
    assert channel.codes(np.full(16, 0.05))[0] == 0
    assert channel.codes(np.full(16, 0.7))[0] == model.COUNTS - 1


def test_ramp_inl_bends_the_code():
    inl = np.zeros(model.COUNTS)
    inl[400:] = 3 * model.LSB_V          # ramp 3 LSB high from count 401: earlier trip
    channel = ideal(ramp_inl_v=inl)
    level = 0.1 + 600.5 * model.LSB_V
    assert channel.codes(np.full(16, level))[0] == 599


# ---- gain ----
def test_known_gain_error_shows_as_itself():
    reference = ideal()
    high = ideal(gain=np.full(16, 1.02))
    levels = (0.175, 0.475)
    g_ref = model.input_gain(*levels, reference.codes(np.full(16, levels[0])),
                             reference.codes(np.full(16, levels[1])))
    g_high = model.input_gain(*levels, high.codes(np.full(16, levels[0])),
                              high.codes(np.full(16, levels[1])))
    assert g_ref == pytest.approx(1 / model.LSB_V, rel=0.005)
    assert model.gain_error_pct(g_high, g_ref) == pytest.approx(2.0, abs=0.3)


def test_gain_error_is_not_negative_either_way():
    assert model.gain_error_pct(98.0, 100.0) == pytest.approx(2.0)
    assert model.gain_error_pct(102.0, 100.0) == pytest.approx(2.0)


def test_gain_needs_two_levels():
    with pytest.raises(model.ModelError):
        model.input_gain(0.3, 0.3, [1, 2], [3, 4])
    with pytest.raises(model.ModelError):
        model.input_gain(0.2, 0.4, [1, 2], [3])


# ---- noise ----
def test_ktc_of_100_ff_at_300_k():
    assert model.ktc_noise_v(100e-15, 300 - 273.15) == pytest.approx(0.2035e-3, rel=0.002)


def test_noise_adds_in_squares():
    channel = ideal(hold_noise_v=3e-4, conversion_noise_v=4e-4)
    assert channel.input_noise_v() == pytest.approx(5e-4)


def test_held_noise_has_its_rms():
    channel = ideal(hold_noise_v=2e-4)
    held = channel.hold(np.full((20000, 16), 0.3), np.random.default_rng(1))
    assert np.std(held) == pytest.approx(2e-4, rel=0.03)


# ---- parameters and bench figures ----
def test_parameters_round_trip(tmp_path):
    channel = ideal(gain=np.linspace(0.99, 1.01, 16))
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"parameters": channel.to_dict()}))
    again = model.Channel.load(str(path))
    assert np.allclose(again.gain, channel.gain)


def test_missing_or_garbled_parameter_fails(tmp_path):
    good = ideal().to_dict()
    missing = dict(good)
    del missing["ramp_slope_v"]
    with pytest.raises(model.ModelError):
        model.Channel.from_dict(missing)
    for bad in ("abc", float("nan"), [1.0, 2.0]):
        garbled = dict(good, hold_noise_v=bad)
        with pytest.raises(model.ModelError):
            model.Channel.from_dict(garbled)
    path = tmp_path / "model.json"
    path.write_text("{not json")
    with pytest.raises(model.ModelError):
        model.Channel.load(str(path))
    with pytest.raises(model.ModelError):
        model.Channel.load(str(tmp_path / "absent.json"))


def test_bench_figure_missing_or_garbled_fails():
    with pytest.raises(m.MeasureError):
        m.read_figures("hold_uv = 150\n", ["hold_uv", "comp_uv"])
    with pytest.raises(m.MeasureError):
        m.read_figures("hold_uv = 1.5e-4x\n", ["hold_uv"])


def test_waveform_file_missing_or_short_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        bench.cd.read_wave(str(tmp_path / "absent.txt"), 1)
    path = tmp_path / "wave.txt"
    path.write_text("0 0.1\n1e-9 0.2\n")
    with pytest.raises(m.MeasureError):
        bench.cd.read_wave(str(path), 2)
    t, (ramp,) = bench.cd.read_wave(str(path), 1)
    assert ramp.tolist() == [0.1, 0.2]
