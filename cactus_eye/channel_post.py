"""Chip errors, duty-cycle distortion, power and calibration time of one channel run."""

import numpy as np

from . import measure, stimulus
from .post import report
from .rawfile import read_raw


TRIM = [f"trim{bit}" for bit in range(5, -1, -1)]


def calibration(time, waves, threshold):
    """Time from the supply settling to done, which must rise once while the light is still off."""
    rising, _ = measure.crossings(time, waves["done"], threshold)
    if len(rising) != 1 or rising[0] >= stimulus.LIGHT_START:
        raise measure.MeasureError("done did not rise once before the first light")
    code = int("".join("1" if np.interp(stimulus.LIGHT_START, time, waves[name]) > threshold else "0"
                       for name in TRIM), 2)
    return rising[0] - 0.95 * stimulus.RAMP, code


def figures(raw, supply):
    waves = read_raw(raw)
    time, chips = waves["time"], waves["chips"]
    sent = stimulus.pattern_chips()
    start, threshold = stimulus.PATTERN_START, supply / 2
    cal_time, code = calibration(time, waves, threshold)
    errors, delay = measure.chip_errors(time, chips, sent, start, threshold)
    dcd = measure.duty_cycle_distortion(time, chips, sent, start, threshold, delay)
    acquisition = measure.acquisition_time(time, chips, stimulus.light_chips(), stimulus.LIGHT_START, threshold, delay)
    power = measure.average_power(time, waves["isupply"], supply, start, stimulus.PATTERN_END)
    return {"chip_errors": errors, "chip_delay_ns": delay * 1e9, "dcd_pct": dcd,
            "acquisition_us": acquisition * 1e6, "power_mw": power * 1e3,
            "cal_time_us": cal_time * 1e6, "trim_code": code}


def main():
    report("channel_post", "channel.raw", figures)


if __name__ == "__main__":
    main()
