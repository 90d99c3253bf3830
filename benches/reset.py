"""Reset test of the search logic in Icarus: output bits that are x or z in reset and after it."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import orthem  # noqa: E402

RTL = orthem.ROOT / "rtl" / "ot_search.sv"
TESTBENCH = orthem.ROOT / "benches" / "reset_tb.sv"
PHASES = ("0", "1", "x", "x_bias_low", "x_code_in")
OUTPUT_BITS = 21
LEAST_IN_RESET = 2
LEAST_RELEASED = 16

SAMPLE = re.compile(rf"sample (\S+) (reset|run) ([01xzXZ]{{{OUTPUT_BITS}}})")
BEGIN = re.compile(r"phase (\S+) begin")
END = re.compile(r"phase (\S+) end (\d+) (\d+)")
COMPLETE = "reset test complete"


def count_unknown(log):
    """Unknown output bits in reset and after release, from the testbench's log. Every line
    must parse, every phase must begin and end with the sample counts that it announces, and
    the log must end on the completion line."""
    unknown = {"reset": 0, "run": 0}
    seen = {}
    current = None
    complete = False
    for number, line in enumerate(log.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if complete:
            raise orthem.BenchError(f"line {number} follows the completion line: {line!r}")
        if match := SAMPLE.fullmatch(line):
            name, stage, bits = match.groups()
            if name != current:
                raise orthem.BenchError(f"line {number}: a sample of phase {name} outside it")
            seen[name][stage] += 1
            unknown[stage] += sum(bit in "xzXZ" for bit in bits)
        elif match := BEGIN.fullmatch(line):
            if current is not None or match.group(1) in seen:
                raise orthem.BenchError(f"line {number}: phase {match.group(1)} begins out of turn")
            current = match.group(1)
            seen[current] = {"reset": 0, "run": 0}
        elif match := END.fullmatch(line):
            name, in_reset, released = match.group(1), int(match.group(2)), int(match.group(3))
            if name != current:
                raise orthem.BenchError(f"line {number}: phase {name} ends but was not running")
            if (seen[name]["reset"], seen[name]["run"]) != (in_reset, released):
                raise orthem.BenchError(f"phase {name} announces {in_reset} + {released} samples but printed "
                                        f"{seen[name]['reset']} + {seen[name]['run']}")
            current = None
        elif line == COMPLETE:
            complete = True
        else:
            raise orthem.BenchError(f"line {number} does not parse: {line!r}")

    if current is not None:
        raise orthem.BenchError(f"phase {current} never ended")
    if not complete:
        raise orthem.BenchError("the testbench did not reach its end")
    missing = [name for name in PHASES if name not in seen]
    if missing:
        raise orthem.BenchError(f"no phase with the inputs at {', '.join(missing)}")
    for name, counts in seen.items():
        if counts["reset"] < LEAST_IN_RESET or counts["run"] < LEAST_RELEASED:
            raise orthem.BenchError(f"phase {name} has {counts['reset']} samples in reset and {counts['run']} "
                                    f"after release, fewer than {LEAST_IN_RESET} and {LEAST_RELEASED}")
    return unknown["reset"], unknown["run"], sum(sum(counts.values()) for counts in seen.values())


def simulate(folder, rtl=RTL, models=(), defines=(), name="reset"):
    """Compile and run the reset testbench in Icarus on the RTL, or on a gate netlist with the
    cell models and defines it needs; return its log. Any failure raises."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise orthem.BenchError(f"{tool} is not installed")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    for path in [*models, rtl]:
        if not Path(path).is_file():
            raise orthem.BenchError(f"{path} is missing")
    sources = [str(Path(path).resolve()) for path in [*models, rtl]] + [str(TESTBENCH)]
    steps = [("iverilog", ["iverilog", "-g2012", *[f"-D{define}" for define in defines], "-o", str(image), *sources]),
             ("vvp", ["vvp", "-n", str(image)])]
    for tool, command in steps:
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
        except subprocess.TimeoutExpired:
            raise orthem.BenchError(f"{tool} timed out after 300 s") from None
        log = folder / f"{name}.{tool}.log"
        log.write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise orthem.BenchError(f"{tool} failed (exit {done.returncode}); see {log}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(argv)
    if options.out is None:
        raise orthem.BenchError("no run folder: set SIGNOFF_DIR or give --out")
    in_reset, released, samples = count_unknown(simulate(options.out, options.rtl))
    orthem.report(unknown_outputs=in_reset + released, unknown_in_reset=in_reset,
                  unknown_after_release=released, samples=samples)


if __name__ == "__main__":
    orthem.run_bench(main, "reset")
