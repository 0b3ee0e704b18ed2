import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cactus_eye import channel_post, offset_post, stimulus
from cactus_eye.rawfile import read_raw
from conftest import write_raw

ROOT = Path(__file__).resolve().parent.parent
SUPPLY = 1.8


def chip_points(start, levels, rise_delay, fall_delay):
    points, previous = [], 0
    for index, level in enumerate(levels):
        if level != previous:
            centre = start + index * stimulus.CHIP + (rise_delay if level else fall_delay)
            points += [(centre - 0.2e-9, previous * SUPPLY), (centre + 0.2e-9, level * SUPPLY)]
            previous = level
    return points


def pulse(time, start, stop):
    return np.where((time >= start) & (time < stop), SUPPLY, 0.0)


def channel_record(folder, rise_delay=3e-9, fall_delay=2e-9, current=1.5e-3, done_at=2.65e-6, code=27, dark=0,
                   lit_rise=0.12e-6, lit_release=0.45e-6, second_wrong=(), glitches=()):
    """A channel whose chips follow the light, with lit gating them and chips glitches at (start, stop) given."""
    levels = [0] * dark + stimulus.light_chips()[dark:] + [0] * 5
    second = [1 - chip if index in second_wrong else chip for index, chip in enumerate(stimulus.second_chips())] + [0]
    points = ([(0.0, 0.0)] + chip_points(stimulus.LIGHT_START, levels, rise_delay, fall_delay)
              + chip_points(stimulus.SECOND_START, second, rise_delay, fall_delay))
    time = np.arange(0, stimulus.CHANNEL_STOP, 0.1e-9)
    chips = np.interp(time, *zip(*points))
    for start, stop in glitches:
        chips = np.maximum(chips, pulse(time, start, stop))
    lit = pulse(time, stimulus.LIGHT_START + lit_rise, stimulus.last_light() + lit_release)
    lit = np.maximum(lit, pulse(time, stimulus.SECOND_START + lit_rise, 1.0))
    flat = np.full_like(time, 0.8)
    columns = {"time": time, "pd": flat, "tia_out": flat, "thr": flat, "chips": chips, "lit": lit,
               "done": np.interp(time, [0, done_at, done_at + 0.5e-9, 1], [0, 0, SUPPLY, SUPPLY]),
               "i(isupply)": np.full_like(time, current)}
    for bit in range(5, -1, -1):
        columns[f"trim{bit}"] = np.where(time > done_at - 0.3e-6, code >> bit & 1, 32 >> bit & 1) * SUPPLY
    return write_raw(folder / "channel.raw", columns)


def burst_lit(time, level, delay=5e-9):
    """lit rising a delay after the first chip of the burst whose amplitude reaches the level."""
    burst = stimulus.BURST
    index = next(index for index in range(burst.chips) if burst.amplitude(index) >= level)
    return pulse(time, burst.start + index * stimulus.CHIP + delay, stimulus.POWER_DOWN)


def offset_record(folder, raw_offset, cal_offset, code=29, level=1.1e-6):
    """A channel without hysteresis whose output is high while the test current exceeds its offset."""
    time = np.arange(0, stimulus.OFFSET_STOP, 0.25e-9)
    current = np.interp(time - 2e-9, *zip(*stimulus.pulse_points()))
    trimmed = time < stimulus.TRIMMED.end
    dec = np.where(current > np.where(trimmed, cal_offset, raw_offset), SUPPLY, 0.0)
    done = np.zeros_like(time)
    for phase in stimulus.PHASES:
        done[(time > phase.reset_release + 2.26e-6) & (time < phase.end)] = SUPPLY
    columns = {"time": time, "dec": dec, "lit": burst_lit(time, level), "done": done}
    for bit in range(5, -1, -1):
        bits = np.where(time < stimulus.POWER_DOWN, code >> bit & 1, 32 >> bit & 1)
        columns[f"trim{bit}"] = bits * SUPPLY
    return write_raw(folder / "offset.raw", columns)


def run_post(module, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(SUPPLY), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment, capture_output=True, text=True)


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.strip().split("\n"))}


# channel

def test_channel_figures(tmp_path):
    values = channel_post.figures(channel_record(tmp_path), SUPPLY)
    assert values["chip_errors"] == 0
    assert values["dcd_pct"] == pytest.approx(10, abs=0.1)
    assert values["power_mw"] == pytest.approx(2.7, rel=1e-3)


