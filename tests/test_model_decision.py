import math

import numpy as np
import pytest

from cactus_eye import model_bench, model_fit, stimulus

CASES = model_bench.ROOT / "tests" / "cases"


# the model's decision path

@pytest.fixture(scope="module")
def decision_steps(tmp_path_factory):
    bench = model_bench.Bench(tmp_path_factory.mktemp("decision"), None, None, 1.8, 1)
    bench.run("decision", (CASES / "model_decision.cir").read_text(), transistors=False)
    return bench.columns("decision.txt", ("time", "difference"))


@pytest.mark.parametrize("time, expected", [
    (0.5e-9, 0.0),
    (3.01e-9, 1e-3 * (1 - math.exp(-1))),
    (19e-9, 1e-3),
    (22.01e-9, 1e-3 + 2e-3 * (1 - math.exp(-1))),
    (39e-9, 3e-3),
    (59e-9, 2.5e-3),
])
def test_decision_follows_the_difference_and_the_amplifier_noise(decision_steps, time, expected):
    # amp_noise and tia_out add, thr subtracts, each behind the 2 ns pole
    value = np.interp(time, decision_steps["time"], decision_steps["difference"])
    assert value == pytest.approx(expected, abs=20e-6)


# the post-amplifier's own noise

def test_amplifier_noise_referred_by_its_gain():
    assert model_bench.amplifier_own_noise(2.4e-3, 37.5) == pytest.approx(64e-6)


@pytest.mark.parametrize("output_noise, gain", [(2.4e-3, 0.0), (2.4e-3, -37.5), (2.4e-3, math.nan), (0.0, 37.5),
                                                (math.nan, 37.5)])
def test_amplifier_noise_without_gain_or_noise_fails(output_noise, gain):
    with pytest.raises(model_bench.BenchError):
        model_bench.amplifier_own_noise(output_noise, gain)


def test_amplifier_noise_without_its_source_resistors_fails(tmp_path):
    bench = model_bench.Bench(tmp_path, None, None, 1.8, 1)
    with pytest.raises(model_bench.BenchError):
        model_bench.amplifier_noise(bench, "vd diff 0 0\nrsp dp inp 680\n", 0.0, 0b100000)
    assert not (tmp_path / "decision_noise.sp").exists()


def test_amplifier_stream_adds_in_power():
    args = ([1e3, 1e10], [3e-12, 3e-12], 0.5e-9, 1 << 16)
    front_end = model_fit.noise_waveform(*args, seed=7)
    amplifier = model_fit.noise_waveform(*args, seed=(7, model_bench.AMPLIFIER_STREAM))
    assert abs(np.corrcoef(front_end, amplifier)[0, 1]) < 0.02
    assert np.std(front_end + amplifier) / np.std(front_end) == pytest.approx(math.sqrt(2), rel=0.02)


# sensitivity from an eye

def square_eye(levels, sigma, seed=3):
    sent = stimulus.pattern_chips()
    start = 100e-9
    time = np.arange(0, start + (len(sent) + 8) * stimulus.CHIP, 0.1e-9)
    index = np.clip(np.floor((time - start) / stimulus.CHIP).astype(int), 0, len(sent) - 1)
    light = np.asarray(sent, dtype=bool)[index] & (time >= start)
    clean = np.where(light, levels[0], levels[1])
    noisy = clean + np.random.default_rng(seed).normal(0.0, sigma, len(time))
    return time, start, sent, {"clean": clean, "noisy": noisy}


def test_sensitivity_of_a_known_eye():
    # 5 mV either side at 2 uA is 2500 V/A, so Q sigma / 2500 V/A
    time, start, sent, run = square_eye((5e-3, -5e-3), 0.5e-3)
    values = model_bench.eye_figures(time, start, sent, run, 0.0)
    assert (values["high"], values["low"]) == pytest.approx((5e-3, -5e-3), rel=1e-6)
    assert values["sigma"] == pytest.approx(0.5e-3, rel=0.02)
    assert values["sensitivity"] == pytest.approx(5.998 * 0.5e-3 / 2500, rel=0.02)


@pytest.mark.parametrize("offset", [0.4e-3, -0.4e-3])
def test_decision_offset_of_either_sign_costs_input(offset):
    time, start, sent, run = square_eye((5e-3, -5e-3), 0.5e-3)
    centred = model_bench.eye_figures(time, start, sent, run, 0.0)["sensitivity"]
    shifted = model_bench.eye_figures(time, start, sent, run, offset)["sensitivity"]
    assert shifted > centred * 1.03


def test_inverted_eye_fails():
    time, start, sent, run = square_eye((-5e-3, 5e-3), 0.5e-3)
    with pytest.raises(model_fit.FitError):
        model_bench.eye_figures(time, start, sent, run, 0.0)
