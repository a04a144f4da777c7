"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames."""

import math
from pathlib import Path


class WaveformError(ValueError):
    """A table that is missing, empty or cannot be read."""


def read_table(path):
    """Return {column name: list of floats} from a wrdata file with a header line."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise WaveformError(f"{path}: no data rows")

    names = lines[0].split()
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise WaveformError(f"{path}: repeated column name in header")

    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise WaveformError(f"{path}:{number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise WaveformError(f"{path}:{number}: {name} is {field}")
            columns[name].append(value)
    return columns


def column(table, name, path="table"):
    """One column by name, with a clear error where it is absent."""
    try:
        return table[name]
    except KeyError:
        raise WaveformError(f"{path}: no column '{name}' (has {', '.join(table)})") from None


def rising_sweep(name, axis, columns, least, unit):
    """Refuse a sweep whose columns differ in length, that is too short, or whose axis does not rise."""
    if any(len(values) != len(axis) for values in columns):
        raise WaveformError(f"{name} columns differ in length")
    if len(axis) < least:
        raise WaveformError(f"{name} has {len(axis)} point(s), need at least {least}")
    for before, after in zip(axis, axis[1:]):
        if after <= before:
            raise WaveformError(f"{name} does not rise from {before:g} to {after:g} {unit}")


def crossings(times, values, threshold):
    """Times of upward and downward crossings of threshold, interpolated."""
    rises, falls = [], []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (before < threshold) == (after < threshold):
            continue
        t0, t1 = times[index - 1], times[index]
        moment = t0 + (t1 - t0) * (threshold - before) / (after - before)
        (rises if after >= threshold else falls).append(moment)
    return rises, falls


def interpolate(xs, ys, x):
    """Linear interpolation in a table whose xs rise."""
    if not xs[0] <= x <= xs[-1]:
        raise WaveformError(f"{x} lies outside {xs[0]} to {xs[-1]}")
    for index in range(1, len(xs)):
        if xs[index] >= x:
            x0, x1 = xs[index - 1], xs[index]
            y0, y1 = ys[index - 1], ys[index]
            if x1 == x0:
                return y1
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return ys[-1]


def read_values(path):
    """Return {name: float} from 'name = value' lines, as ngspice's print writes them."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, field = line.partition("=")
        try:
            value = float(field)
        except ValueError:
            raise WaveformError(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if not equals or not name.strip() or not math.isfinite(value):
            raise WaveformError(f"{path}:{number}: cannot read '{line.strip()}'")
        values[name.strip()] = value
    if not values:
        raise WaveformError(f"{path}: no values")
    return values


def value(values, name, path="values"):
    """One value by name, with a clear error where it is absent."""
    try:
        return values[name]
    except KeyError:
        raise WaveformError(f"{path}: no value '{name}' (has {', '.join(values)})") from None


def corner_runs(runs, kind):
    """{corner: path} from CORNER=PATH arguments, kind naming the path in the error."""
    corners = {}
    for run in runs:
        corner, separator, path = run.partition("=")
        if not separator or not corner:
            raise WaveformError(f"'{run}' is not CORNER={kind}")
        corners[corner] = path
    return corners
