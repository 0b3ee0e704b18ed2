"""Datasheet curves from signoff sim runs on the extracted core."""

import csv
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from cactus_eye import post, stimulus
from cactus_eye.rawfile import read_raw

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build/work/plots"
IMAGES = ROOT / "doc/img"
CONFIG = "signoff/cactus_eye.toml"


CORNERS = ("tt", "ss_cold", "ff_hot")
LEVELS_UA = (2, 5, 10, 20, 30, 50, 70, 100)


def simulate(bench, out, *at, corner="tt", samples=None):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(WORK / out), "-j", "4"]
    if at:
        command += ["--at", ",".join(at)]
    if samples is not None:
        command += ["--samples", str(samples)]
    subprocess.run(command, cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    return sorted((WORK / out / "spec" / bench).glob(f"{corner.split(',')[0]}*"))


def values(out, row):
    """Rows of values.csv that a run wrote, as (where, value) pairs."""
    with open(WORK / out / "spec" / "values.csv", newline="") as table:
        found = [(line["where"], float(line["value"])) for line in csv.DictReader(table) if line["row"] == row]
    if not found:
        raise SystemExit(f"no {row} in {out}/spec/values.csv")
    return found


def transimpedance():
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        run = simulate("tia_ac", f"tia_ac_{corner}", corner=corner)[0]
        waves = read_raw(run / "tia_ac.raw")
        axes.semilogx(waves["frequency"], 20 * np.log10(np.abs(waves["tia_out"])), label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBOhm)")
    axes.set_ylim(40, 90)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title("TIA with its loads, dark, extracted core (tia_ac)", fontsize=9)
    figure.tight_layout()
    figure.savefig(IMAGES / "transimpedance.png", dpi=90)


def duty_cycle_distortion():
    levels = ",".join(f"{level}e-6" for level in LEVELS_UA)
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        out = f"channel_dcd_{corner}"
        simulate("channel", out, f"ipp={levels}", corner=corner)
        points = sorted((float(where.split("ipp=")[1]) * 1e6, value) for where, value in values(out, "dcd"))
        axes.plot(*zip(*points), marker="o", label=corner)
    axes.axhline(15, color="grey", linestyle="--", linewidth=1)
    axes.set_xscale("log")
    axes.set_xlabel("photocurrent, peak-to-peak (uA)")
    axes.set_ylabel("duty-cycle distortion (% of a chip)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title("channel with cal_sar, extracted core (channel)", fontsize=9)
    figure.tight_layout()
    figure.savefig(IMAGES / "dcd.png", dpi=90)


def running_mean(time, values, width):
    """Mean of values over the last width seconds at each time point (trapezoids on the raw time axis)."""
    area = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))])
    start = np.interp(time - width, time, area, left=0.0)
    return (area - start) / np.minimum(width, time - time[0] + 1e-18)


def acquisition():
    """tia_out's 40 ns mean, thr and chips from just before the first light, from the runs of the dcd sweep."""
    figure, rows = plt.subplots(2, 3, figsize=(10, 4.5), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    for column, level in enumerate((2, 30, 100)):
        for corner, colour in (("tt", "tab:blue"), ("ss_cold", "tab:orange")):
            runs = [run for run in (WORK / f"channel_dcd_{corner}" / "spec" / "channel").glob(f"{corner}_ipp_*")
                    if abs(float(run.name.split("_ipp_")[1]) - level * 1e-6) < 1e-9]
            if len(runs) != 1:
                raise SystemExit(f"no single channel run at {level} uA, {corner}")
            run, = runs
            waves = read_raw(run / "channel.raw")
            time = waves["time"]
            window = (time > stimulus.LIGHT_START - 0.2e-6) & (time < stimulus.LIGHT_START + 2.0e-6)
            shown = (time[window] - stimulus.LIGHT_START) * 1e6
            mean = running_mean(time, waves["tia_out"], 4 * stimulus.CHIP)[window]
            rows[0][column].plot(shown, mean, color=colour, label=f"tia_out, 40 ns mean, {corner}")
            rows[0][column].plot(shown, waves["thr"][window], color=colour, linestyle="--", label=f"thr, {corner}")
            if corner == "tt":
                rows[1][column].plot(shown, waves["chips"][window], color="black", linewidth=0.5)
        rows[0][column].set_title(f"{level} uA peak-to-peak (channel)", fontsize=9)
        rows[1][column].set_xlabel("time from the first light (us)")
    rows[0][0].set_ylabel("V")
    rows[1][0].set_ylabel("chips, tt (V)")
    rows[0][0].legend(fontsize=7)
    figure.suptitle("acquisition at the first light, cal_sar acting, extracted core, other blocks schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(IMAGES / "acquisition.png", dpi=90)


def offset():
    simulate("offset", "offset_tt", samples=30)
    offset_plot(WORK / "offset_tt")


def offset_plot(folder):
    runs = sorted((folder / "spec" / "offset").glob("tt_sample_*"))
    if len(runs) != 30:
        raise SystemExit(f"{folder} holds {len(runs)} offset samples, not 30")
    figures = [post.printed((run / "post.log").read_text()) for run in runs]
    raw = [figure["offset_raw_ua"] for figure in figures]
    calibrated = [figure["offset_cal_ua"] for figure in figures]
    figure, axes = plt.subplots(figsize=(6, 3.2))
    bins = np.arange(-1.0, 1.0001, 0.05)
    axes.hist(raw, bins=bins, alpha=0.6, label="before trim (signed)")
    axes.hist(calibrated, bins=bins, alpha=0.8, label="after calibration (magnitude)")
    axes.axvline(0.15, color="grey", linestyle="--", linewidth=1)
    axes.set_xlabel("input-referred offset (uA)")
    axes.set_ylabel("samples of 30")
    axes.legend(fontsize=8)
    axes.set_title("decision offset, tt, 30 mismatch samples, extracted core (offset)", fontsize=9)
    figure.tight_layout()
    figure.savefig(IMAGES / "offset.png", dpi=90)


if __name__ == "__main__":
    WORK.mkdir(parents=True, exist_ok=True)
    transimpedance()
    duty_cycle_distortion()
    acquisition()
    offset()
