import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow_report  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"
KNOWN = (CASES / "sta_known.rpt").read_text()


def run(tmp_path, capsys, slow=KNOWN, fast=KNOWN, log="route_clean.log", drc="route_clean.rpt"):
    (tmp_path / "slow.rpt").write_text(slow)
    (tmp_path / "fast.rpt").write_text(fast)
    code = flow_report.main([
        "--route-log", str(CASES / log), "--route-drc", str(CASES / drc),
        "--sta", "slow", str(tmp_path / "slow.rpt"),
        "--sta", "fast", str(tmp_path / "fast.rpt"),
    ])
    return code, capsys.readouterr().out


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


def test_known_report(tmp_path, capsys):
    code, out = run(tmp_path, capsys)
    assert code == 0
    assert figures(out) == {
        "route_violations": 0,
        "derate_pct": 5.0,
        "setup_slack_slow_ns": 19.882,
        "hold_slack_slow_ns": 0.352,
        "setup_slack_fast_ns": 19.882,
        "hold_slack_fast_ns": 0.352,
    }


def test_wider_derate_and_violations(tmp_path, capsys):
    wide = KNOWN.replace("-early 0.9500", "-early 0.9000").replace("-late 1.0500", "-late 1.1000")
    code, out = run(tmp_path, capsys, slow=wide, fast=wide, log="route_two.log", drc="route_two.rpt")
    assert code == 0
    assert figures(out)["derate_pct"] == pytest.approx(10.0)
    assert figures(out)["route_violations"] == 2


def test_derate_is_the_smaller_side(tmp_path, capsys):
    late_only = KNOWN.replace("-early 0.9500", "-early 0.9800")
    code, out = run(tmp_path, capsys, fast=late_only)
    assert code == 0
    assert figures(out)["derate_pct"] == pytest.approx(2.0)


def test_derate_on_the_wrong_side_reads_negative(tmp_path, capsys):
    swapped = KNOWN.replace("-late 1.0500", "-late 0.9500")
    code, out = run(tmp_path, capsys, slow=swapped)
    assert code == 0
    assert figures(out)["derate_pct"] == pytest.approx(-5.0)


def test_missing_net_derate_fails(tmp_path, capsys):
    cells_only = KNOWN.replace("set_timing_derate -early 0.9500",
                               "set_timing_derate -early -cell_delay 0.9500")
    code, out = run(tmp_path, capsys, slow=cells_only)
    assert code == 1 and out == ""


ROW_LOW = "bin_lo[0]$_DFF_PN0_/D (sg13g2_dfrbpq_1)    0.2305    0.5824    0.3519 (MET)"
ROW_HIGH = "bin_lo[1]$_DFF_PN0_/D (sg13g2_dfrbpq_1)    0.2326    0.6468    0.4142 (MET)"
ROW_NEGATIVE = "bin_lo[2]$_DFF_PN0_/D (sg13g2_dfrbpq_1)    0.6000    0.4000   -0.2000 (VIOLATED)"


@pytest.mark.parametrize("first,second", [(ROW_LOW, ROW_HIGH), (ROW_HIGH, ROW_LOW)])
def test_worst_slack_either_order(first, second):
    assert flow_report.worst_slack([first, second], "hold", "lo") == pytest.approx(0.3519)


@pytest.mark.parametrize("first,second", [(ROW_NEGATIVE, ROW_HIGH), (ROW_HIGH, ROW_NEGATIVE)])
def test_negative_slack_either_order(first, second):
    assert flow_report.worst_slack([first, second], "hold", "lo") == pytest.approx(-0.2)


def test_setup_slack_sign():
    row = "sync1[0]$_DFF_PN0_/D (sg13g2_dfrbpq_1)   71.1714    0.5487   70.6227 (MET)"
    assert flow_report.worst_slack([row], "setup", "clk_ref") == pytest.approx(70.6227)
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slack([row], "hold", "clk_ref")


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("0.3519 (MET)", "nan (MET)"),
    lambda text: text.replace("   19.8821 (MET)", ""),
    lambda text: text.replace("## end\n", ""),
    lambda text: text[: len(text) // 2],
    lambda text: text.replace("## unconstrained\n",
                              "## unconstrained\nWarning: There are 3 unconstrained endpoints.\n"),
    lambda text: text.replace(" clkload1/Y", " _123_/Y"),
])
def test_garbled_report_fails(tmp_path, capsys, garble):
    code, out = run(tmp_path, capsys, fast=garble(KNOWN))
    assert code == 1 and out == ""


def test_clock_without_paths_fails(tmp_path, capsys):
    start = KNOWN.index("## hold lo")
    end = KNOWN.index("## end")
    empty = KNOWN[:start] + "## hold lo\n" + KNOWN[end:]
    code, out = run(tmp_path, capsys, slow=empty)
    assert code == 1 and out == ""


def test_missing_report_fails(tmp_path, capsys):
    code = flow_report.main([
        "--route-log", str(CASES / "route_clean.log"), "--route-drc", str(CASES / "route_clean.rpt"),
        "--sta", "slow", str(tmp_path / "absent.rpt"),
    ])
    assert code == 1 and capsys.readouterr().out == ""


def test_route_count_disagreeing_with_report_fails(tmp_path, capsys):
    code, out = run(tmp_path, capsys, log="route_clean.log", drc="route_two.rpt")
    assert code == 1 and out == ""


def test_missing_route_log_fails(tmp_path, capsys):
    code, out = run(tmp_path, capsys, log="absent.log")
    assert code == 1 and out == ""
