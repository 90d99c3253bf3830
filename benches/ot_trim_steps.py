"""Worst code step of one trim array, in units, from the sink currents that ot_trim_steps.spice writes."""

import math
import os
import re
import sys
from pathlib import Path

CODES = 64
LINE = re.compile(r"^(code|sink)\s*=\s*(\S+)$")


class StepsError(RuntimeError):
    pass


def read_steps(path):
    """Sink current at each code 0..63, from pairs of 'code = N' and 'sink = I' lines in code order."""
    path = Path(path)
    if not path.is_file():
        raise StepsError(f"{path} is missing: the deck wrote no currents")
    pairs = []
    code = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = LINE.match(line)
        if not match:
            raise StepsError(f"{path}:{number}: cannot read '{line}'")
        try:
            value = float(match[2])
        except ValueError:
            raise StepsError(f"{path}:{number}: '{match[2]}' is no number") from None
        if not math.isfinite(value):
            raise StepsError(f"{path}:{number}: {match[1]} is {value}")
        if match[1] == "code":
            if code is not None:
                raise StepsError(f"{path}:{number}: code {value:g} follows code {code:g} with no current")
            code = value
        else:
            if code is None:
                raise StepsError(f"{path}:{number}: a current with no code")
            pairs.append((code, value))
            code = None
    if code is not None:
        raise StepsError(f"{path}: code {code:g} has no current")
    codes = [code for code, _ in pairs]
    if codes != list(range(CODES)):
        raise StepsError(f"{path}: codes run {codes[:3]}...{codes[-3:]} ({len(codes)} of them), not 0 to {CODES - 1} in order")
    return [current for _, current in pairs]


def worst_step(currents):
    """The largest |step/unit - 1| over codes 1..63, the code where it falls, and the unit current.
    unit = (I(63) - I(0))/63 and step = I(c) - I(c-1)."""
    if len(currents) != CODES:
        raise StepsError(f"{len(currents)} currents, not {CODES}")
    unit = (currents[-1] - currents[0]) / (CODES - 1)
    if not unit > 0:
        raise StepsError(f"the sink current does not rise from code 0 to code 63 (unit {unit:g} A)")
    errors = [(abs((currents[code] - currents[code - 1]) / unit - 1), code) for code in range(1, CODES)]
    worst, code = max(errors)
    return worst, code, unit


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"])
    worst, code, unit = worst_step(read_steps(folder / "steps.txt"))
    print(f"worst_step_units = {worst:.6g}")
    print(f"worst_step_code = {code}")
    print(f"unit_current_na = {unit * 1e9:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except StepsError as error:
        print(f"ot_trim_steps: {error}", file=sys.stderr)
        sys.exit(1)
