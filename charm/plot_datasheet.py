"""Datasheet plots from the folder of a recorded signoff run of signoff/charm.toml."""

import argparse
import csv
import sys
from pathlib import Path

from charm.waveform import WaveformError, column, read_table

CORNERS = ["tt", "slow_cold", "fast_hot"]
LABELS = {"tt": "tt, 3.3 V", "slow_cold": "ss, 2.7 V, high R and C", "fast_hot": "ff, 3.6 V, low R and C"}


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def corner_tables(spec, bench, name):
    tables = {}
    for corner in CORNERS:
        path = spec / bench / corner / name
        tables[corner] = (read_table(path), path)
    return tables


def vref_temperature(spec, output, note):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.6, 3.8))
    plain = corner_tables(spec, "tc", "tc_plain.txt")
    for corner, (table, path) in corner_tables(spec, "tc", "tc.txt").items():
        temps = column(table, "temp-sweep", path)
        vref = [volts * 1e3 for volts in column(table, "vref", path)]
        line, = axes.plot(temps, vref, marker=".", label=LABELS[corner] + ", CURV high")
        plain_table, plain_path = plain[corner]
        axes.plot(column(plain_table, "temp-sweep", plain_path),
                  [volts * 1e3 for volts in column(plain_table, "vref", plain_path)],
                  linestyle="--", color=line.get_color(), label=LABELS[corner] + ", CURV low")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV), 1.2 V setting")
    axes.set_title("VREF over temperature " + note, fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def psrr(spec, output, note):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.6, 3.6))
    for corner, (table, path) in corner_tables(spec, "psrr", "psrr.txt").items():
        axes.semilogx(column(table, "frequency", path), column(table, "rejection_db", path),
                      label=LABELS[corner])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB), 1.2 V setting")
    axes.set_title("Supply rejection " + note, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def margin_values(values_path):
    """{row: [values]} of the two margin rows in a run's spec/values.csv."""
    path = Path(values_path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    found = {"margin_normal": [], "margin_fault": []}
    with open(path, newline="") as handle:
        for number, record in enumerate(csv.DictReader(handle), start=2):
            if record.get("row") in found:
                try:
                    found[record["row"]].append(float(record["value"]))
                except (TypeError, ValueError):
                    raise WaveformError(f"{path}:{number}: cannot read the value") from None
    for row, values in found.items():
        if not values:
            raise WaveformError(f"{path}: no values of {row}")
    return found


def margins(spec, output, note):
    plt = pyplot()
    found = margin_values(spec / "values.csv")
    figure, axes = plt.subplots(figsize=(5.6, 3.6))
    names = {"margin_normal": "normal copy above threshold", "margin_fault": "threshold above fault copy"}
    for row, values in found.items():
        axes.hist(values, bins=24, alpha=0.6, label=f"{names[row]} ({len(values)} runs)")
    axes.axvline(50, color="black", linestyle="--", linewidth=1, label="limit, 50 mV")
    axes.set_xlabel("margin (mV)")
    axes.set_ylabel("runs")
    axes.set_title("Start-up margins, three corners, -40 and 125 C " + note, fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def noise(spec, output, note):
    plt = pyplot()
    path = spec / "model" / "tt" / "noise" / "noise_spectrum.txt"
    table = read_table(path)
    figure, axes = plt.subplots(figsize=(5.6, 3.6))
    # the model bench writes the spectrum in V^2/Hz
    density = [value ** 0.5 * 1e9 for value in column(table, "onoise_spectrum", path)]
    axes.loglog(column(table, "frequency", path), density)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/sqrt(Hz))")
    axes.set_title("Output noise at IOUT (1.2 V), tt, estimate from .noise " + note, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


PLOTS = {"vref_temperature": vref_temperature, "psrr": psrr, "margins": margins, "noise": noise}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="output folder of the signoff run (holds spec/)")
    parser.add_argument("folder", type=Path, help="where the PNG files go")
    parser.add_argument("--note", default="", help="the run, named in each title")
    parser.add_argument("--only", nargs="+", choices=list(PLOTS), default=list(PLOTS))
    args = parser.parse_args(argv)

    status = 0
    for name in args.only:
        try:
            PLOTS[name](args.run / "spec", args.folder / f"{name}.png", args.note)
        except WaveformError as problem:
            print(f"error: {name}: {problem}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
