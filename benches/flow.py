"""The search logic through the stock OpenROAD flow: routing violations and slack at the slow and fast corners."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import orthem  # noqa: E402
import reset  # noqa: E402

SCRIPT = orthem.ROOT / "flow" / "run.sh"
WORK = orthem.ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "ot_search" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
FLOW_MINUTES = 60

# agreement of the corner report (0.1 ps steps) with the flow's final metrics
METRIC_TOLERANCE_NS = 1e-3

SLACK_LINE = re.compile(r"(\S+) (setup|hold) worst slack (\S+)")
VIOLATION = re.compile(r"^violation type:", re.M)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise orthem.BenchError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise orthem.BenchError(f"{where}: {text!r} is not a finite number")
    return value


def read(path):
    path = Path(path)
    if not path.is_file():
        raise orthem.BenchError(f"{path} is missing")
    return path.read_text()


def metric(path, key):
    """One figure of a stage's metrics file."""
    try:
        table = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise orthem.BenchError(f"{path} is no JSON: {error}") from None
    if key not in table:
        raise orthem.BenchError(f"{path} has no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise orthem.BenchError(f"{path}: {key} is {value!r}, not a finite number")
    return float(value)


def count_violations(text):
    return len(VIOLATION.findall(text))


def route_violations(drc_report, route_metrics):
    """Violations left by detailed routing: the entries of its DRC report, which must agree
    with the count in the route stage's metrics."""
    listed = count_violations(read(drc_report))
    counted = metric(route_metrics, "detailedroute__route__drc_errors")
    if counted != listed:
        raise orthem.BenchError(f"the route metrics count {counted:g} violations but {drc_report} lists {listed}")
    return listed


def corner_slacks(text, corners=CORNERS):
    """{(corner, check): worst slack in ns} from the corner slack report. Every line must
    parse, and every corner must have exactly one setup and one hold line."""
    slacks = {}
    for row, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise orthem.BenchError(f"corner slack report line {row} is not a slack: {line!r}")
        corner, check, value = match.groups()
        if corner not in corners:
            raise orthem.BenchError(f"corner slack report line {row}: unknown corner {corner}")
        if (corner, check) in slacks:
            raise orthem.BenchError(f"corner slack report: {check} at {corner} is given twice")
        slacks[corner, check] = number(value, f"corner slack report line {row}")
    missing = [f"{check} at {corner}" for corner in corners for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise orthem.BenchError(f"corner slack report has no {', '.join(missing)}")
    return slacks


def least(values):
    """The least value of a mapping, with its key."""
    if not values:
        raise orthem.BenchError("no slack to compare")
    key = min(values, key=values.get)
    return key, values[key]


def check_metrics(slacks, final_metrics):
    """The worst setup and hold slack over all corners must equal the flow's own final figures."""
    for check in CHECKS:
        ours = min(value for (corner, kind), value in slacks.items() if kind == check)
        theirs = metric(final_metrics, f"finish__timing__{check}__ws")
        if abs(ours - theirs) > METRIC_TOLERANCE_NS:
            raise orthem.BenchError(f"worst {check} slack {ours} ns from the corner report, "
                                    f"{theirs} ns in the flow's final metrics")


def figures(work):
    """Every figure of a finished flow folder."""
    reports = Path(work) / "reports" / STAGE
    logs = Path(work) / "logs" / STAGE
    if not (Path(work) / "results" / STAGE / "6_final.odb").is_file():
        raise orthem.BenchError(f"the flow in {work} did not finish: no 6_final.odb")
    violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")
    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    check_metrics(slacks, logs / "6_report.json")
    found = {"route_violations": violations, "worst_slack_ns": least(slacks)[1]}
    for corner in CORNERS:
        for check in CHECKS:
            found[f"{check}_slack_{corner}_ns"] = slacks[corner, check]
    return found


def run_flow(work=WORK):
    shutil.rmtree(work, ignore_errors=True)
    if work.exists():
        raise orthem.BenchError(f"{work} could not be removed")
    try:
        done = subprocess.run(["bash", str(SCRIPT), str(work)], cwd=orthem.ROOT, capture_output=True,
                              text=True, timeout=60 * FLOW_MINUTES)
    except subprocess.TimeoutExpired:
        raise orthem.BenchError(f"the flow timed out after {FLOW_MINUTES} minutes") from None
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-20:])
        raise orthem.BenchError(f"the flow failed (exit {done.returncode}); see {work}/flow.log\n{tail}")


def cell_models():
    """The kit's functional Verilog models of sky130_fd_sc_hd."""
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


def gate_reset(work, models=None):
    """The reset testbench on the flow's final netlist with the kit's cell models. Icarus takes an
    unknown in an RTL `if` as false, so only the gates show what an unknown input does."""
    netlist = Path(work) / "results" / STAGE / "6_final.v"
    log = reset.simulate(Path(work) / "gate_reset", netlist, models=cell_models() if models is None else models,
                         defines=["FUNCTIONAL", "UNIT_DELAY=#1"], name="gate_reset")
    in_reset, released, samples = reset.count_unknown(log)
    return {"gate_unknown_outputs": in_reset + released, "gate_unknown_in_reset": in_reset,
            "gate_unknown_after_release": released, "gate_reset_samples": samples}


def main():
    run_flow()
    found = figures(WORK)
    found.update(gate_reset(WORK))
    orthem.report(**found)


if __name__ == "__main__":
    orthem.run_bench(main, "flow")
