import numpy as np
import pytest

from cactus_eye import measure, stimulus
from cactus_eye.rawfile import read_raw
from cactus_eye.stimulus import CHIP, Pulse

SUPPLY = 1.8
START = 200e-9
LEAD = [0, 1] * 10


def output(levels, rise_delay, fall_delay, edge=0.3e-9, step=0.05e-9):
    """Rail-to-rail output of chips that begin LEAD chips before START, each edge a linear ramp."""
    first = START - len(LEAD) * CHIP
    points, previous = [(0.0, 0.0)], 0
    for index, level in enumerate(levels):
        if level != previous:
            centre = first + index * CHIP + (rise_delay if level else fall_delay)
            points += [(centre - edge / 2, previous * SUPPLY), (centre + edge / 2, level * SUPPLY)]
            previous = level
    time = np.arange(0, first + (len(levels) + 10) * CHIP, step)
    times, values = zip(*points)
    return time, np.interp(time, times, values)


def record(sent, rise_delay=3e-9, fall_delay=3e-9):
    return output(LEAD + list(sent) + [0] * 5, rise_delay, fall_delay)


SENT = stimulus.pattern_chips()


# chip errors

@pytest.mark.parametrize("delay", [0.5e-9, 3.3e-9, 17.2e-9, 41e-9])
def test_clean_output_aligns_at_its_delay(delay):
    time, wave = record(SENT, delay, delay)
    errors, found = measure.chip_errors(time, wave, SENT, START, SUPPLY / 2)
    assert errors == 0
    assert found == pytest.approx(delay, abs=0.1e-9)


def test_swapped_chips_count_two_errors():
    swapped = list(SENT)
    index = next(i for i in range(40, len(SENT) - 1) if SENT[i] != SENT[i + 1])
    swapped[index], swapped[index + 1] = swapped[index + 1], swapped[index]
    time, wave = record(swapped)
    errors, _ = measure.chip_errors(time, wave, SENT, START, SUPPLY / 2)
    assert errors == 2


def test_flipped_chip_counts_one_error():
    flipped = list(SENT)
    flipped[100] ^= 1
    time, wave = record(flipped)
    assert measure.chip_errors(time, wave, SENT, START, SUPPLY / 2)[0] == 1


def test_stuck_output_counts_many_errors():
    time = np.linspace(0, 3e-6, 1000)
    errors, _ = measure.chip_errors(time, np.zeros_like(time), SENT, START, SUPPLY / 2)
    assert errors == SENT.count(1)


def test_short_record_raises():
    time, wave = record(SENT)
    keep = time < START + 100 * CHIP
    with pytest.raises(measure.MeasureError):
        measure.chip_errors(time[keep], wave[keep], SENT, START, SUPPLY / 2)



# acquisition

PREAMBLE = [0, 1] * 60 + SENT


@pytest.mark.parametrize("wrong", [[0], [3, 17], [17, 3], [130, 5]])
def test_acquisition_ends_after_the_last_wrong_chip(wrong):
    received = list(PREAMBLE)
    for index in wrong:
        received[index] ^= 1
    time, wave = record(received, 4e-9, 4e-9)
    found = measure.acquisition_time(time, wave, PREAMBLE, START, SUPPLY / 2, 4e-9)
    assert found == pytest.approx((max(wrong) + 1) * CHIP)


def test_acquisition_of_a_clean_record_is_zero():
    time, wave = record(PREAMBLE, 2e-9, 6e-9)
    assert measure.acquisition_time(time, wave, PREAMBLE, START, SUPPLY / 2, 4e-9) == 0


def test_acquisition_of_a_dark_start_counts_the_light_chips():
    received = [0] * 40 + PREAMBLE[40:]
    time, wave = record(received)
    found = measure.acquisition_time(time, wave, PREAMBLE, START, SUPPLY / 2, 3e-9)
    assert found == pytest.approx(40 * CHIP)


