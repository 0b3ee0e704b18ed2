"""Measurements on the waveforms of the channel benches."""

import numpy as np

from .stimulus import CHIP


class MeasureError(ValueError):
    pass


def _window(time, start, stop):
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the record covers {time[0]:.4g} to {time[-1]:.4g} s, not {start:.4g} to {stop:.4g} s")


def _levels(time, wave, times, threshold):
    return np.interp(times, time, wave) > threshold


def align(time, wave, sent, start, threshold, chip=CHIP, earliest=-CHIP, latest=5 * CHIP, resolution=0.1e-9):
    """Delay of the output against the sent chips, at the best cross-correlation."""
    sent = np.asarray(sent, dtype=bool)
    per_chip = int(round(chip / resolution))
    # Integer arrays keep np.correlate off the threaded BLAS, which crawls on a busy machine.
    reference = np.where(np.repeat(sent, per_chip), 1, -1)
    first = int(np.floor(earliest / resolution))
    lags = np.arange(first, int(np.ceil(latest / resolution)) + 1)
    grid = start + (np.arange(len(reference) + len(lags) - 1) + first + 0.5) * resolution
    _window(time, grid[0], grid[-1])
    received = np.where(_levels(time, wave, grid, threshold), 1, -1)
    scores = np.correlate(received, reference, mode="valid")
    # duty-cycle distortion flattens the peak, so take the middle of it
    best = lags[np.flatnonzero(scores == scores.max())]
    return float((best[0] + best[-1]) / 2 * resolution)


def chip_errors(time, wave, sent, start, threshold, chip=CHIP, **alignment):
    """Chips sampled at their centres after alignment that differ from those sent, and the delay used."""
    delay = align(time, wave, sent, start, threshold, chip, **alignment)
    centres = start + delay + (np.arange(len(sent)) + 0.5) * chip
    received = _levels(time, wave, centres, threshold)
    return int(np.count_nonzero(received != np.asarray(sent, dtype=bool))), delay


def acquisition_time(time, wave, sent, start, threshold, delay, chip=CHIP):
    """Time from the first sent chip to the end of the last chip received wrong, zero when none is.

    Each chip is sampled at its centre, shifted by the delay found on the judged pattern.
    """
    centres = start + delay + (np.arange(len(sent)) + 0.5) * chip
    _window(time, centres[0], centres[-1])
    wrong = np.flatnonzero(_levels(time, wave, centres, threshold) != np.asarray(sent, dtype=bool))
    return float((wrong[-1] + 1) * chip) if len(wrong) else 0.0


def crossings(time, wave, threshold):
    """Times of the rising and of the falling crossings, linearly interpolated."""
    above = wave > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    share = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    times = time[index] + share * (time[index + 1] - time[index])
    rising = above[index + 1]
    return times[rising], times[~rising]


def first_crossing(time, wave, threshold, after, rising=True):
    """The first crossing of one direction after a moment, or None."""
    found = crossings(time, wave, threshold)[0 if rising else 1]
    later = found[found > after]
    return float(later[0]) if len(later) else None


def high_time(time, wave, threshold, start, stop):
    """Time that a wave spends above the threshold within a window."""
    _window(time, start, stop)
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    above = np.interp(times, time, wave) > threshold
    return float(np.sum(np.diff(times)[above[:-1] & above[1:]]) + _partial(times, np.interp(times, time, wave), threshold))


def _partial(times, values, threshold):
    """Share of the intervals that cross the threshold which lies above it."""
    total = 0.0
    for index in np.flatnonzero((values[:-1] > threshold) != (values[1:] > threshold)):
        share = (threshold - values[index]) / (values[index + 1] - values[index])
        span = times[index + 1] - times[index]
        total += (1 - share) * span if values[index + 1] > threshold else share * span
    return total


def edge_delays(time, wave, sent, start, threshold, delay, chip=CHIP):
    """Delays of the output edges that follow each sent edge within half a chip of the aligned time."""
    sent = np.asarray(sent, dtype=int)
    rising, falling = crossings(time, wave, threshold)
    change = np.diff(sent)
    moments = start + (np.flatnonzero(change) + 1) * chip
    delays = {True: [], False: []}
    for moment, up in zip(moments, change[change != 0] > 0):
        found = rising if up else falling
        near = found[np.abs(found - moment - delay) < chip / 2]
        if len(near) == 1:
            delays[bool(up)].append(near[0] - moment)
    if not delays[True] or not delays[False]:
        raise MeasureError("no output edge of one direction follows the sent edges")
    return np.array(delays[True]), np.array(delays[False])


def duty_cycle_distortion(time, wave, sent, start, threshold, delay, chip=CHIP):
    """Mean rising delay less mean falling delay, in magnitude, as a percentage of a chip."""
    rising, falling = edge_delays(time, wave, sent, start, threshold, delay, chip)
    return abs(rising.mean() - falling.mean()) / chip * 100


def bandwidth(frequency, response, reference=None):
    """-3 dB frequency of a falling response, against its lowest-frequency magnitude or a given one."""
    frequency = np.asarray(frequency, dtype=float)
    gain = 20 * np.log10(np.abs(response))
    level = gain[0] if reference is None else 20 * np.log10(abs(reference))
    below = np.flatnonzero(gain < level - 3)
    if not len(below) or below[0] == 0:
        raise MeasureError("the response never falls 3 dB within the sweep")
    last = below[0]
    share = (level - 3 - gain[last - 1]) / (gain[last] - gain[last - 1])
    return float(10 ** (np.log10(frequency[last - 1]) + share * np.log10(frequency[last] / frequency[last - 1])))


def pulse_offset(time, wave, pulses, threshold, settle=15e-9):
    """The smallest test pulse that moves the output off its rest state, signed by that pulse.

    The chain has no hysteresis, so only one polarity can move it: a positive offset rests low and needs light.
    A pulse is judged from its start to settle after its end, and only if the output is at rest when it starts.
    """
    pulses = sorted(pulses, key=lambda pulse: pulse.start)
    first = pulses[0].start
    _window(time, first - settle, pulses[-1].stop + settle)
    before = np.concatenate([wave[(time >= first - settle) & (time <= first)], np.interp([first - settle, first], time, wave)])
    if np.any(before > threshold) != np.all(before > threshold):
        raise MeasureError("the output is not at rest before the first pulse")
    rest_high = bool(before[0] > threshold)

    moved = []
    for index, pulse in enumerate(pulses):
        end = pulse.stop + settle
        if index + 1 < len(pulses):
            end = min(end, pulses[index + 1].start)
        inside = (time >= pulse.start) & (time <= end)
        levels = np.concatenate([np.interp([pulse.start], time, wave), wave[inside], np.interp([end], time, wave)]) > threshold
        if levels[0] == rest_high and np.any(levels != rest_high):
            moved.append(pulse)
    if not moved:
        raise MeasureError("no test pulse moved the output off its rest state")
    smallest = min(moved, key=lambda pulse: abs(pulse.amplitude))
    if (smallest.amplitude > 0) == rest_high:
        state = "high" if rest_high else "low"
        raise MeasureError(f"a pulse of {smallest.amplitude:.3g} A moved an output that rests {state}")
    return smallest.amplitude


def average_power(time, current, supply, start, stop):
    """Supply voltage times the time average of the supply current over a window."""
    _window(time, start, stop)
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(times, time, current)
    return supply * abs(np.trapezoid(values, times)) / (stop - start)
