"""Record of every figure that the benches of a signoff run printed, by bench, corner and sample."""

import argparse
import re
import sys
from pathlib import Path

# the logs in which signoff reads a run's figures: a deck's, its post script's, a command's
LOGS = ("run.log", "post.log", "command.log")
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")


class RecordError(ValueError):
    """A run folder that is missing or holds no figures."""


def log_figures(text):
    """(name, value text) for each line that begins 'name = number'."""
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found.append((match.group(1), match.group(2)))
    return found


def run_figures(spec_dir):
    """{(bench, run): [(name, value), ...]} over every run folder under spec_dir."""
    spec_dir = Path(spec_dir)
    if not spec_dir.is_dir():
        raise RecordError(f"{spec_dir}: no such folder")
    runs = {}
    for bench in sorted(path for path in spec_dir.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            figures = []
            for log in LOGS:
                path = run / log
                if path.is_file():
                    figures += log_figures(path.read_text(errors="replace"))
            if not any((run / log).is_file() for log in LOGS):
                raise RecordError(f"{run}: no log of a run")
            runs[(bench.name, run.name)] = figures
    if not runs:
        raise RecordError(f"{spec_dir}: no run folders")
    if not any(runs.values()):
        raise RecordError(f"{spec_dir}: no run printed a figure")
    return runs


def record_text(runs, header):
    lines = [f"# {line}" for line in header] + ["# bench run name value"]
    for (bench, run), figures in sorted(runs.items()):
        lines += [f"{bench} {run} {name} {value}" for name, value in figures]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", help="a signoff run's folder, such as build/signoff/charm")
    parser.add_argument("output")
    parser.add_argument("--made-by", required=True, help="the run and commit, for the record's header")
    args = parser.parse_args(argv)

    try:
        runs = run_figures(Path(args.run_dir) / "spec")
    except RecordError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    header = [
        "Figures printed by the benches of one signoff run, one line each, as the logs hold them.",
        f"Written by `python3 -m charm.figures` from {args.run_dir}. {args.made_by}",
        "A run is CORNER, CORNER_sample_N for a mismatch sample, with any swept setting after it.",
    ]
    Path(args.output).write_text(record_text(runs, header))
    return 0


if __name__ == "__main__":
    sys.exit(main())
