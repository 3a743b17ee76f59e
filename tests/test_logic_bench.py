import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import logic_bench  # noqa: E402

FAILED = r"FAIL\b"
UNKNOWN = r"unknown at\b"

BENCH_LOG = """case band edge 9.0 MHz: target 9.0000 MHz, code 369, 9.0008 MHz, 25168 cycles
FAIL at 131.500 us: late start: not done or lo_dead set
FAIL at 131.500 us: late start: 9.6571 MHz at code 512, target 9.6000 MHz
failures = 2
benches/logic/lo_cal_bench.sv:165: $finish called at 70982250000000 (1fs)
"""


def test_known_log():
    assert logic_bench.parse_result(BENCH_LOG, "failures", FAILED) == 2


def test_clean_log():
    log = "unknown_outputs = 0\nlo_cal_reset.sv:95: $finish called\n"
    assert logic_bench.parse_result(log, "unknown_outputs", UNKNOWN) == 0


def test_garbled_count_fails():
    with pytest.raises(logic_bench.BenchError, match="unreadable"):
        logic_bench.parse_result(BENCH_LOG.replace("failures = 2", "failures = 2x"), "failures", FAILED)


def test_negative_count_fails():
    with pytest.raises(logic_bench.BenchError, match="unreadable"):
        logic_bench.parse_result("failures = -1\n", "failures", FAILED)


def test_missing_line_fails():
    with pytest.raises(logic_bench.BenchError, match="no 'failures = N' line"):
        logic_bench.parse_result(BENCH_LOG.replace("failures = 2\n", ""), "failures", FAILED)


def test_two_lines_fail():
    with pytest.raises(logic_bench.BenchError, match="2 'failures = N' lines"):
        logic_bench.parse_result(BENCH_LOG + "failures = 0\n", "failures", FAILED)


def test_zero_with_failed_checks_fails():
    with pytest.raises(logic_bench.BenchError, match="disagrees"):
        logic_bench.parse_result(BENCH_LOG.replace("failures = 2", "failures = 0"), "failures", FAILED)


def test_fatal_voids_run():
    log = "FATAL: benches/logic/lo_cal_bench.sv:170: lo_cal_bench: time limit of 200.0 ms reached\n"
    with pytest.raises(logic_bench.BenchError, match="stopped"):
        logic_bench.check_log(log)


def test_compile_error_prints_no_figure(tmp_path, capsys):
    broken = tmp_path / "broken.sv"
    broken.write_text("module lo_cal_bench; initial begin $display(\"failures = 0\") end endmodule\n")
    benches = [("lo_cal_bench", [str(broken)], "failures", FAILED)]
    parameters = tmp_path / "model.par"
    parameters.write_text("cap_f 1e-12\n")
    saved = logic_bench.BENCHES
    logic_bench.BENCHES = benches
    try:
        code = logic_bench.main(["--folder", str(tmp_path / "run"), "--parameters", str(parameters)])
    finally:
        logic_bench.BENCHES = saved
    assert code != 0
    assert "failures =" not in capsys.readouterr().out


def test_simulate_needs_every_source(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="no file"):
        logic_bench.simulate(str(tmp_path), "model_table", [str(tmp_path / "missing.sv")], [])


def test_simulate_returns_the_log(tmp_path):
    source = tmp_path / "top.sv"
    source.write_text('module top; initial begin $display("value = 3"); $finish; end endmodule\n')
    log = logic_bench.simulate(str(tmp_path), "top", [str(source)], [], log_name="run")
    assert "value = 3" in log
    assert (tmp_path / "run.log").exists()
    source.write_text('module top; initial $fatal(1, "stopped"); endmodule\n')
    with pytest.raises(logic_bench.BenchError):
        logic_bench.simulate(str(tmp_path), "top", [str(source)], [])
