import shutil

import pytest
from scipy.optimize import brentq

from cactus_eye import model_bench, model_fit

PARAMETERS = {
    "vdd": 1.8, "vstar": 0.87, "cin": 4.3e-12, "gin": 0.0,
    "gm1": 5e-3, "go1": 1.6e-3, "c1": 150e-15, "gm2": 5e-3, "go2": 1.6e-3, "c2": 150e-15,
    "gm3": 5e-3, "go3": 1.6e-3, "c3": 150e-15, "swing_high": 0.6, "swing_low": 0.9,
    "rf": 10e3, "cf": 40e-15, "clamp_current": 1e-6, "clamp_voltage": 0.5, "clamp_slope": 0.05, "tau_mean": 0.5e-6,
    "ota_sink": 0.49e-6, "ota_source": 1.4e-6, "ota_voltage": 0.085, "ota_offset": -0.005,
    "hold_leak": 0.0, "hold_cap": 0.3e-12, "integ_cap": 20e-12, "integ_res": 26e3, "hold_reference": 1.1,
    "off_clamp_current": 5.6e-9, "off_clamp_voltage": 1.157, "off_clamp_slope": 1.66e-3, "off_clamp_level": 1.178,
    "off_clamp_width": 2.3e-3, "source_current": 15e-6, "source_voltage": 0.88, "source_slope": 0.085,
    "offset": 0.0, "decision_width": 1e-3, "decision_tau": 2.7e-9,
}
OTA = ("ota_sink", "ota_source", "ota_voltage", "ota_offset")
CLAMP = ("off_clamp_current", "off_clamp_voltage", "off_clamp_slope", "off_clamp_level", "off_clamp_width")


@pytest.fixture(scope="module")
def model():
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on the path")
    if not model_bench.OSDI.is_file():
        pytest.fail(f"{model_bench.OSDI} is not built; run make model")


def operating_point(folder, parameters, photocurrent):
    bench = model_bench.Bench(folder, None, None, parameters["vdd"], 1)
    values = bench.run("ambient_op", model_bench.model_card(parameters) + f"""
nfe pd tia_out thr chips hold difference 0 front_end_fit
iph pd 0 dc {photocurrent}
.control
op
let delta = v(thr) - v(pd)
let hold_v = v(hold)
print delta hold_v
.endc
""", transistors=False)
    return model_bench.printed(values, "delta", "hold_v")


# the source carries the photocurrent, so the transconductor rests at its own balance point,
# which lies above pd where it sources more than it sinks and below pd otherwise
@pytest.mark.parametrize("limits", [(0.49e-6, 1.4e-6), (1.4e-6, 0.49e-6)])
def test_loop_settles_at_the_balance_point(model, tmp_path, limits):
    parameters = dict(PARAMETERS, ota_sink=limits[0], ota_source=limits[1])
    delta, hold = operating_point(tmp_path, parameters, 15e-6)
    balance = model_fit.balance(*(parameters[name] for name in OTA))
    assert delta == pytest.approx(balance, abs=0.5e-3)
    assert (delta > 0) == (limits[1] > limits[0])
    assert hold < parameters["off_clamp_level"] - 0.1


# in the dark the transconductor sources into hold, and the off-side clamp stops it where it
# takes that current, below the preset
def test_dark_hold_rests_on_the_off_side_clamp(model, tmp_path):
    parameters = dict(PARAMETERS, hold_leak=0.16e-6)
    delta, hold = operating_point(tmp_path, parameters, 0.0)
    sourced = -model_fit.transconductor_current(delta, *(parameters[name] for name in OTA))
    clamp = [parameters[name] for name in CLAMP]

    def sunk(level):
        return model_fit.gated_ekv(level, *clamp) + parameters["hold_leak"] * (level - parameters["hold_reference"])

    assert sourced > 0
    assert hold == pytest.approx(brentq(lambda level: sunk(level) - sourced, 1.10, 1.25), abs=0.2e-3)
    assert parameters["off_clamp_level"] - 0.01 < hold < parameters["off_clamp_level"] + 0.01
