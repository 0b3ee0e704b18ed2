import subprocess
from pathlib import Path

import pytest

from cactus_eye import logic_bench
from cactus_eye.logic_bench import LogicBenchError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "cal_sar.sv"
NAMES = ["offsets", "checks", "failures"]


def compile_bench(folder, bench, rtl=RTL):
    image = folder / f"{bench}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", bench, "-o", str(image), str(rtl), str(ROOT / "benches" / f"{bench}.sv")],
                   check=True, capture_output=True)
    return folder


def write_bench(folder, name, body):
    source = folder / f"{name}.sv"
    source.write_text(f"module {name};\n  initial begin\n{body}\n  end\nendmodule\n")
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / f"{name}.vvp"), str(source)], check=True)
    return folder


# figures from a log

def test_complete_log():
    log = "FAIL code 7 against ideal 9\noffsets = 12\nchecks = 70\nfailures = 3\nb complete\n"
    assert logic_bench.figures(log, "b", NAMES) == {"offsets": 12, "checks": 70, "failures": 3}


def test_log_without_last_line_fails():
    with pytest.raises(LogicBenchError, match="ended"):
        logic_bench.figures("offsets = 12\nchecks = 70\nfailures = 0\n", "b", NAMES)


def test_missing_figure_fails():
    with pytest.raises(LogicBenchError, match="failures"):
        logic_bench.figures("offsets = 12\nchecks = 70\nb complete\n", "b", NAMES)


def test_garbled_figure_fails():
    with pytest.raises(LogicBenchError, match="failures"):
        logic_bench.figures("offsets = 12\nchecks = 70\nfailures = x\nb complete\n", "b", NAMES)


def test_repeated_figure_fails():
    with pytest.raises(LogicBenchError, match="twice"):
        logic_bench.figures("offsets = 1\nchecks = 6\nfailures = 0\nfailures = 2\nb complete\n", "b", NAMES)


def test_negative_figure_fails():
    with pytest.raises(LogicBenchError, match="negative"):
        logic_bench.figures("offsets = 1\nchecks = 6\nfailures = -1\nb complete\n", "b", NAMES)


# vvp runs

def test_fatal_run_fails(tmp_path):
    write_bench(tmp_path, "stops", '    $display("failures = 0");\n    $fatal(1, "stopped");')
    with pytest.raises(LogicBenchError, match="exited"):
        logic_bench.run("stops", [], ["failures"], tmp_path, images=tmp_path)


def test_early_finish_fails(tmp_path):
    write_bench(tmp_path, "short", '    $display("failures = 0");\n    $finish;\n    $display("short complete");')
    with pytest.raises(LogicBenchError, match="ended"):
        logic_bench.run("short", [], ["failures"], tmp_path, images=tmp_path)


def counts(**values):
    """Plusargs of the bench with every seeded group empty but those named."""
    groups = ["random_offsets", "disabled_offsets", "aborted_runs", "enable_low_runs", "search_toggle_runs",
              "done_toggle_runs", "opposite_offsets", "pinned_offsets"]
    return [f"+{group}={values.get(group, 0)}" for group in groups]


def run_bench(folder, rtl=RTL, **values):
    compile_bench(folder, "cal_sar_bench", rtl)
    return logic_bench.run("cal_sar_bench", counts(**values), logic_bench.BENCHES["cal_sar_bench"][1], folder,
                           images=folder)


def mutate(folder, old, new):
    rtl = folder / "cal_sar.sv"
    text = RTL.read_text()
    assert old in text
    rtl.write_text(text.replace(old, new))
    return rtl


def test_bench_passes_the_design(tmp_path):
    values = run_bench(tmp_path, random_offsets=20, disabled_offsets=4, aborted_runs=2, enable_low_runs=2,
                       search_toggle_runs=2, done_toggle_runs=2, opposite_offsets=2, pinned_offsets=2)
    # 200 offsets about the comparison points and past the ends for each path come first
    assert values["offsets"] == 400 + 20 + 4 + 2 + 6 + 4
    assert values["runs"] == values["offsets"] + 2
    # 9 checks a full run, 7 with cal_en low, 6 an aborted run
    assert values["checks"] == 9 * (400 + 20 + 2 + 6 + 4) + 7 * 4 + 6 * 2
    assert values["failures"] == 0
    assert values["largest_code_error"] == 1
    assert values["en_toggles"] > 0


def test_bench_catches_a_two_cycle_search(tmp_path):
    rtl = mutate(tmp_path, "5'd6, 5'd9, 5'd12, 5'd15, 5'd18, 5'd21", "5'd6, 5'd8, 5'd10, 5'd12, 5'd14, 5'd16")
    values = run_bench(tmp_path, rtl)
    assert values["failures"] > 0
    assert values["largest_code_error"] == 17


def test_bench_catches_a_detector_code_searched_on_the_decision(tmp_path):
    rtl = mutate(tmp_path, "detect_sync <= {detect_sync[0], detect};", "detect_sync <= {detect_sync[0], decision};")
    values = run_bench(tmp_path, rtl)
    assert values["failures"] > 0


def test_bench_catches_on_that_ignores_the_search(tmp_path):
    rtl = mutate(tmp_path, "assign on = cal | en;", "assign on = en;")
    values = run_bench(tmp_path, rtl, enable_low_runs=2)
    # the sweeps run with en high, so only the runs with en low fail
    assert values["failures"] > 0


def test_bench_catches_on_that_ignores_en(tmp_path):
    rtl = mutate(tmp_path, "assign on = cal | en;", "assign on = cal;")
    values = run_bench(tmp_path, rtl)
    assert values["failures"] > 0


def test_bench_catches_a_search_restarted_by_en(tmp_path):
    rtl = mutate(tmp_path, "if (!done) cycle <= cycle + 5'd1;",
                 "if (!done) cycle <= cycle + 5'd1;\n      else if (!en) begin\n        cycle <= 5'd0;\n"
                 "        done <= 1'b0;\n        cal <= 1'b1;\n      end")
    values = run_bench(tmp_path, rtl, done_toggle_runs=4)
    assert values["failures"] > 0


def run_reset(folder, rtl):
    compile_bench(folder, "cal_sar_reset", rtl)
    return logic_bench.run("cal_sar_reset", [], logic_bench.BENCHES["cal_sar_reset"][1], folder, images=folder)


def test_reset_test_passes_the_design(tmp_path):
    values = run_reset(tmp_path, RTL)
    assert values == {"reset_power_ups": 8, "reset_checks": 12840, "reset_unknowns": 0}


def test_reset_test_catches_an_unreset_flop(tmp_path):
    rtl = mutate(tmp_path, "      done        <= 1'b0;\n", "")
    # done is unknown in each of the 8 power-ups
    assert run_reset(tmp_path, rtl)["reset_unknowns"] == 8


def test_reset_test_catches_an_unreset_detector_code(tmp_path):
    rtl = mutate(tmp_path, "      dtrim       <= 6'b100000;\n", "")
    assert run_reset(tmp_path, rtl)["reset_unknowns"] == 6 * 8


def test_reset_test_catches_on_from_en_alone(tmp_path):
    rtl = mutate(tmp_path, "assign on = cal | en;", "assign on = en;")
    # en is undriven until the middle of the search
    assert run_reset(tmp_path, rtl)["reset_unknowns"] == 8
