"""Input-referred offset before and after power-up calibration, from the test pulses of one offset run."""

import os
from pathlib import Path

import numpy as np

from . import measure, stimulus
from .post import report
from .rawfile import read_raw

TRIM = [f"trim{bit}" for bit in range(5, -1, -1)]


def check_done(time, done, phase, threshold):
    """done must be low out of reset and rise once before the first test pulse."""
    window = (time >= phase.power_up) & (time <= phase.first_pulse)
    rising, _ = measure.crossings(time[window], done[window], threshold)
    if np.interp(phase.reset_release, time, done) > threshold or len(rising) != 1:
        raise measure.MeasureError(f"done did not rise once after the {phase.name} power-up")
    return rising[0]


def trim_code(time, waves, moment, threshold):
    bits = [np.interp(moment, time, waves[name]) > threshold for name in TRIM]
    return int("".join("1" if bit else "0" for bit in bits), 2)


def detector_level(time, lit, threshold, burst=stimulus.BURST):
    """Peak-to-peak amplitude of the burst's chip at which lit first rises, lit low until the burst."""
    if measure.high_time(time, lit, threshold, stimulus.TRIMMED.first_pulse, burst.start) > 0:
        raise measure.MeasureError("lit was high before the detector's burst")
    rise = measure.first_crossing(time, lit, threshold, burst.start)
    if rise is None or rise >= burst.stop:
        raise measure.MeasureError("lit did not rise within the detector's burst")
    return burst.amplitude_at(rise)


def figures(raw, supply, phases=stimulus.PHASES):
    waves = read_raw(raw)
    time, dec, threshold = waves["time"], waves["dec"], supply / 2
    found = {}
    for phase in phases:
        finished = check_done(time, waves["done"], phase, threshold)
        found[phase.name] = (measure.pulse_offset(time, dec, phase.pulses(), threshold),
                             trim_code(time, waves, phase.first_pulse, threshold), finished)
    cal_offset, cal_code, finished = found["cal"]
    settled = stimulus.TRIMMED.power_up + 0.95 * stimulus.RAMP
    values = {"offset_cal_ua": abs(cal_offset) * 1e6, "trim_code": cal_code, "cal_time_us": (finished - settled) * 1e6,
              "detector_level_uapp": detector_level(time, waves["lit"], threshold) * 1e6}
    if "raw" in found:
        raw_offset, raw_code, _ = found["raw"]
        values = {"offset_raw_ua": raw_offset * 1e6, **values, "raw_trim_code": raw_code}
    return values


def calibrated_only(raw, supply):
    return figures(raw, supply, (stimulus.TRIMMED,))


def main():
    # the deck writes offset_cal.raw where it powers up once, calibrating
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if (folder / "offset_cal.raw").exists():
        report("offset_post", "offset_cal.raw", calibrated_only)
    else:
        report("offset_post", "offset.raw", figures)


if __name__ == "__main__":
    main()
