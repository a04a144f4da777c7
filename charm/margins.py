"""Start-up comparator margins of the core, from its operating point and a comparator sweep."""

import argparse
import math
import os
import sys
from pathlib import Path

from charm.waveform import (WaveformError, column, crossings, interpolate, read_table,
                            read_values, rising_sweep, value)

OPERATING_POINT = ["vdd", "vm", "vcmp", "vx", "vy", "ve2", "cout"]


def fault_copy(vm, vx, vy, ve2, r2_over_r1):
    """VM that the core would give in its weak state.

    In the weak state only the current in R2 is left, so VM falls to its normal value
    times the share of the leg current that flows in R2. That share is
    VX/R2 over VX/R2 + (VY - VE2)/R1, the bound of section 2.2 of Xin, Lin and Xie,
    "Design of current bandgap startup circuit with dynamic threshold control".
    The R2 current is taken from VX and the R1 current from the Y leg, so the small
    mismatch between the X and Y legs is ignored.
    """
    denominator = vx + r2_over_r1 * (vy - ve2)
    if denominator <= 0:
        raise WaveformError(f"VX + R2/R1 (VY - VE2) is {denominator:g} V, not positive")
    return vm * vx / denominator


class NoTrip(WaveformError):
    """The buffer output does not cross its threshold exactly once in a readable sweep."""


def buffer_trip(sweep, cout, buf, threshold):
    """COUT at which the buffer output crosses threshold, exactly once in the sweep."""
    rises, falls = crossings(sweep, buf, threshold)
    edges = sorted(rises + falls)
    if len(edges) != 1:
        raise NoTrip(f"buffer output crosses {threshold:g} V {len(edges)} times, not once")
    return interpolate(sweep, cout, edges[0])


def margin_figures(op, sweep, cout, buf, r2_over_r1):
    """Margins in mV and comparator levels in V, from operating point values and the sweep.

    The two margins come from the operating point alone. When the buffer does not trip
    once in the sweep, the buffer and clearance figures are left out and the reason is
    returned beside the figures, so that the margins are still judged.
    """
    rising_sweep("sweep", sweep, [cout, buf], 2, "V")

    copy = fault_copy(op["vm"], op["vx"], op["vy"], op["ve2"], r2_over_r1)
    if not sweep[0] <= copy <= sweep[-1]:
        raise WaveformError(f"fault copy {copy:g} V lies outside the sweep, "
                            f"{sweep[0]:g} to {sweep[-1]:g} V")
    figures = {
        "normal_mv": (op["vm"] - op["vcmp"]) * 1000,
        "fault_mv": (op["vcmp"] - copy) * 1000,
    }
    try:
        trip = buffer_trip(sweep, cout, buf, op["vdd"] / 2)
    except NoTrip as problem:
        return figures, str(problem)
    low = interpolate(sweep, cout, copy)
    high = op["cout"]
    figures.update({
        "buffer_trip_v": trip,
        "comparator_low_v": low,
        "comparator_high_v": high,
        "low_clearance_mv": (trip - low) * 1000,
        "high_clearance_mv": (high - trip) * 1000,
    })
    return figures, None


def read_margins(folder, r2_over_r1):
    op_path = folder / "margins_op.txt"
    sweep_path = folder / "comparator.txt"
    values = read_values(op_path)
    op = {name: value(values, name, op_path) for name in OPERATING_POINT}
    table = read_table(sweep_path)
    sweep = column(table, "vm_forced", sweep_path)
    cout = column(table, "cout", sweep_path)
    buf = column(table, "buf", sweep_path)
    try:
        return margin_figures(op, sweep, cout, buf, r2_over_r1)
    except WaveformError as problem:
        raise WaveformError(f"{op_path.parent}: {problem}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--r2-over-r1", type=float, required=True)
    args = parser.parse_args(argv)

    if not (math.isfinite(args.r2_over_r1) and args.r2_over_r1 > 0):
        print(f"error: --r2-over-r1 must be positive, not {args.r2_over_r1:g}", file=sys.stderr)
        return 1
    try:
        figures, missing = read_margins(Path(args.dir), args.r2_over_r1)
    except WaveformError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    if missing:
        # The rows on the buffer figures then fail as not printed.
        print(f"no buffer or clearance figures: {missing}", file=sys.stderr)
    for name, figure in figures.items():
        print(f"{name} = {figure:.7f}" if name.endswith("_v") else f"{name} = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
