"""Each row's figure was printed at each of its corners by the last whole sign-off run."""

import csv
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VALUES = ROOT / "build" / "signoff" / "orthem" / "spec" / "values.csv"


def test_every_row_printed_at_every_corner():
    assert VALUES.is_file(), f"{VALUES} is missing: run make signoff"
    limits = tomllib.loads((ROOT / "signoff" / "orthem.limits.toml").read_text())
    config = tomllib.loads((ROOT / "signoff" / "orthem.toml").read_text())
    benches = {bench["name"] for bench in config["bench"]}
    pending = {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
               if line.strip() and not line.startswith("#")}
    every_corner = [corner["name"] for corner in limits["corner"]]
    with VALUES.open() as handle:
        printed = {(row["row"], row["where"].split()[0]) for row in csv.DictReader(handle) if row["value"]}

    missing = []
    for row in limits["spec"]:
        bench = row["figure"].split(".")[0]
        if bench not in benches:
            # signoff refuses a pending row over a stretch row, which gates nothing, so such a
            # row is listed under a project key of its own name
            key = row["name"].replace("_", "-") if row.get("stretch") else f"orthem:spec:{row['name']}"
            assert key in pending, f"row {row['name']} has no bench and is not pending as {key}"
            continue
        # a mismatch row runs its samples at the typical corner alone
        typical = [corner["name"] for corner in limits["corner"] if corner["process"] == "tt"]
        for corner in row.get("corners", typical if row.get("samples") else every_corner):
            if (row["name"], corner) not in printed:
                missing.append(f"{row['name']} at {corner}")
    assert not missing, "no figure printed for " + ", ".join(missing)
