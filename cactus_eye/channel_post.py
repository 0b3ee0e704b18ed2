"""Chip errors, duty-cycle distortion and power of one channel run."""

from . import measure, stimulus
from .post import report
from .rawfile import read_raw


def figures(raw, supply):
    waves = read_raw(raw)
    time, chips = waves["time"], waves["chips"]
    sent = stimulus.pattern_chips()
    start, threshold = stimulus.PATTERN_START, supply / 2
    errors, delay = measure.chip_errors(time, chips, sent, start, threshold)
    dcd = measure.duty_cycle_distortion(time, chips, sent, start, threshold, delay)
    power = measure.average_power(time, waves["isupply"], supply, start, stimulus.PATTERN_END)
    return {"chip_errors": errors, "chip_delay_ns": delay * 1e9, "dcd_pct": dcd, "power_mw": power * 1e3}


def main():
    report("channel_post", "channel.raw", figures)


if __name__ == "__main__":
    main()
