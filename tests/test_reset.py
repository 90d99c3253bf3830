"""The reset bench: counting unknown output bits, and the bench on the product and a broken copy."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import orthem  # noqa: E402
import reset  # noqa: E402

KNOWN = (ROOT / "tests" / "cases" / "logic_reset_known.log").read_text()


def test_known_log():
    # 3 + 1 unknown bits in reset, 3 + 4 after release, 5 phases of 2 + 16 samples
    assert reset.count_unknown(KNOWN) == (4, 7, 90)


def test_clean_log_counts_zero():
    clean = "\n".join(line[:-21] + "0" * 21 if line.startswith("sample") else line for line in KNOWN.splitlines())
    assert reset.count_unknown(clean) == (0, 0, 90)


def garble(text, old, new, count=1):
    assert old in text
    return text.replace(old, new, count)


@pytest.mark.parametrize("log", [
    "",
    "\n\n",
    garble(KNOWN, "reset test complete\n", ""),
    garble(KNOWN, "phase x end 2 16\n", ""),
    garble(KNOWN, "phase 1 begin\n", ""),
    garble(KNOWN, "sample 0 reset 000x00000x0000000000x", "sample 0 reset 000x00000x0000000000"),
    garble(KNOWN, "sample 0 reset 000x00000x0000000000x", "sample 0 reset 000x00000q0000000000x"),
    garble(KNOWN, "phase 0 end 2 16", "phase 0 end 2 17"),
    garble(KNOWN, "phase 1 begin\n", "VCD warning: something\nphase 1 begin\n"),
    KNOWN + "sample x run 000000000000000000000\n",
    KNOWN.split("phase x begin")[0] + "reset test complete\n",
], ids=["empty", "blank", "no completion", "phase unended", "phase unbegun", "short sample", "bad bit",
        "count mismatch", "stray line", "after completion", "phase missing"])
def test_garbled_log_fails(log):
    with pytest.raises(orthem.BenchError):
        reset.count_unknown(log)


def test_too_few_samples_fail():
    lines = [line for line in KNOWN.splitlines() if not line.startswith("sample 1 run")]
    lines = [line.replace("phase 1 end 2 16", "phase 1 end 2 0") for line in lines]
    with pytest.raises(orthem.BenchError, match="fewer"):
        reset.count_unknown("\n".join(lines))


def changed_logic(folder, old, new):
    """A copy of the search logic in `folder` with the first `old` passage replaced by `new`."""
    source = reset.RTL.read_text()
    assert old in source
    copy = folder / "ot_search.sv"
    copy.write_text(source.replace(old, new, 1))
    return copy


def test_product_is_clean(tmp_path):
    in_reset, released, samples = reset.count_unknown(reset.simulate(tmp_path))
    assert (in_reset, released) == (0, 0) and samples >= 3 * 50


def test_output_left_out_of_reset_is_counted(tmp_path):
    copy = changed_logic(tmp_path, "            sat            <= 1'b0;\n", "")
    in_reset, released, _ = reset.count_unknown(reset.simulate(tmp_path / "run", copy))
    assert in_reset >= 5 and released > 0


def test_unknown_input_reaching_an_output_is_counted(tmp_path):
    # SAT follows ABOVE, which stays x after release in phases x and x_bias_low only: one
    # unknown bit in each of their 48 samples after release, none in reset
    copy = changed_logic(tmp_path, "            sat            <= next_sat;\n", "            sat            <= next_sat | above;\n")
    assert reset.count_unknown(reset.simulate(tmp_path / "run", copy))[:2] == (0, 2 * 48)


def test_compile_failure_exits_nonzero(tmp_path):
    copy = tmp_path / "ot_search.sv"
    copy.write_text(reset.RTL.read_text().replace("endmodule", ""))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "reset.py"), "--rtl", str(copy),
                           "--out", str(tmp_path / "run")], capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "unknown_outputs" not in done.stdout
