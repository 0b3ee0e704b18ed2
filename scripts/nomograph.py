#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "work" / "tia" / "nomograph"
IMAGE = ROOT / "doc" / "img" / "nomograph.png"
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

# fixed stage geometry; the diode load is split, a quarter of it nfet_01v8_lvt
L = 0.35
W3 = 8.0
LOAD = (("nfet_01v8", 0.75), ("nfet_01v8_lvt", 0.25))
WIRE_STAGE = 10e-15

# the chosen point, drawn in xschem/tia_stage.sch
CHOSEN = (2.5, 2.5)

X1 = np.linspace(1.0, 4.0, 13)
X2 = np.linspace(0.5, 4.0, 15)

# input and feedback network, as in tia_core and the benches
C_PD = 4.12e-12
RF = {"tt": 10.0e3, "ss_cold": 11.25e3}
SEGMENT_L = 4.22
SEGMENTS = 8
CLAMP = {"w": 45.0, "nf": 9, "tap": 4}
# the 100 uA peak less the 45 uA that the ambient loop holds at ss_cold
I_PEAK = 55e-6
BAND = (1e5, 1e8)
KB = 1.380649e-23

CORNERS = {
    "tt": {"fet": "tt", "res": "nom", "cap": "nom", "rescap": "res_typical__cap_typical",
           "vdd": 1.8, "temp": 27},
    "ss_cold": {"fet": "ss", "res": "high", "cap": "high", "rescap": "res_high__cap_high",
                "vdd": 1.62, "temp": -40},
}


def header(corner):
    c = CORNERS[corner]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
             ".param process_mc_factor=1 mismatch_factor=1"]
    for name in [f"continuous/parameters_fet_{c['fet']}.spice",
                 f"continuous/parameters_res_{c['res']}.spice",
                 f"continuous/parameters_cap_{c['cap']}.spice",
                 "continuous/models_global.spice", "continuous/models_fet.spice",
                 "continuous/models_diodes.spice", "continuous/models_resistors.spice",
                 "continuous/models_capacitors.spice",
                 f"corners/{c['fet']}.spice", f"corners/{c['fet']}/specialized_cells.spice",
                 f"rescap/{c['rescap']}.spice", f"rescap/{c['rescap']}__lin.spice"]:
        lines.append(f".include {COMBINED / name}")
    lines.append(f".temp {c['temp']}")
    return "\n".join(lines)


def fingers(w):
    return max(1, int(round(w / 5.0)))


def mos(name, d, g, s, b, model, w, nf):
    """A kit transistor with the junction areas of the kit's xschem symbol."""
    wf = w / nf
    ad = int((nf + 1) / 2) * wf * 0.29
    as_ = int((nf + 2) / 2) * wf * 0.29
    pd = 2 * int((nf + 1) / 2) * (wf + 0.29)
    ps = 2 * int((nf + 2) / 2) * (wf + 0.29)
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{model} l={L} w={w:.3f} nf={nf} "
            f"ad={ad:.4f} as={as_:.4f} pd={pd:.4f} ps={ps:.4f} nrd={0.29 / w:.5f} "
            f"nrs={0.29 / w:.5f} sa=0 sb=0 sd=0")


def stage_subckt(name, x1, x2):
    w1, w2 = x1 * W3, x2 * W3
    loads = [mos(f"xm{3 + k}", "out", "out", "vss", "vss", model, share * W3,
                 max(1, int(np.ceil(share * W3 / 5.0 - 1e-9))))
             for k, (model, share) in enumerate(LOAD)]
    return "\n".join([
        f".subckt {name} in out vdd vss",
        mos("xm1", "out", "in", "vss", "vss", "nfet_01v8", w1, fingers(w1)),
        mos("xm2", "out", "in", "vdd", "vdd", "pfet_01v8_lvt", w2, fingers(w2)),
        *loads,
        f"cw out vss {WIRE_STAGE}",
        f".ends {name}"])


def run(deck_name, text):
    WORK.mkdir(parents=True, exist_ok=True)
    deck = WORK / deck_name
    deck.write_text(text)
    log = deck.with_suffix(".log")

    # the same start-up settings as signoff sim, so that both evaluate the kit alike
    (WORK / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(WORK))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=WORK, env=environment,
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or any(
        word in line.lower() for line in log.read_text().splitlines()
        for word in ("error", "fatal", "singular", "timestep too small", "aborted"))
    if failed:
        sys.exit(f"nomograph: ngspice failed on {deck}, see {log}")


def points():
    return [(i, j, x1, x2) for i, x1 in enumerate(X1) for j, x2 in enumerate(X2)]


