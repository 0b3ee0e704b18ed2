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


def test_bench_passes_the_design(tmp_path):
    compile_bench(tmp_path, "cal_sar_bench")
    plusargs = ["+random_offsets=20", "+disabled_offsets=4", "+aborted_runs=2"]
    values = logic_bench.run("cal_sar_bench", plusargs, logic_bench.BENCHES["cal_sar_bench"][1], tmp_path, images=tmp_path)
    # 192 offsets about the comparison points and 8 past the ends come first
    assert values["offsets"] == 200 + 20 + 4 + 2
    assert values["runs"] == values["offsets"] + 2
    # 6 checks a full run, 5 with cal_en low, 4 an aborted run
    assert values["checks"] == 6 * (200 + 20 + 2) + 5 * 4 + 4 * 2
    assert values["failures"] == 0
    assert values["largest_code_error"] == 1


def test_bench_catches_a_two_cycle_search(tmp_path):
    rtl = tmp_path / "cal_sar.sv"
    rtl.write_text(RTL.read_text().replace("5'd6, 5'd9, 5'd12, 5'd15, 5'd18, 5'd21", "5'd6, 5'd8, 5'd10, 5'd12, 5'd14, 5'd16"))
    assert rtl.read_text() != RTL.read_text()
    compile_bench(tmp_path, "cal_sar_bench", rtl)
    plusargs = ["+random_offsets=0", "+disabled_offsets=0", "+aborted_runs=0"]
    values = logic_bench.run("cal_sar_bench", plusargs, logic_bench.BENCHES["cal_sar_bench"][1], tmp_path, images=tmp_path)
    assert values["failures"] > 0
    assert values["largest_code_error"] == 17


def test_reset_test_catches_an_unreset_flop(tmp_path):
    rtl = tmp_path / "cal_sar.sv"
    rtl.write_text(RTL.read_text().replace("      done  <= 1'b0;\n", ""))
    assert rtl.read_text() != RTL.read_text()
    compile_bench(tmp_path, "cal_sar_reset", rtl)
    values = logic_bench.run("cal_sar_reset", [], logic_bench.BENCHES["cal_sar_reset"][1], tmp_path, images=tmp_path)
    # done is unknown in each of the 4 power-ups
    assert values["reset_unknowns"] == 4
