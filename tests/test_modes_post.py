import numpy as np
import pytest

from cactus_eye import measure, modes_post, stimulus
from conftest import write_raw

SUPPLY = 1.8


def modes_record(folder, shutdown=0.4e-6, awake=0.2e-6, done_at=2.65e-6, glitch=None, delay=3e-9):
    """chips follow the light from a given time after en rises, with one optional chips glitch (start, stop)."""
    time = np.arange(0, 6e-6, 0.1e-9)
    sent = stimulus.wake_chips()
    points, previous = [(0.0, 0.0)], 0
    for index, level in enumerate(sent + [0]):
        moment = stimulus.WAKE_LIGHT_START + index * stimulus.CHIP
        level = level if moment >= stimulus.EN_RISE + awake else 0
        if level != previous:
            points += [(moment + delay - 0.2e-9, previous * SUPPLY), (moment + delay + 0.2e-9, level * SUPPLY)]
            previous = level
    chips = np.interp(time, *zip(*points))
    if glitch:
        chips[(time >= glitch[0]) & (time < glitch[1])] = SUPPLY
    lit = np.where((time > stimulus.EN_RISE + 0.1e-6) & (time < stimulus.EN_FALL), SUPPLY, 0.0)
    on = np.where(time < done_at, SUPPLY, 0.0)
    current = np.where((time > done_at) & (time < stimulus.EN_RISE), shutdown, 2e-3)
    columns = {"time": time, "chips": chips, "lit": lit, "on": on,
               "done": np.where(time > done_at, SUPPLY, 0.0), "i(isupply)": current}
    return write_raw(folder / "modes.raw", columns)


@pytest.mark.parametrize("shutdown, awake", [(0.4e-6, 0.2e-6), (7.5e-6, 0.83e-6)])
def test_modes_figures(tmp_path, shutdown, awake):
    values = modes_post.figures(modes_record(tmp_path, shutdown, awake), SUPPLY)
    assert values["shutdown_ua"] == pytest.approx(shutdown * 1e6, rel=1e-6)
    # the wake ends with the last chip held wrong, one chip past the time the chips start to follow
    assert values["wake_us"] == pytest.approx(awake * 1e6, abs=0.011)
    assert values["rest_high_ns"] == 0


@pytest.mark.parametrize("glitch, expected", [((3.0e-6, 3.02e-6), 20), ((5.7e-6, 5.705e-6), 5)])
def test_modes_outputs_high_at_rest(tmp_path, glitch, expected):
    values = modes_post.figures(modes_record(tmp_path, glitch=glitch), SUPPLY)
    assert values["rest_high_ns"] == pytest.approx(expected, abs=0.3)


def test_modes_fails_when_done_comes_late(tmp_path):
    with pytest.raises(measure.MeasureError, match="done"):
        modes_post.figures(modes_record(tmp_path, done_at=3.0e-6), SUPPLY)


def test_modes_fails_on_a_short_record(tmp_path):
    path = modes_record(tmp_path)
    columns = {"time": np.arange(0, 3e-6, 1e-9)}
    columns.update({name: np.zeros_like(columns["time"]) for name in ("chips", "lit", "on", "done", "i(isupply)")})
    write_raw(path, columns)
    with pytest.raises(measure.MeasureError):
        modes_post.figures(path, SUPPLY)
