import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cactus_eye import model_bench, model_fit

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = np.logspace(5, 10, 101)
OMEGA = 2 * np.pi * FREQUENCY


# error rate and Q

def test_q_at_the_target_rate():
    assert model_fit.q_for_rate(1e-9) == pytest.approx(5.998, abs=1e-3)


def test_symmetric_eye_gives_half_erfc():
    sigma = 1e-3
    assert model_fit.error_rate(5.998 * sigma, -5.998 * sigma, sigma, sigma) == pytest.approx(1e-9, rel=0.01)


@pytest.mark.parametrize("order", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_unequal_spreads_in_both_orders(order):
    high, low = order
    rate = model_fit.error_rate(6e-3, -6e-3, high, low)
    expected = 0.25 * math.erfc(6 / math.sqrt(2)) + 0.25 * math.erfc(3 / math.sqrt(2))
    assert rate == pytest.approx(expected, rel=1e-6)


def test_q_factor_of_known_eye():
    assert model_fit.q_factor(10e-3, -2e-3, 1e-3, 1e-3) == pytest.approx(6.0)


def test_eye_splits_the_levels():
    sent = [1, 0, 1, 0, 1, 0]
    samples = [3.0, -1.0, 5.0, -3.0, 4.0, -2.0]
    high, low, spread_high, spread_low = model_fit.eye(samples, sent)
    assert (high, low) == pytest.approx((4.0, -2.0))
    assert spread_high == pytest.approx(np.std([3.0, 5.0, 4.0]))
    assert spread_low == pytest.approx(np.std([-1.0, -3.0, -2.0]))


def test_eye_of_one_level_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.eye([1.0, 2.0], [1, 1])


# sensitivity

def test_noise_limited_sensitivity():
    # a 10 kOhm eye opens 5 mV per uA on each side of the threshold; Q sigma / 5 kOhm
    amplitude = model_fit.sensitivity(5e3, -5e3, 0.0, 0.0, 1e-3)
    assert amplitude == pytest.approx(5.998e-3 / 5e3, rel=1e-3)


def test_pattern_spread_costs_input():
    clean = model_fit.sensitivity(5e3, -5e3, 0.0, 0.0, 1e-3)
    spread = model_fit.sensitivity(5e3, -5e3, 300.0, 300.0, 1e-3)
    assert spread > clean * 1.05


@pytest.mark.parametrize("offset", [0.5e-3, -0.5e-3])
def test_offset_of_either_sign_costs_the_same(offset):
    centred = model_fit.sensitivity(5e3, -5e3, 0.0, 0.0, 1e-3)
    shifted = model_fit.sensitivity(5e3, -5e3, 0.0, 0.0, 1e-3, offset)
    other = model_fit.sensitivity(5e3, -5e3, 0.0, 0.0, 1e-3, -offset)
    assert shifted > centred
    assert shifted == pytest.approx(other, rel=1e-6)


def test_closed_eye_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.sensitivity(-5e3, 5e3, 0.0, 0.0, 1e-3)


def test_eye_that_never_opens_enough_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.sensitivity(5e3, -5e3, 4e3, 4e3, 1e-3)


# block fits

def test_shunt_of_known_admittance():
    admittance = 2e-6 + 1j * OMEGA * 4.3e-12
    conductance, capacitance = model_fit.shunt(FREQUENCY, admittance)
    assert conductance == pytest.approx(2e-6)
    assert capacitance == pytest.approx(4.3e-12)


def test_stage_of_known_transconductor():
    gm, go, capacitance = 5e-3, 1.5e-3, 150e-15
    load = 0.1e-3 + 1j * OMEGA * 60e-15
    total = go + 1j * OMEGA * capacitance + load
    fitted = model_fit.stage(FREQUENCY, -gm / total, 1 / total, load)
    assert fitted == pytest.approx((gm, go, capacitance), rel=1e-3)


def test_stage_that_does_not_invert_fails():
    total = 1.5e-3 + 1j * OMEGA * 150e-15
    with pytest.raises(model_fit.FitError):
        model_fit.stage(FREQUENCY, 5e-3 / total, 1 / total)


def test_square_law_of_known_clamp():
    voltage = np.linspace(0.0, 0.8, 161)
    current = model_fit.ekv(voltage, 150e-6, 0.5, 0.07)
    keep = current > 1e-7
    fitted = model_fit.fit_ekv(voltage[keep], current[keep])
    assert fitted == pytest.approx((150e-6, 0.5, 0.07), rel=1e-2)


def test_square_law_without_current_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.fit_ekv([0.1, 0.2, 0.3], [0.0, 0.0, 0.0])


def test_swing_of_known_limit():
    excursion = np.linspace(0.01, 3.0, 60)
    assert model_fit.swing(excursion, 0.6 * np.tanh(excursion / 0.6)) == pytest.approx(0.6, rel=1e-3)


def test_time_constant_of_rc_lowpass(rc_raw):
    from cactus_eye.rawfile import read_raw
    response = read_raw(rc_raw[1])
    assert model_fit.first_order_tau(response["frequency"], response["out"]) == pytest.approx(1e-9, rel=0.01)


def test_lowpass_that_never_falls_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.first_order_tau(FREQUENCY, np.ones_like(FREQUENCY))


def test_integrator_of_known_network():
    frequency = np.logspace(3, 8, 51)
    omega = 2 * np.pi * frequency
    admittance = 0.16e-6 + 1j * omega * 2.5e-12 + 1j * omega * 20e-12 / (1 + 1j * omega * 30e3 * 20e-12)
    fitted = model_fit.integrator(frequency, admittance)
    assert fitted == pytest.approx((0.16e-6, 2.5e-12, 20e-12, 30e3), rel=1e-2)


def test_integrator_above_its_band_fails():
    frequency = np.logspace(7.5, 8, 11)
    omega = 2 * np.pi * frequency
    with pytest.raises(model_fit.FitError):
        model_fit.integrator(frequency, 0.16e-6 + 1j * omega * 20e-12 / (1 + 1j * omega * 30e3 * 20e-12))


# sinking limit, sourcing limit, voltage and offset, each order of the limits
TRANSCONDUCTORS = [(0.48e-6, 1.38e-6, 0.085, -0.005), (1.38e-6, 0.48e-6, 0.085, 0.02)]


@pytest.mark.parametrize("known", TRANSCONDUCTORS)
def test_transconductor_with_unequal_limits(known):
    delta = np.linspace(-0.25, 0.25, 251)
    fitted = model_fit.transconductor(delta, model_fit.transconductor_current(delta, *known))
    names = ("ota_sink", "ota_source", "ota_voltage", "ota_offset")
    assert [fitted[name] for name in names[:3]] == pytest.approx(known[:3], rel=1e-3)
    assert fitted["ota_offset"] == pytest.approx(known[3], abs=1e-4)


def test_transconductor_balance_of_a_known_curve():
    sink, source, voltage, offset = TRANSCONDUCTORS[0]
    balance = model_fit.balance(sink, source, voltage, offset)
    assert model_fit.transconductor_current(balance, sink, source, voltage, offset) == pytest.approx(0, abs=1e-12)
    assert balance == pytest.approx(0.0398, abs=2e-4)
    assert model_fit.balance(source, sink, voltage, offset) == pytest.approx(2 * offset - balance, abs=1e-9)


def test_transconductor_of_the_wrong_sign_fails():
    delta = np.linspace(-0.25, 0.25, 251)
    with pytest.raises(model_fit.FitError):
        model_fit.transconductor(delta, -model_fit.transconductor_current(delta, *TRANSCONDUCTORS[0]))


@pytest.mark.parametrize("current", [np.full(251, 1e-6), np.full(251, np.nan), np.zeros(251), np.zeros(5)])
def test_garbled_transconductor_curve_fails(current):
    with pytest.raises(model_fit.FitError):
        model_fit.transconductor(np.linspace(-0.25, 0.25, len(current)), current)


def test_transconductor_with_slew_tails_misses():
    delta = np.linspace(-0.25, 0.25, 251)
    current = model_fit.transconductor_current(delta, *TRANSCONDUCTORS[0]) + 20e-6 * (delta > 0.15)
    with pytest.raises(model_fit.FitError):
        model_fit.transconductor(delta, current)


# off-side clamp above a straight share of the transconductor: a square law switched in at a level,
# the level above the square law's knee (as at tt) and below it (as at ss_cold)
CLAMPS = [(5e-9, 1.157, 1.6e-3, 1.1777, 2e-3), (1e-6, 1.156, 0.053, 1.041, 5e-3)]


def clamp_sweep(clamp, offset=-0.41e-6, line=0.16e-6):
    hold = np.arange(0.857, 1.257, 2e-3)
    return hold, offset + line * (hold - hold[0]) + model_fit.gated_ekv(hold, *clamp)


@pytest.mark.parametrize("offset", [-0.41e-6, 0.48e-6])
def test_off_clamp_of_a_known_knee(offset):
    fitted = model_fit.off_clamp(*clamp_sweep(CLAMPS[0], offset), 3e-6)
    hold = np.linspace(1.17, 1.20, 16)
    assert model_fit.gated_ekv(hold, *fitted) == pytest.approx(model_fit.gated_ekv(hold, *CLAMPS[0]), rel=0.01, abs=1e-9)
    assert fitted[3] == pytest.approx(CLAMPS[0][3], abs=1e-3)


def test_off_clamp_of_a_known_square_law():
    fitted = model_fit.off_clamp(*clamp_sweep(CLAMPS[1]), 3e-6)
    hold = np.linspace(1.16, 1.23, 15)
    assert model_fit.gated_ekv(hold, *fitted) == pytest.approx(model_fit.gated_ekv(hold, *CLAMPS[1]), rel=0.02)


def test_off_clamp_fits_only_what_the_transconductor_can_drive():
    hold, current = clamp_sweep(CLAMPS[0])
    current = current + 0.5 * np.maximum(current - current[0] - 3e-6, 0)
    fitted = model_fit.off_clamp(hold, current, 3e-6)
    probe = np.linspace(1.17, 1.19, 11)
    assert model_fit.gated_ekv(probe, *fitted) == pytest.approx(model_fit.gated_ekv(probe, *CLAMPS[0]), rel=0.02, abs=1e-9)


def test_clamp_window_brackets_a_wall():
    hold = np.arange(1.156, 1.556, 2e-3)
    current = -0.57e-6 + 0.18e-6 * (hold - hold[0]) + model_fit.gated_ekv(hold, 1e-6, 1.49, 5e-3, 1.5063, 1e-4)
    start, stop = model_fit.clamp_window(hold, current, 3.6e-6)
    assert start == pytest.approx(1.502, abs=1e-6)
    assert stop == pytest.approx(1.508, abs=1e-6)
    fine = np.linspace(start, stop, 101)
    both = np.concatenate([hold, fine])
    current = -0.57e-6 + 0.18e-6 * (both - hold[0]) + model_fit.gated_ekv(both, 1e-6, 1.49, 5e-3, 1.5063, 1e-4)
    fitted = model_fit.off_clamp(both, current, 3.6e-6)
    assert fitted[3] == pytest.approx(1.5063, abs=2e-4)
    narrower = model_fit.clamp_window(both, current, 3.6e-6)
    assert narrower is None or narrower[1] - narrower[0] < 0.2 * (stop - start)
    with pytest.raises(model_fit.FitError):
        model_fit.off_clamp(hold, current[:len(hold)], 3.6e-6)


def test_off_clamp_that_sources_fails():
    hold, current = clamp_sweep(CLAMPS[0])
    with pytest.raises(model_fit.FitError):
        model_fit.off_clamp(hold, -current, 3e-6)


@pytest.mark.parametrize("change", ["flat", "nan", "short", "unequal"])
def test_garbled_off_clamp_sweep_fails(change):
    hold, current = clamp_sweep(CLAMPS[0])
    if change == "flat":
        current = np.full_like(hold, -0.41e-6)
    elif change == "nan":
        current[40] = np.nan
    elif change == "short":
        hold, current = hold[:10], current[:10]
    else:
        hold = hold[:-1]
    with pytest.raises(model_fit.FitError):
        model_fit.off_clamp(hold, current, 3e-6)


def test_crossing_of_a_line():
    assert model_fit.crossing([0.0, 1.0, 2.0], [-1.0, 1.0, 3.0], 0.5) == pytest.approx(0.75)


@pytest.mark.parametrize("levels, expected", [([0.0, 0.0, 1.8, 1.8], 1), ([1.8, 0.0, 0.0, 0.0], 0)])
def test_bracket_of_a_step(levels, expected):
    assert model_fit.bracket([-2e-3, 0.0, 2e-3, 4e-3], levels, 0.9) == expected


def test_curve_that_never_crosses_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.crossing([0.0, 1.0], [1.0, 2.0], 0.0)


# seeded noise

def test_white_noise_has_its_density():
    density = 3e-12
    step, points = 0.5e-9, 1 << 16
    wave = model_fit.noise_waveform([1e3, 1e10], [density, density], step, points, seed=3)
    expected = density * math.sqrt(1 / (2 * step))
    assert np.std(wave) == pytest.approx(expected, rel=0.03)


def test_band_keeps_only_its_share():
    step, points = 0.5e-9, 1 << 16
    full = model_fit.noise_waveform([1e3, 1e10], [3e-12, 3e-12], step, points, seed=3)
    band = model_fit.noise_waveform([1e3, 1e10], [3e-12, 3e-12], step, points, seed=3, band=(1e5, 1e8))
    assert np.std(band) / np.std(full) == pytest.approx(math.sqrt((1e8 - 1e5) / 1e9), rel=0.05)


def test_noise_repeats_with_its_seed_only():
    args = ([1e5, 1e9], [2e-12, 4e-12], 0.5e-9, 4096)
    assert np.array_equal(model_fit.noise_waveform(*args, seed=5), model_fit.noise_waveform(*args, seed=5))
    assert not np.array_equal(model_fit.noise_waveform(*args, seed=5), model_fit.noise_waveform(*args, seed=6))


def test_negative_density_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.noise_waveform([1e5, 1e9], [2e-12, -1e-12], 0.5e-9, 1024, seed=1)


# bench inputs

def test_columns_of_a_wrdata_file(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 0.0 1.0\n 0.1 1.5\n 0.2 2.0\n")
    columns = model_bench.read_columns(path, ("x", "y"))
    assert columns["y"] == pytest.approx([1.0, 1.5, 2.0])


@pytest.mark.parametrize("text", ["", " 0.0 1.0\n 0.1\n", " 0.0 nan\n 0.1 1.0\n", " 0.0 1.0 2.0\n 0.1 1.0 2.0\n",
                                  "garbled\n"])
def test_garbled_wrdata_file_fails(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_columns(path, ("x", "y"))


def test_missing_wrdata_file_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_columns(tmp_path / "none.txt", ("x", "y"))


def test_lowpass_step_reaches_63_percent_at_tau():
    time = np.linspace(0, 100e-9, 1001)
    step = np.where(time > 10e-9, 1.0, 0.0)
    grid, out = model_bench.lowpass(time, step, 5e-9)
    assert np.interp(15e-9, grid, out) == pytest.approx(1 - math.exp(-1), abs=0.03)
    assert np.interp(20e-9, grid, out) == pytest.approx(1 - math.exp(-2), abs=0.03)


def test_failed_deck_raises(tmp_path):
    bench = model_bench.Bench(tmp_path, None, None, 1.8, 1)
    with pytest.raises(model_bench.BenchError):
        bench.run("broken", "r1 a 0 1k\nnosuchelement a b c\n.control\nop\nprint v(a)\n.endc\n", transistors=False)


def test_deck_line_that_is_not_there_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.circuit("tia_ac.sp", [("xtia nowhere", "xtia")])


def test_bench_without_its_environment_exits_non_zero():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, "-m", "cactus_eye.model_bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_off_clamp_beside_a_share_that_bends_near_the_rail():
    # as at ff_hot: the transconductor's mirror leaves saturation as hold nears the rail, so its
    # share falls by 0.7 uA over the top 0.2 V of the sweep before the clamp trips at 1.905 V
    hold = np.arange(1.557, 2.057, 2e-3)
    fine = np.arange(1.897, 1.915, 2e-4)
    both = np.concatenate([hold, fine])
    drain = np.clip((2.0 - both) / 0.3, 0, 1)
    clamp = (1.8e-5, 1.912, 2.4e-3, 1.80, 3e-3)
    current = -0.86e-6 * (2 * drain - drain ** 2) + model_fit.gated_ekv(both, *clamp)
    assert model_fit.clamp_window(hold, current[:len(hold)], 4.6e-6) is not None
    fitted = model_fit.off_clamp(both, current, 4.6e-6)
    probe = np.linspace(1.906, 1.911, 11)
    assert model_fit.gated_ekv(probe, *fitted) == pytest.approx(model_fit.gated_ekv(probe, *clamp), rel=0.05, abs=5e-8)
