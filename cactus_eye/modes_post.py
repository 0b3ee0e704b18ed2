"""Shutdown current, wake and the outputs at rest in the modes bench."""

import numpy as np

from . import measure, stimulus
from .post import report
from .rawfile import read_raw

CURRENT_WINDOW = 20e-9


def figures(raw, supply):
    waves = read_raw(raw)
    time, chips, lit, threshold = waves["time"], waves["chips"], waves["lit"], supply / 2
    rising, _ = measure.crossings(time, waves["done"], threshold)
    if len(rising) != 1 or rising[0] >= stimulus.EN_RISE - 1e-6 - CURRENT_WINDOW:
        raise measure.MeasureError("done did not rise once, 1 us ahead of the wake")
    done = rising[0]

    # current into vdd 1 us after done, en low since power-up
    read = done + 1e-6
    window = (time >= read) & (time <= read + CURRENT_WINDOW)
    if np.count_nonzero(window) < 2:
        raise measure.MeasureError("no samples of the supply current in shutdown")
    current = np.trapezoid(waves["isupply"][window], time[window]) / (time[window][-1] - time[window][0])

    # chips correct from this time after en rises, aligned on the last 50 chips of the light
    sent = stimulus.wake_chips()
    tail = 50
    tail_start = stimulus.WAKE_LIGHT_END - tail * stimulus.CHIP
    _, delay = measure.chip_errors(time, chips, sent[-tail:], tail_start, threshold)
    awake = int(round((stimulus.EN_RISE - stimulus.WAKE_LIGHT_START) / stimulus.CHIP))
    wake = measure.acquisition_time(time, chips, sent[awake:], stimulus.WAKE_LIGHT_START + awake * stimulus.CHIP,
                                    threshold, delay)

    # chips and lit low in both shutdowns and after the dark wake
    rests = [(done, stimulus.EN_RISE), (stimulus.EN_FALL + stimulus.GATE_DELAY, time[-1])]
    high = sum(measure.high_time(time, wave, threshold, start, stop) for start, stop in rests for wave in (chips, lit))
    return {"shutdown_ua": current * 1e6, "wake_us": wake * 1e6, "rest_high_ns": high * 1e9}


def main():
    report("modes_post", "modes.raw", figures)


if __name__ == "__main__":
    main()
