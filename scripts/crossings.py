#!/usr/bin/env python3
"""Run each block's shortest bench once at the corner crossings and tabulate what signoff printed."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "scripts/crossings.toml"
CORNERS = ["ss_hot", "ff_cold_low", "ss_cold_passives_low", "ff_hot_passives_high"]

# block and its shortest bench, with the one case of a swept bench that is run
BENCHES = {
    "tia_core": ("tia_ac", []),
    "tia_core loop": ("tia_loop", []),
    "ambient_loop": ("ambient_loop", ["--at", "ipp=1e-4", "--at", "vos=0"]),
    "bias and mean_detector": ("startup", []),
    "post_amp": ("post_amp_cm", []),
    "trim_dac": ("trim_sweep", []),
    "chip_buffer": ("decision_tran", []),
    "cal_sar with the channel": ("offset", []),
}

DESCRIPTION = {
    "ss_hot": "ss, 1.62 V, 85 C, res and cap high",
    "ff_cold_low": "ff, 1.62 V, -40 C, res and cap low",
    "ss_cold_passives_low": "ss, 1.62 V, -40 C, res and cap low",
    "ff_hot_passives_high": "ff, 1.98 V, 85 C, res and cap high",
}


def run_bench(bench, extra):
    """One bench at every crossing, two corners at a time."""
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS), "--samples", "0",
                           "-j", "2", *extra], cwd=ROOT, capture_output=True, text=True)
    lines = [line for line in done.stdout.splitlines() if line.startswith((bench + " ", "row "))]
    if done.returncode != 0 or not lines:
        lines.append(f"signoff sim exited with {done.returncode}: {done.stderr.strip()[-300:]}")
    return bench, lines


def commit():
    """Short hash of HEAD, and a word where the working tree differs from it outside the documents."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                              ":!doc", ":!README.md"], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.strip()
    return f"{head}, with uncommitted changes" if changed else head


def main():
    # one bench at a time, each on two cores
    results = dict(run_bench(*entry) for entry in BENCHES.values())
    out = ["# Corner crossings", "",
           "Each block's shortest bench was run once at each crossing by `make crossings` "
           "(scripts/crossings.py, on the schematics and extracted layouts that signoff/cactus_eye.toml names). "
           "The lines are what `signoff sim` printed, figures first and then its verdict on each row. "
           "The TIA's bandwidth and phase margin at these corners are also rows of signoff/crossings.toml, "
           f"which CI runs. This file was made at commit {commit()}.", "",
           "| Crossing | Corner |", "|---|---|"]
    out += [f"| {name} | {text} |" for name, text in DESCRIPTION.items()]
    for block, (bench, extra) in BENCHES.items():
        case = f", {' '.join(extra[1::2])}" if extra else ""
        out += ["", f"## {block} ({bench}{case})", ""] + [f"- {line}" for line in results[bench]]
    (ROOT / "doc/crossings.md").write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    sys.exit(main())
