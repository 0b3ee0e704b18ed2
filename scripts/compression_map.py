#!/usr/bin/env python3
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "work" / "tia" / "compression_map"
IMAGE = ROOT / "doc" / "img" / "compression_map.png"
TABLE = ROOT / "doc" / "compression_map.md"
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
CELLS = ["mean_detector", "post_amp", "chip_buffer", "bias"]

CORNERS = {
    "tt": ("tt", "nom", "nom", "res_typical__cap_typical", 1.8, 27),
    "ss_cold": ("ss", "high", "high", "res_high__cap_high", 1.62, -40),
    "ff_hot": ("ff", "low", "low", "res_low__cap_low", 1.98, 85),
    "ss_hot_1v62": ("ss", "high", "high", "res_high__cap_high", 1.62, 85),
    "ff_cold_1v62": ("ff", "low", "low", "res_low__cap_low", 1.62, -40),
    "ss_cold_passives_low": ("ss", "low", "low", "res_low__cap_low", 1.62, -40),
    "ff_hot_passives_high": ("ff", "high", "high", "res_high__cap_high", 1.98, 85),
}

# sweep; each stage is M2's width, the diode load of nfet_01v8 and
# nfet_01v8_lvt, and whether it carries the trough load
STAGES = {"n6l2": (20.0, (("nfet_01v8", 6.0), ("nfet_01v8_lvt", 2.0)), False),
          "n35l45t": (36.0, (("nfet_01v8", 3.5), ("nfet_01v8_lvt", 4.5)), True)}
KINDS = ["single", "pair"]
WIDTHS = [30.0, 45.0, 60.0]
TAPS = [4, 5]
CAPS = [18e-15, 26e-15, 40e-15]

# the drawn core
BUILT = ("n35l45t", "single", 45.0, 4, 18e-15)
LEVELS = [0.0, 25e-6, 50e-6, 75e-6, 100e-6]
SOLVE_STEPS = 40

# feedback resistor as eight equal segments, 1.16 kOhm each at tt
SEGMENTS = 8
SEGMENT_W = 1.41
SEGMENT_L = 3.9
FINGER_W = 5.0
MIM_CA = 2e-15

# held ambient loop: its budgeted capacitance on pd
AMBIENT_C = 0.1e-12
LAYOUT_EXTRA = 0.15

# the specification's limits, then the chosen point's targets
PM_LIMIT = 45.0
BW_LIMIT = 80e6
PM_MIN = 50.0
GAIN_MIN = 2.0
BW_MIN = 100e6
ZT_MIN = 78.0
FORWARD_MAX = 0.3


def header(corner):
    fet, res, cap, rescap, vdd, temp = CORNERS[corner]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
             ".param process_mc_factor=1 mismatch_factor=1"]
    for name in [f"continuous/parameters_fet_{fet}.spice", f"continuous/parameters_res_{res}.spice",
                 f"continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice",
                 "continuous/models_fet.spice", "continuous/models_bjt.spice",
                 "continuous/models_diodes.spice", "continuous/models_resistors.spice",
                 "continuous/models_capacitors.spice", f"corners/{fet}.spice",
                 f"corners/{fet}/specialized_cells.spice", f"rescap/{rescap}.spice",
                 f"rescap/{rescap}__lin.spice"]:
        lines.append(f".include {COMBINED / name}")
    lines += [".option seed=1 reltol=1e-4", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines)


def fingers(width):
    return max(1, int(np.ceil(width / FINGER_W - 1e-9)))


def mos(name, d, g, s, b, model, w, nf, length=0.35):
    wf = w / nf
    ad = int((nf + 1) / 2) * wf * 0.29
    as_ = int((nf + 2) / 2) * wf * 0.29
    pd = 2 * int((nf + 1) / 2) * (wf + 0.29)
    ps = 2 * int((nf + 2) / 2) * (wf + 0.29)
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{model} l={length} w={w:.3f} nf={nf} "
            f"ad={ad:.4f} as={as_:.4f} pd={pd:.4f} ps={ps:.4f} nrd={0.29 / w:.5f} "
            f"nrs={0.29 / w:.5f} sa=0 sb=0 sd=0")


