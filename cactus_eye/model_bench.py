"""Block simulations for the front-end model, its fit, and the model against the transistors."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.signal import lfilter

from . import measure, model_fit, post, stimulus
from .rawfile import RawFileError, read_raw

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "front_end.osdi"
PARAMETERS = "model_parameters.json"
AMPLIFIER_DENSITY = "amp_noise_density.txt"

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|is not a valid|Unable to open|singular matrix|failed!", re.M)

# eye runs: the preamble lets the ambient loop and thr settle, then one PRBS7 period is judged
EYE_START = 100e-9
EYE_PREAMBLE = 600
NOISE_STEP = 0.5e-9
REFERENCE_AMPLITUDE = 2e-6
NOISE_BAND = (1e5, 1e8)
# the post-amplifier's noise is drawn from a stream of its own, independent of the front end's
AMPLIFIER_STREAM = 1


class BenchError(RuntimeError):
    pass


class Bench:
    def __init__(self, folder, header, netlist, vdd, seed):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.seed = seed

    @classmethod
    def from_environment(cls):
        try:
            folder = os.environ["SIGNOFF_DIR"]
            header = os.environ["SIGNOFF_HEADER"]
            netlist = os.environ["SIGNOFF_NETLIST"]
            vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as error:
            raise BenchError(f"{error.args[0]} is not set") from None
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        return cls(folder, header, netlist, vdd, seed)

    def run(self, name, body, transistors=True):
        """Write and run one deck in the bench folder; any ngspice error stops the bench."""
        lines = [f"cactus-eye model bench: {name}"]
        if transistors:
            lines += [f".include {self.header}", f".include {self.netlist}"]
        else:
            lines += [".control", f"pre_osdi {OSDI}", ".endc", f".param vdd={self.vdd}"]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n" + body.strip() + "\n.end\n")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        bad = [line for line in log.splitlines() if ERROR.search(line)]
        if result.returncode != 0 or bad:
            raise BenchError(f"{name}: ngspice failed: {'; '.join(bad[:3]) or f'exit {result.returncode}'}")
        return post.printed(log)

    def raw(self, name):
        return read_raw(self.folder / name)

    def columns(self, name, names):
        return read_columns(self.folder / name, names)


def read_columns(path, names):
    """A wrdata file with one scale column, as named columns; a missing, short or non-finite file raises."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such data file")
    if not path.read_text().strip():
        raise BenchError(f"{path}: the data file is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise BenchError(f"{path}: {data.shape[1]} columns of {data.shape[0]} rows where {len(names)} are expected")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def circuit(deck, replacements=()):
    """The circuit lines of a committed bench deck, with named lines replaced; each must be found."""
    text = (ROOT / "benches" / deck).read_text().replace("$ROOT", str(ROOT))
    lines = text.split("\n")[1:]
    body = []
    skipping = False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            skipping = True
        if not skipping and word != ".end":
            body.append(line)
        if word.startswith(".endc"):
            skipping = False
    body = "\n".join(body)
    for old, new in replacements:
        if old not in body:
            raise BenchError(f"{deck} has no line '{old}'")
        body = body.replace(old, new)
    return body


def printed(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"no value printed for {', '.join(missing)}")
    return [values[name] for name in names]


# transistor block runs

def reference(bench):
    """tia_ac's own circuit: dark operating point and the closed-loop response."""
    body = circuit("tia_ac.sp") + """
.control
save v(pd) v(tia_out)
op
let vstar = v(pd)
let dark_drop = v(tia_out) - v(pd)
print vstar dark_drop
ac dec 40 1e5 1e10
set filetype=binary
set wr_singlescale
write reference_ac.raw v(tia_out)
.endc
"""
    values = bench.run("reference", body)
    response = bench.raw("reference_ac.raw")
    vstar, drop = printed(values, "vstar", "dark_drop")
    return vstar, drop, response["frequency"], response["tia_out"]


def open_loop(bench, vstar, dark_drop):
    """The core with its loop broken between pd and fb: stage gains, node admittances, Rf and Cf, Cin."""
    body = circuit("tia_ac.sp", [("xtia pd pd tia_out", "xtia pd fb tia_out"), ("iph pd 0 dc 0 ac 1", f"""
vpd pd 0 dc {vstar:.10e} ac 0
vfb fb 0 dc {vstar:.10e} ac 0
iinj1 0 xtia.n1 dc 0 ac 0
iinj2 0 xtia.n2 dc 0 ac 0
iinj3 0 tia_out dc 0 ac 0""")]) + f"""
.control
set filetype=binary
set wr_singlescale
save v(xtia.n1) v(xtia.n2) v(tia_out) v(fb) i(vpd) i(vfb)
op
let open_drop = v(tia_out) - v(fb)
print open_drop

* drive pd
alter @vpd[acmag] = 1
ac dec 20 1e5 1e10
let n1 = v(xtia.n1)
let n2 = v(xtia.n2)
let out = v(tia_out)
let input = -i(vpd)
write open_drive.raw n1 n2 out input
alter @vpd[acmag] = 0

* each node alone, pd and fb held
alter @iinj1[acmag] = 1
ac dec 20 1e5 1e10
let z = v(xtia.n1)
write open_n1.raw z
alter @iinj1[acmag] = 0
alter @iinj2[acmag] = 1
ac dec 20 1e5 1e10
let z = v(xtia.n2)
write open_n2.raw z
alter @iinj2[acmag] = 0
alter @iinj3[acmag] = 1
ac dec 20 1e5 1e10
let z = v(tia_out)
let yf = i(vfb) / v(tia_out)
write open_out.raw z yf
alter @iinj3[acmag] = 0

* feedback network from fb, pd held
alter @vfb[acmag] = 1
ac dec 20 1e5 1e10
let current = -i(vfb)
let out = v(tia_out)
write open_feedback.raw current out
alter @vfb[acmag] = 0

* large-signal transfer
dc vpd {vstar - 0.1} {vstar + 0.1} 1m
wrdata open_dc.txt v(xtia.n2) v(tia_out)
.endc
"""
    values = bench.run("open_loop", body)
    # The clamp's capacitances step where its drain and source swap, at zero volts across it, so the
    # broken loop must keep the sign that the closed loop has in the dark.
    open_drop, = printed(values, "open_drop")
    if open_drop * dark_drop <= 0:
        raise BenchError(f"the broken loop puts {open_drop:.3g} V across the clamp, the closed loop {dark_drop:.3g} V")
    runs = {name: bench.raw(f"open_{name}.raw") for name in ("drive", "n1", "n2", "out", "feedback")}
    runs["dc"] = bench.columns("open_dc.txt", ("vpd", "n2", "out"))
    return runs


def clamp_curve(bench, largest=200e-6):
    """Closed-loop DC sweep of the photocurrent, ambient source held off: the feedback network's I-V."""
    body = circuit("tia_ac.sp", [("xambient pd thr tia_out cal ambient_hold", "xambient pd thr tia_out cal hold_off"),
                                 ("iph pd 0 dc 0 ac 1", "iph pd 0 dc 0\nvhold_off hold_off 0 {vdd}")]) + f"""
.control
set filetype=binary
set wr_singlescale
save v(pd) v(tia_out)
dc iph 0 {largest} 0.5u
wrdata clamp_dc.txt v(pd) v(tia_out)
.endc
"""
    bench.run("clamp", body)
    return bench.columns("clamp_dc.txt", ("current", "pd", "out"))


def noise(bench):
    """.noise of tia_noise's circuit, dark and without KLU: input density, band noise, and the decision noise."""
    body = circuit("tia_noise.sp") + f"""
.control
set filetype=binary
set wr_singlescale
ac lin 1 1e6 1e6
let zt = mag(v(tia_out))
echo "zt_1mhz_ohm = $&zt"
noise v(tia_out) iph dec 20 1e4 1e10 1
setplot noise1
let density = inoise_spectrum
let output = onoise_spectrum
write noise_input.raw density output
noise v(tia_out) iph dec 20 {NOISE_BAND[0]} {NOISE_BAND[1]} 1
setplot noise4
let total = onoise_total
echo "band_output_v = $&total"
noise v(tia_out, thr) iph dec 20 1e4 1e10 1
setplot noise6
let total = onoise_total
echo "decision_noise_v = $&total"
.endc
"""
    values = bench.run("noise", body)
    band, zt, decision = printed(values, "band_output_v", "zt_1mhz_ohm", "decision_noise_v")
    spectrum = bench.raw("noise_input.raw")
    return spectrum["frequency"], np.abs(spectrum["density"]), band / zt, decision


def mean_detector(bench, vstar):
    """Mean detector with its loads, driven at tia_out: the low-pass time constant."""
    body = f"""
vdd vdd 0 {{vdd}}
vin in 0 dc {vstar} ac 1
xmean in thr cal vdd 0 mean_detector
xpost in thr pa_out mir tail_bias vdd 0 post_amp
xbuf pa_out vdd vdd dec chips vdd 0 chip_buffer
cchips chips 0 50f
xamb pd_held thr in cal hold amb_fast thr tail_bias vdd 0 ambient_loop
vpd pd_held 0 dc {vstar}
xbias ibias tail_bias dac_bias vdd vdd 0 bias
iref vdd ibias 20u
vcal cal_in 0 0
rcal cal_in cal 50
.control
set filetype=binary
set wr_singlescale
ac dec 40 1e3 1e9
let response = v(thr)
write mean_ac.raw response
.endc
"""
    bench.run("mean_detector", body)
    response = bench.raw("mean_ac.raw")
    return model_fit.first_order_tau(response["frequency"], response["response"])


CLAMP_CLEARANCE = 0.1
# the off-side clamp's sweep, about the preset
CLAMP_SWEEP = (-0.35, 0.15, 2e-3)
KNEE_SWEEPS = 3

AMBIENT = """
vdd vdd 0 {{vdd}}
xamb pd thr pd cal hold amb_fast thr tail_bias vdd 0 ambient_loop
xbias ibias tail_bias dac_bias vdd vdd 0 bias
iref vdd ibias 20u
vpd pd 0 dc {vstar}
vthr thr 0 dc {vstar}
"""


def ambient(bench, vstar):
    """Ambient loop alone: preset level, transconductor, off-side clamp, integrator and source."""
    preset = bench.run("ambient_preset", AMBIENT.format(vstar=vstar) + """
vcal cal_in 0 {vdd}
rcal cal_in cal 50
.control
op
let preset_v = v(hold)
echo "preset_v = $&preset_v"
.endc
""")
    preset, = printed(preset, "preset_v")

    # The off-side clamp sinks hold near the preset and above, so the transconductor is swept with
    # the source a little on, where the clamp carries nothing. The clamp's own sweep crosses it with
    # thr at pd, and its current is what hold sinks beyond the transconductor's straight share.
    low, high, step = CLAMP_SWEEP
    hold = preset - CLAMP_CLEARANCE
    bench.run("ambient", AMBIENT.format(vstar=vstar) + f"""
vcal cal_in 0 0
rcal cal_in cal 50
vhold hold 0 dc {hold:.6f} ac 0
.control
set filetype=binary
set wr_singlescale
dc vthr {vstar - 0.25} {vstar + 0.25} 2m
wrdata ambient_ota.txt i(vhold)
alter vthr dc = {vstar}
dc vhold {preset + low:.6f} {preset + high:.6f} {step:g}
wrdata ambient_clamp.txt i(vhold)
dc vhold {bench.vdd} {bench.vdd - 1.2:.4f} -5m
wrdata ambient_source.txt i(vpd)
alter vhold dc = {hold:.6f}
alter @vhold[acmag] = 1
ac dec 10 1e3 1e8
let admittance = -i(vhold)
write ambient_integ.raw admittance
.endc
""")
    ota = bench.columns("ambient_ota.txt", ("thr", "current"))
    ota["delta"] = ota["thr"] - vstar
    coarse = bench.columns("ambient_clamp.txt", ("hold", "current"))

    # The clamp is fitted up to twice what the transconductor can source against it. Its knee is
    # swept again in a hundred steps until enough points lie on it, since at ff_hot it rises by
    # microamperes within a tenth of a millivolt.
    largest = 2 * float(np.max(ota["current"]))
    clamp = coarse
    for attempt in range(KNEE_SWEEPS):
        window = model_fit.clamp_window(clamp["hold"], -clamp["current"], largest)
        if window is None:
            break
        start, stop = window
        bench.run(f"ambient_knee{attempt}", AMBIENT.format(vstar=vstar) + f"""
vcal cal_in 0 0
rcal cal_in cal 50
vhold hold 0 dc {hold:.6f}
.control
set wr_singlescale
dc vhold {start:.9f} {stop:.9f} {(stop - start) / 100:.6g}
wrdata ambient_knee{attempt}.txt i(vhold)
.endc
""")
        fine = bench.columns(f"ambient_knee{attempt}.txt", ("hold", "current"))
        clamp = {name: np.concatenate([clamp[name], fine[name]]) for name in ("hold", "current")}
    source = bench.columns("ambient_source.txt", ("hold", "source"))
    return {"preset": preset, "hold": hold, "ota": ota, "clamp": clamp, "largest": largest, "source": source,
            "integ": bench.raw("ambient_integ.raw")}


def decision(bench, vstar):
    """Post-amplifier, trim DAC and buffer: balance points, bandwidth and input noise.

    The balance point is found at the reset code and one step either side, and the bandwidth and
    noise are taken at the reset code's balance point. A coarse sweep finds each balance point and a
    fine one resolves it, since every DC point of this chain costs several milliseconds.
    """
    codes = {"reset": 0b100000, "up": 0b100001, "down": 0b011111}
    circuit_lines = f"""
vdd vdd 0 {{vdd}}
ibias vdd ibias 20u
xbias ibias tail_bias dac_bias vdd vdd 0 bias
vcm cm 0 {vstar}
vd diff 0 0
ep dp cm diff 0 0.5
en dn cm diff 0 -0.5
rsp dp inp 680
rsn dn inn 680
xamp inp inn out mir tail_bias vdd 0 post_amp
""" + "".join(f"vt{bit} b{bit} 0 0\nrt{bit} b{bit} t{bit} 50\n" for bit in range(6)) + """
xdac t5 t4 t3 t2 t1 t0 mir out dac_bias vdd 0 trim_dac
xbuf out vdd vdd dec chips vdd 0 chip_buffer
cload chips 0 50f
"""
    half = bench.vdd / 2
    windows = {name: (-0.06, 0.06, 2e-3) for name in codes}
    for stage in ("coarse", "fine"):
        body = circuit_lines + ".control\nset wr_singlescale\n"
        for name, code in codes.items():
            low, high, step = windows[name]
            body += "".join(f"alter vt{bit} dc = {bench.vdd if code >> bit & 1 else 0}\n" for bit in range(6))
            body += f"dc vd {low:.6g} {high:.6g} {step:.6g}\nwrdata decision_{stage}_{name}.txt v(chips)\n"
        bench.run(f"decision_{stage}", body + ".endc\n")
        results = {}
        for name in codes:
            sweep = bench.columns(f"decision_{stage}_{name}.txt", ("difference", "chips"))
            results[name] = (sweep["difference"], sweep["chips"])
            # the chain swings rail to rail within one coarse step, so the fine sweep spans that step
            difference = results[name][0]
            k = model_fit.bracket(*results[name], half)
            windows[name] = (difference[k], difference[k + 1], 10e-6)

    # small-signal bandwidth of the post-amplifier with its load, at the balance point of the reset code
    balance = model_fit.crossing(*results["reset"], half)
    body = circuit_lines.replace("vd diff 0 0", f"vd diff 0 dc {balance:.6e} ac 1") + ".control\nset filetype=binary\n"
    body += "".join(f"alter vt{bit} dc = {bench.vdd if codes['reset'] >> bit & 1 else 0}\n" for bit in range(6))
    body += "ac dec 20 1e5 1e10\nlet gain = v(out)\nwrite decision_ac.raw gain\n.endc\n"
    bench.run("decision_ac", body)
    response = bench.raw("decision_ac.raw")
    bandwidth = measure.bandwidth(response["frequency"], response["gain"])
    return results, bandwidth, amplifier_noise(bench, circuit_lines, balance, codes["reset"])


def amplifier_noise(bench, circuit_lines, balance, code):
    """Input-referred noise of the post-amplifier, trim DAC and buffer at the balance point, without KLU.

    The source resistors stand for the outputs of the TIA and the mean detector, whose noise the
    front end's own density already carries, so they are noiseless here.
    """
    lines = circuit_lines.replace("vd diff 0 0", f"vd diff 0 dc {balance:.6e} ac 1")
    for name in ("rsp dp inp 680", "rsn dn inn 680"):
        if name not in lines:
            raise BenchError(f"the decision circuit has no line '{name}'")
        lines = lines.replace(name, name + " noisy=0")
    body = lines + ".options sparse\n.control\nset filetype=binary\nset wr_singlescale\n"
    body += "".join(f"alter vt{bit} dc = {bench.vdd if code >> bit & 1 else 0}\n" for bit in range(6))
    body += """ac lin 1 1e6 1e6
let gain = mag(v(out))
echo "amp_gain_1mhz = $&gain"
noise v(out) vd dec 20 1e4 1e10 1
setplot noise1
let density = inoise_spectrum
write decision_noise.raw density
setplot noise2
let total = onoise_total
echo "amp_output_noise_v = $&total"
.endc
"""
    values = bench.run("decision_noise", body)
    gain, total = printed(values, "amp_gain_1mhz", "amp_output_noise_v")
    spectrum = bench.raw("decision_noise.raw")
    return spectrum["frequency"], np.abs(spectrum["density"]), amplifier_own_noise(total, gain)


def amplifier_own_noise(output_noise, gain):
    """The post-amplifier's own noise behind its pole, referred to its input by its gain at 1 MHz."""
    if not gain > 0 or not output_noise > 0:
        raise BenchError(f"the post-amplifier's noise run gives {output_noise:.3g} V over a gain of {gain:.3g}")
    return output_noise / gain


# fit

def fit(bench, vstar, open_runs, clamp, mean_tau, ambient_runs, decisions):
    drive, feedback = open_runs["drive"], open_runs["feedback"]
    frequency = drive["frequency"]
    parameters = {"vdd": bench.vdd, "vstar": vstar}

    # feedback network as a pi: the transfer admittance between tia_out and fb, and what fb has to ground,
    # which the closed loop adds to pd
    transfer = np.asarray(open_runs["out"]["yf"])
    fb_ground = np.asarray(feedback["current"]) - transfer * (1 - np.asarray(feedback["out"]))
    _, parameters["cf"] = model_fit.shunt(frequency, transfer, 1e6, 300e6)
    parameters["rf"] = 1 / transfer[0].real
    input_conductance, input_capacitance = model_fit.shunt(frequency, drive["input"] + fb_ground, 1e6, 100e6)
    parameters["gin"], parameters["cin"] = max(input_conductance, 0.0), input_capacitance

    # stages, each with the load it has in the loop; the last one less the feedback network
    gains = {1: drive["n1"], 2: drive["n2"] / drive["n1"], 3: drive["out"] / drive["n2"]}
    impedances = {1: open_runs["n1"]["z"], 2: open_runs["n2"]["z"], 3: open_runs["out"]["z"]}
    external = {1: 0.0, 2: 0.0, 3: transfer}
    for index in (1, 2, 3):
        gm, go, capacitance = model_fit.stage(frequency, gains[index], impedances[index], external[index])
        parameters[f"gm{index}"], parameters[f"go{index}"], parameters[f"c{index}"] = gm, go, capacitance

    # clamp from the closed-loop DC curve, what rf does not carry
    current = clamp["current"]
    drop = clamp["out"] - clamp["pd"]
    rest = current - drop / parameters["rf"]
    strong = rest > 0.02 * current.max()
    (parameters["clamp_current"], parameters["clamp_voltage"],
     parameters["clamp_slope"]) = model_fit.fit_ekv(drop[strong], rest[strong])

    # swing of the last stage from the open-loop DC transfer, its load taken off
    transfer = open_runs["dc"]
    excursion = -parameters["gm3"] / parameters["go3"] * (transfer["n2"] - vstar)
    out = transfer["out"] - vstar
    load = out / parameters["rf"] + model_fit.ekv(out, parameters["clamp_current"], parameters["clamp_voltage"],
                                                  parameters["clamp_slope"])
    limited = out + load / parameters["go3"]
    parameters["swing_high"] = model_fit.swing(excursion[excursion > 0], limited[excursion > 0])
    parameters["swing_low"] = model_fit.swing(excursion[excursion < 0], limited[excursion < 0])

    parameters["tau_mean"] = mean_tau

    # ambient loop, the transconductor and the clamp as currents that hold sinks
    parameters["preset"] = ambient_runs["preset"]
    parameters["hold_reference"] = ambient_runs["hold"]
    ota = ambient_runs["ota"]
    parameters.update(model_fit.transconductor(ota["delta"], -ota["current"]))
    clamp = ambient_runs["clamp"]
    (parameters["off_clamp_current"], parameters["off_clamp_voltage"], parameters["off_clamp_slope"],
     parameters["off_clamp_level"], parameters["off_clamp_width"]) = model_fit.off_clamp(
        clamp["hold"], -clamp["current"], ambient_runs["largest"])
    source = ambient_runs["source"]
    hold, source_current = source["hold"], source["source"]
    usable = (source_current > 1e-9) & (source_current < 100e-6)
    (parameters["source_current"], parameters["source_voltage"],
     parameters["source_slope"]) = fit_source(hold[usable], source_current[usable])
    integ = ambient_runs["integ"]
    parameters["hold_leak"], parameters["hold_cap"], parameters["integ_cap"], parameters["integ_res"] = model_fit.integrator(
        integ["frequency"], integ["admittance"])

    # decision: balance point at the reset code, trim step, and the width of the transition
    half = bench.vdd / 2
    balance = {name: model_fit.crossing(*sweep, half) for name, sweep in decisions.items()}
    step = abs(balance["up"] - balance["down"]) / 2
    raw = balance["reset"]
    calibrated = raw - step * round(raw / step) if step > 0 else raw
    sweep, chips = decisions["reset"]
    width = abs(model_fit.crossing(sweep, chips, 0.9 * bench.vdd) - model_fit.crossing(sweep, chips, 0.1 * bench.vdd))
    parameters["offset_raw"] = raw
    parameters["trim_step"] = step
    parameters["offset"] = calibrated
    parameters["decision_width"] = max(width / 2.2, 1e-4)
    return parameters


def fit_source(hold, current):
    """The source's square law, in the hold voltage that pulls it on."""
    current_fit, threshold, slope = model_fit.fit_ekv(-hold, current)
    return current_fit, -threshold, slope


# the model

MODEL_KEYS = ("vdd", "vstar", "cin", "gin", "gm1", "go1", "c1", "gm2", "go2", "c2", "gm3", "go3", "c3",
              "swing_high", "swing_low", "rf", "cf", "clamp_current", "clamp_voltage", "clamp_slope", "tau_mean",
              "ota_sink", "ota_source", "ota_voltage", "ota_offset", "hold_leak", "hold_cap", "integ_cap", "integ_res",
              "hold_reference", "off_clamp_current", "off_clamp_voltage", "off_clamp_slope", "off_clamp_level",
              "off_clamp_width",
              "source_current", "source_voltage", "source_slope",
              "offset", "decision_width", "decision_tau")


def model_card(parameters, name="front_end_fit", **changes):
    values = {key: parameters[key] for key in MODEL_KEYS}
    values.update(changes)
    fields = " ".join(f"{key}={value:.9g}" for key, value in values.items())
    return f".model {name} front_end {fields}"


def model_ac(bench, parameters):
    body = model_card(parameters) + """
nfe pd tia_out thr chips hold difference 0 front_end_fit
iph pd 0 dc 0 ac 1
.control
set filetype=binary
set wr_singlescale
ac dec 40 1e5 1e10
write model_ac.raw v(tia_out)
.endc
"""
    bench.run("model_ac", body, transistors=False)
    response = bench.raw("model_ac.raw")
    return response["frequency"], response["tia_out"]


def pwl(points, scale=1.0):
    return " ".join(f"{time:.6g} {level * scale:.6g}" for time, level in points)


def write_pwl(path, times, values):
    Path(path).write_text("".join(f"{time:.6e} {value:.6e}\n" for time, value in zip(times, values)))


def model_eye(bench, parameters, density, amplitudes, seed, periods=1, name="model_eye", band=None, amplifier=None):
    """One transient of several model instances: per amplitude a clean copy and a noisy copy.

    density is the front end's input current noise. The noisy copy also carries the post-amplifier's
    input voltage noise where its density is given, from a stream of its own, and with a band a
    third copy carries the front end's noise limited to it. Each copy gives its difference at
    tia_out against thr and at the decision, behind the post-amplifier's pole.
    """
    sent = stimulus.pattern_chips()
    levels = stimulus.manchester([0] * (EYE_PREAMBLE // 2)) + sent * periods + [0]
    start = EYE_START + EYE_PREAMBLE * stimulus.CHIP
    stop = start + len(sent) * periods * stimulus.CHIP + 80e-9
    points = stimulus.ramp_points(EYE_START, levels, stimulus.CHIP)
    steps = int(math.ceil(stop / NOISE_STEP)) + 1
    times = np.arange(steps) * NOISE_STEP
    sources = {"noisy": model_fit.noise_waveform(density[0], density[1], NOISE_STEP, steps, seed)}
    if band is not None:
        sources["band"] = model_fit.noise_waveform(density[0], density[1], NOISE_STEP, steps, seed, band)
    for copy, current in sources.items():
        write_pwl(bench.folder / f"{name}_{copy}.pwl", times, current)
    if amplifier is not None:
        voltage = model_fit.noise_waveform(amplifier[0], amplifier[1], NOISE_STEP, steps, (seed, AMPLIFIER_STREAM))
        write_pwl(bench.folder / f"{name}_amplifier.pwl", times, voltage)

    lines = [model_card(parameters)]
    saves = []
    copies = ["clean"] + list(sources)
    for index, amplitude in enumerate(amplitudes):
        for copy in copies:
            tag = f"{copy}{index}"
            amp_noise = f"amp_noise_{tag}" if copy == "noisy" and amplifier is not None else "0"
            lines.append(f"n{tag} pd_{tag} out_{tag} thr_{tag} chips_{tag} hold_{tag} decision_{tag} {amp_noise} front_end_fit")
            lines.append(f"i{tag} pd_{tag} 0 pwl({pwl(points, amplitude)})")
            lines.append(f".ic v(hold_{tag})={parameters['preset']:.9g}")
            saves += [f"out_{tag}", f"thr_{tag}", f"decision_{tag}"]
            if copy != "clean":
                lines.append(f"a{tag} [%id(pd_{tag} 0)] noise_{tag}")
                lines.append(f".model noise_{tag} filesource (file=\"{name}_{copy}.pwl\" amploffset=[0] amplscale=[1])")
            if amp_noise != "0":
                lines.append(f"a{amp_noise} [%v({amp_noise})] {amp_noise}")
                lines.append(f".model {amp_noise} filesource (file=\"{name}_amplifier.pwl\" amploffset=[0] amplscale=[1])")
    body = "\n".join(lines) + f"""
.options reltol=1e-4
.control
set filetype=binary
save {' '.join(saves)}
tran 0.1n {stop:.6g} 0 0.1n
write {name}.raw {' '.join(saves)}
.endc
"""
    bench.run(name, body, transistors=False)
    waves = bench.raw(f"{name}.raw")
    results = []
    for index in range(len(amplitudes)):
        results.append({"tia_out": {copy: waves[f"out_{copy}{index}"] - waves[f"thr_{copy}{index}"] for copy in copies},
                        "decision": {copy: waves[f"decision_{copy}{index}"] for copy in copies}})
    return waves["time"], start, sent * periods, results


def decision_samples(time, difference, sent, start):
    """Decision samples at the chip centres, after the delay that aligns the clean eye."""
    delay = measure.align(time, difference, sent, start, 0.0)
    centres = start + delay + (np.arange(len(sent)) + 0.5) * stimulus.CHIP
    return np.interp(centres, time, difference), delay


def lowpass(time, wave, tau, step=0.1e-9):
    """A first-order low-pass of a waveform on a uniform grid, starting settled."""
    grid = np.arange(time[0], time[-1], step)
    values = np.interp(grid, time, wave)
    alpha = 1 - math.exp(-step / tau)
    out, _ = lfilter([alpha], [1, alpha - 1], values, zi=[values[0] * (1 - alpha)])
    return grid, out


def eye_figures(time, start, sent, run, offset, amplitude=REFERENCE_AMPLITUDE):
    """Eye levels and spreads of the clean copy, the noise of the noisy ones, and the sensitivity from them."""
    samples, delay = decision_samples(time, run["clean"], sent, start)
    high, low, spread_high, spread_low = model_fit.eye(samples, sent)
    values = {"high": high, "low": low, "delay": delay}
    noisy, _ = decision_samples(time, run["noisy"], sent, start)
    values["q"] = model_fit.q_factor(*model_fit.eye(noisy, sent))
    for copy, suffix in (("noisy", ""), ("band", "_band")):
        if copy not in run:
            continue
        sigma = noise_sigma(time, run["clean"], run[copy], start)
        values["sigma" + suffix] = sigma
        values["sensitivity" + suffix] = model_fit.sensitivity(high / amplitude, low / amplitude, spread_high / amplitude,
                                                               spread_low / amplitude, sigma, offset)
    return values


def noise_sigma(time, clean, noisy, start):
    keep = time >= start
    residual = (noisy - clean)[keep]
    return float(np.std(residual))


def analyse(bench):
    vstar, dark_drop, reference_frequency, reference_response = reference(bench)
    open_runs = open_loop(bench, vstar, dark_drop)
    clamp = clamp_curve(bench)
    frequency, density, in_rms, decision_noise = noise(bench)
    mean_tau = mean_detector(bench, vstar)
    ambient_runs = ambient(bench, vstar)
    decisions, decision_bandwidth, (amp_frequency, amp_density, amp_noise) = decision(bench, vstar)

    parameters = fit(bench, vstar, open_runs, clamp, mean_tau, ambient_runs, decisions)
    parameters["decision_tau"] = 1 / (2 * math.pi * decision_bandwidth)

    figures = {}
    transistor_bw = measure.bandwidth(reference_frequency, reference_response,
                                      np.interp(1e6, reference_frequency, np.abs(reference_response)))
    model_frequency, model_response = model_ac(bench, parameters)
    model_bw = measure.bandwidth(model_frequency, model_response,
                                 np.interp(1e6, model_frequency, np.abs(model_response)))
    figures["bw_error_pct"] = abs(model_bw / transistor_bw - 1) * 100
    figures["model_bw_mhz"] = model_bw / 1e6
    figures["tia_bw_mhz"] = transistor_bw / 1e6
    figures["model_zt_dbohm"] = 20 * math.log10(np.interp(1e6, model_frequency, np.abs(model_response)))
    figures["tia_zt_dbohm"] = 20 * math.log10(np.interp(1e6, reference_frequency, np.abs(reference_response)))
    figures["in_rms_na"] = in_rms * 1e9
    figures["decision_noise_mv"] = decision_noise * 1e3
    figures["amp_noise_mv"] = amp_noise * 1e3

    # eye at a small reference amplitude, where the model is linear, judged at the decision behind the
    # post-amplifier's pole with its own noise added
    time, start, sent, runs = model_eye(bench, parameters, (frequency, density), [REFERENCE_AMPLITUDE], bench.seed,
                                        band=NOISE_BAND, amplifier=(amp_frequency, amp_density))
    judged = eye_figures(time, start, sent, runs[0]["decision"], parameters["offset"])
    figures["sensitivity_ua"] = judged["sensitivity"] * 1e6
    figures["decision_high_mv"] = judged["high"] * 1e3
    figures["decision_low_mv"] = judged["low"] * 1e3
    figures["model_decision_noise_mv"] = judged["sigma"] * 1e3
    figures["q_decision"] = judged["q"]
    figures["decision_delay_ns"] = judged["delay"] * 1e9

    # the same copies at tia_out against thr, the front end's noise alone
    eye = eye_figures(time, start, sent, runs[0]["tia_out"], parameters["offset"])
    figures["sensitivity_tia_out_ua"] = eye["sensitivity"] * 1e6
    figures["sensitivity_band_ua"] = eye["sensitivity_band"] * 1e6
    figures["eye_high_mv"] = eye["high"] * 1e3
    figures["eye_low_mv"] = eye["low"] * 1e3
    figures["model_noise_mv"] = eye["sigma"] * 1e3
    figures["model_band_noise_mv"] = eye["sigma_band"] * 1e3
    figures["q_reference"] = eye["q"]
    figures["eye_delay_ns"] = eye["delay"] * 1e9

    # tia_out against thr behind a copy of the post-amplifier's pole, without the post-amplifier's noise
    filtered = {copy: lowpass(time, wave, parameters["decision_tau"]) for copy, wave in runs[0]["tia_out"].items()}
    grid = filtered["clean"][0]
    behind = eye_figures(grid, start, sent, {copy: pair[1] for copy, pair in filtered.items()}, parameters["offset"])
    figures["sensitivity_post_amp_ua"] = behind["sensitivity"] * 1e6
    figures["post_amp_noise_mv"] = behind["sigma"] * 1e3

    zt = 10 ** (figures["model_zt_dbohm"] / 20)
    figures["offset_raw_ua"] = parameters["offset_raw"] / zt * 1e6
    figures["offset_cal_ua"] = parameters["offset"] / zt * 1e6

    figures.update(printable(parameters))
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"no finite value for {', '.join(bad)}")

    # written last, so that the long records never read the fit of a run that failed
    np.savetxt(bench.folder / "noise_density.txt", np.column_stack([frequency, density]),
               header="frequency_hz input_density_a_per_rthz")
    np.savetxt(bench.folder / AMPLIFIER_DENSITY, np.column_stack([amp_frequency, amp_density]),
               header="frequency_hz input_density_v_per_rthz")
    (bench.folder / PARAMETERS).write_text(json.dumps(parameters, indent=1) + "\n")
    return figures


UNITS = {"cin": ("cin_pf", 1e12), "gin": ("gin_us", 1e6), "rf": ("rf_kohm", 1e-3), "cf": ("cf_ff", 1e15),
         "clamp_current": ("clamp_current_ua", 1e6), "clamp_voltage": ("clamp_voltage_v", 1),
         "clamp_slope": ("clamp_slope_mv", 1e3), "swing_high": ("swing_high_v", 1), "swing_low": ("swing_low_v", 1),
         "tau_mean": ("tau_mean_us", 1e6), "vstar": ("vstar_v", 1), "preset": ("preset_v", 1),
         "ota_sink": ("ota_sink_ua", 1e6), "ota_source": ("ota_source_ua", 1e6), "ota_voltage": ("ota_voltage_mv", 1e3),
         "ota_offset": ("ota_offset_mv", 1e3), "hold_reference": ("hold_reference_v", 1),
         "off_clamp_current": ("off_clamp_current_ua", 1e6), "off_clamp_voltage": ("off_clamp_voltage_v", 1),
         "off_clamp_slope": ("off_clamp_slope_mv", 1e3), "off_clamp_level": ("off_clamp_level_v", 1),
         "off_clamp_width": ("off_clamp_width_mv", 1e3), "hold_cap": ("hold_cap_pf", 1e12),
         "integ_cap": ("integ_cap_pf", 1e12), "hold_leak": ("hold_leak_ns", 1e9), "integ_res": ("integ_res_kohm", 1e-3),
         "source_current": ("source_current_ua", 1e6), "source_voltage": ("source_voltage_v", 1),
         "source_slope": ("source_slope_mv", 1e3), "offset_raw": ("offset_raw_mv", 1e3),
         "offset": ("offset_cal_mv", 1e3), "trim_step": ("trim_step_mv", 1e3),
         "decision_width": ("decision_width_mv", 1e3), "decision_tau": ("decision_tau_ns", 1e9)}


def printable(parameters):
    values = {}
    for index in (1, 2, 3):
        values[f"gm{index}_ms"] = parameters[f"gm{index}"] * 1e3
        values[f"go{index}_ms"] = parameters[f"go{index}"] * 1e3
        values[f"c{index}_ff"] = parameters[f"c{index}"] * 1e15
        values[f"stage{index}_gain"] = parameters[f"gm{index}"] / parameters[f"go{index}"]
        values[f"stage{index}_pole_mhz"] = parameters[f"go{index}"] / (2 * math.pi * parameters[f"c{index}"]) / 1e6
    for key, (name, scale) in UNITS.items():
        values[name] = parameters[key] * scale
    values["ota_balance_mv"] = model_fit.balance(parameters["ota_sink"], parameters["ota_source"],
                                                 parameters["ota_voltage"], parameters["ota_offset"]) * 1e3
    return values


def main():
    try:
        bench = Bench.from_environment()
        figures = analyse(bench)
    except (BenchError, RawFileError, measure.MeasureError, model_fit.FitError) as error:
        sys.exit(f"model: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
