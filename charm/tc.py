"""Temperature coefficient of VREF by the box method, from the dc temp sweeps with CURV high and low."""

import argparse
import os
import sys
from pathlib import Path

from charm.waveform import WaveformError, column, interpolate, read_table, rising_sweep

LOWEST_C = -40.0
HIGHEST_C = 125.0
ROOM_C = 27.0
END_TOLERANCE_C = 0.5


def box_figures(temperatures, vref):
    """Box TC in ppm/C, with VREF at 27 C and its extremes, of a sweep that rises in temperature."""
    rising_sweep("temperature", temperatures, [vref], 3, "C")

    lowest, highest = temperatures[0], temperatures[-1]
    if not lowest <= ROOM_C <= highest:
        raise WaveformError(f"sweep from {lowest:g} to {highest:g} C does not cover {ROOM_C:g} C")
    if abs(lowest - LOWEST_C) > END_TOLERANCE_C or abs(highest - HIGHEST_C) > END_TOLERANCE_C:
        raise WaveformError(f"sweep runs from {lowest:g} to {highest:g} C, "
                            f"not from {LOWEST_C:g} to {HIGHEST_C:g} C")

    room = interpolate(temperatures, vref, ROOM_C)
    if room <= 0:
        raise WaveformError(f"VREF at {ROOM_C:g} C is {room:g} V")
    spread = max(vref) - min(vref)
    return {
        "tc_ppm": spread / (room * (highest - lowest)) * 1e6,
        "vref_27c_v": room,
        "vref_min_v": min(vref),
        "vref_max_v": max(vref),
    }


def sweep(path):
    table = read_table(path)
    return column(table, "temp-sweep", path), column(table, "vref", path)


def sweep_figures(path):
    """The sweep in one file with its box figures."""
    temperatures, vref = sweep(path)
    try:
        return temperatures, vref, box_figures(temperatures, vref)
    except WaveformError as problem:
        raise WaveformError(f"{path}: {problem}") from None


def tc_figures(path):
    return sweep_figures(path)[2]


def lift_figures(compensated, plain, plain_path):
    """VREF with CURV high less VREF with CURV low, at 27 C and at the hot end, in mV.

    Each sweep is (temperatures, vref), both from the same run."""
    temperatures, compensated_vref = compensated
    plain_temperatures, plain_vref = plain
    if plain_temperatures != temperatures:
        raise WaveformError(f"{plain_path}: its temperatures differ from those of the CURV high sweep")
    return {
        "lift_27c_mv": (interpolate(temperatures, compensated_vref, ROOM_C)
                        - interpolate(temperatures, plain_vref, ROOM_C)) * 1e3,
        "lift_125c_mv": (compensated_vref[-1] - plain_vref[-1]) * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    folder = Path(args.dir)
    try:
        *compensated_sweep, compensated = sweep_figures(folder / "tc.txt")
        *plain_sweep, plain = sweep_figures(folder / "tc_plain.txt")
        lift = lift_figures(compensated_sweep, plain_sweep, folder / "tc_plain.txt")
    except WaveformError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    print(f"tc_ppm = {compensated['tc_ppm']:.4f}")
    for name in ["vref_27c_v", "vref_min_v", "vref_max_v"]:
        print(f"{name} = {compensated[name]:.7f}")
    print(f"tc_plain_ppm = {plain['tc_ppm']:.4f}")
    print(f"vref_plain_27c_v = {plain['vref_27c_v']:.7f}")
    for name in ["lift_27c_mv", "lift_125c_mv"]:
        print(f"{name} = {lift[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