def well(width, kind):
    """Isolated p-well of the clamp: the generator's guard ring (0.64 um a finger plus 1.67 um,
    7.1 um tall at 5 um fingers, from Magic) and 0.4 um to the deep n-well ring."""
    count = 2 if kind == "pair" else 1
    x = count * (1.67 + 0.64 * fingers(width)) + 0.8
    y = 7.1 + 0.8
    return x * y, 2 * (x + y)


def stage(load):
    width2, loads, trough = STAGES[load]
    diodes = [mos(f"xm{3 + k}", "out", "out", "vss", "vss", model, width, fingers(width))
              for k, (model, width) in enumerate(loads)]

    # trough load: a follower from vdd gated by an eighth of the stage driven by out
    extra = []
    if trough:
        extra = [mos("xm5", "sense", "out", "vss", "vss", "nfet_01v8", 2.5, 1),
                 mos("xm6", "sense", "out", "vdd", "vdd", "pfet_01v8_lvt", width2 / 8, 1),
                 mos("xm7", "sense", "sense", "vss", "vss", "nfet_01v8", 1.0, 1),
                 mos("xm8", "vdd", "sense", "out", "vss", "nfet_01v8_lvt", 2.0, 1)]
    return "\n".join([
        ".subckt map_stage in out vdd vss",
        mos("xm2", "out", "in", "vdd", "vdd", "pfet_01v8_lvt", width2, 4),
        mos("xm1", "out", "in", "vss", "vss", "nfet_01v8", 20.0, 4),
        *diodes, *extra, "cout out vss 10f", ".ends map_stage"])


def well_capacitance(corner, width, kind):
    """The p-well to deep n-well junction from the kit's pw2dn parameters at its reverse bias.

    The kit's diode itself is left out: in ngspice its level 3 series resistance scales to
    about 1e-11 Ohm, which swamps the p-well node and leaves its DC solution about 1 uA off.
    """
    fet, vdd = CORNERS[corner][0], CORNERS[corner][4]
    scale = {"tt": 1.0, "ss": 1.211, "ff": 0.788}[fet]
    area, perimeter = well(width, kind)
    reverse = vdd - 0.85
    bottom = 0.3824e-15 * scale * area / (1 + reverse / 0.58758) ** 0.33982
    side = 0.3743e-15 * scale * perimeter / (1 + reverse / 0.5348) ** 0.23357
    return bottom + side


def core(corner, kind, width):
    nf = fingers(width)
    nodes = ["fb"] + [f"t{k}" for k in range(1, SEGMENTS)] + ["tia_out"]
    lines = [f".subckt map_core pd fb tia_out vdd vss",
             "x1 pd n1 vdd vss map_stage", "x2 n1 n2 vdd vss map_stage",
             "x3 n2 tia_out vdd vss map_stage",
             "ctia_out tia_out vss 30f", "cpd pd vss 20f", "cbody body vss 5f",
             "cx1 n1 vss {cx1}", "cx2 n2 vss {cx2}", "cx3 tia_out vss {cx3}"]
    for k in range(SEGMENTS):
        lines.append(f"xr{k + 1} {nodes[k]} {nodes[k + 1]} vss sky130_fd_pr__res_high_po "
                     f"w={SEGMENT_W} l={SEGMENT_L}")

    # map-only tap selector: a wire to the chosen tap, opens to the others
    for tap in TAPS:
        lines.append(f"rs{tap} t{tap} body 1e12")
    lines.append(mos("xca", "tia_out", "tia_out", "fb", "body", "nfet_01v8_lvt", width, nf))
    if kind == "pair":
        lines.append(mos("xcb", "fb", "fb", "tia_out", "body", "nfet_01v8_lvt", width, nf))
    lines.append(f"cwell body vdd {well_capacitance(corner, width, kind):.4e}")
    lines.append("xcf tia_out fb sky130_fd_pr__cap_mim_m3_1 w={cfw} l={cfw}")
    lines.append(".ends map_core")
    return "\n".join(lines)


