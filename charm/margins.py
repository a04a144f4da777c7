"""Start-up comparator margins of the core, and the weak-state probe against the fault copy."""

import argparse
import os
import sys
from pathlib import Path

from charm.waveform import (WaveformError, column, corner_runs, crossings, interpolate, read_table,
                            read_values, rising_sweep, value)

OPERATING_POINT = ["vdd", "vm", "vcmp", "cout"]
NORMAL_STATE = ["vx", "vm", "vcmp", "vref", "iq1"]

# 1.2 V setting, as the benches judge the normal state elsewhere
NORMAL_VREF_V = (1.1, 1.3)

# The weak state must hold still over the last 50 us of the probe, and Q1 must
# carry under 1% of its normal current there.
WEAK_WINDOW_S = 50e-6
WEAK_DRIFT_V = 1e-3
WEAK_PNP_SHARE = 0.01


def r2_share(vx_leg, ix_leg, vx_low, ix_low):
    """Share of the X leg current that flows in R2 at the normal X.

    The bench forces X from outside with the macro powered down, once at its normal
    value, where R2 and Q1 take ix_leg together, and once at a low value, where the
    pnp is off and R2 alone takes ix_low. Both currents are the sample's own, so its
    resistor and pnp mismatch enters the share.
    """
    if not (vx_leg > 0 and ix_leg > 0 and vx_low > 0 and ix_low > 0):
        raise WaveformError(f"forced X must give positive voltages and currents, not "
                            f"{vx_leg:g} V, {ix_leg:g} A, {vx_low:g} V, {ix_low:g} A")
    share = ix_low * vx_leg / vx_low / ix_leg
    if not share < 1:
        raise WaveformError(f"R2 would take {share:g} of the X leg, not less than all of it")
    return share


def fault_copy(vm, share):
    """Highest VM that the core can give in a weak state.

    In a weak state the pnps carry only nanoamps and X sits below its normal value, so
    the X leg carries at most the normal R2 current. VM then falls to at most its normal
    value times the share of the X leg current that flows in R2, the bound of section 2.2
    of Xin, Lin and Xie, "Design of current bandgap startup circuit with dynamic
    threshold control".
    """
    return vm * share


def read_share(folder):
    """R2's share of the X leg from the forced-X files of one run."""
    leg_path = folder / "x_leg.txt"
    low_path = folder / "x_low.txt"
    leg = read_values(leg_path)
    low = read_values(low_path)
    return r2_share(value(leg, "vx_leg", leg_path), value(leg, "ix_leg", leg_path),
                    value(low, "vx_low", low_path), value(low, "ix_low", low_path))


class NoTrip(WaveformError):
    """The buffer output does not cross its threshold exactly once in a readable sweep."""


def buffer_trip(sweep, cout, buf, threshold):
    """COUT at which the buffer output crosses threshold, exactly once in the sweep."""
    rises, falls = crossings(sweep, buf, threshold)
    edges = sorted(rises + falls)
    if len(edges) != 1:
        raise NoTrip(f"buffer output crosses {threshold:g} V {len(edges)} times, not once")
    return interpolate(sweep, cout, edges[0])


def margin_figures(op, share, sweep, cout, buf):
    """Margins in mV and comparator levels in V, from operating point values and the sweep.

    The two margins come from the operating point alone. When the buffer does not trip
    once in the sweep, the buffer and clearance figures are left out and the reason is
    returned beside the figures, so that the margins are still judged.
    """
    rising_sweep("sweep", sweep, [cout, buf], 2, "V")

    copy = fault_copy(op["vm"], share)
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


def read_margins(folder):
    op_path = folder / "margins_op.txt"
    sweep_path = folder / "comparator.txt"
    values = read_values(op_path)
    op = {name: value(values, name, op_path) for name in OPERATING_POINT}
    table = read_table(sweep_path)
    sweep = column(table, "vm_forced", sweep_path)
    cout = column(table, "cout", sweep_path)
    buf = column(table, "buf", sweep_path)
    try:
        return margin_figures(op, read_share(folder), sweep, cout, buf)
    except WaveformError as problem:
        raise WaveformError(f"{op_path.parent}: {problem}") from None


