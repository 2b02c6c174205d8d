# ===========================================================================
# test_flow.py  Report parsing of the stock flow bench
# ===========================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import flow  # noqa: E402

DRC_REPORT = """\
violation type: Metal Spacing
\tsrcs: net:net120
\tbbox = (12.4150, 35.7550) - (12.4900, 35.9850) on Layer met1
violation type: Short
\tsrcs: net:_0104_ net:_0312_
\tbbox = (98.2800, 23.2200) - (98.3750, 23.4050) on Layer met1
violation type: Cut Spacing
\tsrcs: net:clknet_0_logic_core.capture_clk
\tbbox = (30.2950, 46.4300) - (30.6700, 46.7450) on Layer via2
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 11.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
"""

TIMING_LOG = """\
[INFO ORD-0030] Using 1 thread(s).
Found 16 unannotated drivers.
check_setup begin
check_setup end
worst slack max 0.3084
worst slack min -0.0275
Startpoint: logic_core.edge_count[2]$_DFF_PN0_
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 5 pin violations.
"""


# ---------------------------------------------------------------------------
# Routing DRC
# ---------------------------------------------------------------------------
def test_drc_report_of_three_violations():
    assert flow.drc_report_count(DRC_REPORT) == 3


def test_clean_drc_report_is_empty():
    assert flow.drc_report_count("") == 0


def test_truncated_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_report_count(DRC_REPORT[:-60])


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_report_count(DRC_REPORT.replace("bbox = (98.2800", "box (98.2800"))


def test_route_log_gives_the_last_count():
    assert flow.route_log_count(ROUTE_LOG) == 2


def test_unfinished_route_log_fails():
    with pytest.raises(flow.FlowError):
        flow.route_log_count(ROUTE_LOG.replace("Complete detail routing.", ""))


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_log_count("[INFO DRT-0198] Complete detail routing.\n")


# ---------------------------------------------------------------------------
# Timing and antennas
# ---------------------------------------------------------------------------
def test_corner_slacks_keep_their_sign():
    setup, hold = flow.corner_figures(TIMING_LOG)
    assert setup == pytest.approx(0.3084)
    assert hold == pytest.approx(-0.0275)


def test_antenna_count_is_nets_not_pins():
    assert flow.antenna_count(TIMING_LOG) == 3


def test_missing_antenna_line_fails():
    with pytest.raises(flow.FlowError):
        flow.antenna_count(TIMING_LOG.replace("[INFO ANT-0002] Found 3 net violations.\n", ""))


def test_slack_without_constrained_paths_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_figures(TIMING_LOG.replace("worst slack max 0.3084", "worst slack max INF"))


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_figures(TIMING_LOG.replace("0.3084", "0.30x4"))


def test_missing_hold_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_figures(TIMING_LOG.replace("worst slack min -0.0275\n", ""))


def test_check_setup_warning_fails():
    text = TIMING_LOG.replace("check_setup end",
                              "Warning: There are 2 unconstrained endpoints.\ncheck_setup end")
    with pytest.raises(flow.FlowError, match="unconstrained"):
        flow.corner_figures(text)


def test_timing_log_without_check_setup_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_figures(TIMING_LOG.replace("check_setup begin\n", ""))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_report(tmp_path / "5_route_drc.rpt")


def test_stock_flow_runs_one_job_without_the_callers_job_server(monkeypatch, tmp_path):
    # make check runs the configurations under make -j 4, whose MAKEFLAGS
    # would hand the stock flow a job server.
    monkeypatch.setenv("MAKEFLAGS", " -j4 --jobserver-auth=fifo:/tmp/x")
    monkeypatch.setenv("MAKELEVEL", "1")
    monkeypatch.setenv("FLOW_TEST_KEPT", "1")
    environment = flow.make_environment()
    assert "MAKEFLAGS" not in environment and "MAKELEVEL" not in environment
    assert environment["FLOW_TEST_KEPT"] == "1"
    assert not any(part.startswith("-j") for part in flow.make_command(tmp_path, tmp_path))
