"""Write files in the formats of ngspice's wrdata (wr_singlescale, wr_vecnames) and print."""

from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"


def table_text(names, rows):
    lines = ["".join(f" {name:<14}" for name in names)]
    for row in rows:
        if len(row) != len(names):
            raise ValueError("row and header differ in length")
        lines.append("".join(f"{number: .7e} " for number in row))
    return "\n".join(lines) + "\n"


def write_table(path, names, rows):
    path = Path(path)
    path.write_text(table_text(names, rows))
    return path


def write_values(path, values):
    path = Path(path)
    path.write_text("".join(f"{name} = {number:.7e}\n" for name, number in values.items()))
    return path


def figure_lines(text):
    """(name, value) pairs of the 'name = value' lines that a post script prints."""
    found = []
    for line in text.splitlines():
        name, equals, field = line.partition(" = ")
        if equals:
            found.append((name, float(field)))
    return found
