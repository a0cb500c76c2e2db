import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import seq_flow  # noqa: E402

CASES = Path(__file__).parent / "cases" / "seq_flow"


def test_reads_setup_and_hold_apart():
    timing = seq_flow.read_timing(CASES / "timing_slow.rpt")
    assert timing["setup_slack_ns"] == pytest.approx(1237.8137)
    assert timing["hold_slack_ns"] == pytest.approx(0.3769)
    assert timing["unrouted_nets"] == 0
    assert timing["cells"] == 30
    assert timing["die_um"] == (90.72, 96.39)


def test_negative_slack_keeps_its_sign():
    timing = seq_flow.read_timing(CASES / "timing_violated.rpt")
    assert timing["setup_slack_ns"] == pytest.approx(0.25)
    assert timing["hold_slack_ns"] == pytest.approx(-0.038)


def test_worst_of_two_corners_in_both_orders():
    slow = seq_flow.read_timing(CASES / "timing_slow.rpt")
    fast = seq_flow.read_timing(CASES / "timing_fast.rpt")
    expected = {"setup_slack_ns": pytest.approx(1237.8137), "hold_slack_ns": pytest.approx(0.1276)}
    assert seq_flow.worst({"slow": slow, "fast": fast}) == expected
    assert seq_flow.worst({"slow": fast, "fast": slow}) == expected


def test_worst_picks_a_violation_at_either_corner():
    slow = seq_flow.read_timing(CASES / "timing_slow.rpt")
    violated = seq_flow.read_timing(CASES / "timing_violated.rpt")
    for timings in ({"slow": slow, "fast": violated}, {"slow": violated, "fast": slow}):
        assert seq_flow.worst(timings) == {"setup_slack_ns": pytest.approx(0.25),
                                           "hold_slack_ns": pytest.approx(-0.038)}


def test_worst_needs_both_corners():
    slow = seq_flow.read_timing(CASES / "timing_slow.rpt")
    with pytest.raises(seq_flow.FlowError):
        seq_flow.worst({"slow": slow})
    with pytest.raises(seq_flow.FlowError):
        seq_flow.worst({"slow": slow, "typ": slow})


@pytest.mark.parametrize("name", ["timing_garbled.rpt", "timing_no_hold.rpt", "timing_unconstrained.rpt",
                                  "timing_unannotated.rpt", "timing_missing.rpt"])
def test_bad_timing_report_fails(name):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.read_timing(CASES / name)


def test_route_log_takes_the_last_iteration_and_check():
    assert seq_flow.read_route_log(CASES / "route_clean.log") == {"drc": 0, "antenna_nets": 0, "antenna_pins": 0}
    assert seq_flow.read_route_log(CASES / "route_dirty.log") == {"drc": 2, "antenna_nets": 1, "antenna_pins": 2}


def test_route_log_without_antenna_check_fails():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.read_route_log(CASES / "route_no_antenna.log")
    with pytest.raises(seq_flow.FlowError):
        seq_flow.read_route_log(CASES / "route_missing.log")


def test_route_report_counts_markers():
    assert seq_flow.count_route_report(CASES / "route_drc.rpt") == 2
    assert seq_flow.count_route_report(CASES / "route_drc_empty.rpt") == 0


def test_bad_route_report_fails():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.count_route_report(CASES / "route_drc_truncated.rpt")
    with pytest.raises(seq_flow.FlowError):
        seq_flow.count_route_report(CASES / "timing_slow.rpt")
    with pytest.raises(seq_flow.FlowError):
        seq_flow.count_route_report(CASES / "route_drc_missing.rpt")


def test_layout_drc_splits_density_from_layout_rules():
    assert seq_flow.count_layout_drc(CASES / "layout_drc.lyrdb") == (2, 2)


@pytest.mark.parametrize("name", ["layout_drc_truncated.lyrdb", "layout_drc_unknown_rule.lyrdb",
                                  "route_drc.rpt", "layout_drc_missing.lyrdb"])
def test_bad_layout_drc_fails(name):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.count_layout_drc(CASES / name)


def test_violations_add_up():
    route = seq_flow.read_route_log(CASES / "route_dirty.log")
    assert seq_flow.count_violations(route, 2, 0, 0) == 3
    assert seq_flow.count_violations(route, 5, 2, 1) == 9


def test_failed_command_fails(tmp_path):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.run(["false"], tmp_path / "false.log")


def test_script_fails_without_the_flow():
    environment = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    result = subprocess.run([sys.executable, str(ROOT / "scripts/seq_flow.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "violations" not in result.stdout
    assert "FLOW_HOME" in result.stderr
