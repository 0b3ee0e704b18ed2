"""Shared entry of the post scripts that signoff runs after a bench."""

import os
import re
import sys
from pathlib import Path

from .measure import MeasureError
from .rawfile import RawFileError

PRINTED = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.M)


def report(tool, raw_name, figures):
    """Print name = value lines from the raw file of the run, or exit non-zero with the reason."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        supply = float(os.environ["SIGNOFF_VDD"])
        values = figures(folder / raw_name, supply)
    except KeyError as error:
        sys.exit(f"{tool}: {error.args[0]} is not set")
    except (RawFileError, MeasureError) as error:
        sys.exit(f"{tool}: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def printed(text):
    """Figures printed as name = number in a log, as floats; other lines are left out."""
    values = {}
    for name, value in PRINTED.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            continue
    return values