def weak_state_figures(normal, share, times, vx, vm, vcmp, iq1):
    """Copy of the probe's weak state against the bound from its own normal state.

    Refuses a normal state off its VREF, a weak state that still moves at the end,
    and one whose pnps carry more than a trace of current, because the bound only
    speaks of weak states.
    """
    low, high = NORMAL_VREF_V
    if not low < normal["vref"] < high:
        raise WaveformError(f"normal state has VREF {normal['vref']:g} V, "
                            f"outside {low:g} to {high:g} V")
    bound = fault_copy(normal["vm"], share)

    rising_sweep("weak-state transient", times, [vx, vm, vcmp, iq1], 2, "s")
    start = times[-1] - WEAK_WINDOW_S
    if times[0] > start:
        raise WaveformError(f"weak-state transient is shorter than {WEAK_WINDOW_S * 1e6:g} us")
    window = [index for index, moment in enumerate(times) if moment >= start]
    for name, trace in (("X", vx), ("VM", vm)):
        drift = max(trace[index] for index in window) - min(trace[index] for index in window)
        if drift > WEAK_DRIFT_V:
            raise WaveformError(f"{name} still moves by {drift * 1000:.3g} mV over the last "
                                f"{WEAK_WINDOW_S * 1e6:g} us")
    # The mean, because the emitter current of a still node chatters from step to step.
    pnp = abs(sum(iq1[index] for index in window) / len(window))
    if pnp > WEAK_PNP_SHARE * normal["iq1"] or vx[-1] >= normal["vx"]:
        raise WaveformError(f"not a weak state: X at {vx[-1]:.4g} V against {normal['vx']:.4g} V, "
                            f"Q1 at {pnp * 1e9:.4g} nA against {normal['iq1'] * 1e9:.4g} nA")
    return {
        "bound_v": bound,
        "weak_vx_v": vx[-1],
        "weak_vm_v": vm[-1],
        "weak_q1_na": pnp * 1e9,
        "below_bound_mv": (bound - vm[-1]) * 1000,
        "below_threshold_mv": (vcmp[-1] - vm[-1]) * 1000,
    }


def read_weak_state(folder):
    normal_path = folder / "normal_op.txt"
    weak_path = folder / "weak.txt"
    values = read_values(normal_path)
    normal = {name: value(values, name, normal_path) for name in NORMAL_STATE}
    table = read_table(weak_path)
    traces = [column(table, name, weak_path)
              for name in ("time", "x", "xcore.vm", "xcore.vcmp", "iq1")]
    try:
        return normal, weak_state_figures(normal, read_share(folder), *traces)
    except WaveformError as problem:
        raise WaveformError(f"{folder}: {problem}") from None


def weak_state_table(corners):
    """Markdown table of {corner: (normal values, figures)}, a line per corner."""
    lines = ["| corner | normal VM (V) | bound (V) | weak X (V) | weak Q1 (nA) | weak VM (V) "
             "| VCMP (V) | VM under the bound (mV) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, (normal, figures) in corners.items():
        lines.append(f"| {corner} | {normal['vm']:.3f} | {figures['bound_v']:.3f} "
                     f"| {figures['weak_vx_v']:.3f} | {figures['weak_q1_na']:.3g} "
                     f"| {figures['weak_vm_v']:.3f} | {normal['vcmp']:.3f} "
                     f"| {figures['below_bound_mv']:.0f} |")
    return "\n".join(lines)


def print_figures(figures):
    for name, figure in figures.items():
        print(f"{name} = {figure:.7f}" if name.endswith("_v") else f"{name} = {figure:.4f}")


def weak_state_main(args):
    try:
        if not args.runs:
            _, figures = read_weak_state(Path(args.dir))
            print_figures(figures)
            return 0
        runs = corner_runs(args.runs, "FOLDER")
        print(weak_state_table({corner: read_weak_state(Path(folder)) for corner, folder in runs.items()}))
    except WaveformError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--weak-state", action="store_true",
                        help="weak-state probe figures, or its table from CORNER=FOLDER runs")
    parser.add_argument("runs", nargs="*", help="CORNER=FOLDER of a weak-state run")
    args = parser.parse_args(argv)

    if args.weak_state:
        return weak_state_main(args)
    if args.runs:
        parser.error("CORNER=FOLDER runs go with --weak-state")
    try:
        figures, missing = read_margins(Path(args.dir))
    except WaveformError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    if missing:
        # The rows on the buffer figures then fail as not printed.
        print(f"no buffer or clearance figures: {missing}", file=sys.stderr)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
