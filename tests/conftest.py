import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"


def write_raw(path, columns):
    """A one-plot ngspice binary raw file of real traces, the first being time."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype="<f8") for name in names])
    variables = "".join(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}\n" for index, name in enumerate(names))
    header = ("Title: test case\nDate: none\nCommand: test writer\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: {len(names)}\nNo. Points: {len(data)}\nVariables:\n{variables}Binary:\n")
    Path(path).write_bytes(header.encode("ascii") + data.tobytes())
    return Path(path)


@pytest.fixture(scope="session")
def rc_raw(tmp_path_factory):
    """Transient and AC raw files that ngspice itself wrote."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on the path")
    folder = tmp_path_factory.mktemp("rc")
    subprocess.run(["ngspice", "-b", str(CASES / "rc_lowpass.sp")], cwd=folder, check=True, capture_output=True)
    return folder / "rc_tran.raw", folder / "rc_ac.raw"