def stage_probe():
    """One stage loaded by its twin at its own V*, for A1 and the stage pole."""
    return "\n".join([
        "vsdd sdd 0 {vdd}",
        "xsd sin sout sdd 0 map_stage", "xsl sout snext sdd 0 map_stage",
        "csx sout 0 {cx1}", "rsb sout sin 1g noisy=0", "csb ssrc sin 1",
        "vss_ac ssrc 0 dc 0 ac 1"])


def bench(corner, load, kind, width):
    cells = "\n".join(f".include {ROOT / 'build' / 'xschem' / (c + '.spice')}" for c in CELLS)
    return "\n".join([
        f"* compression map {corner} {load} {kind} {width}", header(corner), cells, stage(load),
        ".param cx1=0 cx2=0 cx3=0 cfw=2",
        core(corner, kind, width),
        "vdd vdd 0 {vdd}", "xtia pd fb tia_out vdd 0 map_core",
        "vinj pd fb dc 0 ac 0", "iinj 0 pd dc 0 ac 0",
        "iph pd 0 dc 0 ac 0", "cph pd 0 4p",
        "xdph 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40",
        "iamb vdd pd dc 0", f"camb pd 0 {AMBIENT_C}",
        "xmean tia_out thr cal vdd 0 mean_detector",
        "xpost tia_out thr pa_out pa_mir tail_bias vdd 0 post_amp",
        "xbuf pa_out vdd vdd dec chips vdd 0 chip_buffer",
        "xbias ibias tail_bias dac_bias vdd vdd 0 bias", "cchips chips 0 50f",
        "iref vdd ibias 20u", "vcal cal 0 0",
        stage_probe()])


def points():
    return [(tap, cf) for cf in CAPS for tap in TAPS]


def label(corner, load, kind, width, tap, cf):
    return f"{corner}_{load}_{kind}_w{width:g}_t{tap}_c{cf * 1e15:g}"


def select(tap, cf):
    lines = [f"alter @r.xtia.rs{t} = {1 if t == tap else 1e12}" for t in TAPS]
    if cf == 0:
        lines.append("alter @c.xtia.xcf.c1 = 1e-20")
    return lines


def mim_side(cf):
    return np.sqrt(cf / MIM_CA) if cf > 0 else 2.0


def stage_nodes(load):
    """Devices on n1, n2 and tia_out: drains of their own stage, gates of the next."""
    def dev(stage, name, model):
        return f"m.xtia.x{stage}.{name}.msky130_fd_pr__{model}"
    nodes = {}
    _, loads, trough = STAGES[load]
    for stage, node in ((1, "n1"), (2, "n2"), (3, "tia_out")):
        diodes = [dev(stage, f"xm{3 + k}", model) for k, (model, _) in enumerate(loads)]
        drains = [dev(stage, "xm1", "nfet_01v8"), dev(stage, "xm2", "pfet_01v8_lvt"), *diodes]
        gates = list(diodes)
        if trough:
            gates += [dev(stage, "xm5", "nfet_01v8"), dev(stage, "xm6", "pfet_01v8_lvt")]
        if stage < 3:
            gates += [dev(stage + 1, "xm1", "nfet_01v8"), dev(stage + 1, "xm2", "pfet_01v8_lvt")]
        else:
            gates += ["m.xpost.xm1.msky130_fd_pr__nfet_01v8_lvt"]
        nodes[node] = (drains, gates)
    return nodes


