"""Known answers for the flow bench's report readers, on excerpts of real flow runs."""

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402
from orthem import BenchError  # noqa: E402

SLACKS = {("slow", "setup"): 8.0252, ("slow", "hold"): 0.5832, ("fast", "setup"): 9.2322, ("fast", "hold"): 0.1083}


def slack_text():
    return (CASES / "flow_corner_slack.rpt").read_text()


def finished(folder, slack_report=None):
    """A flow folder laid out as the flow leaves it, from the excerpts."""
    reports = folder / "reports" / flow.STAGE
    logs = folder / "logs" / flow.STAGE
    results = folder / "results" / flow.STAGE
    for path in (reports, logs, results):
        path.mkdir(parents=True)
    shutil.copy(CASES / "flow_route_drc_clean.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_route_metrics_clean.json", logs / "5_2_route.json")
    shutil.copy(CASES / "flow_final_metrics.json", logs / "6_report.json")
    (reports / "6_corner_slack.rpt").write_text(slack_text() if slack_report is None else slack_report)
    (results / "6_final.odb").write_bytes(b"odb")
    return folder


# routing violations

def test_violations_counted():
    assert flow.count_violations((CASES / "flow_route_drc.rpt").read_text()) == 3
    assert flow.count_violations("") == 0


def test_violations_clean_run():
    assert flow.route_violations(CASES / "flow_route_drc_clean.rpt", CASES / "flow_route_metrics_clean.json") == 0


def test_violations_agree(tmp_path):
    metrics = tmp_path / "route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    assert flow.route_violations(CASES / "flow_route_drc.rpt", metrics) == 3


def test_violations_disagree():
    # three listed in the excerpt, 51 counted by that run's metrics
    with pytest.raises(BenchError, match="51"):
        flow.route_violations(CASES / "flow_route_drc.rpt", CASES / "flow_route_metrics.json")


@pytest.mark.parametrize("text", ["{}", '{"detailedroute__route__drc_errors": "none"}',
                                  '{"detailedroute__route__drc_errors": NaN}', "not json"])
def test_violations_bad_metrics(tmp_path, text):
    metrics = tmp_path / "route.json"
    metrics.write_text(text)
    with pytest.raises(BenchError):
        flow.route_violations(CASES / "flow_route_drc_clean.rpt", metrics)


def test_violations_missing_report(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        flow.route_violations(tmp_path / "5_route_drc.rpt", CASES / "flow_route_metrics_clean.json")


# slack

def test_slacks_known():
    assert flow.corner_slacks(slack_text()) == SLACKS


def test_least_both_orders():
    assert flow.least({"a": 0.5, "b": 0.1}) == ("b", 0.1)
    assert flow.least({"a": 0.1, "b": 0.5}) == ("a", 0.1)
    assert flow.least({"a": -2.0, "b": 0.1}) == ("a", -2.0)
    with pytest.raises(BenchError):
        flow.least({})


def test_least_slack_in_either_line_order():
    lines = slack_text().splitlines()
    assert flow.least(flow.corner_slacks("\n".join(lines))) == (("fast", "hold"), 0.1083)
    assert flow.least(flow.corner_slacks("\n".join(reversed(lines)))) == (("fast", "hold"), 0.1083)
    setup_worst = slack_text().replace("slow setup worst slack 8.0252", "slow setup worst slack -0.0400")
    assert flow.least(flow.corner_slacks(setup_worst)) == (("slow", "setup"), -0.04)


@pytest.mark.parametrize("dropped", ["slow setup", "slow hold", "fast setup", "fast hold"])
def test_slack_missing_line(dropped):
    text = "\n".join(line for line in slack_text().splitlines() if not line.startswith(dropped))
    with pytest.raises(BenchError, match="no "):
        flow.corner_slacks(text)


@pytest.mark.parametrize("old, new", [("0.5832", "0.58x2"), ("0.5832", "INF"), ("0.5832", "nan"),
                                      ("0.5832", ""), ("slow hold worst", "slow hold wrst"),
                                      ("fast hold", "typical hold"), ("fast hold", "slow hold")])
def test_slack_garbled(old, new):
    with pytest.raises(BenchError):
        flow.corner_slacks(slack_text().replace(old, new))


def test_slack_against_metrics():
    flow.check_metrics(SLACKS, CASES / "flow_final_metrics.json")
    swapped = dict(SLACKS)
    swapped["fast", "setup"], swapped["fast", "hold"] = SLACKS["fast", "hold"], SLACKS["fast", "setup"]
    with pytest.raises(BenchError, match="setup"):
        flow.check_metrics(swapped, CASES / "flow_final_metrics.json")
    off = {**SLACKS, ("fast", "hold"): 0.2083}
    with pytest.raises(BenchError, match="hold"):
        flow.check_metrics(off, CASES / "flow_final_metrics.json")


# a whole finished folder

def test_figures_known(tmp_path):
    found = flow.figures(finished(tmp_path))
    assert found == {"route_violations": 0, "worst_slack_ns": 0.1083,
                     "setup_slack_slow_ns": 8.0252, "hold_slack_slow_ns": 0.5832,
                     "setup_slack_fast_ns": 9.2322, "hold_slack_fast_ns": 0.1083}


@pytest.mark.parametrize("part", ["reports/5_route_drc.rpt", "logs/5_2_route.json", "logs/6_report.json",
                                  "reports/6_corner_slack.rpt", "results/6_final.odb"])
def test_figures_missing_file(tmp_path, part):
    folder = finished(tmp_path)
    kind, name = part.split("/")
    (folder / kind / flow.STAGE / name).unlink()
    with pytest.raises(BenchError):
        flow.figures(folder)


def test_figures_missing_corner(tmp_path):
    text = "\n".join(line for line in slack_text().splitlines() if not line.startswith("fast"))
    with pytest.raises(BenchError, match="fast"):
        flow.figures(finished(tmp_path, text))


# the reset testbench on the final netlist

def netlist_folder(folder, text):
    results = folder / "results" / flow.STAGE
    results.mkdir(parents=True)
    (results / "6_final.v").write_text(text)
    return folder


def test_gate_reset_of_a_clean_netlist_counts_zero(tmp_path):
    # the RTL stands in for the netlist, compiled beside the kit's cell models
    work = netlist_folder(tmp_path, (ROOT / "rtl" / "ot_search.sv").read_text())
    found = flow.gate_reset(work)
    assert found["gate_unknown_outputs"] == 0 and found["gate_reset_samples"] >= 150


def test_gate_reset_counts_an_output_left_out_of_reset(tmp_path):
    source = (ROOT / "rtl" / "ot_search.sv").read_text()
    broken = source.replace("            sat            <= 1'b0;\n", "", 1)
    assert broken != source
    found = flow.gate_reset(netlist_folder(tmp_path, broken))
    assert found["gate_unknown_in_reset"] >= 5
    assert found["gate_unknown_outputs"] == found["gate_unknown_in_reset"] + found["gate_unknown_after_release"]


def test_gate_reset_without_netlist_or_models_fails(tmp_path):
    with pytest.raises(BenchError, match="6_final.v"):
        flow.gate_reset(tmp_path)
    work = netlist_folder(tmp_path / "work", (ROOT / "rtl" / "ot_search.sv").read_text())
    with pytest.raises(BenchError, match="missing"):
        flow.gate_reset(work, models=[tmp_path / "no_cells.v"])
