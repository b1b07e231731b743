"""Decoder flow script's readers"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import flow  # noqa: E402

REPORT = """Startpoint: pd (input port clocked by pins)
    Delay      Time   Description
   0.4210    0.4210 v input4/X (sg13g2_buf_1)
   0.5933    1.0143 ^ w1[0] (out)
             1.0143   data arrival time
  20.0000   20.0000   clock pins (rise edge)
            20.0000   data required time
            -1.0143   data arrival time
            18.9857   slack (MET)
"""


def test_arrival_read():
    assert flow.arrival(REPORT) == pytest.approx(1.0143)


@pytest.mark.parametrize("text", [
    "",
    REPORT.replace("-1.0143   data arrival time", "-1.0200   data arrival time"),
    REPORT + REPORT,
    REPORT.replace("             1.0143   data arrival time\n", ""),
])
def test_bad_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.arrival(text)


def test_worst_slack_read():
    text = "worst slack max 18.9350\nworst slack min -0.0125\n"
    assert flow.worst_slack(text, "max") == pytest.approx(18.935)
    assert flow.worst_slack(text, "min") == pytest.approx(-0.0125)


@pytest.mark.parametrize("text", ["", "worst slack max 1.0\nworst slack max 2.0\n",
                                  "worst slack max INF\n"])
def test_bad_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "max")


def test_last_count_takes_the_last():
    text = "Number of violations = 10.\nNumber of violations = 0.\n"
    assert flow.last_count(text, r"Number of violations = (\d+)\.", "violations") == 0
    assert flow.last_count(text.replace("= 0.", "= 3."),
                           r"Number of violations = (\d+)\.", "violations") == 3


def test_missing_count_fails():
    with pytest.raises(flow.FlowError):
        flow.last_count("Completing 100% with 0 violations.\n", r"Number of violations = (\d+)\.",
                        "violations")