def solve_deck(corner, load, kind, width):
    lines = [bench(corner, load, kind, width), ".control", "set wr_singlescale", "option noacct"]

    # node capacitance at the dark operating point, for the layout allowance
    lines += ["op"]
    for node, (drains, gates) in stage_nodes(load).items():
        terms = [f"@{d}[cdd]" for d in drains] + [f"@{d}[capbd]" for d in drains]
        terms += [f"@{g}[cgg]" for g in gates]
        lines += [f"let c_{node} = " + " + ".join(f"abs({t})" for t in terms),
                  f"echo CAP {node} $&c_{node}"]
    lines.append("destroy all")

    cf_first = None
    for cf in CAPS:
        lines += [f"alterparam cfw = {mim_side(cf):.4f}", "reset"]
        for tap in TAPS:
            lines += select(tap, cf)
            name = label(corner, load, kind, width, tap, cf)
            for idc in LEVELS[1:]:
                step = idc / SOLVE_STEPS
                for state, current in (("peak", idc), ("trough", 0.0)):
                    lines += [f"alter @iph[dc] = {current:g}",
                              f"dc iamb 0 {idc:g} {step:g}",
                              f"wrdata solve_{name}_{idc * 1e6:g}_{state}.txt v(tia_out) v(pd)",
                              "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def loop_deck(corner, load, kind, width, ambient, extra):
    lines = [bench(corner, load, kind, width).replace(
        ".param cx1=0 cx2=0 cx3=0",
        f".param cx1={extra['n1']:.4e} cx2={extra['n2']:.4e} cx3={extra['tia_out']:.4e}"),
        ".control", "set wr_singlescale", "option noacct"]
    probe = "m.xtia.x3.xm2.msky130_fd_pr__pfet_01v8_lvt"
    for cf in CAPS:
        lines += [f"alterparam cfw = {mim_side(cf):.4f}", "reset"]
        for tap in TAPS:
            lines += select(tap, cf)
            name = label(corner, load, kind, width, tap, cf)
            for idc in LEVELS:
                held = ambient[(name, idc)]
                states = (("peak", idc), ("trough", 0.0)) if idc > 0 else (("dark", 0.0),)
                for state, current in states:
                    tag = f"{name}_{idc * 1e6:g}_{state}"
                    lines += [f"alter @iamb[dc] = {held:.6e}", f"alter @iph[dc] = {current:g}",
                              "op",
                              f"let head = abs(@{probe}[vds]) - abs(@{probe}[vdsat])",
                              f"echo OP {tag} $&v(pd) $&v(fb) $&v(tia_out) $&v(xtia.body) $&head",
                              "destroy all",
                              "alter @vinj[acmag] = 1", "alter @iinj[acmag] = 0",
                              "ac dec 40 1e5 1e10",
                              "let tv = -v(fb) / v(pd)", "set voltage_run = $curplot",
                              "alter @vinj[acmag] = 0", "alter @iinj[acmag] = 1",
                              "ac dec 40 1e5 1e10",
                              "let ti = i(vinj) / (1 - i(vinj))",
                              "let tv = {$voltage_run}.tv",
                              "let t = (tv * ti - 1) / (tv + ti + 2)",
                              f"wrdata loop_{tag}.txt t", "destroy all",
                              "alter @iinj[acmag] = 0"]
                    if state == "dark":
                        lines += ["alter @iph[acmag] = 1", "ac dec 40 1e5 1e10",
                                  f"wrdata dark_{tag}.txt v(tia_out) v(sout)",
                                  "destroy all", "alter @iph[acmag] = 0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(deck_name, text, simulate=True):
    WORK.mkdir(parents=True, exist_ok=True)
    deck = WORK / deck_name
    log = deck.with_suffix(".log")
    if not simulate:
        return log.read_text()
    deck.write_text(text)
    (WORK / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        "set ngbehavior=hsa\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(WORK))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=WORK, env=environment,
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"compression map: ngspice failed on {deck}, see {log}")
    return result.stdout


def load(name, columns):
    path = WORK / name
    if not path.exists():
        return None
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns or len(data) < 2:
        return None
    return data


def solve(name, idc):
    """Held ambient current at which the mean of tia_out over peak and trough sits at pd."""
    peak = load(f"solve_{name}_{idc * 1e6:g}_peak.txt", 3)
    trough = load(f"solve_{name}_{idc * 1e6:g}_trough.txt", 3)
    if peak is None or trough is None or len(peak) != len(trough):
        return np.nan
    held = peak[:, 0]
    error = (peak[:, 1] - peak[:, 2]) + (trough[:, 1] - trough[:, 2])
    if not (error[0] > 0 > error[-1]):
        return np.nan
    k = int(np.argmax(error < 0))
    return float(np.interp(0.0, [error[k], error[k - 1]], [held[k], held[k - 1]]))


def margin(tag):
    data = load(f"loop_{tag}.txt", 3)
    if data is None:
        return np.nan, np.nan, np.nan
    f, t = data[:, 0], data[:, 1] + 1j * data[:, 2]
    magnitude = np.abs(t)
    phase = np.degrees(np.unwrap(np.angle(t)))
    gain = magnitude[0]
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if gain < 1 or len(falls) == 0:
        return gain, np.nan, np.nan
    margins, crossings = [], []
    for k in falls:
        x = np.log(f[k:k + 2])
        y = np.log(magnitude[k:k + 2])
        fc = np.exp(np.interp(0.0, -y, x))
        margins.append(180 + np.interp(np.log(fc), x, phase[k:k + 2]))
        crossings.append(fc)
    worst = int(np.argmin(margins))
    return gain, margins[worst], crossings[worst]


def dark(tag):
    data = load(f"dark_{tag}.txt", 5)
    if data is None:
        return np.nan, np.nan, np.nan, np.nan
    f = data[:, 0]
    zt = 20 * np.log10(np.abs(data[:, 1] + 1j * data[:, 2]))
    z1 = float(np.interp(np.log(1e6), np.log(f), zt))
    below = np.nonzero((f > 1e6) & (zt < z1 - 3))[0]
    bw = np.nan
    if len(below):
        k = below[0]
        bw = float(np.exp(np.interp(z1 - 3, [zt[k], zt[k - 1]], np.log([f[k], f[k - 1]]))))
    stage = np.abs(data[:, 3] + 1j * data[:, 4])
    a1 = stage[0]
    pole = float(np.exp(np.interp(-a1 / np.sqrt(2), -stage, np.log(f))))
    return z1, bw, a1, pole


def simulate_corner(corner, load, kind, width, simulate=True):
    stdout = run(f"solve_{corner}_{load}_{kind}_{width:g}.sp",
                 solve_deck(corner, load, kind, width), simulate)
    caps = {}
    for line in stdout.splitlines():
        if line.startswith("CAP "):
            _, node, value = line.split()
            caps[node] = float(value)
    wire = {"n1": 10e-15, "n2": 10e-15, "tia_out": 40e-15}
    extra = {node: LAYOUT_EXTRA * (caps[node] + wire[node]) for node in wire}

    ambient = {}
    for tap, cf in points():
        name = label(corner, load, kind, width, tap, cf)
        ambient[(name, 0.0)] = 0.0
        for idc in LEVELS[1:]:
            value = solve(name, idc)
            ambient[(name, idc)] = value if np.isfinite(value) else idc / 2

    stdout = run(f"loop_{corner}_{load}_{kind}_{width:g}.sp",
                 loop_deck(corner, load, kind, width, ambient, extra), simulate)
    operating = {}
    for line in stdout.splitlines():
        if line.startswith("OP "):
            fields = line.split()
            operating[fields[1]] = [float(v) for v in fields[2:]]
    return caps, extra, ambient, operating


def figures(corner, load, kind, width, result):
    caps, extra, ambient, operating = result
    rows = []
    for tap, cf in points():
        name = label(corner, load, kind, width, tap, cf)
        row = {"corner": corner, "load": load, "kind": kind, "width": width, "tap": tap, "cf": cf,
               "pm": [], "gain": [], "forward": [], "headroom": [], "sag": [], "held": {}}
        dark_pd = operating.get(f"{name}_0_dark", [np.nan])[0]
        for idc in LEVELS:
            row["held"][idc] = ambient[(name, idc)]
            states = ("peak", "trough") if idc > 0 else ("dark",)
            for state in states:
                tag = f"{name}_{idc * 1e6:g}_{state}"
                gain, pm, fc = margin(tag)
                row["pm"].append(pm)
                row["gain"].append(gain)
                if state == "dark":
                    row["fc_dark"] = fc
                    row["pm_dark"] = pm
                op = operating.get(tag)
                if op is None:
                    row["forward"].append(np.nan)
                    row["headroom"].append(np.nan)
                    row["sag"].append(np.nan)
                    continue
                pd, fb, out, body, head = op
                row["forward"].append(max(body - fb, body - out))
                row["headroom"].append(head)
                row["sag"].append(dark_pd - pd)
        z1, bw, a1, pole = dark(f"{name}_0_dark")
        row.update(zt=z1, bw=bw, a1=a1, pole=pole, extra=extra)
        rows.append(row)
    return rows


def worst(values, pick=min):
    array = np.asarray(values, dtype=float)
    if np.isnan(array).any():
        return np.nan
    return float(pick(array))


def summarise(rows):
    """Worst figures of each design point over every corner and light level."""
    points_ = {}
    for row in rows:
        key = (row["load"], row["kind"], row["width"], row["tap"], row["cf"])
        points_.setdefault(key, []).append(row)
    summary = {}
    for key, group in points_.items():
        pm = worst([v for r in group for v in r["pm"]])
        gain = worst([v for r in group for v in r["gain"]])
        bw = worst([r["bw"] for r in group])
        zt = worst([r["zt"] for r in group])
        forward = worst([v for r in group for v in r["forward"]], max)
        deficits = [(PM_MIN - pm) / PM_MIN if np.isfinite(pm) else 1.0,
                    (GAIN_MIN - gain) / GAIN_MIN if np.isfinite(gain) else 1.0,
                    (BW_MIN - bw) / BW_MIN if np.isfinite(bw) else 1.0,
                    (ZT_MIN - zt) / 20 if np.isfinite(zt) else 1.0,
                    (forward - FORWARD_MAX) / FORWARD_MAX if np.isfinite(forward) else 1.0]
        summary[key] = {"pm": pm, "gain": gain, "bw": bw, "zt": zt, "forward": forward,
                        "score": max(deficits), "total": sum(max(d, 0) for d in deficits),
                        "rows": group}
    return summary


def choose(summary):
    """Every target met, else the widest worst margin among points that hold the specification's
    margin and bandwidth limits and the forward bias limit with the loop closed everywhere,
    else the smallest shortfall."""
    met = [k for k, e in summary.items() if not misses(e)]
    if met:
        return max(met, key=lambda k: summary[k]["pm"])
    held = [k for k, e in summary.items()
            if e["pm"] >= PM_LIMIT and e["bw"] >= BW_LIMIT and e["gain"] > 1
            and e["forward"] <= FORWARD_MAX]
    if held:
        return max(held, key=lambda k: summary[k]["pm"])
    return min(summary, key=lambda k: (summary[k]["score"], summary[k]["total"]))


def misses(entry):
    found = []
    if not entry["pm"] >= PM_MIN:
        found.append(f"phase margin {entry['pm']:.1f} deg")
    if not entry["gain"] >= GAIN_MIN:
        found.append(f"loop gain {entry['gain']:.2f}")
    if not entry["bw"] >= BW_MIN:
        found.append(f"dark bandwidth {entry['bw'] / 1e6:.0f} MHz")
    if not entry["zt"] >= ZT_MIN:
        found.append(f"dark transimpedance {entry['zt']:.1f} dBOhm")
    if not entry["forward"] <= FORWARD_MAX:
        found.append(f"junction forward bias {entry['forward']:.3f} V")
    return found


def draw(summary, chosen):
    columns = [(kind, tap) for kind in KINDS for tap in TAPS]
    figure, axes = plt.subplots(len(STAGES), len(columns),
                                figsize=(3.1 * len(columns) + 1.5, 2.9 * len(STAGES) + 1.2),
                                sharex=True, sharey=True, squeeze=False)
    for i, load in enumerate(STAGES):
        for j, (kind, tap) in enumerate(columns):
            ax = axes[i, j]
            grid = np.array([[summary[(load, kind, w, tap, cf)]["pm"] for cf in CAPS]
                             for w in WIDTHS])
            image = ax.imshow(np.nan_to_num(grid, nan=0.0), origin="lower", cmap="RdYlGn",
                              vmin=20, vmax=70, aspect="auto")
            for a, w in enumerate(WIDTHS):
                for b, cf in enumerate(CAPS):
                    key = (load, kind, w, tap, cf)
                    e = summary[key]
                    text = (f"{e['pm']:.0f} deg\nT {e['gain']:.1f}\n{e['bw'] / 1e6:.0f} MHz\n"
                            f"{e['forward']:.2f} V")
                    weight = "bold" if key == BUILT else "normal"
                    ax.text(b, a, text, ha="center", va="center", fontsize=6.5, weight=weight)
                    if key == BUILT:
                        ax.add_patch(plt.Rectangle((b - 0.5, a - 0.5), 1, 1, fill=False, lw=2.5))
            ax.set_title(f"{kind} clamp, body at tap {tap}/{SEGMENTS}\n{describe(load)}",
                         fontsize=7)
            ax.set_xticks(range(len(CAPS)), [f"{c * 1e15:g}" for c in CAPS])
            ax.set_yticks(range(len(WIDTHS)), [f"{w:g}" for w in WIDTHS])
            if i == len(STAGES) - 1:
                ax.set_xlabel("feedback capacitor (fF)", fontsize=8)
            if j == 0:
                ax.set_ylabel("clamp W (um), L 0.35 um", fontsize=8)
    figure.colorbar(image, ax=axes, shrink=0.6, label="worst phase margin (deg)")

    rows = {r["corner"]: r for r in summary[BUILT]["rows"]}
    ss = rows["ss_cold"]
    ratio = ss["pole"] / ss["fc_dark"]
    figure.suptitle(
        "Compression map (schematic, held ambient loop as a DC current into pd and 0.1 pF), "
        "worst over tt, ss_cold, ff_hot and the four crossings\n"
        "and over 0 to 100 uA at peak and trough: phase margin, loop gain T, dark bandwidth, "
        "largest clamp junction forward bias. Boxed: the drawn core.\n"
        f"ss_cold, drawn core: A = A1^3 = {ss['a1'] ** 3:.1f}, stage pole "
        f"{ss['pole'] / 1e9:.2f} GHz over dark crossover {ss['fc_dark'] / 1e6:.0f} MHz = "
        f"{ratio:.1f} (node capacitance +15%)", fontsize=8)
    IMAGE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(IMAGE, dpi=80)


def describe(load):
    width2, loads, trough = STAGES[load]
    text = f"M2 {width2:g} um, load " + " + ".join(f"{m} {w:g} um" for m, w in loads)
    return text + (", trough load" if trough else "")


def point(key):
    load, kind, width, tap, cf = key
    return (f"{kind} clamp, W {width:g} um, body at tap {tap} of {SEGMENTS} segments of Rf "
            f"from `fb`, feedback capacitor {cf * 1e15:g} fF across Rf, stage {load} "
            f"({describe(load)})")


def write_table(summary, chosen):
    entry = summary[BUILT]
    lines = ["# Compression map", "",
             "Generated by scripts/compression_map.py (`make compression`) from schematic "
             "simulations. The ambient loop is held as a DC current into `pd` beside 0.1 pF, "
             "and n1, n2 and `tia_out` carry 15% more capacitance than the schematic's estimate. "
             "The corners are the three of CI and the four crossings of signoff/crossings.toml "
             "(here ss_hot_1v62 and ff_cold_1v62 for the first two).",
             "",
             f"Drawn core: {point(BUILT)}.", ""]
    found = misses(entry)
    lines.append("Its misses against the map's targets: " + (", ".join(found) if found else "none") + ".")
    found = misses(summary[chosen])
    lines += ["", f"Best point of the sweep by the map's own rule: {point(chosen)}. "
              "Its misses: " + (", ".join(found) if found else "none") + "."]
    lines += ["", "The drawn core at each corner:", "", "| Corner | Held current at 25, 50, 75, 100 uA (uA) | Worst margin (deg) | "
              "Lowest loop gain | Dark margin (deg) | Zt (dBOhm) | Bandwidth (MHz) | "
              "Forward bias (V) | Lowest headroom (mV) | Largest `pd` sag (mV) | A | "
              "Stage pole / crossover |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in entry["rows"]:
        held = ", ".join(f"{row['held'][i] * 1e6:.1f}" for i in LEVELS[1:])
        lines.append(
            f"| {row['corner']} | {held} | {worst(row['pm']):.1f} | {worst(row['gain']):.2f} | "
            f"{row['pm_dark']:.1f} | {row['zt']:.1f} | {row['bw'] / 1e6:.0f} | "
            f"{worst(row['forward'], max):.3f} | {1e3 * worst(row['headroom']):.0f} | "
            f"{1e3 * worst(row['sag'], max):.1f} | {row['a1'] ** 3:.1f} | "
            f"{row['pole'] / row['fc_dark']:.1f} |")
    lines += ["", "Margins at each light level (peak / trough, deg):", "",
              "| Corner | " + " | ".join(f"{i * 1e6:g} uA" for i in LEVELS) + " |",
              "|---|" + "---|" * len(LEVELS)]
    for row in entry["rows"]:
        cells = [f"{row['pm'][0]:.1f}"]
        cells += [f"{row['pm'][k]:.1f} / {row['pm'][k + 1]:.1f}" for k in range(1, len(row["pm"]), 2)]
        lines.append(f"| {row['corner']} | " + " | ".join(cells) + " |")
    lines += ["", "Every point of the sweep, worst over corners and light levels:", "",
              "| Stage | Clamp | W (um) | Tap | Cf (fF) | Margin (deg) | Loop gain | "
              "Bandwidth (MHz) | Zt (dBOhm) | Forward bias (V) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for key in sorted(summary):
        e = summary[key]
        lines.append(f"| {key[0]} | {key[1]} | {key[2]:g} | {key[3]} | {key[4] * 1e15:g} | "
                     f"{e['pm']:.1f} | "
                     f"{e['gain']:.2f} | {e['bw'] / 1e6:.0f} | {e['zt']:.1f} | "
                     f"{e['forward']:.3f} |")
    TABLE.write_text("\n".join(lines) + "\n")


def main():
    # --redraw reads the last run's outputs again, --one-core runs one ngspice at a time
    simulate = "--redraw" not in sys.argv[1:]
    cores = 1 if "--one-core" in sys.argv[1:] else 2
    jobs = [(c, s, k, w) for c in CORNERS for s in STAGES for k in KINDS for w in WIDTHS]
    with ThreadPoolExecutor(max_workers=cores) as pool:
        results = list(pool.map(lambda job: simulate_corner(*job, simulate=simulate), jobs))
    rows = []
    for job, result in zip(jobs, results):
        rows += figures(*job, result)
    summary = summarise(rows)
    chosen = choose(summary)
    draw(summary, chosen)
    write_table(summary, chosen)
    for name, key in (("drawn", BUILT), ("best", chosen)):
        entry = summary[key]
        print(f"{name} {key}: margin {entry['pm']:.1f} deg, loop gain {entry['gain']:.2f}, "
              f"bandwidth {entry['bw'] / 1e6:.0f} MHz, Zt {entry['zt']:.1f} dBOhm, "
              f"forward bias {entry['forward']:.3f} V; misses: {misses(entry) or 'none'}")
    print(f"wrote {IMAGE} and {TABLE}")


if __name__ == "__main__":
    main()
