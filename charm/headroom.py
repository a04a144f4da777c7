"""Saturation margins from the headroom bench, as a table for runs/headroom.md."""

import argparse
import math
import sys
from pathlib import Path

from charm.waveform import WaveformError, corner_runs

HEADER = ["device", "vds_v", "vdsat_v", "margin_mv"]


def read_margins(path):
    """Return [(device, vds, vdsat, margin_mv)] from one headroom.txt."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != HEADER:
        raise WaveformError(f"{path}: header is not '{' '.join(HEADER)}'")
    if len(lines) < 2:
        raise WaveformError(f"{path}: no devices")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)}")
        try:
            vds, vdsat, margin = (float(field) for field in fields[1:])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {' '.join(fields[1:])}") from None
        if not all(math.isfinite(value) for value in (vds, vdsat, margin)):
            raise WaveformError(f"{path}:{number}: {fields[0]} has a value that is not finite")
        if abs((vds - vdsat) * 1000 - margin) > 0.01:
            raise WaveformError(f"{path}:{number}: margin {margin} mV is not VDS less VDSAT")
        rows.append((fields[0], vds, vdsat, margin))
    return rows


def least(rows):
    """The row with the smallest margin."""
    return min(rows, key=lambda row: row[3])


def table(corners):
    """Markdown table of {corner: rows}, one line per device, devices in the first corner's order."""
    names = list(corners)
    devices = [row[0] for row in corners[names[0]]]
    for name in names[1:]:
        if [row[0] for row in corners[name]] != devices:
            raise WaveformError(f"corner {name} lists other devices than {names[0]}")
    lines = ["| device | " + " | ".join(f"{name} VDS, VDSAT (V) | {name} margin (mV)" for name in names) + " |",
             "|---|" + "---|---|" * len(names)]
    for index, device in enumerate(devices):
        cells = []
        for name in names:
            _, vds, vdsat, margin = corners[name][index]
            cells.append(f"{vds:.3f}, {vdsat:.3f} | {margin:.0f}")
        lines.append(f"| {device} | " + " | ".join(cells) + " |")
    worst = ", ".join(f"{name} {least(corners[name])[3]:.0f} mV ({least(corners[name])[0]})"
                      for name in names)
    lines += ["", f"Least margin: {worst}."]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="CORNER=PATH to a headroom.txt")
    args = parser.parse_args(argv)
    try:
        runs = corner_runs(args.runs, "PATH")
        print(table({corner: read_margins(path) for corner, path in runs.items()}))
    except WaveformError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
