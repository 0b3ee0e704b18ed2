"""Chip errors, duty-cycle distortion and power of one channel run."""

import os
import sys
from pathlib import Path

from . import measure, stimulus
from .rawfile import RawFileError, read_raw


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
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        supply = float(os.environ["SIGNOFF_VDD"])
        values = figures(folder / "channel.raw", supply)
    except KeyError as error:
        sys.exit(f"channel_post: {error.args[0]} is not set")
    except (RawFileError, measure.MeasureError) as error:
        sys.exit(f"channel_post: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
