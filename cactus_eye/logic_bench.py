"""Icarus runs of cal_sar: the self-checking bench around the trim path model, and the reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
IMAGES = ROOT / "build" / "logic"

# bench, its plusargs and the figures that its log must hold
BENCHES = {
    "cal_sar_bench": (["+seed=1", "+random_offsets=1000", "+disabled_offsets=50", "+aborted_runs=30",
                       "+enable_low_runs=50", "+search_toggle_runs=50", "+done_toggle_runs=50",
                       "+opposite_offsets=50", "+pinned_offsets=50"],
                      ["offsets", "runs", "checks", "en_toggles", "largest_code_error", "failures"]),
    "cal_sar_reset": ([], ["reset_power_ups", "reset_checks", "reset_unknowns"]),
}

FIGURE = re.compile(r"^(\w+) = (-?\d+)$")


class LogicBenchError(Exception):
    pass


def figures(log, bench, names):
    """Figures of one finished run, from its vvp output."""
    lines = log.splitlines()
    if f"{bench} complete" not in lines:
        raise LogicBenchError(f"{bench} ended before its last line")
    found = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            if match[1] in found:
                raise LogicBenchError(f"{bench} printed {match[1]} twice")
            found[match[1]] = int(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicBenchError(f"{bench} printed no {', '.join(missing)}")
    negative = [name for name in names if found[name] < 0]
    if negative:
        raise LogicBenchError(f"{bench} gave a negative {', '.join(negative)}")
    return {name: found[name] for name in names}


def compile_benches():
    # -B because a copied project can carry images newer than its patched sources
    result = subprocess.run(["make", "-s", "-B", "logic-images"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise LogicBenchError(f"the logic benches did not compile:\n{result.stdout}{result.stderr}")


def run(bench, plusargs, names, folder, images=IMAGES):
    result = subprocess.run(["vvp", "-n", str(images / f"{bench}.vvp"), *plusargs],
                            cwd=folder, capture_output=True, text=True)
    (folder / f"{bench}.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise LogicBenchError(f"vvp exited with {result.returncode} on {bench}, see {folder / bench}.log")
    return figures(result.stdout, bench, names)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", IMAGES))
    folder.mkdir(parents=True, exist_ok=True)
    values = {}
    try:
        compile_benches()
        for bench, (plusargs, names) in BENCHES.items():
            values.update(run(bench, plusargs, names, folder))
    except (LogicBenchError, OSError) as error:
        sys.exit(f"logic_bench: {error}")
    for name, value in values.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
