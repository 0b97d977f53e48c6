#------------------------------------------------------------------------------
# flow.py    Routing violations and corner slacks of the sar_ctrl flow
#------------------------------------------------------------------------------
import json
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "flow" / "run.sh"
DEFAULT_WORK = ROOT / "build" / "flow"
FINAL_REPORT = Path("logs") / "sky130hd" / "sar_ctrl" / "base" / "6_report.json"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# flow/corner_slacks.tcl writes the slacks with four decimals
TOLERANCE = 1e-3


class FlowReportError(Exception):
    """A report of the flow is missing, incomplete or unreadable."""


#------------------------------------------------------------------------------
# Work folder
#------------------------------------------------------------------------------
def work_folder(environment=os.environ):
    """The flow's own folder in signoff's run folder, else build/flow."""
    if environment.get("SIGNOFF_DIR"):
        return Path(environment["SIGNOFF_DIR"]).resolve() / "flow"
    return DEFAULT_WORK


#------------------------------------------------------------------------------
# Metrics
#------------------------------------------------------------------------------
def read_metrics(path):
    """The metrics that one ORFS stage wrote to its JSON file."""
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} does not exist")
    try:
        metrics = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FlowReportError(f"{path} is not readable JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path} holds no table of metrics")
    return metrics


def final_metrics(work):
    """The metrics of the final stage in the work folder."""
    return read_metrics(Path(work) / FINAL_REPORT)


def number(metrics, key):
    """One finite number of the final stage's metrics."""
    if key not in metrics:
        raise FlowReportError(f"the final metrics have no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{key} is {value!r}, not a number")
    return value


def count(metrics, key):
    """One count of the final stage's metrics, a whole number that is not negative."""
    value = number(metrics, key)
    if value < 0 or value != int(value):
        raise FlowReportError(f"{key} is {value!r}, not a count")
    return int(value)


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------
def violations(final):
    """Routing DRC errors plus nets with antenna violations in the final layout."""
    return count(final, "finish__route__drc_errors") + count(final, "finish__antenna__violating__nets")


def corner_slacks(final):
    """{check: {corner: worst slack in ns}} of the final layout."""
    return {check: {corner: number(final, f"finish__timing__{check}__ws__corner:{corner}") for corner in CORNERS}
            for check in CHECKS}


def worst_slacks(final):
    """Worst setup and hold slack over the corners in ns, checked against the flow's own worst."""
    slacks = corner_slacks(final)
    worst = {}
    for check in CHECKS:
        # Adding 0.0 turns -0.0 into 0.0
        worst[check] = min(slacks[check].values()) + 0.0
        overall = number(final, f"finish__timing__{check}__ws")
        if abs(overall - worst[check]) > TOLERANCE:
            raise FlowReportError(f"the worst {check} slack of the corners, {worst[check]} ns, differs from "
                                  f"finish__timing__{check}__ws, {overall} ns")
    return worst["setup"], worst["hold"]


def figures(final):
    """Violations and worst setup and hold slack from the final stage's metrics."""
    setup, hold = worst_slacks(final)
    return {"violations": violations(final), "setup_slack_ns": setup, "hold_slack_ns": hold}


#------------------------------------------------------------------------------
# Run
#------------------------------------------------------------------------------
def main():
    work = work_folder()
    if subprocess.run(["bash", str(RUN), str(work)], cwd=ROOT).returncode != 0:
        raise FlowReportError("flow/run.sh failed")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    final = final_metrics(work)
    found = figures(final)
    slacks = corner_slacks(final)
    for corner in CORNERS:
        print(f"corner {corner}: setup slack {slacks['setup'][corner]:.4f} ns, "
              f"hold slack {slacks['hold'][corner]:.4f} ns")
    print(f"flow CPU time {children.ru_utime + children.ru_stime:.0f} s")
    print(f"violations = {found['violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowReportError as failure:
        print(f"flow bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
