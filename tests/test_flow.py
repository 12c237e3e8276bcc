import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import flow  # noqa: E402

SLOW = """Found 3 unannotated drivers.
Found 0 partially unannotated drivers.
worst slack max 298.5798
worst slack min 0.3777
"""

FAST = """Found 3 unannotated drivers.
Found 0 partially unannotated drivers.
worst slack max 299.2906
worst slack min -0.1305
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 53.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 4 net violations.
[INFO ANT-0001] Found 5 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""

DRC_REPORT = """violation type: Short
	srcs: net:_101_ net:_102_
	bbox = ( 40.3, 52.1 ) - ( 40.5, 52.3 ) on Layer Metal2
violation type: Metal2 EndOfLine spacing
	srcs: net:clk
	bbox = ( 60.0, 12.2 ) - ( 60.2, 12.4 ) on Layer Metal2
"""

ANTENNA_REPORT = """Net _205_
  _412_/A (sg13g2_nand2_1)
    Metal3
    PAR:  412.03* Ratio:  200.00 (Area)
"""


# KNOWN ANSWERS
def test_slack_figures_are_read_with_their_sign():
    assert flow.worst_slack(SLOW, "max") == pytest.approx(298.5798)
    assert flow.worst_slack(SLOW, "min") == pytest.approx(0.3777)
    assert flow.worst_slack(FAST, "min") == pytest.approx(-0.1305)


def test_route_counts():
    assert flow.drc_violations(DRC_REPORT, ROUTE_LOG) == 2
    assert flow.antenna_violations(ANTENNA_REPORT, ROUTE_LOG) == 1


def test_clean_route_counts_zero():
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n"
    assert flow.drc_violations("", log) == 0
    assert flow.antenna_violations("", log) == 0


# WORST OVER CORNERS
def test_worst_is_picked_in_both_orders():
    assert flow.worst_over_corners({"slow": SLOW, "fast": FAST}) == (
        pytest.approx(298.5798), pytest.approx(-0.1305))
    assert flow.worst_over_corners({"slow": FAST, "fast": SLOW}) == (
        pytest.approx(298.5798), pytest.approx(-0.1305))


def test_setup_and_hold_worst_may_come_from_different_corners():
    slow = "worst slack max 12.5\nworst slack min 3.0\n"
    fast = "worst slack max 40.0\nworst slack min 0.25\n"
    assert flow.worst_over_corners({"slow": slow, "fast": fast}) == (12.5, 0.25)
    assert flow.worst_over_corners({"slow": fast, "fast": slow}) == (12.5, 0.25)


# MISSING OR GARBLED INPUT
@pytest.mark.parametrize("text", [
    "",
    "worst slack min 0.3777\n",
    "worst slack max nan\nworst slack min 0.1\n",
    "worst slack max INF\nworst slack min 0.1\n",
    "worst slack max 1e+30\nworst slack min 0.1\n",
    "worst slack max 29x.5\nworst slack min 0.1\n",
    "worst slack max 298.5\nworst slack max 12.0\nworst slack min 0.1\n",
])
def test_garbled_timing_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "max")


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_over_corners({"slow": SLOW})


def test_route_log_without_counts_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_violations("", "[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(flow.FlowError):
        flow.antenna_violations("", "[INFO DRT-0199]   Number of violations = 0.\n")


def test_report_that_disagrees_with_the_log_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_violations(DRC_REPORT, "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(ANTENNA_REPORT, "[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(flow.FlowError):
        flow.antenna_violations("", "[INFO ANT-0002] Found 3 net violations.\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "5_route_drc.rpt")
