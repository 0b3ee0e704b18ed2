"""Chip errors, duty-cycle distortion, power and calibration time of one channel run."""

import numpy as np

from . import measure, stimulus
from .post import report
from .rawfile import read_raw


TRIM = [f"trim{bit}" for bit in range(5, -1, -1)]


def calibration(time, waves, threshold):
    """Rise of done, which must come once while the light is still off, and the code then."""
    rising, _ = measure.crossings(time, waves["done"], threshold)
    if len(rising) != 1 or rising[0] >= stimulus.LIGHT_START:
        raise measure.MeasureError("done did not rise once before the first light")
    code = int("".join("1" if np.interp(stimulus.LIGHT_START, time, waves[name]) > threshold else "0"
                       for name in TRIM), 2)
    return rising[0], code


def modes(time, waves, threshold, done):
    """Squelch and light detect: chips and lit at rest before the first light, lit's timing, the packet's end."""
    chips, lit = waves["chips"], waves["lit"]
    idle = sum(measure.high_time(time, wave, threshold, done, stimulus.LIGHT_START) for wave in (chips, lit))
    rise = measure.first_crossing(time, lit, threshold, stimulus.LIGHT_START)
    if rise is None:
        raise measure.MeasureError("lit did not rise after the first light")
    last = stimulus.last_light()
    fall = measure.first_crossing(time, lit, threshold, last, rising=False)
    if fall is None or fall >= stimulus.SECOND_START:
        raise measure.MeasureError("lit did not fall between the packets")
    after = measure.high_time(time, chips, threshold, fall, stimulus.SECOND_START)
    sent, start = stimulus.second_judged()
    errors, _ = measure.chip_errors(time, chips, sent, start, threshold)
    return {"idle_high_ns": idle * 1e9, "lit_rise_us": (rise - stimulus.LIGHT_START) * 1e6,
            "lit_release_us": (fall - last) * 1e6, "packet_end_high_ns": after * 1e9, "second_errors": errors}


def figures(raw, supply):
    waves = read_raw(raw)
    time, chips = waves["time"], waves["chips"]
    sent = stimulus.pattern_chips()
    start, threshold = stimulus.PATTERN_START, supply / 2
    done, code = calibration(time, waves, threshold)
    cal_time = done - 0.95 * stimulus.RAMP
    errors, delay = measure.chip_errors(time, chips, sent, start, threshold)
    dcd = measure.duty_cycle_distortion(time, chips, sent, start, threshold, delay)
    acquisition = measure.acquisition_time(time, chips, stimulus.light_chips(), stimulus.LIGHT_START, threshold, delay)
    power = measure.average_power(time, waves["isupply"], supply, start, stimulus.PATTERN_END)
    return {"chip_errors": errors, "chip_delay_ns": delay * 1e9, "dcd_pct": dcd,
            "acquisition_us": acquisition * 1e6, "power_mw": power * 1e3,
            "cal_time_us": cal_time * 1e6, "trim_code": code, **modes(time, waves, threshold, done)}


def main():
    report("channel_post", "channel.raw", figures)


if __name__ == "__main__":
    main()