def test_acquisition_without_the_delay_reads_late_chips_wrong():
    time, wave = record(PREAMBLE, 7e-9, 7e-9)
    assert measure.acquisition_time(time, wave, PREAMBLE, START, SUPPLY / 2, 7e-9) == 0
    assert measure.acquisition_time(time, wave, PREAMBLE, START, SUPPLY / 2, 0.0) > 100 * CHIP


def test_acquisition_of_a_short_record_raises():
    time, wave = record(PREAMBLE)
    keep = time < START + 50 * CHIP
    with pytest.raises(measure.MeasureError):
        measure.acquisition_time(time[keep], wave[keep], PREAMBLE, START, SUPPLY / 2, 3e-9)

# duty-cycle distortion

@pytest.mark.parametrize("rise_delay, fall_delay", [(3.5e-9, 2.0e-9), (2.0e-9, 3.5e-9)])
def test_dcd_is_the_same_with_the_edges_exchanged(rise_delay, fall_delay):
    time, wave = record(SENT, rise_delay, fall_delay)
    errors, delay = measure.chip_errors(time, wave, SENT, START, SUPPLY / 2)
    assert errors == 0
    assert measure.duty_cycle_distortion(time, wave, SENT, START, SUPPLY / 2, delay) == pytest.approx(15.0, abs=0.1)


def test_edge_delays_keep_their_direction():
    time, wave = record(SENT, 4e-9, 2e-9)
    rising, falling = measure.edge_delays(time, wave, SENT, START, SUPPLY / 2, 3e-9)
    assert rising.mean() == pytest.approx(4e-9, abs=0.02e-9)
    assert falling.mean() == pytest.approx(2e-9, abs=0.02e-9)


def test_equal_delays_give_no_dcd():
    time, wave = record(SENT, 2.7e-9, 2.7e-9)
    assert measure.duty_cycle_distortion(time, wave, SENT, START, SUPPLY / 2, 2.7e-9) == pytest.approx(0, abs=0.05)


