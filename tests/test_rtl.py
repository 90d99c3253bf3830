"""The search logic in Icarus: its self-checking bench."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_search_bench(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "ot_search.sv"),
                    str(ROOT / "tests" / "rtl" / "ot_search_tb.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    print(done.stdout)
    summary = [line for line in done.stdout.splitlines() if line.endswith(" failed")]
    assert summary, "the bench printed no summary"
    passed, failed = (int(word) for word in summary[-1].replace(",", "").split()[::2])
    assert failed == 0 and passed >= 48
