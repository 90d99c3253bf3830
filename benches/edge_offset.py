"""The offset that leaves VOUT just past VH at one code, from a trim run's interval table."""

import argparse
import csv
import sys


def edge_offset(rows, code, past_mv):
    for row in rows:
        if int(row["code"]) == code:
            return float(row["high_k"]) + past_mv / float(row["slope_mv_per_k"])
    raise ValueError(f"code {code} is not in the table")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("--code", type=int, default=27)
    parser.add_argument("--past-mv", type=float, default=0.2)
    arguments = parser.parse_args()
    with open(arguments.table) as handle:
        rows = list(csv.DictReader(handle))
    print(f"{edge_offset(rows, arguments.code, arguments.past_mv):.5f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print(f"edge_offset: {error}", file=sys.stderr)
        sys.exit(1)