@pytest.mark.parametrize("rise, release", [(0.12e-6, 0.45e-6), (0.25e-6, 0.93e-6)])
def test_channel_lit_timing(tmp_path, rise, release):
    values = channel_post.figures(channel_record(tmp_path, lit_rise=rise, lit_release=release), SUPPLY)
    assert values["lit_rise_us"] == pytest.approx(rise * 1e6, abs=1e-3)
    assert values["lit_release_us"] == pytest.approx(release * 1e6, abs=1e-3)
    assert values["idle_high_ns"] == 0 and values["packet_end_high_ns"] == 0 and values["second_errors"] == 0


def test_channel_lit_that_never_falls_fails(tmp_path):
    with pytest.raises(channel_post.measure.MeasureError, match="lit did not fall"):
        channel_post.figures(channel_record(tmp_path, lit_release=1.2e-6), SUPPLY)


def test_channel_idle_and_packet_end_glitches(tmp_path):
    idle = (stimulus.LIGHT_START - 0.2e-6, stimulus.LIGHT_START - 0.19e-6)
    after = (stimulus.last_light() + 0.7e-6, stimulus.last_light() + 0.72e-6)
    values = channel_post.figures(channel_record(tmp_path, glitches=(idle, after)), SUPPLY)
    assert values["idle_high_ns"] == pytest.approx(10, abs=0.3)
    assert values["packet_end_high_ns"] == pytest.approx(20, abs=0.3)


def test_channel_second_packet_judged_after_its_settling(tmp_path):
    sent, start = stimulus.second_judged()
    skipped = len(stimulus.second_chips()) - len(sent)
    values = channel_post.figures(channel_record(tmp_path, second_wrong=(3, skipped + 2, skipped + 9)), SUPPLY)
    assert values["second_errors"] == 2 and values["chip_errors"] == 0


@pytest.mark.parametrize("dark", [0, 1, 20, 77])
def test_channel_acquisition_time(tmp_path, dark):
    values = channel_post.figures(channel_record(tmp_path, dark=dark), SUPPLY)
    wrong = [index for index in range(dark) if stimulus.light_chips()[index]]
    expected = (wrong[-1] + 1) * stimulus.CHIP * 1e6 if wrong else 0
    assert values["acquisition_us"] == pytest.approx(expected)
    assert values["chip_errors"] == 0


@pytest.mark.parametrize("done_at, code", [(2.65e-6, 27), (2.05e-6, 40)])
def test_channel_calibration_time_and_code(tmp_path, done_at, code):
    values = channel_post.figures(channel_record(tmp_path, done_at=done_at, code=code), SUPPLY)
    assert values["cal_time_us"] == pytest.approx((done_at - 0.19e-6) * 1e6, abs=2e-3)
    assert values["trim_code"] == code


@pytest.mark.parametrize("done_at", [stimulus.LIGHT_START + 0.1e-6, 1.0])
def test_channel_fails_when_done_misses_the_dark(tmp_path, done_at):
    with pytest.raises(channel_post.measure.MeasureError, match="done"):
        channel_post.figures(channel_record(tmp_path, done_at=done_at), SUPPLY)


def test_channel_post_prints_figures(tmp_path):
    channel_record(tmp_path, 2e-9, 3e-9)
    done = run_post("cactus_eye.channel_post", tmp_path)
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert values["chip_errors"] == 0 and values["dcd_pct"] == pytest.approx(10, abs=0.1)


def test_channel_post_fails_without_raw(tmp_path):
    done = run_post("cactus_eye.channel_post", tmp_path)
    assert done.returncode != 0 and "no such raw file" in done.stderr


def test_channel_post_fails_on_truncated_raw(tmp_path):
    path = channel_record(tmp_path)
    path.write_bytes(path.read_bytes()[:-100])
    done = run_post("cactus_eye.channel_post", tmp_path)
    assert done.returncode != 0 and done.stdout == ""


def test_channel_post_fails_without_supply_current(tmp_path):
    time = np.arange(0, stimulus.CHANNEL_STOP, 1e-9)
    write_raw(tmp_path / "channel.raw", {"time": time, "chips": np.zeros_like(time)})
    done = run_post("cactus_eye.channel_post", tmp_path)
    assert done.returncode != 0


# offset

@pytest.mark.parametrize("raw_offset, cal_offset, raw_expected, cal_expected", [
    (0.28e-6, 0.032e-6, 0.3, 0.04),
    (-0.28e-6, -0.032e-6, -0.3, 0.04),
    (0.51e-6, -0.185e-6, 0.55, 0.19),
])
def test_offset_figures(tmp_path, raw_offset, cal_offset, raw_expected, cal_expected):
    values = offset_post.figures(offset_record(tmp_path, raw_offset, cal_offset), SUPPLY)
    assert values["offset_raw_ua"] == pytest.approx(raw_expected, abs=1e-9)
    assert values["offset_cal_ua"] == pytest.approx(cal_expected, abs=1e-9)
    assert values["raw_trim_code"] == 32 and values["trim_code"] == 29


