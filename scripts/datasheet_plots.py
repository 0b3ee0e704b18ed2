"""Datasheet curves from runs at tt on the extracted core: transimpedance and channel waveforms."""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from cactus_eye import stimulus
from cactus_eye.rawfile import read_raw

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build/work/plots"
IMAGES = ROOT / "doc/img"
CONFIG = "signoff/cactus_eye.toml"


def simulate(bench, out, *at):
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--out", str(WORK / out)]
    if at:
        command += ["--at", ",".join(at)]
    subprocess.run(command, cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    return sorted((WORK / out / "spec" / bench).glob("tt*"))


def transimpedance():
    run = simulate("tia_ac", "tia_ac")[0]
    waves = read_raw(run / "tia_ac.raw")
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.semilogx(waves["frequency"], 20 * np.log10(np.abs(waves["tia_out"])))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBOhm)")
    axes.set_ylim(40, 90)
    axes.grid(True, which="both", alpha=0.3)
    axes.set_title("TIA with its loads, dark, tt, extracted core (tia_ac)", fontsize=9)
    figure.tight_layout()
    figure.savefig(IMAGES / "transimpedance.png", dpi=90)


def channel():
    figure, rows = plt.subplots(2, 2, figsize=(9, 4.5), sharex=True)
    for column, ipp in enumerate(("2e-06", "0.0001")):
        run = simulate("channel", f"channel_{ipp}", f"ipp={ipp}")[0]
        waves = read_raw(run / "channel.raw")
        time = waves["time"]
        window = (time > stimulus.PATTERN_START) & (time < stimulus.PATTERN_START + 200e-9)
        shown = (time[window] - stimulus.PATTERN_START) * 1e9
        rows[0][column].plot(shown, waves["tia_out"][window], label="tia_out")
        rows[0][column].plot(shown, waves["thr"][window], label="thr")
        rows[0][column].set_title(f"{float(ipp) * 1e6:g} uA peak-to-peak, tt, extracted core (channel)", fontsize=9)
        rows[1][column].plot(shown, waves["chips"][window], color="black")
        rows[1][column].set_xlabel("time from pattern start (ns)")
    rows[0][0].set_ylabel("V")
    rows[1][0].set_ylabel("chips (V)")
    rows[0][0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(IMAGES / "channel_tt.png", dpi=80)


if __name__ == "__main__":
    WORK.mkdir(parents=True, exist_ok=True)
    transimpedance()
    channel()
