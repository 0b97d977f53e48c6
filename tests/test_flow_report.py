#------------------------------------------------------------------------------
# test_flow_report.py    Tests of the flow bench's report reading
#------------------------------------------------------------------------------
from pathlib import Path

import pytest

import flow
from flow import FlowReportError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def metrics(case):
    return flow.read_metrics(CASES / f"{case}.json")


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------
def test_known_report():
    found = flow.figures(metrics("known"))
    assert found["violations"] == 3
    assert found["setup_slack_ns"] == pytest.approx(12.5)
    assert found["hold_slack_ns"] == pytest.approx(0.1062)


def test_worst_corner_in_both_orders():
    # slow has the worse setup and fast the worse hold slack, then the reverse
    assert flow.worst_slacks(metrics("known")) == pytest.approx((12.5, 0.1062))
    assert flow.worst_slacks(metrics("swapped")) == pytest.approx((-0.75, 0.2))


def test_corner_slacks_keep_each_corner():
    slacks = flow.corner_slacks(metrics("swapped"))
    assert slacks["setup"] == {"slow": 3.0, "fast": -0.75}
    assert slacks["hold"] == {"slow": 0.2, "fast": 0.9}


def test_zero_slack_prints_without_sign():
    final = metrics("known")
    for corner in flow.CORNERS:
        final[f"finish__timing__setup__ws__corner:{corner}"] = -0.0
    final["finish__timing__setup__ws"] = 0
    assert f"{flow.worst_slacks(final)[0]:.4f}" == "0.0000"


#------------------------------------------------------------------------------
# Work folder
#------------------------------------------------------------------------------
def test_work_folder_under_signoff(tmp_path):
    assert flow.work_folder({"SIGNOFF_DIR": str(tmp_path)}) == tmp_path.resolve() / "flow"


def test_work_folder_alone():
    assert flow.work_folder({}) == flow.ROOT / "build" / "flow"


def test_report_read_from_the_work_folder(tmp_path):
    report = tmp_path / flow.FINAL_REPORT
    report.parent.mkdir(parents=True)
    report.write_text((CASES / "known.json").read_text())
    assert flow.figures(flow.final_metrics(tmp_path))["violations"] == 3


#------------------------------------------------------------------------------
# Reports that must fail
#------------------------------------------------------------------------------
def test_missing_report_fails():
    with pytest.raises(FlowReportError, match="does not exist"):
        flow.read_metrics(CASES / "absent.json")


def test_missing_report_in_the_work_folder_fails(tmp_path):
    (tmp_path / flow.FINAL_REPORT).parent.mkdir(parents=True)
    with pytest.raises(FlowReportError, match="does not exist"):
        flow.final_metrics(tmp_path)


def test_garbled_report_fails():
    with pytest.raises(FlowReportError, match="not readable JSON"):
        metrics("garbled")


def test_report_without_a_table_fails(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text("[0.1, 0.2]")
    with pytest.raises(FlowReportError, match="no table"):
        flow.read_metrics(path)


@pytest.mark.parametrize("key", [
    "finish__timing__setup__ws__corner:slow",
    "finish__timing__hold__ws__corner:fast",
    "finish__timing__setup__ws",
    "finish__route__drc_errors",
    "finish__antenna__violating__nets",
])
def test_missing_value_fails(key):
    final = metrics("known")
    del final[key]
    with pytest.raises(FlowReportError, match="have no"):
        flow.figures(final)


@pytest.mark.parametrize("value", ["n/a", None, True, float("nan"), float("inf"), [0.1]])
def test_garbled_slack_fails(value):
    final = metrics("known")
    final["finish__timing__hold__ws__corner:slow"] = value
    with pytest.raises(FlowReportError, match="not a number"):
        flow.worst_slacks(final)


@pytest.mark.parametrize("value", [-1, 2.5, "0"])
def test_garbled_count_fails(value):
    final = metrics("known")
    final["finish__route__drc_errors"] = value
    with pytest.raises(FlowReportError):
        flow.violations(final)


def test_corners_that_disagree_with_the_flow_fail():
    final = metrics("known")
    final["finish__timing__setup__ws"] = 11.0
    with pytest.raises(FlowReportError, match="differs"):
        flow.worst_slacks(final)