@pytest.mark.parametrize("level", [0.92e-6, 1.43e-6])
def test_offset_detector_level(tmp_path, level):
    values = offset_post.figures(offset_record(tmp_path, 0.2e-6, 0.05e-6, level=level), SUPPLY)
    assert values["detector_level_uapp"] == pytest.approx(level * 1e6, abs=0.02)


def test_offset_detector_level_fails_when_lit_rises_early_or_never(tmp_path):
    path = offset_record(tmp_path, 0.2e-6, 0.05e-6)
    waves = read_raw(path)
    for lit, reason in ((pulse(waves["time"], 3.5e-6, 1.0), "before"), (np.zeros_like(waves["time"]), "did not rise")):
        write_raw(path, {**{name: waves[name] for name in waves}, "lit": lit})
        with pytest.raises(offset_post.measure.MeasureError, match=reason):
            offset_post.figures(path, SUPPLY)


def test_negative_offset_beyond_the_limit_fails_it(tmp_path):
    # a sample resting high that needs -0.19 uA must read 0.19 against the 0.15 limit
    offset_record(tmp_path, 0.2e-6, -0.185e-6)
    done = run_post("cactus_eye.offset_post", tmp_path)
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["offset_cal_ua"] == pytest.approx(0.19, abs=1e-6)
    assert printed(done.stdout)["offset_cal_ua"] > 0.15


def test_offset_post_fails_when_no_pulse_moves_the_output(tmp_path):
    offset_record(tmp_path, 0.2e-6, 0.25e-6)
    done = run_post("cactus_eye.offset_post", tmp_path)
    assert done.returncode != 0 and "no test pulse" in done.stderr


def test_offset_post_fails_when_done_never_rises(tmp_path):
    path = offset_record(tmp_path, 0.2e-6, 0.05e-6)
    waves = read_raw(path)
    write_raw(path, {**{name: waves[name] for name in waves}, "done": np.zeros_like(waves["time"])})
    done = run_post("cactus_eye.offset_post", tmp_path)
    assert done.returncode != 0 and "done" in done.stderr


def test_offset_post_fails_on_garbled_raw(tmp_path):
    path = offset_record(tmp_path, 0.2e-6, 0.05e-6)
    blob = bytearray(path.read_bytes())
    blob[600:900] = bytes(300)
    path.write_bytes(bytes(blob))
    done = run_post("cactus_eye.offset_post", tmp_path)
    assert done.returncode != 0 and done.stdout == ""


def test_offset_post_fails_without_raw(tmp_path):
    done = run_post("cactus_eye.offset_post", tmp_path)
    assert done.returncode != 0


def calibrated_only_record(folder, cal_offset, code=40):
    time = np.arange(0, stimulus.CAL_ONLY_STOP, 0.25e-9)
    current = np.interp(time - 2e-9, *zip(*stimulus.pulse_points()))
    dec = np.where((current > cal_offset) & (time < stimulus.TRIMMED.end), SUPPLY, 0.0)
    columns = {"time": time, "dec": dec, "lit": burst_lit(time, 1.2e-6),
               "done": np.where(time > stimulus.TRIMMED.reset_release + 2.26e-6, SUPPLY, 0.0)}
    for bit in range(5, -1, -1):
        columns[f"trim{bit}"] = np.full_like(time, (code >> bit & 1) * SUPPLY)
    return write_raw(folder / "offset_cal.raw", columns)


@pytest.mark.parametrize("cal_offset, expected", [(0.032e-6, 0.04), (-0.121e-6, 0.13)])
def test_calibrated_only_run_prints_no_raw_offset(tmp_path, cal_offset, expected):
    calibrated_only_record(tmp_path, cal_offset)
    done = run_post("cactus_eye.offset_post", tmp_path)
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert "offset_raw_ua" not in values
    assert values["offset_cal_ua"] == pytest.approx(expected, abs=1e-6) and values["trim_code"] == 40
    assert values["cal_time_us"] == pytest.approx(2.46, abs=0.01)


def test_calibrated_only_run_fails_when_done_never_rises(tmp_path):
    path = calibrated_only_record(tmp_path, 0.05e-6)
    waves = read_raw(path)
    write_raw(path, {**{name: waves[name] for name in waves}, "done": np.zeros_like(waves["time"])})
    done = run_post("cactus_eye.offset_post", tmp_path)
    assert done.returncode != 0 and "done" in done.stderr
