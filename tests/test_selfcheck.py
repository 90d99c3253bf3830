"""The self-checking bench: its failure count, the cases it plans from the model's parameters,
and the testbench itself on the product and on copies with the slips of D1 and R30."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import model_parameters  # noqa: E402
import orthem  # noqa: E402
import selfcheck  # noqa: E402

LOG = (CASES / "logic_selfcheck.log").read_text()
PARAMS = model_parameters.read_parameters(CASES / "logic_model_parameters.txt")


# counting

def test_known_log():
    # six checks ran, four passed; the model's own line is skipped
    assert selfcheck.count_failures(LOG, 6) == (2, 4, 6)


def test_checks_not_run_count_as_failures():
    assert selfcheck.count_failures(LOG, 9) == (5, 4, 6)


def garble(old, new):
    assert old in LOG
    return LOG.replace(old, new, 1)


@pytest.mark.parametrize("log", [
    "",
    garble("selfcheck: summary 6 run, 4 passed\n", ""),
    garble("selfcheck: summary 6 run, 4 passed", "selfcheck: summary 6 run, 5 passed"),
    garble("selfcheck: summary 6 run, 4 passed", "selfcheck: summary 5 run, 4 passed"),
    LOG + "selfcheck: summary 6 run, 4 passed\n",
    garble("selfcheck: pass: LOAD of +20", "selfcheck: pass: LOAD of +20\nselfcheck: fail: LOAD of +20 | code 0"),
    garble("selfcheck: pass: LOAD of +20", "selfcheck: passed LOAD of +20"),
    garble("selfcheck: pass: LOAD of +20", "selfcheck: pass:"),
], ids=["empty", "no summary", "summary passes more", "summary runs fewer", "two summaries", "check twice",
        "garbled verdict", "unnamed check"])
def test_broken_log_fails(log):
    with pytest.raises(orthem.BenchError):
        selfcheck.count_failures(log, 6)


def test_more_checks_than_expected_fail():
    with pytest.raises(orthem.BenchError, match="expected"):
        selfcheck.count_failures(LOG, 5)


# cases from the round parameters: null at 100 tanh(0.02 dT) units, window +-0.85 units

def test_allowed_codes_known_answer():
    assert selfcheck.allowed_codes(PARAMS, 5.0) == (10, 10)
    assert selfcheck.allowed_codes(PARAMS, -5.0) == (-10, -10)
    # 100 tanh(0.3) = 29.13 lies within 0.85 of 29 alone, 100 tanh(0.304) = 29.50 of 29 and 30
    assert selfcheck.allowed_codes(PARAMS, 15.0) == (29, 29)
    assert selfcheck.allowed_codes(PARAMS, 15.2) == (29, 30)


def test_allowed_codes_follow_the_r_side_weight():
    # with R units worth half, +5 K needs 19.93 units of R: window +-1.7 of them
    light = dict(PARAMS, trim_weight_r=0.5)
    assert selfcheck.allowed_codes(light, 5.0) == (19, 21)
    assert selfcheck.allowed_codes(light, -5.0) == (-10, -10)


def test_carry_offsets_known_answer():
    positive = selfcheck.carry_offsets(PARAMS, 1)
    negative = selfcheck.carry_offsets(PARAMS, -1)
    assert positive[31] == pytest.approx(math.atanh(0.31) / 0.02, abs=1e-6)
    assert positive[32] == pytest.approx(math.atanh(0.32) / 0.02, abs=1e-6)
    assert positive[31] < positive[31.5] < positive[32]
    assert negative[32] == pytest.approx(-positive[32], abs=1e-6)
    assert negative[32] < negative[31.5] < negative[31]


def test_plan_holds_every_kind():
    cases = selfcheck.plan_cases(PARAMS, 27.0)
    kinds = [case[0] for case in cases]
    assert kinds.count("null") == 17 + 6 and kinds.count("saturate") == 2
    assert cases[0] == ("ambient", "ambient", 300.15, 0, 0)
    saturate = {name: (offset, low) for kind, name, offset, low, _ in cases if kind == "saturate"}
    # code 63's window ends where 63.85 = 100 tanh(0.02 dT), 37.8 K; SAT is tested 5 K beyond
    assert saturate["saturate_positive"] == (pytest.approx(math.atanh(0.6385) / 0.02 + 5, abs=1e-6), 63)
    assert saturate["saturate_negative"][1] == -63
    assert selfcheck.expected_checks(cases) == 23 + selfcheck.SEQUENCE_CHECKS


def test_saturation_out_of_reach_is_still_tested():
    # code 63's window needs 6.385 uA of a 6 uA pair, so no offset gets past it
    weak = dict(PARAMS, i_t=6e-6)
    assert selfcheck.window_edges(weak, 63)[1] == math.inf
    saturate = [case for case in selfcheck.plan_cases(weak, 27.0) if case[0] == "saturate"]
    assert [case[2] for case in saturate] == [selfcheck.SATURATE_K, -selfcheck.SATURATE_K]


def test_unreachable_carry_fails():
    weak = dict(PARAMS, i_t=2e-6)
    with pytest.raises(orthem.BenchError, match="carry"):
        selfcheck.plan_cases(weak, 27.0)


# the testbench in Icarus

PARAMETER_FILES = ["logic_model_parameters.txt", "logic_model_parameters_tt.txt"]


def run_bench(tmp_path, parameters, rtl=selfcheck.RTL):
    out = tmp_path / "run"
    selfcheck.main(["--rtl", str(rtl), "--parameters", str(CASES / parameters), "--out", str(out)])
    return out


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


def changed_logic(folder, old, new):
    """A copy of the search logic in `folder` with its one `old` passage replaced by `new`."""
    source = selfcheck.RTL.read_text()
    assert source.count(old) == 1
    copy = folder / "ot_search.sv"
    copy.write_text(source.replace(old, new))
    return copy


@pytest.mark.parametrize("parameters", PARAMETER_FILES)
def test_product_passes(tmp_path, capsys, parameters):
    run_bench(tmp_path, parameters)
    found = figures(capsys.readouterr().out)
    assert found["failures"] == 0 and found["checks_passed"] == found["checks_expected"] >= 40


@pytest.mark.parametrize("parameters", PARAMETER_FILES)
def test_done_that_keeps_searching_is_caught(tmp_path, capsys, parameters):
    slip = "                        next_finished  = 1'b1;\n                        next_searching = 1'b0;\n"
    copy = changed_logic(tmp_path, slip, "                        next_finished  = 1'b1;\n")
    run_bench(tmp_path, parameters, copy)
    assert figures(capsys.readouterr().out)["failures"] >= 2


@pytest.mark.parametrize("parameters", PARAMETER_FILES)
def test_step_timer_running_through_a_dip_is_caught(tmp_path, capsys, parameters):
    held = "else if (act_load || act_start || !bias_seen)  phase <= 2'd0;"
    copy = changed_logic(tmp_path, held, "else if (act_load || act_start)  phase <= 2'd0;")
    run_bench(tmp_path, parameters, copy)
    out = capsys.readouterr()
    assert figures(out.out)["failures"] == 1
    assert "BIAS_OK returns" in out.err


def test_broken_rtl_fails(tmp_path):
    copy = tmp_path / "ot_search.sv"
    copy.write_text(selfcheck.RTL.read_text().replace("endmodule", ""))
    with pytest.raises(orthem.BenchError):
        run_bench(tmp_path, PARAMETER_FILES[0], copy)
