import os
import subprocess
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


ROOT = os.path.join(os.path.dirname(__file__), "..")


def run_table(tmp_path, fill, body, lag=0.0):
    """Runs body in a module that includes the bench's count table, filled by the expression fill of k."""
    source = tmp_path / "table_test.sv"
    source.write_text(f"""module table_test;
  `include "count_table.svh"
  initial begin
    int counts;
    real position;
    for (int k = 0; k < 1024; k++) table_counts[k] = {fill};
    lag_fraction = {lag};
    fill_ranges();
{body}
    $finish;
  end
endmodule
""")
    image = tmp_path / "table_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "benches", "logic"), "-o", str(image), str(source)],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(image)], stdout=subprocess.PIPE, text=True, check=True)
    return [line for line in result.stdout.splitlines() if not line.startswith(str(source))]


def accepted_lines(targets):
    return "\n".join(f'    $display("%0s", code_list(accepted_codes({target})));' for target in targets)


# a step of 2.5 counts: code 10 counts 1025.25, code 11 1027.75, code 12 1030.25
LINEAR = "1000.25 + 2.5 * k"


def test_known_codes_at_both_ends_of_a_step(tmp_path):
    # 0.3 of a step above code 10 only 10 is right, 0.7 either, 0.1 above code 11 only 11
    assert run_table(tmp_path, LINEAR, accepted_lines([1026, 1027, 1028])) == ["10", "10 11", "11"]


def test_lag_widens_the_counts(tmp_path):
    # 0.1 of a 2.5-count step lets code 9 count up to 1024, code 10 1024 to 1026 and code 11
    # from 1027, so that 9 and 10 can tie and 11 can be nearer than 10
    assert run_table(tmp_path, LINEAR, accepted_lines([1026]), lag=0.1) == ["9 10 11"]


def test_falling_step_gives_both_brackets(tmp_path):
    # counts fall by 7.5 from code 19 to code 20, so 1046 lies between 18 and 19 and again between 22 and 23
    fill = "1000.25 + 2.5 * k - ((k >= 20) ? 10.0 : 0.0)"
    assert run_table(tmp_path, fill, accepted_lines([1046])) == ["18 22"]


def test_distances_in_both_orders(tmp_path):
    body = "\n".join([
        '    $display("%0d %0d %0d", nearest_distance(5, 7, 9), nearest_distance(12, 7, 9), nearest_distance(8, 7, 9));',
        '    $display("%0d %0d", farthest_distance(8, 7, 11), farthest_distance(10, 7, 11));',
    ])
    assert run_table(tmp_path, LINEAR, body) == ["2 3 0", "3 3"]


def test_fraction_targets(tmp_path):
    body = "\n".join([
        "    fraction_target(10, 0.3, 1, 0, counts, position);",
        '    $display("%0d %0.2f", counts, position);',
        "    fraction_target(10, 0.7, 0, 0, counts, position);",
        '    $display("%0d %0.2f", counts, position);',
        # at 0.7 both codes are right, so no target has only c + 1 right
        "    fraction_target(10, 0.7, 2, 0, counts, position);",
        '    $display("%0d", counts);',
    ])
    assert run_table(tmp_path, LINEAR, body) == ["1026 0.30", "1027 0.70", "0"]


@pytest.mark.parametrize("fill, problem", [
    ("0.0", "code 0 counts 0"),
    ("(k == 700) ? -3.0 : 4000.0 + k", "code 700 counts -3"),
    ("1000.0 + k", "less than one LO edge"),
    ("3000.0 + 3.0 * k", "twice the lowest"),
])
def test_table_problems(tmp_path, fill, problem):
    lines = run_table(tmp_path, fill, '    $display("problem: %0s", table_problem(2048));')
    assert len(lines) == 1 and problem in lines[0]


def test_sound_table_has_no_problem(tmp_path):
    assert run_table(tmp_path, "3700.0 + 2.4 * k", '    $display("problem: %0s", table_problem(2048));') == ["problem: "]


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