def small_signal_deck(corner):
    """op, ac and noise of every stage loaded by its twin, in one run.

    Each stage sits at its own V* through a noiseless 1 GOhm resistor from output
    to input, and takes its ac drive through 1 F.
    """
    vdd = CORNERS[corner]["vdd"]
    body, control = [], []
    for k, (i, j, x1, x2) in enumerate(points()):
        body += [stage_subckt(f"st{k}", x1, x2),
                 f"vdd{k} vdd{k} 0 {vdd}",
                 f"xd{k} in{k} out{k} vdd{k} 0 st{k}",
                 f"xl{k} out{k} next{k} vdd{k} 0 st{k}",
                 f"rb{k} out{k} in{k} 1g noisy=0",
                 f"cb{k} src{k} in{k} 1",
                 f"vs{k} src{k} 0 dc 0 ac 1"]
        control += [f"noise v(out{k}) vs{k} dec 10 {BAND[0]} {BAND[1]}",
                    "setplot noise1", f"wrdata noise_{corner}_{k}.txt inoise_spectrum",
                    "destroy all"]
    currents = " ".join(f"i(vdd{k})" for k in range(len(points())))
    stars = " ".join(f"v(in{k})" for k in range(len(points())))
    gains = " ".join(f"v(out{k}) i(vs{k})" for k in range(len(points())))
    return "\n".join([
        f"* nomograph small signal {corner}", header(corner), *body,
        ".control", "set num_threads=1", "set wr_singlescale", "option noacct",
        "op", f"wrdata op_{corner}.txt {stars} {currents}",
        "ac dec 40 1e6 3e10", f"wrdata ac_{corner}.txt {gains}", "destroy all",
        *control, ".endc", ".end", ""])


def excursion_deck(corner):
    """dc sweep of the last stage's input below V*, sourcing the peak current into the feedback."""
    vdd = CORNERS[corner]["vdd"]
    body, saves = [], []
    for k, (i, j, x1, x2) in enumerate(points()):
        body += [stage_subckt(f"st{k}", x1, x2),
                 f"xr{k} star{k} star{k} vdd 0 st{k}",
                 f"ed{k} drive{k} 0 vol='v(star{k}) - v(down)'",
                 f"xe{k} drive{k} out{k} vdd 0 st{k}",
                 f"il{k} out{k} 0 {I_PEAK}"]
        saves.append(f"v(star{k}) v(out{k}) "
                     f"@m.xe{k}.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]")
    nodes = ["cfb"] + [f"rf{k}" for k in range(1, SEGMENTS)] + ["ca"]
    rf = [f"xrf{k} {nodes[k]} {nodes[k + 1]} 0 sky130_fd_pr__res_high_po w=1.41 l={SEGMENT_L}"
          for k in range(SEGMENTS)]
    clamp = mos("xc", "ca", "ca", "cfb", f"rf{CLAMP['tap']}", "nfet_01v8_lvt", CLAMP["w"],
                CLAMP["nf"])
    return "\n".join([
        f"* nomograph excursion {corner}", header(corner),
        f"vdd vdd 0 {vdd}", "vdown down 0 0", *body,
        "* voltage across Rf and the clamp at the peak",
        "vfb cfb 0 0.8", f"ica cfb ca {I_PEAK}", *rf, clamp,
        ".save v(ca) " + " ".join(saves),
        ".control", "set num_threads=1", "set wr_singlescale", "option noacct",
        "dc vdown 0 0.6 0.005",
        f"wrdata excursion_{corner}.txt " + " ".join(saves) + " v(ca)",
        ".endc", ".end", ""])


def read_columns(name, columns):
    data = np.loadtxt(WORK / name, ndmin=2)
    if data.shape[1] != columns:
        sys.exit(f"nomograph: {name} has {data.shape[1]} columns, expected {columns}")
    return data


def analyse(corner, simulate=True):
    n = len(points())
    if simulate:
        run(f"small_{corner}.sp", small_signal_deck(corner))
        run(f"excursion_{corner}.sp", excursion_deck(corner))
    # the supply current is that of the stage and its load stage together
    op = read_columns(f"op_{corner}.txt", 1 + 2 * n)[0, 1:]
    vstar, current = op[:n], -op[n:] / 2

    ac = read_columns(f"ac_{corner}.txt", 1 + 4 * n)
    f = ac[:, 0]
    gain = np.abs(ac[:, 1:1 + 4 * n:4] + 1j * ac[:, 2:2 + 4 * n:4])
    iin = ac[:, 3:3 + 4 * n:4] + 1j * ac[:, 4:4 + 4 * n:4]
    a1 = gain[0]
    pole = np.array([np.interp(-a / np.sqrt(2), -g, f) for a, g in zip(a1, gain.T)])
    cin_stage = -iin[0].imag / (2 * np.pi * f[0])

    rf = RF[corner]
    temp = CORNERS[corner]["temp"] + 273.15
    noise = np.empty(n)
    for k in range(n):
        spectrum = np.loadtxt(WORK / f"noise_{corner}_{k}.txt", ndmin=2)
        fn, en = spectrum[:, 0], spectrum[:, 1]
        cin = C_PD + cin_stage[k]
        density = en ** 2 * ((1 / rf) ** 2 + (2 * np.pi * fn * cin) ** 2) + 4 * KB * temp / rf
        noise[k] = np.sqrt(np.trapezoid(density, fn))

    ex = read_columns(f"excursion_{corner}.txt", 2 + 3 * n)
    vdd = CORNERS[corner]["vdd"]
    vclamp = ex[0, -1] - 0.8
    excursion = np.empty(n)
    for k in range(n):
        star, out, vdsat = ex[:, 1 + 3 * k], ex[:, 2 + 3 * k], ex[:, 3 + 3 * k]
        margin = (vdd - out) - np.abs(vdsat)
        excursion[k] = np.interp(0.0, -margin, out) - star[0] if margin[-1] < 0 else np.nan

    shape = (len(X1), len(X2))
    return {"vstar": vstar.reshape(shape), "current": current.reshape(shape),
            "a1": a1.reshape(shape), "pole": pole.reshape(shape) / 1e9,
            "cin": cin_stage.reshape(shape), "noise": noise.reshape(shape) * 1e9,
            "excursion": excursion.reshape(shape), "vclamp": vclamp}


