import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from cactus_eye import stimulus

ROOT = Path(__file__).resolve().parent.parent


def test_prbs7_is_maximal_length():
    bits = stimulus.prbs7()
    assert len(bits) == 127 and sum(bits) == 64
    windows = {tuple((bits * 2)[index:index + 7]) for index in range(127)}
    assert len(windows) == 127


def test_manchester_pairs_differ():
    chips = stimulus.pattern_chips()
    assert len(chips) == 254 and sum(chips) == 127
    assert all(chips[index] != chips[index + 1] for index in range(0, 254, 2))
    assert stimulus.manchester([1, 0]) == [1, 0, 0, 1]


def test_light_edges_are_centred_on_chip_boundaries():
    points = stimulus.light_points()
    for (before, low), (after, high) in zip(points[1::2], points[2::2]):
        middle = (before + after) / 2
        assert after - before == pytest.approx(stimulus.EDGE)
        assert (middle - stimulus.LIGHT_START) / stimulus.CHIP == pytest.approx(round((middle - stimulus.LIGHT_START) / stimulus.CHIP))
        assert low != high


def test_pulse_schedules():
    raw, trimmed = stimulus.RAW.pulses(), stimulus.TRIMMED.pulses()
    assert [abs(pulse.amplitude) for pulse in raw[-2:]] == pytest.approx([1.5e-6] * 2)
    assert [abs(pulse.amplitude) for pulse in trimmed[-2:]] == pytest.approx([0.2e-6] * 2)
    assert raw[0].amplitude == pytest.approx(50e-9) and trimmed[0].amplitude == pytest.approx(10e-9)
    for pulses in (raw, trimmed):
        assert all(first.amplitude * second.amplitude < 0 for first, second in zip(pulses, pulses[1:]))
        assert all(second.start - first.stop >= 20e-9 - 1e-15 for first, second in zip(pulses, pulses[1:]))


def test_pulses_follow_calibration():
    # done rises on the 23rd rising clock edge after the reset release (edges at 50 ns + k 100 ns)
    for phase in stimulus.PHASES:
        first_edge = 50e-9 + math.ceil((phase.reset_release - 50e-9) / 100e-9) * 100e-9
        done = first_edge + 22 * 100e-9
        assert done + 200e-9 < phase.first_pulse < done + 300e-9
    assert stimulus.RAW.power_up > stimulus.POWER_DOWN + stimulus.RAMP


def test_includes_are_current():
    done = subprocess.run([sys.executable, str(ROOT / "scripts/make_stimulus.py"), "--check"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


@pytest.mark.parametrize("deck, stops", [("benches/channel.sp", [stimulus.CHANNEL_STOP]),
                                         ("benches/offset.sp", [stimulus.OFFSET_STOP, stimulus.CAL_ONLY_STOP]),
                                         ("benches/modes.sp", [stimulus.DARK_WAKE + 0.45e-6])])
def test_decks_run_to_the_end_of_their_stimulus(deck, stops):
    found = re.findall(r"(?m)^\s*tran\s+\S+\s+([\d.]+)u\s*$", (ROOT / deck).read_text())
    assert [float(value) * 1e-6 for value in found] == pytest.approx(stops)


def test_burst_ramps_about_zero_mean():
    levels = stimulus.BURST.levels()
    assert len(levels) == stimulus.BURST.chips
    assert abs(sum(levels)) / len(levels) < 0.01 * stimulus.BURST.highest
    assert max(abs(level) for level in levels[:2]) == pytest.approx(stimulus.BURST.lowest / 2, rel=0.1)
    assert max(abs(level) for level in levels[-2:]) == pytest.approx(stimulus.BURST.highest / 2, rel=0.01)
    assert stimulus.BURST.start > stimulus.TRIMMED.end and stimulus.BURST.stop < stimulus.POWER_DOWN


def test_modes_schedule():
    assert stimulus.DONE + 1e-6 < stimulus.EN_RISE
    assert stimulus.WAKE_LIGHT_START < stimulus.EN_RISE < stimulus.WAKE_LIGHT_END == stimulus.EN_FALL < stimulus.DARK_WAKE


def test_second_packet_follows_the_gap():
    sent, start = stimulus.second_judged()
    assert stimulus.SECOND_START - stimulus.PATTERN_END == pytest.approx(1e-6)
    assert start >= stimulus.SECOND_START + stimulus.SECOND_SETTLE
    assert start + len(sent) * stimulus.CHIP == pytest.approx(stimulus.SECOND_END)
