"""Summary of a start-up campaign from the values that signoff sim wrote, failures with their seeds."""

import argparse
import csv
import re
import sys
from pathlib import Path

WHERE = re.compile(r"^(?P<corner>\S+)(?: (?P<at>[^ ]+=[^ ]+))* sample (?P<sample>\d+)$")


def read_values(path, rows):
    """Values of the named rows by (row, corner), each a dict of sample number to value."""
    if not path.is_file():
        sys.exit(f"campaign: no values file {path}")
    found = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("row") not in rows:
                continue
            match = WHERE.match(record["where"])
            if not match:
                sys.exit(f"campaign: {path}: cannot read where '{record['where']}'")
            try:
                value = float(record["value"])
            except ValueError:
                sys.exit(f"campaign: {path}: value '{record['value']}' of {record['row']} is not a number")
            samples = found.setdefault((record["row"], match["corner"]), {})
            samples[int(match["sample"])] = value
    return found


def summary(found, rows, corners, samples, limit):
    lines = ["| row | corner | samples with a value | worst | failures (sample = seed: value) |",
             "|---|---|---:|---:|---|"]
    failures = 0
    for row in rows:
        for corner in corners:
            values = found.get((row, corner), {})
            missing = [number for number in range(1, samples + 1) if number not in values]
            failed = [f"{number}: {value:.4g}" for number, value in sorted(values.items()) if value > limit]
            failed += [f"{number}: no value" for number in missing]
            failures += len(failed)
            worst = f"{max(values.values()):.4g}" if values else "none"
            lines.append(f"| {row} | {corner} | {len(values)} of {samples} | {worst} | "
                         f"{', '.join(failed) if failed else 'none'} |")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of the campaign run")
    parser.add_argument("--rows", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--limit", type=float, default=1.0, help="highest passing start error, %%")
    args = parser.parse_args(argv)

    found = read_values(args.values, args.rows)
    lines, failures = summary(found, args.rows, args.corners, args.samples, args.limit)
    print("\n".join(lines))
    print()
    print(f"{failures} failure(s) in {len(args.rows) * len(args.corners) * args.samples} runs.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