def draw(results):
    figure, axes = plt.subplots(1, len(results), figsize=(11, 5.4), sharey=True)
    grid_x2, grid_x1 = np.meshgrid(X2, X1)
    for ax, (corner, r) in zip(np.atleast_1d(axes), results.items()):
        sets = [("a1", "tab:blue", "-", "A1 {:.2f}"),
                ("vstar", "tab:gray", ":", "{:.2f} V"),
                ("pole", "tab:red", "--", "{:.1f} GHz"),
                ("noise", "tab:green", "-.", "{:.0f} nA"),
                ("excursion", "tab:purple", (0, (1, 3)), "{:.2f} V")]
        for key, colour, style, fmt in sets:
            c = ax.contour(grid_x2, grid_x1, r[key], levels=6, colors=colour,
                           linestyles=[style], linewidths=1.0)
            ax.clabel(c, fontsize=7, fmt=lambda v, f=fmt: f.format(v))

        # hatch where the last stage cannot carry the peak
        needed = r["vclamp"] + 0.1
        short = np.nan_to_num(r["excursion"], nan=0.0) < needed
        if short.all():
            note = f"excursion under {needed:.2f} V everywhere (at most {np.nanmax(r['excursion']):.2f} V)"
        else:
            ax.contourf(grid_x2, grid_x1, short.astype(float), levels=[0.5, 1.5],
                        colors="none", hatches=["///"])
            note = f"hatched: excursion under {needed:.2f} V"
        ax.plot(CHOSEN[1], CHOSEN[0], "k*", markersize=12)
        ax.set_title(f"{corner}: Rf and clamp at the peak {r['vclamp']:.2f} V\n{note}",
                     fontsize=8)
        ax.set_xlabel("X2 = (W/L)M2 / (W/L)M3")
        ax.grid(alpha=0.3)
    np.atleast_1d(axes)[0].set_ylabel("X1 = (W/L)M1 / (W/L)M3")
    load = " + ".join(f"{share * W3:g} um {model}" for model, share in LOAD)
    figure.suptitle(f"TIA stage, diode load {load}, L = {L} um, star at the chosen sizes\n"
                    "A1 (blue), V* (grey), stage pole (red), input noise estimate 0.1 to 100 MHz "
                    f"(green), last-stage excursion above V* sourcing {I_PEAK * 1e6:g} uA (purple)",
                    fontsize=9)
    figure.tight_layout()
    IMAGE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(IMAGE, dpi=80)


def report(results):
    i = int(np.argmin(np.abs(X1 - CHOSEN[0])))
    j = int(np.argmin(np.abs(X2 - CHOSEN[1])))
    for corner, r in results.items():
        print(f"{corner}: X1 {X1[i]:.2f} X2 {X2[j]:.2f}  V* {r['vstar'][i, j]:.3f} V  "
              f"stage current {r['current'][i, j] * 1e3:.3f} mA  A1 {r['a1'][i, j]:.2f}  "
              f"A {r['a1'][i, j] ** 3:.1f}  pole {r['pole'][i, j]:.2f} GHz  "
              f"Cin {r['cin'][i, j] * 1e15:.0f} fF  noise {r['noise'][i, j]:.1f} nA  "
              f"excursion {r['excursion'][i, j]:.3f} V  "
              f"Rf and clamp at the peak {r['vclamp']:.3f} V")


def main():
    # --redraw reads the last run's outputs again
    simulate = "--redraw" not in sys.argv[1:]
    results = {corner: analyse(corner, simulate) for corner in CORNERS}
    report(results)
    draw(results)
    print(f"wrote {IMAGE}")


if __name__ == "__main__":
    main()