def test_dcd_without_falling_edges_raises():
    time = np.linspace(0, 3e-6, 1000)
    wave = np.where(time > START + 5e-9, SUPPLY, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle_distortion(time, wave, SENT, START, SUPPLY / 2, 3e-9)


# bandwidth

FREQUENCY = np.logspace(5, 10, 101)


@pytest.mark.parametrize("corner", [80e6, 150e6, 1.3e9])
def test_first_order_bandwidth(corner):
    response = 1e4 / (1 + 1j * FREQUENCY / corner)
    assert measure.bandwidth(FREQUENCY, response) == pytest.approx(corner, rel=0.01)


def test_peaking_second_order_bandwidth():
    # Q = 1 gives -3 dB at sqrt((1 + sqrt(5)) / 2) of the natural frequency
    natural = 100e6
    ratio = FREQUENCY / natural
    response = 1 / (1 - ratio ** 2 + 1j * ratio)
    expected = natural * np.sqrt((1 + np.sqrt(5)) / 2)
    assert measure.bandwidth(FREQUENCY, response) == pytest.approx(expected, rel=0.01)


def test_bandwidth_of_ngspice_rc(rc_raw):
    waves = read_raw(rc_raw[1])
    assert measure.bandwidth(waves.axis, waves["out"]) == pytest.approx(1 / (2 * np.pi * 1e3 * 1e-12), rel=0.01)


def test_flat_response_raises():
    with pytest.raises(measure.MeasureError):
        measure.bandwidth(FREQUENCY, np.ones_like(FREQUENCY))


# offset from test pulses

def schedule(step, largest, first=1e-6, growing=True):
    amplitudes = [(pair + 1) * step for pair in range(round(largest / step))]
    if not growing:
        amplitudes.reverse()
    pulses = []
    for pair, amplitude in enumerate(amplitudes):
        start = first + 2 * pair * stimulus.PULSE_PERIOD
        pulses += [Pulse(start, amplitude), Pulse(start + stimulus.PULSE_PERIOD, -amplitude)]
    return pulses


def comparator(pulses, offset, delay=2e-9, step=0.1e-9):
    """A chain without hysteresis: high while the test current exceeds the offset."""
    points = [(0.0, 0.0)]
    for pulse in sorted(pulses, key=lambda pulse: pulse.start):
        points += [(pulse.start - 0.6e-9, 0.0), (pulse.start + 0.6e-9, pulse.amplitude),
                   (pulse.stop - 0.6e-9, pulse.amplitude), (pulse.stop + 0.6e-9, 0.0)]
    time = np.arange(0, max(pulse.stop for pulse in pulses) + 200e-9, step)
    times, values = zip(*points)
    current = np.interp(time - delay, times, values)
    return time, np.where(current > offset, SUPPLY, 0.0)


@pytest.mark.parametrize("growing", [True, False])
@pytest.mark.parametrize("true, expected", [(0.275e-6, 0.28e-6), (-0.275e-6, -0.28e-6), (0.005e-6, 0.01e-6), (-0.185e-6, -0.19e-6)])
def test_offset_of_each_sign(true, expected, growing):
    pulses = schedule(10e-9, 0.5e-6, growing=growing)
    time, wave = comparator(pulses, true)
    assert measure.pulse_offset(time, wave, pulses, SUPPLY / 2) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("true", [0.28e-6, -0.28e-6])
def test_offset_is_not_halved(true):
    pulses = schedule(20e-9, 0.6e-6)
    time, wave = comparator(pulses, true + 1e-9)
    found = measure.pulse_offset(time, wave, pulses, SUPPLY / 2)
    assert abs(found - true) <= 20e-9
    assert abs(found) > 0.2e-6


def test_offset_beyond_the_pulses_raises():
    pulses = schedule(10e-9, 0.2e-6)
    time, wave = comparator(pulses, 0.35e-6)
    with pytest.raises(measure.MeasureError, match="no test pulse"):
        measure.pulse_offset(time, wave, pulses, SUPPLY / 2)


def test_output_moving_before_the_pulses_raises():
    pulses = schedule(10e-9, 0.2e-6)
    time, wave = comparator(pulses, 0.05e-6)
    wave[(time > pulses[0].start - 10e-9) & (time < pulses[0].start - 5e-9)] = SUPPLY
    with pytest.raises(measure.MeasureError, match="not at rest"):
        measure.pulse_offset(time, wave, pulses, SUPPLY / 2)


# power

def test_average_power():
    time = np.linspace(0, 1e-6, 1001)
    current = 2e-3 + 1e-3 * np.sin(2 * np.pi * 10e6 * time)
    assert measure.average_power(time, current, 1.8, 0.2e-6, 0.7e-6) == pytest.approx(3.6e-3, rel=1e-3)
    assert measure.average_power(time, -current, 1.8, 0.2e-6, 0.7e-6) == pytest.approx(3.6e-3, rel=1e-3)


def test_power_window_outside_the_record_raises():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, np.ones_like(time), 1.8, 0.5e-6, 2e-6)


def test_high_time_of_a_known_pulse():
    time = np.linspace(0, 1e-6, 10001)
    wave = np.where((time > 0.2e-6) & (time < 0.35e-6), 1.8, 0.0)
    assert measure.high_time(time, wave, 0.9, 0.0, 1e-6) == pytest.approx(0.15e-6, abs=2e-10)
    assert measure.high_time(time, wave, 0.9, 0.3e-6, 1e-6) == pytest.approx(0.05e-6, abs=2e-10)
    assert measure.high_time(time, wave, 0.9, 0.4e-6, 1e-6) == 0


def test_high_time_outside_the_record_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.high_time(time, np.zeros_like(time), 0.9, 0.5e-6, 2e-6)


@pytest.mark.parametrize("rising, expected", [(True, 0.2e-6), (False, 0.35e-6)])
def test_first_crossing_of_each_direction(rising, expected):
    time = np.linspace(0, 1e-6, 10001)
    wave = np.where((time > 0.2e-6) & (time < 0.35e-6), 1.8, 0.0)
    assert measure.first_crossing(time, wave, 0.9, 0.1e-6, rising) == pytest.approx(expected, abs=1e-9)
    assert measure.first_crossing(time, wave, 0.9, 0.5e-6, rising) is None
